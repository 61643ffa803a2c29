#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>

#include "generator.hpp"
#include "kit_sources.hpp"

using namespace lexrules;

namespace {

const std::string cases = std::string(LEXADD_SOURCE_DIR) + "/tests/cases/rules/";

std::map<std::string, std::vector<SourceLine>> sections_of(const std::string& text) {
  std::istringstream input(text);
  return read_tech_sections(input, "x.tech");
}

DrcSection drc_of(const std::string& body) {
  return read_drc(sections_of("drc\n" + body + "end\n").at("drc"), "x.tech");
}

CifStyle cif_of(const std::string& body) {
  return read_cifoutput(sections_of("cifoutput\nstyle gdsii\n scalefactor 10 nanometers\n" + body + "end\n")
                            .at("cifoutput"),
                        "x.tech", "gdsii");
}

std::vector<DeckRule> deck_of(const std::string& text, const std::set<std::string>& names) {
  std::istringstream input(text);
  return read_deck_rules(input, "x.drc", names);
}

std::vector<LayerProperty> properties_of(const std::string& text) {
  std::istringstream input(text);
  return read_layer_properties(input, "x.lyp");
}

template <typename Action>
std::string error_of(Action action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "no error";
}

lexgeom::RuleTable implant_layers() {
  lexgeom::RuleTable table;
  table.add_layer({"diff.drawing", 65, 20});
  table.add_layer({"nsdm.drawing", 93, 44});
  return table;
}

const std::string deck_header =
    "nsdm_wildcard = \"93/44\"\n"
    "npc = polygons(95, 20)\n"
    "licon = polygons(66, 44)\n"
    "li = polygons(\"67/20\")\n"
    "mcon = input(67, 44)\n"
    "not_sram = layout(source.cell_obj).select(\"-*sram*\")\n"
    "not_sram_nsdm = not_sram.input(nsdm_wildcard)\n"
    "licon_peri = licon.not(areaid_ce)\n";

}  // namespace

// MAGIC SECTIONS

TEST(TechSections, JoinsContinuationsAndDropsComments) {
  const auto sections = sections_of(
      "# header\n"
      "tech\n  format 35\nend\n\n"
      "drc\n"
      " width allpoly 150 \\\n"
      "\t\"poly width < %d (poly.1a)\"\n"
      "# comment inside\n"
      " width *li 170 \"li width < %d (li.1)\"\n"
      "end\n");
  ASSERT_EQ(sections.count("drc"), 1u);
  const auto& lines = sections.at("drc");
  ASSERT_EQ(lines.size(), 2u);
  EXPECT_EQ(lines[0].number, 7);
  EXPECT_EQ(lines[1].number, 10);
  EXPECT_NE(lines[0].text.find("(poly.1a)"), std::string::npos);
}

TEST(TechSections, UnclosedSectionFails) {
  EXPECT_EQ(error_of([] { sections_of("tech\nend\ndrc\n width allpoly 150 \"x (poly.1a)\"\n"); }),
            "x.tech: section drc opened on line 3 has no end");
}

TEST(TechSections, GarbledSectionNameFails) {
  EXPECT_EQ(error_of([] { sections_of("tech\nend\ndrc rules\nend\n"); }),
            "x.tech:3: expected a section name, found 'drc rules'");
  EXPECT_EQ(error_of([] { sections_of("drc\nend\ndrc\nend\n"); }), "x.tech:3: section drc appears twice (first on line 1)");
}

TEST(TechSections, VersionIsRead) {
  EXPECT_EQ(tech_version(sections_of("version\n version 1.0.1\n description \"x\"\nend\n")), "1.0.1");
  EXPECT_EQ(tech_version(sections_of("tech\nend\n")), "");
}

// MAGIC DRC

