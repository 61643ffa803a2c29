#include "corner.hpp"

#include <fstream>
#include <regex>
#include <sstream>

#include "logic.hpp"

namespace lexchar {

std::vector<Corner> read_corners(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw CharError("cannot open " + path);

  const std::regex table(R"(^\s*\[\[?([A-Za-z_.]+)\]\]?\s*(#.*)?$)");
  const std::regex pair(R"(^\s*([A-Za-z_]+)\s*=\s*(.*?)\s*(#.*)?$)");
  std::vector<Corner> corners;
  std::vector<bool> seen;  // name, process, vdd, temp of the last corner
  bool in_corner = false;
  std::string line;
  int number = 0;

  auto finish = [&]() {
    if (in_corner && !(seen[0] && seen[1] && seen[2] && seen[3])) {
      throw CharError(path + ": corner " + corners.back().name + " lacks name, process, vdd or temp");
    }
  };

  while (std::getline(input, line)) {
    ++number;
    std::smatch match;
    if (std::regex_match(line, match, table)) {
      finish();
      in_corner = line.find("[[corner]]") != std::string::npos;
      if (in_corner) {
        corners.emplace_back();
        seen.assign(4, false);
      }
      continue;
    }
    if (!in_corner || !std::regex_match(line, match, pair)) continue;
    const std::string key = match[1], raw = match[2];
    const std::string where = path + ":" + std::to_string(number);
    auto text = [&]() {
      if (raw.size() < 2 || raw.front() != '"' || raw.back() != '"') throw CharError(where + ": " + key + " is not a string");
      return raw.substr(1, raw.size() - 2);
    };
    auto number_value = [&]() {
      const std::optional<double> value = parse_number(raw);
      if (!value) throw CharError(where + ": " + key + " is not a number");
      return *value;
    };
    Corner& corner = corners.back();
    if (key == "name") corner.name = text(), seen[0] = true;
    if (key == "process") corner.process = text(), seen[1] = true;
    if (key == "vdd") corner.vdd = number_value(), seen[2] = true;
    if (key == "temp") corner.temp = number_value(), seen[3] = true;
  }
  finish();
  if (corners.empty()) throw CharError(path + ": no [[corner]]");
  return corners;
}

Corner find_corner(const std::vector<Corner>& corners, const std::string& name) {
  for (const Corner& corner : corners) {
    if (corner.name == name) return corner;
  }
  throw CharError("no corner " + name);
}

std::string model_header(const Corner& corner, const std::string& pdk_root) {
  std::ostringstream out;
  out << ".lib " << pdk_root << "/sky130A/libs.tech/combined/sky130.lib.spice " << corner.process << "\n";
  out << ".temp " << corner.temp << "\n";
  out << ".param vdd=" << corner.vdd << "\n";
  return out.str();
}

}  // namespace lexchar
