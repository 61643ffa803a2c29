#pragma once

#include <istream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace lexrules {

class KitError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Text without leading and trailing white space
std::string trimmed(const std::string& text);

// Logical line with backslash continuations joined, numbered by its first physical line
struct SourceLine {
  int number = 0;
  std::string text;
};

// MAGIC TECH FILE

// Top-level sections (tech, drc, cifoutput, ...) keyed by name, without comments.
std::map<std::string, std::vector<SourceLine>> read_tech_sections(std::istream& input, const std::string& source);

// Statements of the drc section that lexadd-rules reads. Values are in drc units
// (area in drc units squared), and a drc unit is lambda / scalefactor.
struct DrcStatement {
  int line = 0;
  std::string keyword;  // width, spacing, surround, overhang, extend, area
  std::vector<std::string> first_types;
  std::vector<std::string> second_types;
  long long value = 0;
  std::string option;   // touching_ok, directional, exact_width, ...
  std::string message;
  std::string rule;     // kit rule name in the message's last parentheses, or empty
};

struct DrcSection {
  int scalefactor = 1;
  std::vector<DrcStatement> statements;
};

DrcSection read_drc(const std::vector<SourceLine>& lines, const std::string& source);

// One layer or templayer of a cifoutput style and its operations.
struct CifOperation {
  int line = 0;
  std::string keyword;
  std::vector<std::string> arguments;
};

struct CifLayer {
  int line = 0;
  bool temporary = false;
  std::string name;
  std::string types;
  std::vector<CifOperation> operations;
};

struct CifStyle {
  int scalefactor = 1;
  bool nanometers = false;  // else distances are in centimicrons
  std::vector<CifLayer> layers;

  int nm_per_unit() const { return nanometers ? 1 : 10; }
  int lambda_nm() const { return scalefactor * nm_per_unit(); }
};

CifStyle read_cifoutput(const std::vector<SourceLine>& lines, const std::string& source, const std::string& style);

// Value of "version" in the tech file's version section, or empty.
std::string tech_version(const std::map<std::string, std::vector<SourceLine>>& sections);

// KLAYOUT DECK

using GdsPair = std::pair<int, int>;

struct DeckRule {
  int line = 0;
  std::string name;
  std::string kind;  // width, spacing, enclosure
  int value_nm = 0;
  std::vector<GdsPair> layers;
  std::string statement;  // the check before .output
};

// The rules named in `names`, one entry each. A name output on several lines
// must give the same rule on each.
std::vector<DeckRule> read_deck_rules(std::istream& input, const std::string& source,
                                      const std::set<std::string>& names);

// Value of the deck's `release = "..."` line, or empty.
std::string deck_release(std::istream& input);

// KLAYOUT LAYER PROPERTIES

struct LayerProperty {
  int line = 0;
  std::string name;  // li1.drawing
  int gds_layer = 0;
  int gds_datatype = 0;
};

std::vector<LayerProperty> read_layer_properties(std::istream& input, const std::string& source);

// NUMBERS

// Decimal micrometres to whole nanometres ("0.27" is 270); `power` 2 reads um^2 as nm^2.
bool micrometres_to_nm(const std::string& text, int power, long long& value);

bool read_count(const std::string& text, long long& value);

}  // namespace lexrules