TEST(MagicDrc, ReadsEachStatementKind) {
  const DrcSection drc = drc_of(
      " style drc variants (fast),(full)\n"
      " scalefactor 10\n"
      " variants (full)\n"
      " width allpoly,polyfill 150 \"poly width < %d (poly.1a)\"\n"
      " spacing allpoly allpoly 210 touching_ok \"poly spacing < %d (poly.2)\"\n"
      " spacing allpolynonfet *ndiff 75 corner_ok allfets \"poly spacing to diff < %d (poly.4)\"\n"
      " surround pc/a *poly 80 directional \"poly overlap < %d in one direction (licon.8a)\"\n"
      " overhang *poly allfetsspecial 130 \"poly overhang < %d (poly.8)\"\n"
      " extend xpc/a xhrpoly 2160 \"poly contact extends < %d (licon.1c + li.5)\"\n"
      " area allli,*obsli 56100 170 \"li area < %a (li.6)\"\n"
      " edge4way *psd *ndiff 300 ~(nfet)/a *psd 300 \"ignored (poly.6)\"\n"
      " rect_only *mimcap \"unbalanced quote (capm.7)\n");
  EXPECT_EQ(drc.scalefactor, 10);
  ASSERT_EQ(drc.statements.size(), 7u);
  EXPECT_EQ(drc.statements[0].keyword, "width");
  EXPECT_EQ(drc.statements[0].first_types, (std::vector<std::string>{"allpoly", "polyfill"}));
  EXPECT_EQ(drc.statements[0].value, 150);
  EXPECT_EQ(drc.statements[0].rule, "poly.1a");
  EXPECT_EQ(drc.statements[1].option, "touching_ok");
  EXPECT_EQ(drc.statements[2].second_types, (std::vector<std::string>{"*ndiff"}));
  EXPECT_EQ(drc.statements[2].option, "corner_ok");
  EXPECT_EQ(drc.statements[3].option, "directional");
  EXPECT_EQ(drc.statements[3].rule, "licon.8a");
  EXPECT_EQ(drc.statements[4].value, 130);
  EXPECT_EQ(drc.statements[5].rule, "");  // compound name
  EXPECT_EQ(drc.statements[6].value, 56100);
  EXPECT_EQ(drc.statements[6].rule, "li.6");
}

TEST(MagicDrc, GarbledStatementFailsWithFileAndLine) {
  std::ifstream input(cases + "garbled_drc.tech");
  ASSERT_TRUE(input) << cases << "garbled_drc.tech";
  const auto sections = read_tech_sections(input, "garbled_drc.tech");
  EXPECT_EQ(error_of([&] { read_drc(sections.at("drc"), "garbled_drc.tech"); }),
            "garbled_drc.tech:13: garbled width statement (expected 'width TYPES DISTANCE \"MESSAGE\"'): "
            "'1s0' is not a non-negative integer");
}

TEST(MagicDrc, GarbledShapesFail) {
  EXPECT_EQ(error_of([] { drc_of(" width allpoly 150\n"); }),
            "x.tech:2: garbled width statement (expected 'width TYPES DISTANCE \"MESSAGE\"')");
  EXPECT_EQ(error_of([] { drc_of(" spacing allpoly allpoly 210 \"poly spacing (poly.2)\"\n"); }),
            "x.tech:2: garbled spacing statement (expected 'spacing TYPES1 TYPES2 DISTANCE ADJACENCY \"MESSAGE\"')");
  EXPECT_EQ(error_of([] { drc_of(" spacing allpoly allpoly 210 touching \"poly spacing (poly.2)\"\n"); }),
            "x.tech:2: garbled spacing statement (expected 'spacing TYPES1 TYPES2 DISTANCE ADJACENCY \"MESSAGE\"'): "
            "unknown adjacency 'touching'");
  EXPECT_EQ(error_of([] { drc_of(" surround pc/a *poly 50 always \"x (licon.8)\"\n"); }),
            "x.tech:2: garbled surround statement (expected 'surround TYPES1 TYPES2 DISTANCE PRESENCE \"MESSAGE\"'): "
            "unknown presence 'always'");
  EXPECT_EQ(error_of([] { drc_of(" area allli 56100 x170 \"li area (li.6)\"\n"); }),
            "x.tech:2: garbled area statement (expected 'area TYPES AREA HORIZON \"MESSAGE\"'): "
            "'x170' is not a non-negative integer");
  EXPECT_EQ(error_of([] { drc_of(" scalefactor ten\n"); }),
            "x.tech:2: garbled scalefactor statement (expected 'scalefactor FACTOR')");
  EXPECT_EQ(error_of([] { drc_of(" widht allpoly 150 \"x (poly.1a)\"\n"); }), "x.tech:2: unknown drc statement 'widht'");
  EXPECT_EQ(error_of([] { drc_of(" style drc\n style other\n"); }),
            "x.tech:3: a second drc style; lexadd-rules reads a drc section with one style");
}

