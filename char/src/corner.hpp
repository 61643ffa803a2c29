#pragma once

#include <string>
#include <vector>

namespace lexchar {

struct Corner {
  std::string name;
  std::string process;  // tt ss ff sf fs
  double vdd = 0;
  double temp = 0;
  std::string res = "typ";  // passive corners: typ, high or low
  std::string cap = "typ";
};

// The [[corner]] tables of a signoff limits file (name, process, vdd, temp, and res and cap where given)
std::vector<Corner> read_corners(const std::string& path);
Corner find_corner(const std::vector<Corner>& corners, const std::string& name);

// Model library, temperature and supply of a deck
std::string model_header(const Corner& corner, const std::string& pdk_root);

}  // namespace lexchar
