#include "function.hpp"

#include <cctype>
#include <cstring>
#include <vector>

namespace lexadd {

namespace {

// Recursive descent in Liberty's order. With no values it reads the structure alone (names are taken as
// 0) and notes where Verilog needs other text than the function's own.
class FunctionParser {
 public:
  FunctionParser(const std::string& text, const std::map<std::string, bool>* values, const std::string& source)
      : text_(text), values_(values), source_(source) {}

  bool parse() {
    const bool value = disjunction();
    skip_space();
    if (at_ != text_.size()) throw failure("unexpected '" + text_.substr(at_, 1) + "'");
    return value;
  }

  // Verilog text: the function's characters with the noted insertions, ! and ' as ~
  std::string verilog() const {
    std::string out;
    for (size_t i = 0; i <= text_.size(); ++i) {
      for (const auto* marks : {&closes_, &joins_, &opens_, &nots_}) {
        if (const auto found = marks->find(i); found != marks->end()) out += found->second;
      }
      if (i == text_.size()) break;
      const char c = text_[i];
      if (c == '\'') continue;
      out += c == '!' ? '~' : c == '*' ? '&' : c == '+' ? '|' : c;
    }
    return out;
  }

 private:
  ViewError failure(const std::string& what) const {
    return ViewError(source_ + ": function \"" + text_ + "\" does not parse at character " + std::to_string(at_ + 1) + ": " + what);
  }

  void skip_space() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  bool take(const char* marks) {
    skip_space();
    if (at_ < text_.size() && std::strchr(marks, text_[at_])) {
      ++at_;
      return true;
    }
    return false;
  }

  bool starts_operand() {
    skip_space();
    if (at_ == text_.size()) return false;
    const char c = text_[at_];
    return c == '(' || c == '!' || c == '0' || c == '1' || c == '_' || std::isalpha(static_cast<unsigned char>(c));
  }

  bool disjunction() {
    bool value = conjunction();
    while (take("|+")) value = conjunction() || value;
    return value;
  }

  // Each operand is an XOR group; where there are two or more, Verilog needs each group in parentheses
  bool conjunction() {
    struct Group {
      size_t start, end;
      bool exclusive;
    };
    std::vector<Group> groups;
    auto group = [&] {
      skip_space();
      Group item{at_, 0, false};
      const bool value = exclusive(item.exclusive);
      item.end = at_;
      while (item.end > item.start && std::isspace(static_cast<unsigned char>(text_[item.end - 1]))) --item.end;
      groups.push_back(item);
      return value;
    };
    bool value = group();
    while (true) {
      if (take("&*")) {
        value = group() && value;
      } else if (starts_operand()) {
        joins_[at_] += "& ";
        value = group() && value;
      } else {
        break;
      }
    }
    if (groups.size() > 1) {
      for (const Group& item : groups) {
        if (!item.exclusive) continue;
        opens_[item.start] += "(";
        closes_[item.end] += ")";
      }
    }
    return value;
  }

  bool exclusive(bool& any) {
    bool value = unary();
    while (take("^")) {
      value = unary() != value;
      any = true;
    }
    return value;
  }

  bool unary() {
    if (take("!")) return !unary();
    skip_space();
    const size_t start = at_;
    bool value = primary();
    while (take("'")) {
      value = !value;
      nots_[start] += "~";
    }
    return value;
  }

  bool primary() {
    skip_space();
    if (at_ == text_.size()) throw failure("operand expected at the end");
    const char c = text_[at_];
    if (c == '(') {
      ++at_;
      const bool value = disjunction();
      if (!take(")")) throw failure("')' expected");
      return value;
    }
    if (c == '0' || c == '1') {
      ++at_;
      if (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) {
        throw failure("constant is not 0 or 1");
      }
      return c == '1';
    }
    if (!std::isalpha(static_cast<unsigned char>(c)) && c != '_') throw failure("operand expected");
    const size_t start = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
    const std::string name = text_.substr(start, at_ - start);
    if (!values_) return false;
    const auto found = values_->find(name);
    if (found == values_->end()) throw failure(name + " is not an input");
    return found->second;
  }

  const std::string& text_;
  const std::map<std::string, bool>* values_;
  const std::string& source_;
  size_t at_ = 0;
  // Text before the character at a position, in this order: closing parentheses, an AND for juxtaposition,
  // opening parentheses, and a ~ for each postfix '
  std::map<size_t, std::string> closes_, joins_, opens_, nots_;
};

}  // namespace

bool evaluate_function(const std::string& function, const std::map<std::string, bool>& values, const std::string& source) {
  return FunctionParser(function, &values, source).parse();
}

std::string verilog_expression(const std::string& function, const std::string& source) {
  FunctionParser parser(function, nullptr, source);
  parser.parse();
  return parser.verilog();
}

}  // namespace lexadd