// PICKING FROM THE DRC SECTION

TEST(PickDrc, TakesTheStatementTheTypesName) {
  const DrcSection drc = drc_of(
      " scalefactor 10\n"
      " spacing ndc,pdc nfet,pfet 55 touching_illegal \"contact to gate < %d (licon.11)\"\n"
      " spacing ndc,pdc scnfet,scpfet 50 touching_illegal \"contact to cell gate < %d (licon.11)\"\n");
  const DrcPick general{"licon.11", "licon.11", "spacing", "ndc", "nfet", {"licon1.drawing", "poly.drawing"}};
  const DrcPick cell{"licon.11", "licon.11.stdcell", "spacing", "ndc", "scnfet", {"licon1.drawing", "poly.drawing"}};
  const TableRule first = pick_drc(drc, general, 10, "x.tech", "magic/x.tech");
  EXPECT_EQ(first.rule.name, "licon.11");
  EXPECT_EQ(first.rule.kind, "spacing");
  EXPECT_EQ(first.rule.value_nm, 55);
  EXPECT_EQ(first.origin, "magic/x.tech line 3: contact to gate < %d (licon.11)");
  const TableRule second = pick_drc(drc, cell, 10, "x.tech", "magic/x.tech");
  EXPECT_EQ(second.rule.name, "licon.11.stdcell");
  EXPECT_EQ(second.rule.value_nm, 50);
}

TEST(PickDrc, UnequalValuesFailInBothOrders) {
  const DrcPick pick{"li.6", "li.6", "area", "", "", {"li1.drawing"}};
  const DrcSection larger_first = drc_of(
      " scalefactor 10\n"
      " area allli 56100 170 \"li area (li.6)\"\n"
      " area allli,coreli 56000 170 \"li area (li.6)\"\n");
  EXPECT_EQ(error_of([&] { pick_drc(larger_first, pick, 10, "x.tech", "x"); }),
            "x.tech: rule li.6 has 56100 on line 3 and 56000 on line 4");
  const DrcSection smaller_first = drc_of(
      " scalefactor 10\n"
      " area allli 56000 170 \"li area (li.6)\"\n"
      " area allli,coreli 56100 170 \"li area (li.6)\"\n");
  EXPECT_EQ(error_of([&] { pick_drc(smaller_first, pick, 10, "x.tech", "x"); }),
            "x.tech: rule li.6 has 56000 on line 3 and 56100 on line 4");
}

TEST(PickDrc, EqualValuesAreOneRule) {
  const DrcSection drc = drc_of(
      " scalefactor 10\n"
      " surround pc/li *li 80 directional \"li overlap (li.5)\"\n"
      " surround ndc/li *li 80 directional \"li overlap (li.5)\"\n");
  const TableRule rule =
      pick_drc(drc, {"li.5", "li.5", "surround", "", "", {"li1.drawing", "licon1.drawing"}}, 10, "x.tech", "t");
  EXPECT_EQ(rule.rule.kind, "enclosure");
  EXPECT_EQ(rule.rule.value_nm, 80);
  EXPECT_EQ(rule.origin, "t lines 3, 4: li overlap (li.5)");
}

TEST(PickDrc, MissingRuleFailsNamingIt) {
  const DrcSection drc = drc_of(" scalefactor 10\n width allpoly 150 \"poly width (poly.1a)\"\n");
  EXPECT_EQ(error_of([&] { pick_drc(drc, {"nwell.1", "nwell.1", "width", "allnwell", "", {"nwell.drawing"}}, 10,
                                    "x.tech", "t"); }),
            "rule nwell.1 missing from the drc section of x.tech (no width statement on allnwell naming it)");
  // the right name with the wrong types is missing too
  EXPECT_EQ(error_of([&] { pick_drc(drc, {"poly.1a", "poly.1a", "width", "*li", "", {"poly.drawing"}}, 10,
                                    "x.tech", "t"); }),
            "rule poly.1a missing from the drc section of x.tech (no width statement on *li naming it)");
}

