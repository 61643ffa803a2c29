#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "generator.hpp"
#include "lexgeom/rules.hpp"

namespace fs = std::filesystem;

namespace {

const fs::path source_dir = LEXADD_SOURCE_DIR;
const std::string executable = LEXADD_RULES_EXE;
const std::string kit = "sky130A";

std::string read_text(const fs::path& path) {
  std::ifstream input(path, std::ios::binary);
  std::ostringstream text;
  text << input.rdbuf();
  return text.str();
}

lexgeom::RuleTable table_of(const std::string& text) {
  std::istringstream input(text);
  return lexgeom::RuleTable::parse(input, "generated");
}

struct Outcome {
  int status = -1;
  std::string error;
};

// A missing PDK_ROOT or kit fails every test here.
class Generator : public ::testing::Test {
 protected:
  void SetUp() override {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(root != nullptr && *root != '\0') << "PDK_ROOT is not set";
    root_ = root;
    ASSERT_TRUE(fs::is_directory(root_ / kit)) << "no kit " << kit << " under " << root_;

    std::string pattern = (fs::temp_directory_path() / "lexadd_rules_test_XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    scratch_ = pattern;
  }

  void TearDown() override {
    if (!scratch_.empty()) {
      std::error_code ignored;
      fs::remove_all(scratch_, ignored);
    }
  }

  Outcome run(const std::string& arguments, const std::string& environment = "") const {
    const fs::path error_file = scratch_ / "stderr";
    const std::string command = environment + " '" + executable + "' " + arguments + " >/dev/null 2>'" +
                                error_file.string() + "'";
    Outcome result;
    const int raw = std::system(command.c_str());
    result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    result.error = read_text(error_file);
    return result;
  }

  // Kit tree under the scratch folder, linked to the real deck and layer
  // properties, with `tech` (or no tech file) as the Magic tech file.
  fs::path partial_kit(const fs::path& tech) const {
    const fs::path root = scratch_ / "root";
    const fs::path tech_folder = root / kit / "libs.tech";
    const fs::path real = root_ / kit / "libs.tech";
    fs::create_directories(tech_folder / "magic");
    fs::create_directories(tech_folder / "klayout" / "drc");
    fs::create_directories(tech_folder / "klayout" / "tech");
    fs::create_symlink(real / "klayout" / "drc" / (kit + "_mr.drc"), tech_folder / "klayout" / "drc" / (kit + "_mr.drc"));
    fs::create_symlink(real / "klayout" / "tech" / (kit + ".lyp"), tech_folder / "klayout" / "tech" / (kit + ".lyp"));
    if (!tech.empty()) {
      fs::create_symlink(tech, tech_folder / "magic" / (kit + ".tech"));
    }
    return root;
  }

  std::string out_arguments(const fs::path& root, const std::string& name = "out.rules") const {
    return "--pdk-root '" + root.string() + "' --pdk " + kit + " --out '" + (scratch_ / name).string() + "'";
  }

  fs::path root_;
  fs::path scratch_;
};

struct Expected {
  const char* name;
  const char* kind;
  int value;
  std::vector<std::string> layers;
};

}  // namespace

// ONE RULE FROM EACH SOURCE

TEST_F(Generator, OneRuleFromEachSource) {
  const lexgeom::RuleTable table = table_of(lexrules::generate({root_.string(), kit}));

  const lexgeom::Rule& magic_drc = table.rule("poly.1a");
  EXPECT_EQ(magic_drc.kind, "width");
  EXPECT_EQ(magic_drc.value_nm, 150);
  EXPECT_EQ(magic_drc.layers, std::vector<std::string>{"poly.drawing"});

  const lexgeom::Rule& deck = table.rule("npc.1");
  EXPECT_EQ(deck.kind, "width");
  EXPECT_EQ(deck.value_nm, 270);
  EXPECT_EQ(deck.layers, std::vector<std::string>{"npc.drawing"});

  const lexgeom::Rule& cifoutput = table.rule("cif.nsdm.bloat");
  EXPECT_EQ(cifoutput.kind, "grow");
  EXPECT_EQ(cifoutput.value_nm, 125);
  EXPECT_EQ(cifoutput.layers, (std::vector<std::string>{"nsdm.drawing", "diff.drawing"}));

  const lexgeom::LayerSpec& properties = table.layer("li1.drawing");
  EXPECT_EQ(properties.gds_layer, 67);
  EXPECT_EQ(properties.gds_datatype, 20);
}

// Expected names and values, to cross-check the parsing
TEST_F(Generator, RequiredRulesAndLayers) {
  const lexgeom::RuleTable table = table_of(lexrules::generate({root_.string(), kit}));
  const std::vector<Expected> expected = {
      {"nwell.1", "width", 840, {"nwell.drawing"}},
      {"nwell.2a", "spacing", 1270, {"nwell.drawing"}},
      {"diff/tap.1", "width", 150, {"diff.drawing"}},
      {"diff/tap.3", "spacing", 270, {"diff.drawing"}},
      {"diff/tap.8", "enclosure", 180, {"nwell.drawing", "diff.drawing"}},
      {"diff/tap.9", "spacing", 340, {"diff.drawing", "nwell.drawing"}},
      {"diff/tap.10", "enclosure", 180, {"nwell.drawing", "tap.drawing"}},
      {"diff/tap.11", "spacing", 130, {"tap.drawing", "nwell.drawing"}},
      {"poly.1a", "width", 150, {"poly.drawing"}},
      {"poly.2", "spacing", 210, {"poly.drawing"}},
      {"poly.4", "spacing", 75, {"poly.drawing", "diff.drawing"}},
      {"poly.7", "extension", 250, {"diff.drawing", "poly.drawing"}},
      {"poly.8", "extension", 130, {"poly.drawing", "diff.drawing"}},
      {"licon.1", "width", 170, {"licon1.drawing"}},
      {"licon.2", "spacing", 170, {"licon1.drawing"}},
      {"licon.4", "spacing", 90, {"licon1.drawing", "npc.drawing"}},
      {"licon.5a", "enclosure", 40, {"diff.drawing", "licon1.drawing"}},
      {"licon.5c", "enclosure", 60, {"diff.drawing", "licon1.drawing"}},
      {"licon.8", "enclosure", 50, {"poly.drawing", "licon1.drawing"}},
      {"licon.8a", "enclosure", 80, {"poly.drawing", "licon1.drawing"}},
      {"licon.11", "spacing", 55, {"licon1.drawing", "poly.drawing"}},
      {"licon.11.stdcell", "spacing", 50, {"licon1.drawing", "poly.drawing"}},
      {"licon.14", "spacing", 190, {"licon1.drawing", "diff.drawing"}},
      {"li.1", "width", 170, {"li1.drawing"}},
      {"li.3", "spacing", 170, {"li1.drawing"}},
      {"li.5", "enclosure", 80, {"li1.drawing", "licon1.drawing"}},
      {"li.6", "area", 56100, {"li1.drawing"}},
      {"mcon.1", "width", 170, {"mcon.drawing"}},
      {"mcon.2", "spacing", 190, {"mcon.drawing"}},
      {"ct.4", "enclosure", 0, {"li1.drawing", "mcon.drawing"}},
      {"met1.1", "width", 140, {"met1.drawing"}},
      {"met1.2", "spacing", 140, {"met1.drawing"}},
      {"met1.4", "enclosure", 30, {"met1.drawing", "mcon.drawing"}},
      {"met1.5", "enclosure", 60, {"met1.drawing", "mcon.drawing"}},
      {"met1.6", "area", 83000, {"met1.drawing"}},
      {"npc.1", "width", 270, {"npc.drawing"}},
      {"npc.2", "spacing", 270, {"npc.drawing"}},
      {"nsdm.1", "spacing", 380, {"nsdm.drawing"}},
      {"nsdm.2", "width", 380, {"nsdm.drawing"}},
      {"psdm.1", "spacing", 380, {"psdm.drawing"}},
      {"psdm.2", "width", 380, {"psdm.drawing"}},
      {"hvtp.1", "width", 380, {"hvtp.drawing"}},
      {"hvtp.2", "spacing", 380, {"hvtp.drawing"}},
      {"cif.nsdm.bloat", "grow", 125, {"nsdm.drawing", "diff.drawing"}},
      {"cif.psdm.bloat", "grow", 125, {"psdm.drawing", "diff.drawing"}},
      {"cif.npc.grow", "grow", 100, {"npc.drawing", "licon1.drawing"}},
      {"cif.hvtp.grow", "grow", 180, {"hvtp.drawing", "diff.drawing"}},
  };
  for (const Expected& rule : expected) {
    ASSERT_TRUE(table.has_rule(rule.name)) << rule.name;
    EXPECT_EQ(table.rule(rule.name).kind, rule.kind) << rule.name;
    EXPECT_EQ(table.value(rule.name), rule.value) << rule.name;
    EXPECT_EQ(table.rule(rule.name).layers, rule.layers) << rule.name;
  }

  const std::vector<std::pair<std::string, std::pair<int, int>>> layers = {
      {"nwell.drawing", {64, 20}}, {"nwell.pin", {64, 16}},      {"nwell.label", {64, 5}},
      {"pwell.drawing", {64, 44}}, {"pwell.pin", {122, 16}},     {"pwell.label", {64, 59}},
      {"diff.drawing", {65, 20}},  {"tap.drawing", {65, 44}},    {"poly.drawing", {66, 20}},
      {"licon1.drawing", {66, 44}}, {"npc.drawing", {95, 20}},   {"nsdm.drawing", {93, 44}},
      {"psdm.drawing", {94, 20}},  {"hvtp.drawing", {78, 44}},   {"li1.drawing", {67, 20}},
      {"li1.pin", {67, 16}},       {"li1.label", {67, 5}},       {"mcon.drawing", {67, 44}},
      {"met1.drawing", {68, 20}},  {"met1.pin", {68, 16}},       {"met1.label", {68, 5}},
      {"via.drawing", {68, 44}},   {"met2.drawing", {69, 20}},   {"met2.pin", {69, 16}},
      {"met2.label", {69, 5}},     {"areaid.standardc", {81, 4}}, {"prBoundary.boundary", {235, 4}},
  };
  for (const auto& [name, numbers] : layers) {
    ASSERT_TRUE(table.has_layer(name)) << name;
    EXPECT_EQ(table.layer(name).gds_layer, numbers.first) << name;
    EXPECT_EQ(table.layer(name).gds_datatype, numbers.second) << name;
  }
}

// COMMITTED TABLE

TEST_F(Generator, RegeneratedTableEqualsCommittedOne) {
  const fs::path committed = source_dir / "rules" / (kit + ".rules");
  ASSERT_TRUE(fs::is_regular_file(committed)) << committed;
  const std::string expected = read_text(committed);
  EXPECT_EQ(lexrules::generate({root_.string(), kit}), expected);

  // the command, twice, gives the same bytes
  for (const std::string name : {"first.rules", "second.rules"}) {
    const Outcome result = run(out_arguments(root_, name));
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_EQ(read_text(scratch_ / name), expected) << name;
  }
}

TEST_F(Generator, FirstLineSaysGeneratedAndNoMachinePath) {
  const std::string text = lexrules::generate({root_.string(), kit});
  const std::string first_line = text.substr(0, text.find('\n'));
  EXPECT_EQ(first_line.rfind("# Generated by lexadd-rules from the sky130A Magic tech file", 0), 0u) << first_line;
  EXPECT_NE(first_line.find("Do not edit."), std::string::npos);
  EXPECT_EQ(text.find(root_.string()), std::string::npos);
  EXPECT_NE(text.find("$PDK_ROOT/sky130A/libs.tech"), std::string::npos);
}

TEST_F(Generator, DefaultsComeFromTheEnvironment) {
  const Outcome result = run("--out '" + (scratch_ / "default.rules").string() + "'",
                         "PDK_ROOT='" + root_.string() + "' PDK=" + kit);
  ASSERT_EQ(result.status, 0) << result.error;
  EXPECT_EQ(read_text(scratch_ / "default.rules"), read_text(source_dir / "rules" / (kit + ".rules")));
}

// ERRORS

TEST_F(Generator, UnknownKitFailsNamingItAndTheFolder) {
  const Outcome result = run("--pdk-root '" + root_.string() + "' --pdk nokit --out '" +
                         (scratch_ / "nokit.rules").string() + "'");
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.error.find("kit nokit not found"), std::string::npos) << result.error;
  EXPECT_NE(result.error.find(root_.string()), std::string::npos) << result.error;
  EXPECT_FALSE(fs::exists(scratch_ / "nokit.rules"));
}

