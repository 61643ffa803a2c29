#include "generator.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace lexrules {

namespace fs = std::filesystem;

namespace {

bool holds(const std::vector<std::string>& types, const std::string& type) {
  return type.empty() || std::find(types.begin(), types.end(), type) != types.end();
}

std::string line_list(const std::vector<int>& lines) {
  std::string text = lines.size() == 1 ? "line " : "lines ";
  for (size_t index = 0; index < lines.size(); ++index) {
    text += (index == 0 ? "" : ", ") + std::to_string(lines[index]);
  }
  return text;
}

std::string joined(const std::vector<std::string>& words) {
  std::string text;
  for (const std::string& word : words) {
    text += (text.empty() ? "" : " ") + word;
  }
  return text;
}

std::ifstream open_source(const std::string& path) {
  std::ifstream input(path);
  if (!input) {
    throw KitError("cannot open " + path);
  }
  return input;
}

const std::vector<SourceLine>& section_lines(const std::map<std::string, std::vector<SourceLine>>& sections,
                                            const std::string& name, const std::string& source) {
  auto found = sections.find(name);
  if (found == sections.end()) {
    throw KitError(source + ": no " + name + " section");
  }
  return found->second;
}

std::string table_kind(const std::string& keyword) {
  if (keyword == "surround") {
    return "enclosure";
  }
  if (keyword == "overhang" || keyword == "extend") {
    return "extension";
  }
  return keyword;
}

}  // namespace

// SELECTION

const std::vector<std::string>& table_layer_names() {
  static const std::vector<std::string> names = {
      "nwell.drawing", "nwell.pin",        "nwell.label",        "pwell.drawing", "pwell.pin",     "pwell.label",
      "diff.drawing",  "tap.drawing",      "poly.drawing",       "licon1.drawing", "npc.drawing",  "nsdm.drawing",
      "psdm.drawing",  "hvtp.drawing",     "li1.drawing",        "li1.pin",       "li1.label",     "mcon.drawing",
      "met1.drawing",  "met1.pin",         "met1.label",         "via.drawing",   "met2.drawing",  "met2.pin",
      "met2.label",    "areaid.standardc", "prBoundary.boundary"};
  return names;
}

