#include "lexgeom/rules.hpp"

#include <charconv>
#include <fstream>
#include <set>
#include <sstream>

namespace lexgeom {

namespace {

constexpr int grid_step_nm = 5;
constexpr int largest_gds_number = 65535;

const std::set<std::string> rule_kinds = {"width", "spacing", "enclosure", "extension", "area", "grow"};

// Comments run from '#' to the end of the line.
std::vector<std::string> tokens_of(const std::string& line) {
  std::istringstream stream(line.substr(0, line.find('#')));
  std::vector<std::string> tokens;
  std::string token;
  while (stream >> token) {
    tokens.push_back(token);
  }
  return tokens;
}

// Digits only, so signs, spaces and fractions are refused.
bool read_count(const std::string& text, int& value) {
  if (text.empty() || text[0] < '0' || text[0] > '9') {
    return false;
  }
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, value);
  return error == std::errc() && stop == end;
}

std::string table_name(const std::string& source) { return source.empty() ? "the rule table" : source; }

int read_count_or_throw(const std::string& text, const std::string& what) {
  int value = 0;
  if (!read_count(text, value)) {
    throw RuleError(what + " '" + text + "' is not a non-negative integer");
  }
  return value;
}

// Width and area rules apply to one layer, enclosure and extension to two.
void check_layer_count(const Rule& rule) {
  const size_t count = rule.layers.size();
  const bool two_layers = rule.kind == "enclosure" || rule.kind == "extension";
  const bool one_layer = rule.kind == "width" || rule.kind == "area";
  if (two_layers && count != 2) {
    throw RuleError(rule.kind + " rule " + rule.name + " needs two layers (outer or first, then inner or second)");
  }
  if (one_layer && count != 1) {
    throw RuleError(rule.kind + " rule " + rule.name + " takes one layer");
  }
  if (count < 1 || count > 2) {
    throw RuleError("rule " + rule.name + " takes one or two layers");
  }
}

}  // namespace

// READING

RuleTable RuleTable::load(const std::string& path) {
  std::ifstream input(path);
  if (!input) {
    throw RuleError("cannot open " + path);
  }
  return parse(input, path);
}

RuleTable RuleTable::parse(std::istream& input, const std::string& source) {
  RuleTable table;
  table.source_ = source;

  std::map<std::string, int> layer_lines;
  std::map<std::string, int> rule_lines;
  std::string line;
  int number = 0;

  while (std::getline(input, line)) {
    ++number;
    const std::string where = source + ":" + std::to_string(number) + ": ";
    const std::vector<std::string> tokens = tokens_of(line);
    if (tokens.empty()) {
      continue;
    }

    try {
      if (tokens[0] == "layer") {
        if (tokens.size() != 4) {
          throw RuleError("expected 'layer NAME GDS DATATYPE'");
        }
        LayerSpec spec;
        spec.name = tokens[1];
        spec.gds_layer = read_count_or_throw(tokens[2], "GDS layer");
        spec.gds_datatype = read_count_or_throw(tokens[3], "GDS datatype");
        auto first = layer_lines.find(spec.name);
        if (first != layer_lines.end()) {
          throw RuleError("duplicate layer " + spec.name + " (first on line " + std::to_string(first->second) + ")");
        }
        table.add_layer(spec);
        layer_lines[spec.name] = number;

      } else if (tokens[0] == "rule") {
        if (tokens.size() != 5 && tokens.size() != 6) {
          throw RuleError("expected 'rule NAME KIND VALUE_NM LAYER [LAYER]'");
        }
        Rule rule;
        rule.name = tokens[1];
        rule.kind = tokens[2];
        if (rule_kinds.count(rule.kind) == 0) {
          throw RuleError("unknown rule kind '" + rule.kind + "' for rule " + rule.name +
                          " (expected width, spacing, enclosure, extension, area or grow)");
        }
        rule.value_nm = read_count_or_throw(tokens[3], "value of rule " + rule.name);
        rule.layers.assign(tokens.begin() + 4, tokens.end());
        auto first = rule_lines.find(rule.name);
        if (first != rule_lines.end()) {
          throw RuleError("duplicate rule " + rule.name + " (first on line " + std::to_string(first->second) + ")");
        }
        table.add_rule(rule);
        rule_lines[rule.name] = number;

      } else {
        throw RuleError("expected 'layer NAME GDS DATATYPE' or 'rule NAME KIND VALUE_NM LAYER [LAYER]'");
      }
    } catch (const RuleError& error) {
      throw RuleError(where + error.what());
    }
  }

  if (input.bad()) {
    throw RuleError("cannot read " + source);
  }
  return table;
}

// BUILDING

void RuleTable::add_layer(LayerSpec spec) {
  if (spec.name.empty()) {
    throw RuleError("layer without a name");
  }
  if (spec.gds_layer < 0 || spec.gds_layer > largest_gds_number || spec.gds_datatype < 0 ||
      spec.gds_datatype > largest_gds_number) {
    throw RuleError("layer " + spec.name + " has GDS number " + std::to_string(spec.gds_layer) + "/" +
                    std::to_string(spec.gds_datatype) + " outside 0 to " + std::to_string(largest_gds_number));
  }
  if (layer_index_.count(spec.name) != 0) {
    throw RuleError("duplicate layer " + spec.name);
  }
  layer_index_[spec.name] = layer_list_.size();
  layer_list_.push_back(std::move(spec));
}

void RuleTable::add_rule(Rule rule) {
  if (rule.name.empty()) {
    throw RuleError("rule without a name");
  }
  if (rule_kinds.count(rule.kind) == 0) {
    throw RuleError("unknown rule kind '" + rule.kind + "' for rule " + rule.name);
  }
  check_layer_count(rule);
  for (const std::string& layer : rule.layers) {
    if (layer_index_.count(layer) == 0) {
      throw RuleError("rule " + rule.name + " names layer " + layer + ", which is not declared above it");
    }
  }
  if (rule.value_nm < 0) {
    throw RuleError("rule " + rule.name + " has a negative value");
  }
  if (rule.kind != "area" && rule.value_nm % grid_step_nm != 0) {
    throw RuleError("rule " + rule.name + " value " + std::to_string(rule.value_nm) + " nm is off the " +
                    std::to_string(grid_step_nm) + " nm grid");
  }
  if (rule_index_.count(rule.name) != 0) {
    throw RuleError("duplicate rule " + rule.name);
  }
  rule_index_[rule.name] = rule_list_.size();
  rule_list_.push_back(std::move(rule));
}

// LOOKUP

const LayerSpec& RuleTable::layer(const std::string& name) const {
  auto found = layer_index_.find(name);
  if (found == layer_index_.end()) {
    throw RuleError("layer " + name + " missing from " + table_name(source_));
  }
  return layer_list_[found->second];
}

bool RuleTable::has_layer(const std::string& name) const { return layer_index_.count(name) != 0; }

int RuleTable::value(const std::string& rule_name) const { return rule(rule_name).value_nm; }

const Rule& RuleTable::rule(const std::string& rule_name) const {
  auto found = rule_index_.find(rule_name);
  if (found == rule_index_.end()) {
    throw RuleError("rule " + rule_name + " missing from " + table_name(source_));
  }
  return rule_list_[found->second];
}

bool RuleTable::has_rule(const std::string& rule_name) const { return rule_index_.count(rule_name) != 0; }

}  // namespace lexgeom
