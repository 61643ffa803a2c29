#include <cctype>
#include <regex>

#include "kit_sources.hpp"

namespace lexrules {

namespace {

struct Call {
  std::string method;
  std::vector<std::string> arguments;
};

// Arguments of the call whose '(' is at `open`, split at top-level commas.
bool read_arguments(const std::string& text, size_t open, size_t& close, std::vector<std::string>& arguments) {
  int depth = 0;
  char quote = 0;
  std::string current;
  for (size_t index = open; index < text.size(); ++index) {
    const char c = text[index];
    if (quote != 0) {
      current += c;
      if (c == quote) {
        quote = 0;
      }
      continue;
    }
    if (c == '"' || c == '\'') {
      quote = c;
      current += c;
    } else if (c == '(') {
      if (depth++ > 0) {
        current += c;
      }
    } else if (c == ')') {
      if (--depth == 0) {
        const std::string last = trimmed(current);
        if (!last.empty() || !arguments.empty()) {
          arguments.push_back(last);
        }
        close = index;
        return true;
      }
      current += c;
    } else if (c == ',' && depth == 1) {
      arguments.push_back(trimmed(current));
      current.clear();
    } else {
      current += c;
    }
  }
  return false;
}

bool is_identifier_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_identifier_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

std::string leading_identifier(const std::string& text) {
  size_t stop = 0;
  if (text.empty() || !is_identifier_start(text[0])) {
    return "";
  }
  while (stop < text.size() && is_identifier_char(text[stop])) {
    ++stop;
  }
  return text.substr(0, stop);
}

// RECEIVER.method(...).method(...) or false
bool read_chain(const std::string& text, std::string& receiver, std::vector<Call>& calls) {
  receiver = leading_identifier(text);
  if (receiver.empty()) {
    return false;
  }
  size_t position = receiver.size();
  while (position < text.size()) {
    if (text[position] != '.') {
      return false;
    }
    const std::string method = leading_identifier(text.substr(position + 1));
    if (method.empty()) {
      return false;
    }
    position += 1 + method.size();
    Call call;
    call.method = method;
    if (position < text.size() && text[position] == '(') {
      size_t close = 0;
      if (!read_arguments(text, position, close, call.arguments)) {
        return false;
      }
      position = close + 1;
    }
    calls.push_back(call);
  }
  return true;
}

class Deck {
 public:
  Deck(std::istream& input, const std::string& source) : source_(source) {
    static const std::regex assignment(R"(^\s*([A-Za-z_]\w*)\s*=(?!=)\s*(.*?)\s*$)");
    std::string text;
    int number = 0;
    while (std::getline(input, text)) {
      ++number;
      lines_.push_back({number, text});
      std::smatch match;
      if (trimmed(text).rfind('#', 0) != 0 && std::regex_match(text, match, assignment)) {
        assignments_[match[1]].push_back({number, match[2]});
      }
    }
    if (input.bad()) {
      throw KitError("cannot read " + source);
    }
  }

  const std::vector<SourceLine>& lines() const { return lines_; }

  // GDS layer of a deck variable, through its assignments
  GdsPair layer_of(const std::string& name, int line, int depth = 0) const {
    const std::string at = source_ + ":" + std::to_string(line) + ": ";
    if (depth > 16) {
      throw KitError(at + "cannot trace layer '" + name + "' to a GDS layer");
    }
    const SourceLine* last = latest_assignment(name, line);
    if (last == nullptr) {
      throw KitError(at + "no assignment of layer '" + name + "' above this line");
    }

    static const std::regex layer_call(R"(\b(?:polygons|input)\(([^)]*)\))");
    std::smatch match;
    if (std::regex_search(last->text, match, layer_call)) {
      std::vector<std::string> arguments;
      size_t close = 0;
      read_arguments("(" + std::string(match[1]) + ")", 0, close, arguments);
      return pair_of(arguments, last->number, depth);
    }
    const std::string first = leading_identifier(last->text);
    if (first.empty() || first == name) {
      throw KitError(source_ + ":" + std::to_string(last->number) + ": cannot trace layer '" + name +
                     "' to a GDS layer");
    }
    return layer_of(first, last->number, depth + 1);
  }

  // Expression used as a layer argument, e.g. "npc" or "via.or(mcon)"
  GdsPair layer_of_expression(const std::string& expression, int line) const {
    const std::string name = leading_identifier(expression);
    if (name.empty()) {
      throw KitError(source_ + ":" + std::to_string(line) + ": cannot read layer '" + expression + "'");
    }
    return layer_of(name, line);
  }

 private:
  const SourceLine* latest_assignment(const std::string& name, int line) const {
    auto found = assignments_.find(name);
    if (found == assignments_.end()) {
      return nullptr;
    }
    const SourceLine* last = nullptr;
    for (const SourceLine& assignment : found->second) {
      if (assignment.number < line) {
        last = &assignment;
      }
    }
    return last;
  }