TEST(PickDrc, ScalesDrcUnitsToNanometres) {
  const DrcSection drc = drc_of(
      " scalefactor 2\n"
      " width allpoly 15 \"poly width (poly.1a)\"\n"
      " area allli 5 17 \"li area (li.6)\"\n"
      " width *li 3 \"li width (li.1)\"\n");
  EXPECT_EQ(pick_drc(drc, {"poly.1a", "poly.1a", "width", "", "", {"poly.drawing"}}, 10, "x", "t").rule.value_nm,
            75);
  EXPECT_EQ(pick_drc(drc, {"li.6", "li.6", "area", "", "", {"li1.drawing"}}, 10, "x", "t").rule.value_nm, 125);
  EXPECT_EQ(pick_drc(drc, {"li.1", "li.1", "width", "", "", {"li1.drawing"}}, 10, "x", "t").rule.value_nm, 15);
  const DrcSection odd = drc_of(" scalefactor 4\n width *li 3 \"li width (li.1)\"\n");
  EXPECT_EQ(error_of([&] { pick_drc(odd, {"li.1", "li.1", "width", "", "", {"li1.drawing"}}, 10, "x", "t"); }),
            "x:3: rule li.1 is not a whole number of nanometres");
}

// MAGIC CIFOUTPUT

TEST(MagicCif, ReadsStyleLayersAndOperations) {
  const CifStyle style = cif_of(
      " options calma-permissive-labels\n"
      " templayer baseNSDM ndiffres\n"
      "\tgrow 125\n"
      "\tbloat-or allnactivetap * 125 allpactivenontap 0\n"
      " layer NSDM baseNSDM\n"
      "\tcalma 93 44\n"
      " render NSDM 1 2\n");
  EXPECT_EQ(style.scalefactor, 10);
  EXPECT_TRUE(style.nanometers);
  EXPECT_EQ(style.lambda_nm(), 10);
  ASSERT_EQ(style.layers.size(), 2u);
  EXPECT_TRUE(style.layers[0].temporary);
  EXPECT_EQ(style.layers[0].operations.size(), 2u);
  EXPECT_EQ(style.layers[1].operations.size(), 1u);
}

TEST(MagicCif, MissingStyleFails) {
  EXPECT_EQ(error_of([] {
              read_cifoutput(sections_of("cifoutput\nstyle other\n scalefactor 10\nend\n").at("cifoutput"), "x.tech",
                             "gdsii");
            }),
            "x.tech: no cifoutput style gdsii");
  EXPECT_EQ(error_of([] {
              read_cifoutput(sections_of("cifoutput\nstyle gdsii\n scalefactor 10 microns\nend\n").at("cifoutput"),
                             "x.tech", "gdsii");
            }),
            "x.tech:3: garbled scalefactor statement (expected 'scalefactor SCALE [REDUCER] [nanometers]')");
}

TEST(PickCif, BloatTowardsEverythingElse) {
  const CifStyle style = cif_of(
      " templayer baseNSDM ndiffres\n"
      "\tgrow 125\n"
      "\tbloat-or allnactivetap * 125 allpactivenontap 0\n"
      "\tbloat-or allnactivenontap * 125 allpactivetap 0\n"
      " layer NSDM baseNSDM\n"
      "\tcalma 93 44\n");
  const CifPick pick{"cif.nsdm.bloat", "baseNSDM", "", "bloat-or", "NSDM", {"nsdm.drawing", "diff.drawing"}};
  const TableRule rule = pick_cif(style, pick, implant_layers(), "x.tech", "t");
  EXPECT_EQ(rule.rule.kind, "grow");
  EXPECT_EQ(rule.rule.value_nm, 125);
  EXPECT_EQ(rule.origin, "t lines 6, 7 (baseNSDM): bloat-or allnactivetap * 125 allpactivenontap 0");
}

