#include <cctype>
#include <set>
#include <sstream>

#include "kit_sources.hpp"

namespace lexrules {

std::string trimmed(const std::string& text) {
  const char* space = " \t\r\n";
  const size_t first = text.find_first_not_of(space);
  if (first == std::string::npos) {
    return "";
  }
  return text.substr(first, text.find_last_not_of(space) - first + 1);
}

namespace {

std::string where(const std::string& source, int line) { return source + ":" + std::to_string(line) + ": "; }

struct Token {
  std::string text;
  bool quoted = false;
};

// A quote runs to the next quote or, as in a few kit messages, to the end of the line.
std::vector<Token> tokens_of(const std::string& text) {
  std::vector<Token> tokens;
  size_t position = 0;
  while (position < text.size()) {
    if (std::isspace(static_cast<unsigned char>(text[position]))) {
      ++position;
      continue;
    }
    Token token;
    if (text[position] == '"') {
      const size_t close = text.find('"', position + 1);
      const size_t stop = close == std::string::npos ? text.size() : close;
      token.text = text.substr(position + 1, stop - position - 1);
      token.quoted = true;
      position = close == std::string::npos ? text.size() : close + 1;
    } else {
      size_t stop = position;
      while (stop < text.size() && !std::isspace(static_cast<unsigned char>(text[stop]))) {
        ++stop;
      }
      token.text = text.substr(position, stop - position);
      position = stop;
    }
    tokens.push_back(token);
  }
  return tokens;
}

std::vector<std::string> split_types(const std::string& text) {
  std::vector<std::string> types;
  std::string type;
  std::istringstream stream(text);
  while (std::getline(stream, type, ',')) {
    if (!type.empty()) {
      types.push_back(type);
    }
  }
  return types;
}

// Kit rule name in the last parentheses of a message. Compound names such as
// "(licon.9 + psdm.5a)" give none.
std::string rule_name_of(const std::string& message) {
  const size_t open = message.rfind('(');
  if (open == std::string::npos) {
    return "";
  }
  const size_t close = message.find(')', open);
  if (close == std::string::npos) {
    return "";
  }
  const std::string name = trimmed(message.substr(open + 1, close - open - 1));
  if (name.empty() || name.find('.') == std::string::npos) {
    return "";
  }
  for (char c : name) {
    const bool allowed = std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '/' || c == '-';
    if (!allowed) {
      return "";
    }
  }
  return name;
}

const std::set<std::string> ignored_drc_keywords = {
    "widespacing", "maxwidth", "rect_only", "edge4way", "edge",     "exact_overlap", "no_overlap",
    "angles",      "off_grid", "cifstyle",  "cifwidth", "cifspacing", "cifarea",     "cifmaxwidth",
    "stepsize",    "variants", "option"};

const std::set<std::string> spacing_adjacency = {"touching_ok", "touching_illegal", "surround_ok"};
const std::set<std::string> surround_presence = {"absence_ok", "absence_illegal", "directional"};

const std::set<std::string> cif_style_keywords = {"scalefactor", "options", "gridlimit", "stepsize", "render",
                                                  "variants"};

}  // namespace

// SECTIONS

std::map<std::string, std::vector<SourceLine>> read_tech_sections(std::istream& input, const std::string& source) {
  std::vector<SourceLine> logical;
  std::string physical;
  int number = 0;
  bool continued = false;
  while (std::getline(input, physical)) {
    ++number;
    std::string text = trimmed(physical);
    if (!continued && (text.empty() || text[0] == '#')) {
      continue;
    }
    const bool continues = !text.empty() && text.back() == '\\';
    if (continues) {
      text.pop_back();
    }
    if (continued) {
      logical.back().text += " " + text;
    } else {
      logical.push_back({number, text});
    }
    continued = continues;
  }
  if (input.bad()) {
    throw KitError("cannot read " + source);
  }

  std::map<std::string, std::vector<SourceLine>> sections;
  std::map<std::string, int> opened_on;
  std::string open_section;
  int open_line = 0;
  for (const SourceLine& line : logical) {
    const std::string text = trimmed(line.text);
    if (open_section.empty()) {
      if (text.find_first_of(" \t") != std::string::npos) {
        throw KitError(where(source, line.number) + "expected a section name, found '" + text + "'");
      }
      if (opened_on.count(text) != 0) {
        throw KitError(where(source, line.number) + "section " + text + " appears twice (first on line " +
                       std::to_string(opened_on[text]) + ")");
      }
      open_section = text;
      open_line = line.number;
      opened_on[text] = line.number;
      sections[text];
    } else if (text == "end") {
      open_section.clear();
    } else {
      sections[open_section].push_back({line.number, text});
    }
  }
  if (!open_section.empty()) {
    throw KitError(source + ": section " + open_section + " opened on line " + std::to_string(open_line) +
                   " has no end");
  }
  return sections;
}

std::string tech_version(const std::map<std::string, std::vector<SourceLine>>& sections) {
  auto found = sections.find("version");
  if (found == sections.end()) {
    return "";
  }
  for (const SourceLine& line : found->second) {
    const std::vector<Token> tokens = tokens_of(line.text);
    if (tokens.size() == 2 && tokens[0].text == "version") {
      return tokens[1].text;
    }
  }
  return "";
}

// DRC SECTION

DrcSection read_drc(const std::vector<SourceLine>& lines, const std::string& source) {
  DrcSection section;
  bool style_seen = false;

  for (const SourceLine& line : lines) {
    const std::vector<Token> tokens = tokens_of(line.text);
    const std::string& keyword = tokens[0].text;
    const std::string at = where(source, line.number);

    if (keyword == "style") {
      if (style_seen) {
        throw KitError(at + "a second drc style; lexadd-rules reads a drc section with one style");
      }
      style_seen = true;
      continue;
    }
    if (keyword == "scalefactor") {
      long long factor = 0;
      if (tokens.size() != 2 || !read_count(tokens[1].text, factor) || factor == 0) {
        throw KitError(at + "garbled scalefactor statement (expected 'scalefactor FACTOR')");
      }
      section.scalefactor = static_cast<int>(factor);
      continue;
    }
    if (ignored_drc_keywords.count(keyword) != 0) {
      continue;
    }

    // Statement shapes as the Magic technology manual gives them
    std::string usage;
    size_t fields = 0;  // tokens before the message
    if (keyword == "width") {
      usage = "width TYPES DISTANCE \"MESSAGE\"";
      fields = 3;
    } else if (keyword == "spacing") {
      usage = "spacing TYPES1 TYPES2 DISTANCE ADJACENCY \"MESSAGE\"";
      fields = tokens.size() > 4 && tokens[4].text == "corner_ok" ? 6 : 5;
    } else if (keyword == "surround") {
      usage = "surround TYPES1 TYPES2 DISTANCE PRESENCE \"MESSAGE\"";
      fields = 5;
    } else if (keyword == "overhang") {
      usage = "overhang TYPES1 TYPES2 DISTANCE \"MESSAGE\"";
      fields = 4;
    } else if (keyword == "extend") {
      usage = "extend TYPES1 TYPES2 DISTANCE [exact_width] \"MESSAGE\"";
      fields = tokens.size() > 4 && tokens[4].text == "exact_width" ? 5 : 4;
    } else if (keyword == "area") {
      usage = "area TYPES AREA HORIZON \"MESSAGE\"";
      fields = 4;
    } else {
      throw KitError(at + "unknown drc statement '" + keyword + "'");
    }

    const std::string garbled = at + "garbled " + keyword + " statement (expected '" + usage + "')";
    if (tokens.size() != fields + 1 || !tokens.back().quoted) {
      throw KitError(garbled);
    }
    for (size_t index = 1; index < fields; ++index) {
      if (tokens[index].quoted) {
        throw KitError(garbled);
      }
    }

    DrcStatement statement;
    statement.line = line.number;
    statement.keyword = keyword;
    statement.message = tokens.back().text;
    statement.rule = rule_name_of(statement.message);
    statement.first_types = split_types(tokens[1].text);

    const size_t value_index = keyword == "width" || keyword == "area" ? 2 : 3;
    if (!read_count(tokens[value_index].text, statement.value)) {
      throw KitError(garbled + ": '" + tokens[value_index].text + "' is not a non-negative integer");
    }
    if (keyword == "area") {
      long long horizon = 0;
      if (!read_count(tokens[3].text, horizon)) {
        throw KitError(garbled + ": '" + tokens[3].text + "' is not a non-negative integer");
      }
    } else if (keyword != "width") {
      statement.second_types = split_types(tokens[2].text);
    }
    if (fields > 4) {
      statement.option = tokens[4].text;
    }
    if (keyword == "spacing" && fields == 5 && spacing_adjacency.count(statement.option) == 0) {
      throw KitError(garbled + ": unknown adjacency '" + statement.option + "'");
    }
    if (keyword == "surround" && surround_presence.count(statement.option) == 0) {
      throw KitError(garbled + ": unknown presence '" + statement.option + "'");
    }
    if (statement.first_types.empty() || (value_index == 3 && statement.second_types.empty())) {
      throw KitError(garbled + ": empty type list");
    }
    section.statements.push_back(statement);
  }
  return section;
}

// CIFOUTPUT SECTION

CifStyle read_cifoutput(const std::vector<SourceLine>& lines, const std::string& source, const std::string& style) {
  CifStyle result;
  bool inside = false;
  bool found = false;
  bool scalefactor_seen = false;

  for (const SourceLine& line : lines) {
    const std::vector<Token> tokens = tokens_of(line.text);
    const std::string& keyword = tokens[0].text;
    const std::string at = where(source, line.number);

    if (keyword == "style") {
      inside = tokens.size() >= 2 && tokens[1].text == style;
      if (inside && found) {
        throw KitError(at + "cifoutput style " + style + " appears twice");
      }
      found = found || inside;
      continue;
    }
    if (!inside) {
      continue;
    }

    if (keyword == "scalefactor") {
      // scalefactor SCALE [REDUCER] [nanometers]
      long long scale = 0;
      long long reducer = 0;
      bool good = tokens.size() >= 2 && tokens.size() <= 4 && read_count(tokens[1].text, scale) && scale > 0;
      for (size_t index = 2; good && index < tokens.size(); ++index) {
        if (tokens[index].text == "nanometers") {
          result.nanometers = true;
        } else if (index != 2 || !read_count(tokens[index].text, reducer)) {
          good = false;
        }
      }
      if (!good) {
        throw KitError(at + "garbled scalefactor statement (expected 'scalefactor SCALE [REDUCER] [nanometers]')");
      }
      result.scalefactor = static_cast<int>(scale);
      scalefactor_seen = true;
    } else if (keyword == "layer" || keyword == "templayer") {
      if (tokens.size() < 2 || tokens.size() > 3) {
        throw KitError(at + "garbled " + keyword + " statement (expected '" + keyword + " NAME [TYPES]')");
      }
      CifLayer layer;
      layer.line = line.number;
      layer.temporary = keyword == "templayer";
      layer.name = tokens[1].text;
      layer.types = tokens.size() == 3 ? tokens[2].text : "";
      result.layers.push_back(layer);
    } else if (cif_style_keywords.count(keyword) != 0) {
      continue;
    } else if (result.layers.empty()) {
      throw KitError(at + "operation '" + keyword + "' before any layer of cifoutput style " + style);
    } else {
      CifOperation operation;
      operation.line = line.number;
      operation.keyword = keyword;
      for (size_t index = 1; index < tokens.size(); ++index) {
        operation.arguments.push_back(tokens[index].text);
      }
      result.layers.back().operations.push_back(operation);
    }
  }

  if (!found) {
    throw KitError(source + ": no cifoutput style " + style);
  }
  if (!scalefactor_seen) {
    throw KitError(source + ": cifoutput style " + style + " has no scalefactor");
  }
  return result;
}

// NUMBERS

bool read_count(const std::string& text, long long& value) {
  if (text.empty() || text.size() > 15) {
    return false;
  }
  value = 0;
  for (char c : text) {
    if (c < '0' || c > '9') {
      return false;
    }
    value = value * 10 + (c - '0');
  }
  return true;
}

bool micrometres_to_nm(const std::string& text, int power, long long& value) {
  const size_t point = text.find('.');
  const std::string whole = text.substr(0, point);
  std::string fraction = point == std::string::npos ? "" : text.substr(point + 1);
  const size_t places = power == 2 ? 6 : 3;
  if (whole.empty() && fraction.empty()) {
    return false;
  }

  // digits past a nanometre must be zero
  while (fraction.size() > places) {
    if (fraction.back() != '0') {
      return false;
    }
    fraction.pop_back();
  }
  fraction.resize(places, '0');

  long long whole_value = 0;
  long long fraction_value = 0;
  if (!whole.empty() && !read_count(whole, whole_value)) {
    return false;
  }
  if (!read_count(fraction, fraction_value)) {
    return false;
  }
  const long long scale = power == 2 ? 1000000 : 1000;
  value = whole_value * scale + fraction_value;
  return true;
}

}  // namespace lexrules
