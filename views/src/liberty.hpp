#pragma once

#include <optional>
#include <string>
#include <vector>

namespace lexadd {

struct DelayTable {
  std::vector<double> index_1, index_2, values;  // values row-major over index_1
  double centre() const;
};

struct TimingGroup {
  std::string related_pin;
  std::string timing_sense;
  std::string when;
  std::optional<DelayTable> cell_rise, cell_fall;
  int line = 0;
};

struct LibertyPin {
  std::string name;
  int line = 0;
  std::vector<TimingGroup> timing;
};

struct LibertyCell {
  std::string name;
  std::string source;
  std::vector<LibertyPin> outputs;
};

LibertyCell read_liberty_cell(const std::string& path, const std::string& cell);
LibertyCell parse_liberty_cell(const std::string& text, const std::string& cell, const std::string& source);

}  // namespace lexadd