TEST(PickCif, UnequalBloatsFailInBothOrders) {
  const CifPick pick{"cif.nsdm.bloat", "baseNSDM", "", "bloat-or", "NSDM", {"nsdm.drawing", "diff.drawing"}};
  const std::string tail = " layer NSDM baseNSDM\n\tcalma 93 44\n";
  const CifStyle larger_first = cif_of(" templayer baseNSDM\n\tbloat-or a * 125 b 0\n\tbloat-or c * 120 d 0\n" + tail);
  EXPECT_EQ(error_of([&] { pick_cif(larger_first, pick, implant_layers(), "x.tech", "t"); }),
            "x.tech: cifoutput layer baseNSDM has bloat-or 125 on line 5 and 120 on line 6");
  const CifStyle smaller_first = cif_of(" templayer baseNSDM\n\tbloat-or a * 120 b 0\n\tbloat-or c * 125 d 0\n" + tail);
  EXPECT_EQ(error_of([&] { pick_cif(smaller_first, pick, implant_layers(), "x.tech", "t"); }),
            "x.tech: cifoutput layer baseNSDM has bloat-or 120 on line 5 and 125 on line 6");
}

TEST(PickCif, FirstGrowOfTheNamedLayer) {
  const CifStyle style = cif_of(
      " layer NSDM pc\n"
      "\tsquares-grid 0 170 170\n"
      "\tgrow 100\n"
      "\tbridge 270 270\n"
      "\tgrow 130\n"
      "\tcalma 93 44\n"
      " layer NSDM xpc\n"
      "\tgrow 95\n"
      "\tcalma 93 44\n");
  const CifPick pick{"cif.x.grow", "NSDM", "pc", "grow", "NSDM", {"nsdm.drawing", "diff.drawing"}};
  EXPECT_EQ(pick_cif(style, pick, implant_layers(), "x.tech", "t").rule.value_nm, 100);
  const CifPick other{"cif.x.grow", "NSDM", "xpc", "grow", "NSDM", {"nsdm.drawing", "diff.drawing"}};
  EXPECT_EQ(pick_cif(style, other, implant_layers(), "x.tech", "t").rule.value_nm, 95);
  const CifPick either{"cif.x.grow", "NSDM", "", "grow", "NSDM", {"nsdm.drawing", "diff.drawing"}};
  EXPECT_EQ(error_of([&] { pick_cif(style, either, implant_layers(), "x.tech", "t"); }),
            "x.tech: cifoutput layer NSDM is given twice (lines 4 and 10)");
}

TEST(PickCif, GarbledOrWrongOutputFails) {
  const CifPick pick{"cif.nsdm.grow", "NSDM", "", "grow", "NSDM", {"nsdm.drawing", "diff.drawing"}};
  EXPECT_EQ(error_of([&] { pick_cif(cif_of(" layer NSDM a\n\tgrow 1x5\n\tcalma 93 44\n"), pick, implant_layers(),
                                    "x.tech", "t"); }),
            "x.tech:5: garbled grow statement (expected 'grow DISTANCE')");
  EXPECT_EQ(error_of([&] { pick_cif(cif_of(" layer NSDM a\n\tgrow 125\n\tcalma 94 20\n"), pick, implant_layers(),
                                    "x.tech", "t"); }),
            "x.tech:6: cifoutput layer NSDM writes 94/20, not nsdm.drawing (93/44)");
  EXPECT_EQ(error_of([&] { pick_cif(cif_of(" layer NSDM a\n\tshrink 125\n\tcalma 93 44\n"), pick, implant_layers(),
                                    "x.tech", "t"); }),
            "rule cif.nsdm.grow missing from x.tech (no grow in cifoutput layer NSDM)");
  EXPECT_EQ(error_of([&] { pick_cif(cif_of(" layer PSDM a\n\tgrow 125\n"), pick, implant_layers(), "x.tech", "t"); }),
            "rule cif.nsdm.grow missing from x.tech (no cifoutput layer NSDM)");
}

// KLAYOUT DECK

