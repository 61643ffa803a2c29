#include <gtest/gtest.h>

#include <sstream>
#include <string>

#include "lexgeom/rules.hpp"

using lexgeom::RuleError;
using lexgeom::RuleTable;

namespace {

const std::string cases = std::string(LEXADD_SOURCE_DIR) + "/tests/cases/rules/";

const std::string declared =
    "layer poly.drawing 66 20\n"
    "layer licon1.drawing 66 44\n";

RuleTable parse_text(const std::string& text, const std::string& source = "rules/x.rules") {
  std::istringstream input(text);
  return RuleTable::parse(input, source);
}

// Message of the RuleError that parsing `text` throws, or a note that none was thrown.
std::string parse_error(const std::string& text) {
  try {
    parse_text(text);
  } catch (const RuleError& error) {
    return error.what();
  }
  return "no error";
}

}  // namespace

// GOOD TABLES

TEST(RuleTable, LoadsGoodTable) {
  const RuleTable table = RuleTable::load(cases + "good.rules");
  EXPECT_EQ(table.source(), cases + "good.rules");
  ASSERT_EQ(table.layers().size(), 3u);
  EXPECT_EQ(table.layers()[2].name, "li1.drawing");
  EXPECT_EQ(table.layer("li1.drawing").gds_layer, 67);
  EXPECT_EQ(table.layer("li1.drawing").gds_datatype, 20);
  EXPECT_TRUE(table.has_layer("licon1.drawing"));
  EXPECT_FALSE(table.has_layer("met1.drawing"));

  ASSERT_EQ(table.rules().size(), 5u);
  EXPECT_EQ(table.value("poly.1a"), 150);
  EXPECT_EQ(table.value("li.3"), 170);
  EXPECT_EQ(table.value("li.6"), 56100);
  const lexgeom::Rule& enclosure = table.rule("licon.8");
  EXPECT_EQ(enclosure.kind, "enclosure");
  EXPECT_EQ(enclosure.value_nm, 50);
  EXPECT_EQ(enclosure.layers, (std::vector<std::string>{"poly.drawing", "licon1.drawing"}));
  EXPECT_EQ(table.rule("cif.npc.grow").kind, "grow");
  EXPECT_TRUE(table.has_rule("poly.1a"));
  EXPECT_FALSE(table.has_rule("poly.2"));
}

TEST(RuleTable, EveryKindParses) {
  const RuleTable table = parse_text(declared +
                                     "rule a width 150 poly.drawing\n"
                                     "rule b spacing 210 poly.drawing\n"
                                     "rule c spacing 190 licon1.drawing poly.drawing\n"
                                     "rule d enclosure 50 poly.drawing licon1.drawing\n"
                                     "rule e extension 130 poly.drawing licon1.drawing\n"
                                     "rule f area 56101 poly.drawing\n"
                                     "rule g grow 100 poly.drawing\n");
  EXPECT_EQ(table.rules().size(), 7u);
  EXPECT_EQ(table.value("f"), 56101);
}

TEST(RuleTable, ZeroAndGridLimitsPass) {
  const RuleTable table = parse_text(declared +
                                     "rule ct.4 enclosure 0 poly.drawing licon1.drawing\n"
                                     "rule step width 5 poly.drawing\n"
                                     "layer last.drawing 65535 65535\n");
  EXPECT_EQ(table.value("ct.4"), 0);
  EXPECT_EQ(table.value("step"), 5);
  EXPECT_EQ(table.layer("last.drawing").gds_layer, 65535);
}

// ERRORS

TEST(RuleTable, MissingFileFails) {
  try {
    RuleTable::load(cases + "absent.rules");
    FAIL() << "no error for a missing file";
  } catch (const RuleError& error) {
    EXPECT_EQ(std::string(error.what()), "cannot open " + cases + "absent.rules");
  }
}

TEST(RuleTable, GarbledLayerLineFails) {
  try {
    RuleTable::load(cases + "garbled_layer.rules");
    FAIL() << "no error for a garbled layer line";
  } catch (const RuleError& error) {
    EXPECT_EQ(std::string(error.what()), cases + "garbled_layer.rules:3: expected 'layer NAME GDS DATATYPE'");
  }
}

TEST(RuleTable, GarbledRuleLineFails) {
  EXPECT_EQ(parse_error(declared + "rule poly.1a width 150\n"),
            "rules/x.rules:3: expected 'rule NAME KIND VALUE_NM LAYER [LAYER]'");
  EXPECT_EQ(parse_error(declared + "rule poly.1a spacing 150 poly.drawing poly.drawing poly.drawing\n"),
            "rules/x.rules:3: expected 'rule NAME KIND VALUE_NM LAYER [LAYER]'");
}

TEST(RuleTable, UnknownLineFails) {
  EXPECT_EQ(parse_error("\n# comment\nlyer poly.drawing 66 20\n"),
            "rules/x.rules:3: expected 'layer NAME GDS DATATYPE' or 'rule NAME KIND VALUE_NM LAYER [LAYER]'");
}

