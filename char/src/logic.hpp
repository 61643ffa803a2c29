#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace lexchar {

class CharError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// The whole text as one finite number, or nothing
std::optional<double> parse_number(const std::string& text);

// Input state: bit i is input i of the cell's input list
using State = unsigned;

// A Liberty function as a truth table over the given inputs, in Liberty's order of operators (lexadd's
// evaluate_function)
class Function {
 public:
  Function(const std::string& text, const std::vector<std::string>& inputs);
  bool operator()(State state) const { return table_.at(state); }
  const std::string& text() const { return text_; }

 private:
  std::string text_;
  std::vector<bool> table_;
};

// Liberty condition for a set of states over the inputs other than skip, e.g. "!B&CIN | B&!CIN"
std::string when_text(const std::vector<State>& states, const std::vector<std::string>& inputs, int skip);

}  // namespace lexchar