TEST(KlayoutDeck, ReadsEachCheck) {
  const std::vector<DeckRule> rules = deck_of(deck_header +
                                                  "npc.width(0.27, euclidian).output(\"npc.1\", \"npc.1 : 0.27um\")\n"
                                                  "not_sram_nsdm.not(areaid_ce).space(0.38, euclidian).output(\"nsdm.1\", \"x\")\n"
                                                  "licon_peri.and(difftap).separation(npc, 0.09, euclidian).output(\"licon.4\", \"x\")\n"
                                                  "mcon.not(li).output('ct.4', 'ct.4 : mcon covered by li')\n"
                                                  "li.enclosing(mcon, 0.005, euclidian).output(\"other\", \"x\")\n"
                                                  "# npc.width(0.5).output(\"npc.1\", \"commented out\")\n",
                                              {"npc.1", "nsdm.1", "licon.4", "ct.4", "other"});
  ASSERT_EQ(rules.size(), 5u);
  EXPECT_EQ(rules[0].name, "npc.1");
  EXPECT_EQ(rules[0].kind, "width");
  EXPECT_EQ(rules[0].value_nm, 270);
  EXPECT_EQ(rules[0].layers, (std::vector<GdsPair>{{95, 20}}));
  EXPECT_EQ(rules[0].line, 9);
  EXPECT_EQ(rules[1].kind, "spacing");
  EXPECT_EQ(rules[1].value_nm, 380);
  EXPECT_EQ(rules[1].layers, (std::vector<GdsPair>{{93, 44}}));
  EXPECT_EQ(rules[2].kind, "spacing");
  EXPECT_EQ(rules[2].value_nm, 90);
  EXPECT_EQ(rules[2].layers, (std::vector<GdsPair>{{66, 44}, {95, 20}}));
  EXPECT_EQ(rules[3].kind, "enclosure");
  EXPECT_EQ(rules[3].value_nm, 0);
  EXPECT_EQ(rules[3].layers, (std::vector<GdsPair>{{67, 20}, {67, 44}}));
  EXPECT_EQ(rules[4].kind, "enclosure");
  EXPECT_EQ(rules[4].value_nm, 5);
  EXPECT_EQ(rules[4].layers, (std::vector<GdsPair>{{67, 20}, {67, 44}}));
}

TEST(KlayoutDeck, RepeatedRuleMustAgreeInBothOrders) {
  const std::string same = deck_header +
                           "npc.width(0.27, euclidian).output(\"npc.1\", \"x\")\n"
                           "npc.width(0.27, euclidian).output(\"npc.1\", \"x\")\n";
  EXPECT_EQ(deck_of(same, {"npc.1"}).size(), 1u);
  EXPECT_EQ(error_of([] {
              deck_of(deck_header + "npc.width(0.27).output(\"npc.1\", \"x\")\nnpc.width(0.26).output(\"npc.1\", \"x\")\n",
                      {"npc.1"});
            }),
            "x.drc: rule npc.1 differs between line 9 (width 270 nm on 95/20) and line 10 (width 260 nm on 95/20)");
  EXPECT_EQ(error_of([] {
              deck_of(deck_header + "npc.width(0.26).output(\"npc.1\", \"x\")\nnpc.width(0.27).output(\"npc.1\", \"x\")\n",
                      {"npc.1"});
            }),
            "x.drc: rule npc.1 differs between line 9 (width 260 nm on 95/20) and line 10 (width 270 nm on 95/20)");
}

TEST(KlayoutDeck, GarbledCheckFailsWithFileAndLine) {
  EXPECT_EQ(error_of([] { deck_of(deck_header + "npc.width(0.2705, euclidian).output(\"npc.1\", \"x\")\n", {"npc.1"}); }),
            "x.drc:9: garbled value '0.2705' for rule npc.1 (expected micrometres in whole nanometres)");
  EXPECT_EQ(error_of([] { deck_of(deck_header + "npc.width(abc, euclidian).output(\"npc.1\", \"x\")\n", {"npc.1"}); }),
            "x.drc:9: garbled value 'abc' for rule npc.1 (expected micrometres in whole nanometres)");
  EXPECT_EQ(error_of([] { deck_of(deck_header + "npc_interact.output(\"npc.1\", \"x\")\n", {"npc.1"}); }),
            "x.drc:9: cannot read rule npc.1 from 'npc_interact'");
  EXPECT_EQ(error_of([] { deck_of(deck_header + "npc.holes.output(\"npc.1\", \"x\")\n", {"npc.1"}); }),
            "x.drc:9: cannot read rule npc.1 from 'npc.holes' (expected width, space, separation, enclosing or not)");
  EXPECT_EQ(error_of([] { deck_of(deck_header + "hvtp.width(0.38).output(\"hvtp.1\", \"x\")\n", {"hvtp.1"}); }),
            "x.drc:9: no assignment of layer 'hvtp' above this line");
  EXPECT_EQ(error_of([] { deck_of("hvtp = polygons(78)\nhvtp.width(0.38).output(\"hvtp.1\", \"x\")\n", {"hvtp.1"}); }),
            "x.drc:1: garbled layer input '78' (expected \"LAYER/DATATYPE\")");
}