// Types pick the low-voltage, standard-cell statement where a name has several.
const std::vector<DrcPick>& drc_picks() {
  static const std::vector<DrcPick> picks = {
      {"nwell.1", "nwell.1", "width", "allnwell", "", {"nwell.drawing"}},
      {"nwell.2a", "nwell.2a", "spacing", "allnwell", "allnwell", {"nwell.drawing"}},
      {"diff/tap.1", "diff/tap.1", "width", "*ndiff", "", {"diff.drawing"}},
      {"diff/tap.3", "diff/tap.3", "spacing", "alldifflv", "alldifflv", {"diff.drawing"}},
      {"diff/tap.8", "diff/tap.8", "surround", "*pdiff", "allnwell", {"nwell.drawing", "diff.drawing"}},
      {"diff/tap.9", "diff/tap.9", "spacing", "*ndiff", "allnwell", {"diff.drawing", "nwell.drawing"}},
      {"diff/tap.10", "diff/tap.10", "surround", "*nsd", "allnwell", {"nwell.drawing", "tap.drawing"}},
      {"diff/tap.11", "diff/tap.11", "spacing", "*psd", "allnwell", {"tap.drawing", "nwell.drawing"}},
      {"hvtp.4", "hvtp.4.devices", "spacing", "pfethvt", "scpfet", {"diff.drawing", "diff.drawing"}},
      {"poly.1a", "poly.1a", "width", "allpoly", "", {"poly.drawing"}},
      {"poly.2", "poly.2", "spacing", "allpoly", "allpoly", {"poly.drawing"}},
      {"poly.4", "poly.4", "spacing", "allpolynonfet", "*ndiff", {"poly.drawing", "diff.drawing"}},
      {"poly.7", "poly.7", "overhang", "*ndiff", "scnfet", {"diff.drawing", "poly.drawing"}},
      {"poly.8", "poly.8", "overhang", "*poly", "allfetsspecial", {"poly.drawing", "diff.drawing"}},
      {"licon.1", "licon.1", "width", "ndc/li", "", {"licon1.drawing"}},
      {"licon.2", "licon.2", "spacing", "", "", {"licon1.drawing"}},
      {"licon.5a", "licon.5a", "surround", "ndc/a", "", {"diff.drawing", "licon1.drawing"}},
      {"licon.5c", "licon.5c", "surround", "ndc/a", "", {"diff.drawing", "licon1.drawing"}},
      {"licon.8", "licon.8", "surround", "pc/a", "", {"poly.drawing", "licon1.drawing"}},
      {"licon.8a", "licon.8a", "surround", "pc/a", "", {"poly.drawing", "licon1.drawing"}},
      {"licon.11", "licon.11", "spacing", "ndc", "nfet", {"licon1.drawing", "poly.drawing"}},
      {"licon.11", "licon.11.stdcell", "spacing", "ndc", "scnfet", {"licon1.drawing", "poly.drawing"}},
      {"licon.14", "licon.14", "spacing", "pc", "alldiff", {"licon1.drawing", "diff.drawing"}},
      {"li.1", "li.1", "width", "*li", "", {"li1.drawing"}},
      {"li.3", "li.3", "spacing", "*locali", "", {"li1.drawing"}},
      {"li.5", "li.5", "surround", "", "", {"li1.drawing", "licon1.drawing"}},
      {"li.6", "li.6", "area", "", "", {"li1.drawing"}},
      {"mcon.1", "mcon.1", "width", "mcon/m1", "", {"mcon.drawing"}},
      {"mcon.2", "mcon.2", "spacing", "mcon/m1", "", {"mcon.drawing"}},
      {"met1.1", "met1.1", "width", "*m1", "", {"met1.drawing"}},
      {"met1.2", "met1.2", "spacing", "allm1", "", {"met1.drawing"}},
      {"met1.4", "met1.4", "surround", "mcon/m1", "", {"met1.drawing", "mcon.drawing"}},
      {"met1.5", "met1.5", "surround", "mcon/m1", "", {"met1.drawing", "mcon.drawing"}},
      {"met1.6", "met1.6", "area", "allm1", "", {"met1.drawing"}},
      {"met2.1", "met2.1", "width", "allm2", "", {"met2.drawing"}},
      {"met2.2", "met2.2", "spacing", "allm2", "", {"met2.drawing"}},
      {"met2.6", "met2.6", "area", "allm2", "", {"met2.drawing"}},
  };
  return picks;
}

// Rules on the layers Magic generates, which its drc section leaves out
const std::vector<DeckPick>& deck_picks() {
  static const std::vector<DeckPick> picks = {
      {"hvtp.1", "width"},   {"hvtp.2", "spacing"}, {"npc.1", "width"},    {"npc.2", "spacing"},
      {"nsdm.1", "spacing"}, {"nsdm.2", "width"},   {"psdm.1", "spacing"}, {"psdm.2", "width"},
      {"licon.4", "spacing"}, {"ct.4", "enclosure"},
  };
  return picks;
}

const std::vector<CifPick>& cif_picks() {
  static const std::vector<CifPick> picks = {
      {"cif.psdm.bloat", "basePSDM", "", "bloat-or", "PSDM", {"psdm.drawing", "diff.drawing"}},
      {"cif.nsdm.bloat", "baseNSDM", "", "bloat-or", "NSDM", {"nsdm.drawing", "diff.drawing"}},
      {"cif.hvtp.grow", "HVTP", "", "grow", "HVTP", {"hvtp.drawing", "diff.drawing"}},
      {"cif.npc.grow", "NPC", "pc", "grow", "NPC", {"npc.drawing", "licon1.drawing"}},
  };
  return picks;
}

// KIT FILES

