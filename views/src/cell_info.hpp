#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace lexadd {

struct LibertyCell;

class ViewError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Port {
  std::string name;
  std::string direction;  // input, output, inout
  std::string use = "signal";
  std::string function;   // Liberty syntax, outputs only
  bool reduced_swing = false;
};

struct CellInfo {
  std::string name;
  std::vector<Port> ports;
  std::vector<std::string> pass_inputs;
  std::vector<std::vector<std::string>> entered_by_fall;  // inputs whose all-low state is entered by one falling input
  std::vector<std::vector<std::string>> entered_by_rise;  // inputs whose all-high state is entered by one rising input
};

CellInfo read_cell_info(const std::string& path);
CellInfo parse_cell_info(const std::string& text, const std::string& source);

// Signal pins of one direction, in cell.json order
std::vector<std::string> signal_pins(const CellInfo& cell, const std::string& direction);

std::string specify_block(const CellInfo& cell, const LibertyCell& liberty);
std::string verilog_model(const CellInfo& cell, const std::string& source, const LibertyCell* liberty = nullptr);

}  // namespace lexadd