TEST(KlayoutDeck, ReleaseIsRead) {
  std::istringstream input("# header\nrelease = \"2024.2.11_01.09\"\n");
  EXPECT_EQ(deck_release(input), "2024.2.11_01.09");
}

TEST(Numbers, MicrometresToNanometres) {
  long long value = 0;
  EXPECT_TRUE(micrometres_to_nm("0.27", 1, value));
  EXPECT_EQ(value, 270);
  EXPECT_TRUE(micrometres_to_nm("0.0900", 1, value));
  EXPECT_EQ(value, 90);
  EXPECT_TRUE(micrometres_to_nm("3", 1, value));
  EXPECT_EQ(value, 3000);
  EXPECT_TRUE(micrometres_to_nm("0.001", 1, value));
  EXPECT_EQ(value, 1);
  EXPECT_FALSE(micrometres_to_nm("0.0005", 1, value));
  EXPECT_FALSE(micrometres_to_nm("-0.27", 1, value));
  EXPECT_FALSE(micrometres_to_nm("1e-3", 1, value));
  EXPECT_FALSE(micrometres_to_nm(".", 1, value));
  EXPECT_TRUE(micrometres_to_nm("0.0561", 2, value));
  EXPECT_EQ(value, 56100);
  EXPECT_FALSE(micrometres_to_nm("0.0000001", 2, value));
}

// KLAYOUT LAYER PROPERTIES

TEST(LayerProperties, ReadsNamesAndNumbers) {
  const std::vector<LayerProperty> layers = properties_of(
      "<layer-properties>\n"
      " <properties>\n  <name>li1.drawing - 67/20</name>\n  <source>67/20@1</source>\n </properties>\n"
      " <properties>\n  <name>boundary - 235/0</name>\n  <source>235/0@1</source>\n </properties>\n"
      " <properties>\n  <name>boundary - 236/0</name>\n  <source>236/0@1</source>\n </properties>\n"
      " <properties>\n  <name>group</name>\n  <source>*/*@*</source>\n </properties>\n"
      " <custom-dither-pattern>\n  <name>blank</name>\n </custom-dither-pattern>\n"
      "</layer-properties>\n");
  ASSERT_EQ(layers.size(), 3u);
  EXPECT_EQ(layers[0].name, "li1.drawing");
  EXPECT_EQ(layers[0].gds_layer, 67);
  EXPECT_EQ(layers[0].gds_datatype, 20);
  EXPECT_EQ(layers[0].line, 3);
}

TEST(LayerProperties, GarbledEntryFailsWithFileAndLine) {
  EXPECT_EQ(error_of([] {
              properties_of(" <properties>\n  <name>li1.drawing - 67/20</name>\n  <source>67/2O@1</source>\n </properties>\n");
            }),
            "x.lyp:3: garbled source '67/2O@1' (expected LAYER/DATATYPE@VIEW)");
  EXPECT_EQ(error_of([] {
              properties_of(" <properties>\n  <name>li1.drawing 67/20</name>\n  <source>67/20@1</source>\n </properties>\n");
            }),
            "x.lyp:2: garbled layer name 'li1.drawing 67/20' (expected 'NAME - LAYER/DATATYPE')");
  EXPECT_EQ(error_of([] {
              properties_of(" <properties>\n  <name>li1.drawing - 67/5</name>\n  <source>67/20@1</source>\n </properties>\n");
            }),
            "x.lyp:2: layer name 'li1.drawing - 67/5' disagrees with its source 67/20@1");
  EXPECT_EQ(error_of([] { properties_of(" <properties>\n  <name>li1.drawing - 67/20</name>\n"); }),
            "x.lyp:1: <properties> has no </properties>");
  EXPECT_EQ(error_of([] { properties_of("<layer-properties>\n</layer-properties>\n"); }), "x.lyp: no layers");
}