KitFiles kit_files(const Options& options) {
  if (options.pdk_root.empty()) {
    throw KitError("no kit root: pass --pdk-root or set PDK_ROOT");
  }
  if (options.pdk.empty()) {
    throw KitError("no kit name: pass --pdk or set PDK");
  }
  const fs::path kit = fs::path(options.pdk_root) / options.pdk;
  if (!fs::is_directory(kit)) {
    throw KitError("kit " + options.pdk + " not found: no folder " + options.pdk + " in " + options.pdk_root);
  }

  const fs::path tech_folder = kit / "libs.tech";
  KitFiles files;
  files.tech = (tech_folder / "magic" / (options.pdk + ".tech")).string();
  files.deck = (tech_folder / "klayout" / "drc" / (options.pdk + "_mr.drc")).string();
  files.properties = (tech_folder / "klayout" / "tech" / (options.pdk + ".lyp")).string();
  for (const std::string& path : {files.tech, files.deck, files.properties}) {
    if (!fs::is_regular_file(path)) {
      throw KitError("missing kit file " + path);
    }
  }
  return files;
}

// PICKING

TableRule pick_drc(const DrcSection& drc, const DrcPick& pick, int lambda_nm, const std::string& source,
                   const std::string& label) {
  std::vector<const DrcStatement*> matches;
  for (const DrcStatement& statement : drc.statements) {
    if (statement.rule == pick.rule && statement.keyword == pick.keyword &&
        holds(statement.first_types, pick.first_type) && holds(statement.second_types, pick.second_type)) {
      matches.push_back(&statement);
    }
  }
  if (matches.empty()) {
    std::string wanted = pick.keyword + " statement";
    if (!pick.first_type.empty()) {
      wanted += " on " + pick.first_type;
    }
    if (!pick.second_type.empty()) {
      wanted += " and " + pick.second_type;
    }
    throw KitError("rule " + pick.rule + " missing from the drc section of " + source + " (no " + wanted +
                   " naming it)");
  }

  std::vector<int> lines;
  for (const DrcStatement* statement : matches) {
    if (statement->value != matches.front()->value) {
      throw KitError(source + ": rule " + pick.rule + " has " + std::to_string(matches.front()->value) +
                     " on line " + std::to_string(matches.front()->line) + " and " +
                     std::to_string(statement->value) + " on line " + std::to_string(statement->line));
    }
    lines.push_back(statement->line);
  }

  // drc units are lambda / scalefactor
  const long long scale = drc.scalefactor;
  long long numerator = matches.front()->value * lambda_nm;
  long long denominator = scale;
  if (pick.keyword == "area") {
    numerator *= lambda_nm;
    denominator *= scale;
  }
  if (numerator % denominator != 0) {
    throw KitError(source + ":" + std::to_string(matches.front()->line) + ": rule " + pick.rule +
                   " is not a whole number of nanometres");
  }

  TableRule result;
  result.rule.name = pick.table_name;
  result.rule.kind = table_kind(pick.keyword);
  result.rule.value_nm = static_cast<int>(numerator / denominator);
  result.rule.layers = pick.layers;
  result.line = matches.front()->line;
  result.origin = label + " " + line_list(lines) + ": " + matches.front()->message;
  return result;
}

