#pragma once

#include <string>
#include <vector>

#include "characterise.hpp"

namespace lexchar {

// A whole library holding one cell; its first line names the generator
std::string liberty_text(const CellResult& result);

// One library from per-cell libraries of one corner, whose headers must agree
std::string merge_liberty(const std::vector<std::string>& texts, const std::vector<std::string>& sources);

}  // namespace lexchar