TEST(RuleTable, NonIntegerFails) {
  EXPECT_EQ(parse_error(declared + "rule poly.1a width 0.15 poly.drawing\n"),
            "rules/x.rules:3: value of rule poly.1a '0.15' is not a non-negative integer");
  EXPECT_EQ(parse_error(declared + "rule poly.1a width -150 poly.drawing\n"),
            "rules/x.rules:3: value of rule poly.1a '-150' is not a non-negative integer");
  EXPECT_EQ(parse_error("layer poly.drawing 6x 20\n"), "rules/x.rules:1: GDS layer '6x' is not a non-negative integer");
  EXPECT_EQ(parse_error("layer poly.drawing 66 +20\n"),
            "rules/x.rules:1: GDS datatype '+20' is not a non-negative integer");
  EXPECT_EQ(parse_error(declared + "rule poly.1a width 99999999999 poly.drawing\n"),
            "rules/x.rules:3: value of rule poly.1a '99999999999' is not a non-negative integer");
}

TEST(RuleTable, UnknownKindFails) {
  EXPECT_EQ(parse_error(declared + "rule poly.1a breadth 150 poly.drawing\n"),
            "rules/x.rules:3: unknown rule kind 'breadth' for rule poly.1a "
            "(expected width, spacing, enclosure, extension, area or grow)");
}

TEST(RuleTable, DuplicateFails) {
  EXPECT_EQ(parse_error(declared + "rule poly.1a width 150 poly.drawing\nrule poly.1a width 160 poly.drawing\n"),
            "rules/x.rules:4: duplicate rule poly.1a (first on line 3)");
  EXPECT_EQ(parse_error(declared + "layer poly.drawing 66 20\n"),
            "rules/x.rules:3: duplicate layer poly.drawing (first on line 1)");
}

TEST(RuleTable, UndeclaredLayerFails) {
  EXPECT_EQ(parse_error(declared + "rule li.1 width 170 li1.drawing\n"),
            "rules/x.rules:3: rule li.1 names layer li1.drawing, which is not declared above it");
  EXPECT_EQ(parse_error("rule poly.1a width 150 poly.drawing\nlayer poly.drawing 66 20\n"),
            "rules/x.rules:1: rule poly.1a names layer poly.drawing, which is not declared above it");
}

TEST(RuleTable, JustPastLimitsFails) {
  EXPECT_EQ(parse_error(declared + "rule poly.1a width 152 poly.drawing\n"),
            "rules/x.rules:3: rule poly.1a value 152 nm is off the 5 nm grid");
  EXPECT_EQ(parse_error("layer big.drawing 65536 0\n"),
            "rules/x.rules:1: layer big.drawing has GDS number 65536/0 outside 0 to 65535");
  EXPECT_EQ(parse_error("layer big.drawing 0 65536\n"),
            "rules/x.rules:1: layer big.drawing has GDS number 0/65536 outside 0 to 65535");
}

TEST(RuleTable, LayerCountFails) {
  EXPECT_EQ(parse_error(declared + "rule licon.8 enclosure 50 poly.drawing\n"),
            "rules/x.rules:3: enclosure rule licon.8 needs two layers (outer or first, then inner or second)");
  EXPECT_EQ(parse_error(declared + "rule poly.8 extension 130 poly.drawing\n"),
            "rules/x.rules:3: extension rule poly.8 needs two layers (outer or first, then inner or second)");
  EXPECT_EQ(parse_error(declared + "rule poly.1a width 150 poly.drawing licon1.drawing\n"),
            "rules/x.rules:3: width rule poly.1a takes one layer");
  EXPECT_EQ(parse_error(declared + "rule li.6 area 56100 poly.drawing licon1.drawing\n"),
            "rules/x.rules:3: area rule li.6 takes one layer");
}

// LOOKUP

TEST(RuleTable, AbsentRuleFails) {
  const RuleTable table = RuleTable::load(cases + "good.rules");
  try {
    table.value("licon.4");
    FAIL() << "no error for an absent rule";
  } catch (const RuleError& error) {
    EXPECT_EQ(std::string(error.what()), "rule licon.4 missing from " + cases + "good.rules");
  }
  EXPECT_THROW(table.rule("licon.4"), RuleError);
}

TEST(RuleTable, AbsentLayerFails) {
  const RuleTable table = RuleTable::load(cases + "good.rules");
  try {
    table.layer("met1.drawing");
    FAIL() << "no error for an absent layer";
  } catch (const RuleError& error) {
    EXPECT_EQ(std::string(error.what()), "layer met1.drawing missing from " + cases + "good.rules");
  }
}

TEST(RuleTable, BuiltTableChecksItsEntries) {
  RuleTable table;
  table.add_layer({"poly.drawing", 66, 20});
  table.add_rule({"poly.1a", "width", 150, {"poly.drawing"}});
  EXPECT_EQ(table.value("poly.1a"), 150);
  EXPECT_THROW(table.add_layer({"poly.drawing", 66, 20}), RuleError);
  EXPECT_THROW(table.add_rule({"poly.1a", "width", 150, {"poly.drawing"}}), RuleError);
  EXPECT_THROW(table.add_rule({"poly.2", "width", -5, {"poly.drawing"}}), RuleError);
  EXPECT_THROW(table.add_rule({"poly.3", "breadth", 150, {"poly.drawing"}}), RuleError);
  EXPECT_THROW(table.add_rule({"poly.4", "spacing", 75, {"poly.drawing", "diff.drawing"}}), RuleError);
  EXPECT_THROW(table.add_rule({"poly.5", "spacing", 75, {}}), RuleError);
  try {
    table.value("licon.4");
    FAIL() << "no error for an absent rule";
  } catch (const RuleError& error) {
    EXPECT_EQ(std::string(error.what()), "rule licon.4 missing from the rule table");
  }
}
