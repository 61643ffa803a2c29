#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "function.hpp"
#include "liberty.hpp"

namespace lexadd {

// TRUTH TABLE
// Rows 0 to 2^n - 1, the first input the most significant bit: the inputs, then each function's value
std::vector<std::vector<bool>> truth_table(const std::vector<std::string>& inputs, const std::vector<std::string>& functions,
                                           const std::string& source);

// SCHEMATIC AND LEF
struct Device {
  std::string name;   // without the leading X
  std::string group;  // last comment above it in the subcircuit, empty when none
  std::string model;
  double width = 0, length = 0;  // um
};

std::vector<Device> cdl_devices(const std::string& text, const std::string& cell, const std::string& source);

struct MacroSize {
  double width = 0, height = 0;  // um
};

MacroSize lef_size(const std::string& text, const std::string& macro, const std::string& source);

// SWING
// A stated level: a number, K * vdd, vdd - K or vdd
double swing_level(const std::string& stated, double vdd, const std::string& source);

struct SwingRow {
  std::string cell, node, corner;
  double temperature = 0, vdd = 0;
  double highest_0 = 0;
  std::string highest_0_state;
  double lowest_1 = 0;
  std::string lowest_1_state;
  int line = 0;
};

std::vector<SwingRow> parse_swing_table(const std::string& text, const std::string& source);

// DERIVED FIGURES
struct WorstDelay {
  double delay = 0;  // ns
  std::string related_pin, output, edge, when;
};

WorstDelay worst_delay(const LibertyCell& cell);
double energy_per_addition(const LibertyCell& cell);  // pJ

// PAGE
struct InputFile {
  std::string path;  // as given, for messages
  std::string text;
};

struct DatasheetInputs {
  InputFile cell_json, cdl, lef, kit_lef;
  std::vector<InputFile> liberty;  // one a corner, in the order of the working range table
  std::optional<InputFile> swing;
  std::string typical;  // corner name
  std::string picture;
};

InputFile read_input(const std::string& path);
std::string datasheet_page(const DatasheetInputs& inputs);

}  // namespace lexadd