TableRule pick_cif(const CifStyle& style, const CifPick& pick, const lexgeom::RuleTable& layers,
                   const std::string& source, const std::string& label) {
  const std::string what = "cifoutput layer " + pick.cif_layer + (pick.cif_types.empty() ? "" : " " + pick.cif_types);
  const CifLayer* found = nullptr;
  for (const CifLayer& layer : style.layers) {
    if (layer.name == pick.cif_layer && (pick.cif_types.empty() || layer.types == pick.cif_types)) {
      if (found != nullptr) {
        throw KitError(source + ": " + what + " is given twice (lines " + std::to_string(found->line) + " and " +
                       std::to_string(layer.line) + ")");
      }
      found = &layer;
    }
  }
  if (found == nullptr) {
    throw KitError("rule " + pick.table_name + " missing from " + source + " (no " + what + ")");
  }

  long long distance = -1;
  std::vector<int> lines;
  std::string statement;
  for (const CifOperation& operation : found->operations) {
    if (operation.keyword != pick.operation) {
      continue;
    }
    const std::string at = source + ":" + std::to_string(operation.line) + ": ";
    long long value = 0;
    if (pick.operation == "grow") {
      if (operation.arguments.size() != 1 || !read_count(operation.arguments[0], value)) {
        throw KitError(at + "garbled grow statement (expected 'grow DISTANCE')");
      }
    } else {
      // bloat-or TYPES TYPES DISTANCE [TYPES DISTANCE ...]
      const std::vector<std::string>& arguments = operation.arguments;
      if (arguments.size() < 3 || arguments.size() % 2 == 0) {
        throw KitError(at + "garbled bloat-or statement (expected 'bloat-or TYPES TYPES DISTANCE ...')");
      }
      value = -1;
      for (size_t index = 1; index < arguments.size(); index += 2) {
        long long pair_value = 0;
        if (!read_count(arguments[index + 1], pair_value)) {
          throw KitError(at + "garbled bloat-or statement: '" + arguments[index + 1] +
                         "' is not a non-negative integer");
        }
        if (arguments[index] == "*") {
          value = pair_value;
        }
      }
      if (value < 0) {
        throw KitError(at + "bloat-or statement without a '*' distance");
      }
    }

    if (distance >= 0 && value != distance) {
      throw KitError(source + ": " + what + " has " + pick.operation + " " + std::to_string(distance) + " on line " +
                     std::to_string(lines.front()) + " and " + std::to_string(value) + " on line " +
                     std::to_string(operation.line));
    }
    if (distance < 0) {
      distance = value;
      statement = operation.keyword + " " + joined(operation.arguments);
    }
    lines.push_back(operation.line);
    // only the first grow; later grows belong to the closing steps
    if (pick.operation == "grow") {
      break;
    }
  }
  if (distance < 0) {
    throw KitError("rule " + pick.table_name + " missing from " + source + " (no " + pick.operation + " in " +
                   what + ")");
  }

  // the output layer must write the GDS layer the table names
  const lexgeom::LayerSpec& target = layers.layer(pick.layers.front());
  bool written = false;
  for (const CifLayer& layer : style.layers) {
    if (layer.temporary || layer.name != pick.output_layer) {
      continue;
    }
    for (const CifOperation& operation : layer.operations) {
      if (operation.keyword != "calma") {
        continue;
      }
      long long gds_layer = 0;
      long long gds_datatype = 0;
      if (operation.arguments.size() != 2 || !read_count(operation.arguments[0], gds_layer) ||
          !read_count(operation.arguments[1], gds_datatype)) {
        throw KitError(source + ":" + std::to_string(operation.line) +
                       ": garbled calma statement (expected 'calma LAYER DATATYPE')");
      }
      if (gds_layer != target.gds_layer || gds_datatype != target.gds_datatype) {
        throw KitError(source + ":" + std::to_string(operation.line) + ": cifoutput layer " + pick.output_layer +
                       " writes " + std::to_string(gds_layer) + "/" + std::to_string(gds_datatype) + ", not " +
                       target.name + " (" + std::to_string(target.gds_layer) + "/" +
                       std::to_string(target.gds_datatype) + ")");
      }
      written = true;
    }
  }
  if (!written) {
    throw KitError(source + ": cifoutput layer " + pick.output_layer + " writes no GDS layer");
  }

  TableRule result;
  result.rule.name = pick.table_name;
  result.rule.kind = "grow";
  result.rule.value_nm = static_cast<int>(distance * style.nm_per_unit());
  result.rule.layers = pick.layers;
  result.line = lines.front();
  result.origin = label + " " + line_list(lines) + " (" + pick.cif_layer + "): " + statement;
  return result;
}

// TABLE

