#include "logic.hpp"

#include <cmath>
#include <map>

#include "function.hpp"

namespace lexchar {

Function::Function(const std::string& text, const std::vector<std::string>& inputs) : text_(text) {
  if (inputs.empty() || inputs.size() > 8) throw CharError("function \"" + text + "\": 1 to 8 inputs only");
  for (State state = 0; state < (1u << inputs.size()); ++state) {
    std::map<std::string, bool> values;
    for (size_t i = 0; i < inputs.size(); ++i) values[inputs[i]] = (state >> i) & 1u;
    try {
      table_.push_back(lexadd::evaluate_function(text, values, "cell.json"));
    } catch (const lexadd::ViewError& error) {
      throw CharError(error.what());
    }
  }
}

std::optional<double> parse_number(const std::string& text) {
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    return std::nullopt;
  }
  if (used == 0 || used != text.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

std::string when_text(const std::vector<State>& states, const std::vector<std::string>& inputs, int skip) {
  std::string out;
  for (State state : states) {
    std::string term;
    for (size_t i = 0; i < inputs.size(); ++i) {
      if (static_cast<int>(i) == skip) continue;
      if (!term.empty()) term += "&";
      term += ((state >> i) & 1u ? "" : "!") + inputs[i];
    }
    if (!out.empty()) out += " | ";
    out += term;
  }
  return out;
}

}  // namespace lexchar
