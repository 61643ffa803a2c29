#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace lexgeom {

class RuleError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct LayerSpec {
  std::string name;  // kit name, e.g. li1.drawing
  int gds_layer = 0;
  int gds_datatype = 0;
};

struct Rule {
  std::string name;  // kit rule name, e.g. poly.1a
  std::string kind;  // width, spacing, enclosure, extension, area, grow
  int value_nm = 0;  // area rules: nm^2
  std::vector<std::string> layers;
};

// Text table written by lexadd-rules:
//   layer NAME GDS DATATYPE
//   rule NAME KIND VALUE_NM LAYER [LAYER]
class RuleTable {
 public:
  static RuleTable load(const std::string& path);
  static RuleTable parse(std::istream& input, const std::string& source);

  const LayerSpec& layer(const std::string& name) const;
  bool has_layer(const std::string& name) const;
  const std::vector<LayerSpec>& layers() const { return layer_list_; }

  int value(const std::string& rule_name) const;
  const Rule& rule(const std::string& rule_name) const;
  bool has_rule(const std::string& rule_name) const;
  const std::vector<Rule>& rules() const { return rule_list_; }

  const std::string& source() const { return source_; }

  void add_layer(LayerSpec spec);
  void add_rule(Rule rule);

 private:
  std::string source_;
  std::vector<LayerSpec> layer_list_;
  std::vector<Rule> rule_list_;
  std::map<std::string, size_t> layer_index_;
  std::map<std::string, size_t> rule_index_;
};

}  // namespace lexgeom