std::string generate(const Options& options) {
  const KitFiles files = kit_files(options);
  const std::string kit = options.pdk;
  const std::string tech_label = "magic/" + kit + ".tech";
  const std::string deck_label = "klayout/drc/" + kit + "_mr.drc";
  const std::string properties_label = "klayout/tech/" + kit + ".lyp";

  // Magic drc first, so that a garbled statement there is the first error
  std::ifstream tech_input = open_source(files.tech);
  const auto sections = read_tech_sections(tech_input, files.tech);
  const DrcSection drc = read_drc(section_lines(sections, "drc", files.tech), files.tech);
  const CifStyle cif = read_cifoutput(section_lines(sections, "cifoutput", files.tech), files.tech, "gdsii");

  std::set<std::string> deck_names;
  for (const DeckPick& pick : deck_picks()) {
    deck_names.insert(pick.rule);
  }
  std::ifstream deck_input = open_source(files.deck);
  const std::vector<DeckRule> deck_rules = read_deck_rules(deck_input, files.deck, deck_names);
  std::ifstream release_input = open_source(files.deck);
  const std::string release = deck_release(release_input);

  std::ifstream properties_input = open_source(files.properties);
  const std::vector<LayerProperty> properties = read_layer_properties(properties_input, files.properties);

  // LAYERS
  lexgeom::RuleTable table;
  std::vector<const LayerProperty*> layer_order;
  for (const std::string& name : table_layer_names()) {
    const LayerProperty* found = nullptr;
    for (const LayerProperty& property : properties) {
      if (property.name != name) {
        continue;
      }
      if (found != nullptr) {
        throw KitError(files.properties + ": layer " + name + " is given as " + std::to_string(found->gds_layer) +
                       "/" + std::to_string(found->gds_datatype) + " on line " + std::to_string(found->line) +
                       " and as " + std::to_string(property.gds_layer) + "/" + std::to_string(property.gds_datatype) +
                       " on line " + std::to_string(property.line));
      }
      found = &property;
    }
    if (found == nullptr) {
      throw KitError("layer " + name + " missing from " + files.properties);
    }
    layer_order.push_back(found);
  }
  std::sort(layer_order.begin(), layer_order.end(),
            [](const LayerProperty* a, const LayerProperty* b) { return a->line < b->line; });
  for (const LayerProperty* property : layer_order) {
    table.add_layer({property->name, property->gds_layer, property->gds_datatype});
  }

  auto layer_name = [&](const GdsPair& pair, const std::string& rule) {
    for (const LayerProperty* property : layer_order) {
      if (property->gds_layer == pair.first && property->gds_datatype == pair.second) {
        return property->name;
      }
    }
    throw KitError(files.deck + ": rule " + rule + " checks GDS layer " + std::to_string(pair.first) + "/" +
                   std::to_string(pair.second) + ", which is not among the table's layers");
  };

  // RULES
  std::vector<TableRule> from_drc;
  for (const DrcPick& pick : drc_picks()) {
    from_drc.push_back(pick_drc(drc, pick, cif.lambda_nm(), files.tech, tech_label));
  }

  std::vector<TableRule> from_deck;
  for (const DeckPick& pick : deck_picks()) {
    auto found = std::find_if(deck_rules.begin(), deck_rules.end(),
                              [&](const DeckRule& rule) { return rule.name == pick.rule; });
    if (found == deck_rules.end()) {
      throw KitError("rule " + pick.rule + " missing from " + files.deck);
    }
    if (found->kind != pick.kind) {
      throw KitError(files.deck + ":" + std::to_string(found->line) + ": rule " + pick.rule + " reads as " +
                     found->kind + ", expected " + pick.kind);
    }
    TableRule entry;
    entry.rule.name = found->name;
    entry.rule.kind = found->kind;
    entry.rule.value_nm = found->value_nm;
    for (const GdsPair& pair : found->layers) {
      entry.rule.layers.push_back(layer_name(pair, pick.rule));
    }
    entry.line = found->line;
    entry.origin = deck_label + " line " + std::to_string(found->line) + ": " + found->statement;
    from_deck.push_back(entry);
  }

  std::vector<TableRule> from_cif;
  for (const CifPick& pick : cif_picks()) {
    from_cif.push_back(pick_cif(cif, pick, table, files.tech, tech_label));
  }

  auto by_line = [](const TableRule& a, const TableRule& b) { return a.line < b.line; };
  std::stable_sort(from_drc.begin(), from_drc.end(), by_line);
  std::stable_sort(from_deck.begin(), from_deck.end(), by_line);
  std::stable_sort(from_cif.begin(), from_cif.end(), by_line);

  // TEXT
  std::ostringstream text;
  text << "# Generated by lexadd-rules from the " << kit
       << " Magic tech file (drc and cifoutput sections), the KLayout deck " << kit
       << "_mr.drc and the KLayout layer properties " << kit << ".lyp. Do not edit.\n";
  text << "#\n";
  text << "# Sources, under $PDK_ROOT/" << kit << "/libs.tech:\n";
  text << "#   " << tech_label << ", Magic tech file"
       << (tech_version(sections).empty() ? "" : " version " + tech_version(sections)) << "\n";
  text << "#   " << deck_label << ", KLayout deck" << (release.empty() ? "" : " release " + release) << "\n";
  text << "#   " << properties_label << ", KLayout layer properties\n";
  text << "#\n";
  text << "# Lines read 'layer NAME GDS DATATYPE' and 'rule NAME KIND VALUE LAYER [LAYER]'.\n";
  text << "# Values are in nm, and area values in nm^2. A two-layer rule names first the\n";
  text << "# enclosing layer (enclosure), the layer that extends (extension), the grown\n";
  text << "# layer (grow) or the first operand (spacing).\n";
  text << "#\n";
  text << "# Rule names are the kit's, as each source writes them. The Magic tech file\n";
  text << "# names the mcon and metal1 rules mcon.N and met1.N, and the KLayout deck names\n";
  text << "# them ct.N and m1.N. The table adds these names:\n";
  text << "#   licon.11.stdcell  licon.11 as Magic applies it to standard-cell\n";
  text << "#                     transistors (scnfet, scpfet)\n";
  text << "#   cif.psdm.bloat    distance by which Magic's GDS output bloats p diffusion\n";
  text << "#                     and tap into PSDM\n";
  text << "#   cif.nsdm.bloat    the same for n diffusion and tap into NSDM\n";
  text << "#   cif.hvtp.grow     growth of HVTP around each hvt pfet gate\n";
  text << "#   cif.npc.grow      growth of NPC around each poly contact cut\n";
  text << "#   hvtp.4.devices    hvtp.4 as Magic checks it, between the gates of an hvt\n";
  text << "#                     pfet and a standard pfet; drawn hvtp keeps this less\n";
  text << "#                     cif.hvtp.grow from a standard pfet gate\n";
  text << "# Drawn implant, hvtp and npc shapes must cover what these generate.\n";

  text << "\n# LAYERS\n";
  for (const LayerProperty* property : layer_order) {
    text << "layer " << property->name << " " << property->gds_layer << " " << property->gds_datatype << "\n";
  }

  auto write_rules = [&](const std::string& heading, const std::vector<TableRule>& rules) {
    text << "\n# " << heading << "\n";
    for (const TableRule& entry : rules) {
      table.add_rule(entry.rule);
      text << "# " << entry.origin << "\n";
      text << "rule " << entry.rule.name << " " << entry.rule.kind << " " << entry.rule.value_nm << " "
           << joined(entry.rule.layers) << "\n";
    }
  };
  write_rules("RULES FROM THE MAGIC DRC SECTION", from_drc);
  write_rules("RULES FROM THE KLAYOUT DECK", from_deck);
  write_rules("GROWTH OF GENERATED LAYERS IN THE MAGIC CIFOUTPUT SECTION, STYLE GDSII", from_cif);

  // the reader must take back what was written
  std::istringstream check(text.str());
  lexgeom::RuleTable::parse(check, "the generated table");
  return text.str();
}

}  // namespace lexrules