  // polygons(L, D), polygons("L/D") or polygons(name) with name = "L/D"
  GdsPair pair_of(const std::vector<std::string>& arguments, int line, int depth) const {
    const std::string at = source_ + ":" + std::to_string(line) + ": ";
    long long layer = 0;
    long long datatype = 0;
    if (arguments.size() == 2 && read_count(arguments[0], layer) && read_count(arguments[1], datatype)) {
      return {static_cast<int>(layer), static_cast<int>(datatype)};
    }
    if (arguments.size() != 1) {
      throw KitError(at + "garbled layer input (expected (LAYER, DATATYPE) or (\"LAYER/DATATYPE\"))");
    }
    std::string text = arguments[0];
    if (!text.empty() && is_identifier_start(text[0])) {
      if (depth > 16) {
        throw KitError(at + "cannot trace '" + text + "' to a GDS layer");
      }
      const SourceLine* value = latest_assignment(text, line);
      if (value == nullptr) {
        throw KitError(at + "no assignment of '" + text + "' above this line");
      }
      return pair_of({value->text}, value->number, depth + 1);
    }
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front()) {
      text = text.substr(1, text.size() - 2);
      const size_t slash = text.find('/');
      if (slash != std::string::npos && read_count(text.substr(0, slash), layer) &&
          read_count(text.substr(slash + 1), datatype)) {
        return {static_cast<int>(layer), static_cast<int>(datatype)};
      }
    }
    throw KitError(at + "garbled layer input '" + arguments[0] + "' (expected \"LAYER/DATATYPE\")");
  }

  std::string source_;
  std::vector<SourceLine> lines_;
  std::map<std::string, std::vector<SourceLine>> assignments_;
};

std::string describe(const DeckRule& rule) {
  std::string text = rule.kind + " " + std::to_string(rule.value_nm) + " nm on";
  for (const GdsPair& layer : rule.layers) {
    text += " " + std::to_string(layer.first) + "/" + std::to_string(layer.second);
  }
  return text;
}

}  // namespace

// RULES

std::vector<DeckRule> read_deck_rules(std::istream& input, const std::string& source,
                                      const std::set<std::string>& names) {
  const Deck deck(input, source);
  static const std::regex output_call(R"(\.output\(\s*["']([^"']*)["'])");

  std::vector<DeckRule> rules;
  for (const SourceLine& line : deck.lines()) {
    if (trimmed(line.text).rfind('#', 0) == 0) {
      continue;
    }
    std::smatch match;
    if (!std::regex_search(line.text, match, output_call) || names.count(match[1]) == 0) {
      continue;
    }

    DeckRule rule;
    rule.line = line.number;
    rule.name = match[1];
    rule.statement = trimmed(line.text.substr(0, static_cast<size_t>(match.position(0))));
    const std::string at = source + ":" + std::to_string(line.number) + ": ";
    const std::string& expression = rule.statement;

    std::string receiver;
    std::vector<Call> calls;
    if (!read_chain(expression, receiver, calls) || calls.empty()) {
      throw KitError(at + "cannot read rule " + rule.name + " from '" + expression + "'");
    }
    const Call& check = calls.back();
    const GdsPair subject = deck.layer_of(receiver, line.number);

    // The last call is the check. A trailing not(LAYER) flags any part outside LAYER,
    // which is an enclosure of zero.
    std::string value_text;
    if ((check.method == "width" || check.method == "space") && !check.arguments.empty()) {
      rule.kind = check.method == "width" ? "width" : "spacing";
      value_text = check.arguments[0];
      rule.layers = {subject};
    } else if ((check.method == "separation" || check.method == "enclosing") && check.arguments.size() >= 2) {
      rule.kind = check.method == "separation" ? "spacing" : "enclosure";
      value_text = check.arguments[1];
      rule.layers = {subject, deck.layer_of_expression(check.arguments[0], line.number)};
    } else if (check.method == "not" && check.arguments.size() == 1) {
      rule.kind = "enclosure";
      value_text = "0";
      rule.layers = {deck.layer_of_expression(check.arguments[0], line.number), subject};
    } else {
      throw KitError(at + "cannot read rule " + rule.name + " from '" + expression +
                     "' (expected width, space, separation, enclosing or not)");
    }

    long long value = 0;
    if (!micrometres_to_nm(value_text, 1, value)) {
      throw KitError(at + "garbled value '" + value_text + "' for rule " + rule.name +
                     " (expected micrometres in whole nanometres)");
    }
    rule.value_nm = static_cast<int>(value);

    // same name twice, as in the deck's two SRAM branches
    bool known = false;
    for (const DeckRule& earlier : rules) {
      if (earlier.name != rule.name) {
        continue;
      }
      if (earlier.kind != rule.kind || earlier.value_nm != rule.value_nm || earlier.layers != rule.layers) {
        throw KitError(source + ": rule " + rule.name + " differs between line " + std::to_string(earlier.line) +
                       " (" + describe(earlier) + ") and line " + std::to_string(rule.line) + " (" + describe(rule) +
                       ")");
      }
      known = true;
    }
    if (!known) {
      rules.push_back(rule);
    }
  }
  return rules;
}

std::string deck_release(std::istream& input) {
  static const std::regex release(R"(^\s*release\s*=\s*["']([^"']*)["'])");
  std::string text;
  while (std::getline(input, text)) {
    std::smatch match;
    if (std::regex_search(text, match, release)) {
      return match[1];
    }
  }
  return "";
}

}  // namespace lexrules