TEST_F(Generator, MissingTechFileFailsNamingIt) {
  const fs::path root = partial_kit("");
  const Outcome result = run(out_arguments(root));
  EXPECT_EQ(result.status, 1);
  const std::string path = (root / kit / "libs.tech" / "magic" / (kit + ".tech")).string();
  EXPECT_NE(result.error.find("missing kit file " + path), std::string::npos) << result.error;
  EXPECT_FALSE(fs::exists(scratch_ / "out.rules"));
}

TEST_F(Generator, MissingLayerPropertiesFailNamingThem) {
  const fs::path root = partial_kit(root_ / kit / "libs.tech" / "magic" / (kit + ".tech"));
  fs::remove(root / kit / "libs.tech" / "klayout" / "tech" / (kit + ".lyp"));
  const Outcome result = run(out_arguments(root));
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.error.find("missing kit file " + (root / kit / "libs.tech" / "klayout" / "tech" / (kit + ".lyp")).string()),
            std::string::npos)
      << result.error;
}

TEST_F(Generator, GarbledDrcStatementFailsNamingFileAndLine) {
  const fs::path root = partial_kit(source_dir / "tests" / "cases" / "rules" / "garbled_drc.tech");
  const Outcome result = run(out_arguments(root));
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.error.find("magic/sky130A.tech:13: garbled width statement"), std::string::npos) << result.error;
  EXPECT_FALSE(fs::exists(scratch_ / "out.rules"));
}

TEST_F(Generator, AbsentRequiredRuleFailsNamingIt) {
  const fs::path root = partial_kit(source_dir / "tests" / "cases" / "rules" / "partial_drc.tech");
  const Outcome result = run(out_arguments(root));
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.error.find("rule nwell.1 missing from the drc section of"), std::string::npos) << result.error;
}

TEST_F(Generator, MissingOutArgumentFails) {
  const Outcome result = run("--pdk-root '" + root_.string() + "' --pdk " + kit);
  EXPECT_EQ(result.status, 2);
  EXPECT_NE(result.error.find("--out is required"), std::string::npos) << result.error;
}
