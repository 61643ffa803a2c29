#pragma once

#include <string>
#include <vector>

#include "kit_sources.hpp"
#include "lexgeom/rules.hpp"

namespace lexrules {

struct Options {
  std::string pdk_root;
  std::string pdk;
};

struct KitFiles {
  std::string tech;        // magic/PDK.tech
  std::string deck;        // klayout/drc/PDK_mr.drc
  std::string properties;  // klayout/tech/PDK.lyp
};

// Paths of the three sources. Throws when the kit folder or a file is missing.
KitFiles kit_files(const Options& options);

// A rule as it goes into the table, with the comment line that cites its source.
struct TableRule {
  lexgeom::Rule rule;
  int line = 0;
  std::string origin;
};

// Statements of one kit rule in the Magic drc section. Every statement that
// carries the name, has the keyword and holds the two types must give one value.
struct DrcPick {
  std::string rule;
  std::string table_name;
  std::string keyword;      // width, spacing, surround, overhang, extend, area
  std::string first_type;   // empty for any
  std::string second_type;  // empty for any
  std::vector<std::string> layers;
};

TableRule pick_drc(const DrcSection& drc, const DrcPick& pick, int lambda_nm, const std::string& source,
                   const std::string& label);

// One growth distance of a generated layer in the cifoutput style. The output
// layer's calma numbers must be those of the first table layer.
struct CifPick {
  std::string table_name;
  std::string cif_layer;
  std::string cif_types;  // empty when the name alone picks the layer
  std::string operation;  // grow, or bloat-or (distance towards '*')
  std::string output_layer;
  std::vector<std::string> layers;
};

TableRule pick_cif(const CifStyle& style, const CifPick& pick, const lexgeom::RuleTable& layers,
                   const std::string& source, const std::string& label);

// A rule the KLayout deck outputs, with the kind its check must read as.
struct DeckPick {
  std::string rule;
  std::string kind;
};

const std::vector<DrcPick>& drc_picks();
const std::vector<DeckPick>& deck_picks();
const std::vector<CifPick>& cif_picks();
const std::vector<std::string>& table_layer_names();

// Whole table text, first line included.
std::string generate(const Options& options);

}  // namespace lexrules
