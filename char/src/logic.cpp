#include "logic.hpp"

#include <cctype>
#include <cmath>

namespace lexchar {

namespace {

// Recursive descent: | and + lowest, then ^, then & * and juxtaposition, then ! and postfix '
class Parser {
 public:
  Parser(const std::string& text, const std::vector<std::string>& inputs, State state)
      : text_(text), inputs_(inputs), state_(state) {}

  bool parse() {
    const bool value = parse_or();
    skip_space();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return value;
  }

 private:
  bool parse_or() {
    bool value = parse_xor();
    while (accept('|') || accept('+')) value = parse_xor() || value;
    return value;
  }

  bool parse_xor() {
    bool value = parse_and();
    while (accept('^')) value = parse_and() != value;
    return value;
  }

  bool parse_and() {
    bool value = parse_unary();
    while (true) {
      if (accept('&') || accept('*')) {
        value = parse_unary() && value;
        continue;
      }
      skip_space();
      if (position_ < text_.size() && (text_[position_] == '(' || text_[position_] == '!' || is_name_start())) {
        value = parse_unary() && value;
        continue;
      }
      return value;
    }
  }

  bool parse_unary() {
    if (accept('!')) return !parse_unary();
    bool value;
    if (accept('(')) {
      value = parse_or();
      if (!accept(')')) fail("missing ')'");
    } else {
      value = parse_name();
    }
    while (accept('\'')) value = !value;
    return value;
  }

  bool parse_name() {
    skip_space();
    if (accept('0')) return false;
    if (accept('1')) return true;
    const size_t start = position_;
    while (position_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_')) {
      ++position_;
    }
    const std::string name = text_.substr(start, position_ - start);
    if (name.empty()) fail("expected a name");
    for (size_t i = 0; i < inputs_.size(); ++i) {
      if (inputs_[i] == name) return (state_ >> i) & 1u;
    }
    fail("'" + name + "' is not an input");
    return false;
  }

  bool is_name_start() const {
    return std::isalpha(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_';
  }

  void skip_space() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  bool accept(char c) {
    skip_space();
    if (position_ < text_.size() && text_[position_] == c) {
      ++position_;
      return true;
    }
    return false;
  }

  [[noreturn]] void fail(const std::string& what) const {
    throw CharError("function \"" + text_ + "\": " + what);
  }

  const std::string& text_;
  const std::vector<std::string>& inputs_;
  State state_;
  size_t position_ = 0;
};

}  // namespace

Function::Function(const std::string& text, const std::vector<std::string>& inputs) : text_(text) {
  if (inputs.empty() || inputs.size() > 8) throw CharError("function \"" + text + "\": 1 to 8 inputs only");
  for (State state = 0; state < (1u << inputs.size()); ++state) table_.push_back(Parser(text, inputs, state).parse());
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
