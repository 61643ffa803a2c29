#pragma once

#include "lexgeom/cell.hpp"

namespace lexgeom::test {

inline RuleTable small_rules() {
  RuleTable rules;
  const struct {
    const char* name;
    int layer, datatype;
  } layers[] = {
      {"nwell.drawing", 64, 20}, {"nwell.pin", 64, 16},      {"nwell.label", 64, 5},
      {"pwell.pin", 122, 16},    {"pwell.label", 64, 59},    {"diff.drawing", 65, 20},
      {"poly.drawing", 66, 20},  {"licon1.drawing", 66, 44}, {"npc.drawing", 95, 20},
      {"nsdm.drawing", 93, 44},  {"psdm.drawing", 94, 20},   {"hvtp.drawing", 78, 44},
      {"li1.drawing", 67, 20},   {"li1.pin", 67, 16},        {"li1.label", 67, 5},
      {"mcon.drawing", 67, 44},  {"met1.drawing", 68, 20},   {"met1.pin", 68, 16},
      {"met1.label", 68, 5},     {"met2.drawing", 69, 20},   {"areaid.standardc", 81, 4},
      {"prBoundary.boundary", 235, 4},
  };
  for (const auto& layer : layers) rules.add_layer({layer.name, layer.layer, layer.datatype});
  rules.add_rule({"licon.1", "width", 170, {"licon1.drawing"}});
  rules.add_rule({"mcon.1", "width", 170, {"mcon.drawing"}});
  return rules;
}

}  // namespace lexgeom::test
