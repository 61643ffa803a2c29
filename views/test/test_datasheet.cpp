#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "cell_info.hpp"
#include "datasheet.hpp"

namespace lexadd {
namespace {

const std::string source_dir = LEXADD_SOURCE_DIR;

// A file of the checkout, named in messages and on the page by its path from the top or by `shown`
InputFile checkout_file(const std::string& path, const std::string& shown = "") {
  InputFile file = read_input(source_dir + "/" + path);
  file.path = shown.empty() ? path : shown;
  return file;
}

InputFile case_file(const std::string& name, const std::string& shown = "") {
  return checkout_file("tests/cases/views/" + name, shown);
}

DatasheetInputs demo() {
  DatasheetInputs inputs;
  inputs.cell_json = case_file("lexadd__demo_1.json", "cells/lexadd__demo_1/cell.json");
  inputs.cdl = case_file("lexadd__demo_1.cdl");
  inputs.lef = case_file("lexadd__demo_1.lef", "build/lef/lexadd__demo_1.lef");
  inputs.kit_lef = case_file("sky130_fd_sc_hd.lef", "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
  inputs.liberty = {case_file("lexadd__tt_025C_1v80.lib", "build/lib/lexadd__tt_025C_1v80.lib"),
                    case_file("lexadd__ss_n40C_1v60.lib", "build/lib/lexadd__ss_n40C_1v60.lib")};
  inputs.swing = case_file("swing.tsv");
  inputs.typical = "tt_025C_1v80";
  inputs.picture = "../../build/datasheets/lexadd__demo_1.png";
  return inputs;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return at == std::string::npos ? text : text.replace(at, from.size(), to);
}

std::string failure(const DatasheetInputs& inputs) {
  try {
    datasheet_page(inputs);
  } catch (const ViewError& error) {
    return error.what();
  }
  return "no error";
}

template <typename Call>
std::string failure_of(Call call) {
  try {
    call();
  } catch (const ViewError& error) {
    return error.what();
  }
  return "no error";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// FUNCTIONS
bool value_of(const std::string& function, bool a, bool b, bool c = false) {
  return evaluate_function(function, {{"A", a}, {"B", b}, {"CIN", c}}, "f");
}

TEST(Datasheet, FunctionOperators) {
  EXPECT_TRUE(value_of("!A", false, false));
  EXPECT_TRUE(value_of("A'", false, false));
  EXPECT_FALSE(value_of("A''", false, false));
  EXPECT_TRUE(value_of("A & B", true, true));
  EXPECT_FALSE(value_of("A * B", true, false));
  EXPECT_TRUE(value_of("A | B", false, true));
  EXPECT_FALSE(value_of("A + B", false, false));
  EXPECT_TRUE(value_of("A ^ B", true, false));
  EXPECT_FALSE(value_of("A ^ B", true, true));
  EXPECT_TRUE(value_of("1", false, false));
  EXPECT_FALSE(value_of("(0)", true, true));
  EXPECT_TRUE(value_of("(A&B)|(A&CIN)|(B&CIN)", false, true, true));
  EXPECT_TRUE(value_of("A^B^CIN", true, true, true));
}

TEST(Datasheet, FunctionPrecedenceFollowsLiberty) {
  // XOR binds before AND, unlike Verilog, with the operators in both orders
  EXPECT_TRUE(value_of("A ^ B & CIN", true, false, true));
  EXPECT_FALSE(value_of("A ^ B & CIN", true, false, false));
  EXPECT_FALSE(value_of("CIN & A ^ B", true, false, false));
  EXPECT_FALSE(value_of("A & B ^ CIN", false, false, true));
  EXPECT_TRUE(value_of("A B", true, true));
  EXPECT_FALSE(value_of("A B ^ CIN", true, true, true));
  EXPECT_TRUE(value_of("A | B & CIN", true, false, false));
  EXPECT_TRUE(value_of("!A ^ B", false, false));
  EXPECT_FALSE(value_of("!(A ^ B)", true, false));
  EXPECT_TRUE(value_of("(A | B)' | CIN", false, false));
}

TEST(Datasheet, GarbledFunctionFails) {
  for (const char* garbled : {"", "A &", "A ? B : CIN", "(A", "A)", "A ^", "Q", "2", "10", "!", "A ^^ B"}) {
    EXPECT_THROW(value_of(garbled, true, true), ViewError) << garbled;
  }
  EXPECT_TRUE(has(failure_of([] { value_of("A & Q", true, true); }), "f: function \"A & Q\" does not parse at character 6"));
}

TEST(Datasheet, TruthTableRowsAndLimit) {
  const auto rows = truth_table({"A", "B"}, {"A & !B", "A | B"}, "t");
  ASSERT_EQ(rows.size(), 4u);
  EXPECT_EQ(rows[1], (std::vector<bool>{false, true, false, true}));
  EXPECT_EQ(rows[2], (std::vector<bool>{true, false, true, true}));

  std::vector<std::string> inputs;
  for (char name = 'A'; name < 'A' + 8; ++name) inputs.push_back(std::string(1, name));
  EXPECT_EQ(truth_table(inputs, {"A ^ H"}, "t").size(), 256u);
  inputs.push_back("I");
  EXPECT_TRUE(has(failure_of([&] { truth_table(inputs, {"A"}, "t"); }), "9 inputs, a truth table takes one to 8"));
  EXPECT_THROW(truth_table({}, {"1"}, "t"), ViewError);
}

// SCHEMATIC
TEST(Datasheet, DevicesInSubcircuitOrder) {
  const std::vector<Device> devices = cdl_devices(case_file("lexadd__demo_1.cdl").text, "lexadd__demo_1", "demo.cdl");
  ASSERT_EQ(devices.size(), 4u);
  EXPECT_EQ(devices[0].name, "Tp1");
  EXPECT_EQ(devices[0].group, "");
  EXPECT_EQ(devices[1].name, "Tn1");
  EXPECT_EQ(devices[1].group, "NAND: Y = !(A & B)");
  EXPECT_DOUBLE_EQ(devices[1].width, 0.65);
  EXPECT_EQ(devices[2].name, "MTn2");
  EXPECT_DOUBLE_EQ(devices[2].length, 0.155);
  EXPECT_EQ(devices[3].group, "NAND: Y = !(A & B)");
  EXPECT_EQ(devices[3].model, "sky130_fd_pr__pfet_01v8");

  const std::vector<Device> adder = cdl_devices(checkout_file("cells/lexadd__fa_cmos28_1/lexadd__fa_cmos28_1.cdl").text,
                                                "lexadd__fa_cmos28_1", "fa.cdl");
  ASSERT_EQ(adder.size(), 28u);
  EXPECT_EQ(adder.front().group, "CARRY STAGE: coutb = !(A&B | CIN&(A|B))");
  EXPECT_EQ(adder.back().name, "TpSo");
  EXPECT_EQ(adder.back().group, "OUTPUT INVERTERS");
  EXPECT_DOUBLE_EQ(adder.back().width, 1.0);
}

TEST(Datasheet, DeviceWithoutSizeFails) {
  const std::string good = case_file("lexadd__demo_1.cdl").text;
  const auto fails = [&](const std::string& text) { return failure_of([&] { cdl_devices(text, "lexadd__demo_1", "d.cdl"); }); };
  EXPECT_TRUE(has(fails(replaced(good, " w=0.42 l=0.15", " l=0.15")), "d.cdl:8: device XTp1 has no w="));
  EXPECT_TRUE(has(fails(replaced(good, "+ w=0.65 l=0.15", "+ w=0.65")), "d.cdl:10: device XTn1 has no l="));
  EXPECT_TRUE(has(fails(replaced(good, "w=1.26", "w=1.26x")), "d.cdl:14: w=1.26x is not a length"));
  EXPECT_TRUE(has(fails(replaced(good, "w=1.26", "w=")), "d.cdl:14:"));
  EXPECT_TRUE(has(fails(replaced(good, "w=1.26", "w=-1")), "d.cdl:14:"));
}

TEST(Datasheet, GarbledSchematicFails) {
  const std::string good = case_file("lexadd__demo_1.cdl").text;
  const auto fails = [&](const std::string& text, const std::string& cell = "lexadd__demo_1") {
    return failure_of([&] { cdl_devices(text, cell, "d.cdl"); });
  };
  EXPECT_TRUE(has(fails(good, "lexadd__none_1"), "d.cdl: no subcircuit lexadd__none_1"));
  EXPECT_TRUE(has(fails(replaced(good, ".ENDS lexadd__demo_1", "")), "has no .ENDS"));
  EXPECT_TRUE(has(fails(replaced(good, "*\nXTp2", "R1 Y A 10k\nXTp2")), "d.cdl:13: cannot parse the line 'R1 Y A 10k'"));
  EXPECT_TRUE(has(fails(replaced(good, "XTp1 X B A VPWR", "XTp1")), "d.cdl:8: device XTp1 has too few terminals"));
  EXPECT_TRUE(has(fails(replaced(good, "XTp2 Y", "XTp1 Y")), "named twice"));
  EXPECT_TRUE(has(fails(good + good), "subcircuit lexadd__demo_1 given twice"));
}

// LEF
TEST(Datasheet, MacroSize) {
  const std::string kit = case_file("sky130_fd_sc_hd.lef").text;
  EXPECT_DOUBLE_EQ(lef_size(kit, "sky130_fd_sc_hd__xor2_1", "k.lef").width, 3.22);
  EXPECT_DOUBLE_EQ(lef_size(kit, "sky130_fd_sc_hd__fa_1", "k.lef").width, 7.36);
  EXPECT_DOUBLE_EQ(lef_size(kit, "sky130_fd_sc_hd__fa_1", "k.lef").height, 2.72);
}

TEST(Datasheet, MissingMacroOrSizeFails) {
  const std::string kit = case_file("sky130_fd_sc_hd.lef").text;
  const auto fails = [&](const std::string& text, const std::string& macro) { return failure_of([&] { lef_size(text, macro, "k.lef"); }); };
  EXPECT_TRUE(has(fails(kit, "sky130_fd_sc_hd__fa_2"), "k.lef: no macro sky130_fd_sc_hd__fa_2"));
  EXPECT_TRUE(has(fails(replaced(kit, "  SIZE 3.220 BY 2.720 ;\n", ""), "sky130_fd_sc_hd__xor2_1"), "has no SIZE"));
  EXPECT_TRUE(has(fails(replaced(kit, "SIZE 3.220 BY", "SIZE 3.2x0 BY"), "sky130_fd_sc_hd__xor2_1"), "k.lef:8: cannot parse the SIZE"));
  EXPECT_TRUE(has(fails(replaced(kit, "3.220 BY 2.720 ;", "3.220 BY 2.720"), "sky130_fd_sc_hd__xor2_1"), "k.lef:8:"));
  EXPECT_TRUE(has(fails(replaced(kit, "END sky130_fd_sc_hd__xor2_1", ""), "sky130_fd_sc_hd__xor2_1"), "has no END"));
}

// SWING
TEST(Datasheet, SwingLevelForms) {
  EXPECT_DOUBLE_EQ(swing_level("0.38 * vdd", 1.8, "s"), 0.38 * 1.8);
  EXPECT_DOUBLE_EQ(swing_level("vdd - 0.1", 1.6, "s"), 1.6 - 0.1);
  EXPECT_DOUBLE_EQ(swing_level("vdd", 1.95, "s"), 1.95);
  EXPECT_DOUBLE_EQ(swing_level("0.6", 1.95, "s"), 0.6);
}

TEST(Datasheet, GarbledSwingLevelFails) {
  for (const char* garbled : {"", "vdd + 0.1", "0.38 * VDD", "vdd * 0.38", "vdd - -0.1", "vdd -", "* vdd", "-0.2", "0.4x",
                                     "0.1 - vdd", "half vdd"}) {
    EXPECT_THROW(swing_level(garbled, 1.8, "s"), ViewError) << garbled;
  }
}

const std::string swing_header = "cell\tnode\tcorner\ttemp\tvdd\thighest_0\thighest_0_state\tlowest_1\tlowest_1_state\n";
const std::string swing_row = "c\tX\ttt_025C_1v80\t-40\t1.8000\t0.7500\tA=0 B=0 entered by B falling\t1.7990\tA=1 B=0 entered by A rising\n";

TEST(Datasheet, SwingTableRows) {
  const std::vector<SwingRow> rows = parse_swing_table(swing_header + swing_row + replaced(swing_row, "-40", "125"), "s.tsv");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].node, "X");
  EXPECT_DOUBLE_EQ(rows[0].temperature, -40);
  EXPECT_DOUBLE_EQ(rows[1].temperature, 125);
  EXPECT_DOUBLE_EQ(rows[0].highest_0, 0.75);
  EXPECT_EQ(rows[0].lowest_1_state, "A=1 B=0 entered by A rising");
  EXPECT_EQ(rows[1].line, 3);
  EXPECT_TRUE(parse_swing_table(swing_header, "s.tsv").empty());
}

TEST(Datasheet, GarbledSwingTableFails) {
  const auto fails = [](const std::string& text) { return failure_of([&] { parse_swing_table(text, "s.tsv"); }); };
  EXPECT_TRUE(has(fails(""), "s.tsv:1: header"));
  EXPECT_TRUE(has(fails(replaced(swing_header, "temp", "temperature") + swing_row), "s.tsv:1: header"));
  EXPECT_TRUE(has(fails(swing_header + replaced(swing_row, "\tA=1 B=0 entered by A rising", "")), "s.tsv:2: row has 8 fields"));
  EXPECT_TRUE(has(fails(swing_header + replaced(swing_row, "\n", "\textra\n")), "s.tsv:2: row has 10 fields"));
  EXPECT_TRUE(has(fails(swing_header + replaced(swing_row, "0.7500", "0.75V")), "s.tsv:2: '0.75V' is not a number"));
  EXPECT_TRUE(has(fails(swing_header + replaced(swing_row, "-40", "")), "s.tsv:2: '' is not a number"));
  EXPECT_TRUE(has(fails(swing_header + swing_row + "\n" + swing_row), "s.tsv:3: row has 1 fields"));
  EXPECT_TRUE(has(fails(swing_header + replaced(swing_row, "1.8000", "0")), "s.tsv:2: vdd 0 is not positive"));
}

// DERIVED FIGURES
DelayTable centre_only(double centre) { return {{0.01, 0.1, 1}, {0.001, 0.01, 0.1}, {9, 9, 9, 9, centre, 9, 9, 9, 9}, 0}; }

TimingGroup arc(const std::string& pin, const std::string& when, std::optional<double> rise, std::optional<double> fall) {
  TimingGroup group;
  group.related_pin = pin;
  group.when = when;
  if (rise) group.cell_rise = centre_only(*rise);
  if (fall) group.cell_fall = centre_only(*fall);
  return group;
}

LibertyCell cell_with(std::vector<TimingGroup> first, std::vector<TimingGroup> second = {}) {
  LibertyCell cell;
  cell.name = "demo";
  cell.source = "d.lib";
  cell.outputs.push_back({"X", 1, "A", std::nullopt, first, {}});
  if (!second.empty()) cell.outputs.push_back({"Y", 2, "A", std::nullopt, second, {}});
  return cell;
}

TEST(Datasheet, WorstDelayInEitherOrder) {
  const TimingGroup slow = arc("A", "!B", 0.3, 0.1), fast = arc("B", "A", 0.2, 0.25);
  for (const LibertyCell& cell : {cell_with({slow, fast}), cell_with({fast, slow}), cell_with({fast}, {slow})}) {
    const WorstDelay worst = worst_delay(cell);
    EXPECT_DOUBLE_EQ(worst.delay, 0.3);
    EXPECT_EQ(worst.related_pin, "A");
    EXPECT_EQ(worst.edge, "rise");
    EXPECT_EQ(worst.when, "!B");
  }
  EXPECT_EQ(worst_delay(cell_with({slow}, {fast})).output, "X");
  EXPECT_EQ(worst_delay(cell_with({fast}, {slow})).output, "Y");
}

TEST(Datasheet, WorstDelayRiseOrFall) {
  EXPECT_EQ(worst_delay(cell_with({arc("A", "", 0.2, 0.4)})).edge, "fall");
  EXPECT_EQ(worst_delay(cell_with({arc("A", "", 0.4, 0.2)})).edge, "rise");
  EXPECT_EQ(worst_delay(cell_with({arc("A", "", std::nullopt, 0.2), arc("B", "", 0.1, std::nullopt)})).related_pin, "A");
  EXPECT_TRUE(has(failure_of([] { worst_delay(cell_with({arc("A", "", std::nullopt, std::nullopt)})); }), "has no cell_rise or cell_fall"));
}

PowerGroup power(const std::string& pin, std::optional<double> rise, std::optional<double> fall) {
  PowerGroup group;
  group.related_pin = pin;
  if (rise) group.rise_power = centre_only(*rise);
  if (fall) group.fall_power = centre_only(*fall);
  return group;
}

TEST(Datasheet, EnergyPerAdditionByHand) {
  // X: A (1 + 3) / 2 = 2 and B (2 + 6) / 2 = 4, mean 3; Y: A (-1 + 5) / 2 = 2 and B (0 + 4) / 2 = 2, mean 2; sum 5
  LibertyCell cell = cell_with({arc("A", "", 0.1, 0.1)}, {arc("A", "", 0.1, 0.1)});
  cell.outputs[0].internal_power = {power("A", 0.001, 0.003), power("B", 0.002, 0.006)};
  cell.outputs[1].internal_power = {power("A", -0.001, 0.005), power("B", 0.0, 0.004)};
  EXPECT_NEAR(energy_per_addition(cell), 0.005, 1e-15);

  // One related pin alone is its own mean
  cell.outputs[0].internal_power = {power("B", 0.002, 0.006)};
  EXPECT_NEAR(energy_per_addition(cell), 0.006, 1e-15);
}

TEST(Datasheet, EnergyNeedsBothTables) {
  LibertyCell cell = cell_with({arc("A", "", 0.1, 0.1)});
  cell.outputs[0].internal_power = {power("A", 0.001, std::nullopt)};
  EXPECT_TRUE(has(failure_of([&] { energy_per_addition(cell); }), "needs rise_power and fall_power"));
  cell.outputs[0].internal_power = {power("A", 0.001, 0.001), power("A", 0.001, 0.001)};
  EXPECT_TRUE(has(failure_of([&] { energy_per_addition(cell); }), "internal_power of A to X given twice"));
  cell.outputs[0].internal_power.clear();
  EXPECT_TRUE(has(failure_of([&] { energy_per_addition(cell); }), "output X has no internal_power"));
}

// DEMO PAGE
TEST(Datasheet, DemoPageMatchesCommittedText) {
  const std::string page = datasheet_page(demo());
  EXPECT_EQ(page, case_file("lexadd__demo_1.md").text);
  EXPECT_EQ(page.find("/opt/pdk"), std::string::npos);
  EXPECT_EQ(page.find("build/lib"), std::string::npos);
}

TEST(Datasheet, DemoPageFigures) {
  const std::string page = datasheet_page(demo());
  EXPECT_TRUE(has(page, "| worst delay | 120.0 ps, B to X fall, when !A |"));
  EXPECT_TRUE(has(page, "| energy per addition | 5.00 fJ |"));
  EXPECT_TRUE(has(page, "| tt_025C_1v80 | 1.80 | 25 | 12 | 0.0123 | every arc |"));
  EXPECT_TRUE(has(page, "| ss_n40C_1v60 | 1.60 | -40 | 9 | 0.000456 | every arc but B to X rise, when A; A to Y rise; A to Y fall |"));
  EXPECT_TRUE(has(page, "| n2 | inner node | `A \\| B` |"));
  EXPECT_TRUE(has(page, "| 1 | 0 | 1 | 1 | 1 | 1 |\n"));
  EXPECT_TRUE(has(page, "| A | input | - | yes | 2.12 | 2.01 | - |"));
  EXPECT_TRUE(has(page, "| lexadd__demo_1 | 3 | 1.38 x 2.72 | 3.75 | 43% |"));
  EXPECT_TRUE(has(page, "- `lib/lexadd__ss_n40C_1v60.lib`,"));
  EXPECT_TRUE(has(page, "- `build/swing/swing.tsv`, written by bench/swing"));
}

TEST(Datasheet, SwingLimitMetAndJustPastMissed) {
  const std::string page = datasheet_page(demo());
  // At the limit of both levels, then 0.1 mV past the highest 0, then 0.1 mV past the lowest 1
  EXPECT_TRUE(has(page, "| X | tt_025C_1v80 | 25 | 1.800 | 0.720 | 0.720 | +0 | 1.700 | 1.700 | +0 | A=0 B=0 entered by B falling | met |"));
  EXPECT_TRUE(has(page, "| X | tt_025C_1v80 | 125 | 1.800 | 0.720 | 0.720 | -0 | 1.700 | 1.700 | +0 | A=0 B=0 entered by A falling | missed |"));
  EXPECT_TRUE(has(page, "| X | ss_n40C_1v60 | -40 | 1.600 | 0.500 | 0.640 | +140 | 1.500 | 1.500 | -0 | A=0 B=0 entered by B falling | missed |"));
  EXPECT_TRUE(has(page, "| n2 | tt_025C_1v80 | 25 | 1.800 | 0.400 | 0.500 | +100 | 1.800 | 1.800 | +0 |"));
}

TEST(Datasheet, MissingArcsInEitherCornerOrder) {
  DatasheetInputs inputs = demo();
  std::swap(inputs.liberty[0], inputs.liberty[1]);
  const std::string page = datasheet_page(inputs);
  EXPECT_TRUE(has(page, "| ss_n40C_1v60 | 1.60 | -40 | 9 | 0.000456 | every arc but B to X rise, when A; A to Y rise; A to Y fall |\n"
                        "| tt_025C_1v80 | 1.80 | 25 | 12 | 0.0123 | every arc |"));
}

TEST(Datasheet, NotesFollowTheWorkingRange) {
  DatasheetInputs inputs = demo();
  EXPECT_FALSE(has(datasheet_page(inputs), "Fails at tt -40 C."));
  inputs.cell_json.text = replaced(inputs.cell_json.text, "\"cell\": \"lexadd__demo_1\",",
                                   "\"cell\": \"lexadd__demo_1\", \"working_range_note\": \"Fails at tt -40 C.\", "
                                   "\"leakage_note\": \"Draws more after an entry.\",");
  const std::string page = datasheet_page(inputs);
  EXPECT_TRUE(has(page, " |\n\nFails at tt -40 C.\n\nDraws more after an entry.\n\n## Tables"));
  // A note that is empty or no string fails
  for (const char* bad : {"\"working_range_note\": \"\",", "\"leakage_note\": 3,"}) {
    DatasheetInputs garbled = demo();
    garbled.cell_json.text = replaced(garbled.cell_json.text, "\"cell\": \"lexadd__demo_1\",",
                                      std::string("\"cell\": \"lexadd__demo_1\", ") + bad);
    EXPECT_TRUE(has(failure(garbled), "note\"")) << bad;
  }
}

// DEMO PAGE FAILURES
TEST(Datasheet, MissingInputFileFails) {
  EXPECT_TRUE(has(failure_of([] { read_input(source_dir + "/tests/cases/views/no_such.lib"); }), "cannot open"));
}

TEST(Datasheet, TableGridsMustAgree) {
  DatasheetInputs inputs = demo();
  inputs.liberty[0].text = replaced(inputs.liberty[0].text, "index_2 (\"0.001, 0.01, 0.1\");\n          values (\"0.015",
                                    "index_2 (\"0.001, 0.02, 0.1\");\n          values (\"0.015");
  EXPECT_TRUE(has(failure(inputs), "build/lib/lexadd__tt_025C_1v80.lib:41: table grid differs from the one at line 34"));

  // Only the typical corner's grid is read at its middle point
  inputs = demo();
  inputs.liberty[1].text = replaced(inputs.liberty[1].text, "index_2 (\"0.001, 0.01, 0.1\");\n          values (\"0.03",
                                    "index_2 (\"0.001, 0.02, 0.1\");\n          values (\"0.03");
  EXPECT_EQ(failure(inputs), "no error");
}

TEST(Datasheet, KitCellMissingFails) {
  DatasheetInputs inputs = demo();
  inputs.kit_lef.text = replaced(inputs.kit_lef.text, "MACRO sky130_fd_sc_hd__xor2_1", "MACRO sky130_fd_sc_hd__xor2_2");
  EXPECT_TRUE(has(failure(inputs), "sky130_fd_sc_hd.lef: no macro sky130_fd_sc_hd__xor2_1"));
  inputs = demo();
  inputs.lef.text = replaced(inputs.lef.text, "1.380", "1.400");
  EXPECT_TRUE(has(failure(inputs), "lexadd__demo_1: width 1.400 um is not a whole number of 0.46 um sites"));
}

TEST(Datasheet, ReducedSwingNeedsRows) {
  DatasheetInputs inputs = demo();
  inputs.swing.reset();
  EXPECT_TRUE(has(failure(inputs), "node X has a reduced swing, and no swing table is given"));

  inputs = demo();
  inputs.swing->text = replaced(inputs.swing->text, "lexadd__demo_1\tn2", "lexadd__demo_2\tn2");
  EXPECT_TRUE(has(failure(inputs), "tests/cases/views/swing.tsv: no row for lexadd__demo_1 node n2"));

  inputs = demo();
  inputs.swing->text = replaced(inputs.swing->text, "lexadd__demo_1\tn2", "lexadd__demo_1\tn1");
  EXPECT_TRUE(has(failure(inputs), "swing.tsv:6: node n1 is no reduced-swing node of lexadd__demo_1"));

  inputs = demo();
  inputs.swing->text = replaced(inputs.swing->text, "1.8000\t0.4000", "1.8000\tlow");
  EXPECT_TRUE(has(failure(inputs), "swing.tsv:6: 'low' is not a number"));
}

TEST(Datasheet, NoSwingNodeNeedsNoTable) {
  DatasheetInputs inputs = demo();
  inputs.cell_json.text = replaced(inputs.cell_json.text, "\"reduced_swing\": true, \"swing\": [\"0.4 * vdd\"", "\"swing\": [\"0.4 * vdd\"");
  inputs.cell_json.text = replaced(inputs.cell_json.text, "\"reduced_swing\": true, \"swing\": [\"0.5\"", "\"swing\": [\"0.5\"");
  inputs.swing.reset();
  const std::string page = datasheet_page(inputs);
  EXPECT_FALSE(has(page, "## Stated swing"));
  EXPECT_FALSE(has(page, "swing.tsv"));
  EXPECT_FALSE(has(page, "reduced swing"));
  EXPECT_TRUE(has(page, "the Liberty of two corners; do not edit. -->\n"));
}

TEST(Datasheet, LibertyMustMatchCellJson) {
  const auto fails_with = [](size_t corner, const std::string& from, const std::string& to) {
    DatasheetInputs inputs = demo();
    inputs.liberty[corner].text = replaced(inputs.liberty[corner].text, from, to);
    return failure(inputs);
  };
  EXPECT_TRUE(has(fails_with(1, "function : \"!(A & B)\"", "function : \"!(A | B)\""), "lexadd__ss_n40C_1v60.lib:"));
  EXPECT_TRUE(has(fails_with(1, "function : \"!(A & B)\"", "function : \"!(A | B)\""), "function of Y differs from cell.json's !(A & B)"));
  EXPECT_TRUE(has(fails_with(0, "      capacitance : 0.00305;\n", ""), "lexadd__tt_025C_1v80.lib:23: input B has no capacitance"));
  EXPECT_TRUE(has(fails_with(0, "    cell_leakage_power : 0.0123;\n", ""), "has no cell_leakage_power"));
  EXPECT_TRUE(has(fails_with(0, "      function : \"A ^ B\";\n", ""), "output X has no function"));
  EXPECT_TRUE(has(fails_with(0, "pin (\"B\")", "pin (\"C\")"), "pin C is not an input in cell.json"));
  EXPECT_TRUE(has(fails_with(0, "related_pin : \"B\";\n        timing_sense : \"positive_unate\"",
                              "related_pin : \"C\";\n        timing_sense : \"positive_unate\""),
                  "related_pin C is not an input"));
  EXPECT_TRUE(has(fails_with(0, "when : \"B\";", "when : \"!B\";"), "A to X rise, when !B given twice"));
  EXPECT_TRUE(has(fails_with(0, "library (\"lexadd__tt_025C_1v80\")", "library (\"tt_025C_1v80\")"), "is not named lexadd__CORNER"));
  EXPECT_TRUE(has(fails_with(1, "library (\"lexadd__ss_n40C_1v60\")", "library (\"lexadd__tt_025C_1v80\")"), "corner tt_025C_1v80 given twice"));
  EXPECT_TRUE(has(fails_with(0, "    voltage : 1.8;\n", ""), "operating_conditions has no voltage"));
  EXPECT_TRUE(has(fails_with(0, "operating_conditions (\"tt_025C_1v80\")", "operating_conditions (\"tt_100C_1v80\")"),
                  "library has no operating_conditions tt_025C_1v80"));
  EXPECT_TRUE(has(fails_with(0, "\"1nW\"", "\"1pW\""), "leakage_power_unit 1pW, expected 1nW"));
  EXPECT_TRUE(has(fails_with(0, "(1, \"pf\")", "(1, \"ff\")"), "capacitive_load_unit is not (1, pf)"));
  EXPECT_TRUE(has(fails_with(0, "slew_upper_threshold_pct_rise : 80;\n", ""), "library has no slew_upper_threshold_pct_rise"));

  DatasheetInputs inputs = demo();
  inputs.typical = "tt_100C_1v80";
  EXPECT_TRUE(has(failure(inputs), "typical corner tt_100C_1v80 is not among the Liberty given"));
  inputs.liberty.clear();
  EXPECT_TRUE(has(failure(inputs), "no Liberty given"));
}

TEST(Datasheet, SchematicMustMatchCellJson) {
  DatasheetInputs inputs = demo();
  inputs.cdl.text = replaced(inputs.cdl.text, "VPWR sky130_fd_pr__pfet_01v8 w=1.26", "VPWR sky130_fd_pr__pfet_01v8_hvt w=1.26");
  EXPECT_TRUE(has(failure(inputs), "device Tp2 is a sky130_fd_pr__pfet_01v8_hvt, cell.json states sky130_fd_pr__pfet_01v8"));
}

TEST(Datasheet, CellJsonNeedsDatasheetKeys) {
  const auto fails_with = [](const std::string& from, const std::string& to) {
    DatasheetInputs inputs = demo();
    inputs.cell_json.text = replaced(inputs.cell_json.text, from, to);
    return failure(inputs);
  };
  EXPECT_TRUE(has(fails_with("\"topology\"", "\"topologie\""), "missing or empty \"topology\""));
  EXPECT_TRUE(has(fails_with("\"kit_nearest\"", "\"kit\""), "missing or empty \"kit_nearest\""));
  EXPECT_TRUE(has(fails_with("\"pfet_reason\": \"the demo needs one pfet type\"", "\"pfet_reason\": \"\""), "\"pfet_reason\""));
  EXPECT_TRUE(has(fails_with("\"0.4 * vdd\"", "\"0.4 * vdd + 0.1\""), "swing \"0.4 * vdd + 0.1\" is not a number"));
  EXPECT_TRUE(has(fails_with("[\"0.5\", \"vdd\"]", "[\"0.5\"]"), "inner node n2: \"swing\" must be two strings"));
  EXPECT_TRUE(has(fails_with("\"readers\": [\"sky130_fd_sc_hd__inv_1\"], ", ""), "port X: no \"readers\""));
  EXPECT_TRUE(has(fails_with(", \"swing_reason\": \"a pass pair drives n2\"", ""), "inner node n2: missing or empty \"swing_reason\""));
  EXPECT_TRUE(has(fails_with("\"function\": \"A & !B\"", "\"function\": \"A & !Q\""), "Q is not an input"));
  EXPECT_TRUE(has(fails_with("\"name\": \"n1\"", "\"name\": \"Y\""), "inner node Y: named twice"));
  EXPECT_TRUE(has(fails_with("\"reduced_swing\": true, \"swing\": [\"0.5\"", "\"reduced_swing\": \"yes\", \"swing\": [\"0.5\""),
                  "\"reduced_swing\" is not true or false"));
  EXPECT_TRUE(has(fails_with("\"cell\": \"lexadd__demo_1\",", "\"cell\": \"lexadd__demo_1\""), "cell.json"));
}

// REAL CELLS
TEST(Datasheet, CommittedCellsWrite) {
  for (const std::string name : {"lexadd__xor2_4t_1", "lexadd__fa_hybrid16_1", "lexadd__fa_cmos28_1"}) {
    DatasheetInputs inputs;
    inputs.cell_json = checkout_file("cells/" + name + "/cell.json");
    inputs.cdl = checkout_file("cells/" + name + "/" + name + ".cdl");
    inputs.lef = checkout_file("lef/" + name + ".lef");
    inputs.kit_lef = case_file("sky130_fd_sc_hd.lef");
    for (const std::string corner : {"tt_025C_1v80", "ss_n40C_1v60", "ss_125C_1v60", "ff_n40C_1v95"}) {
      inputs.liberty.push_back(checkout_file("lib/lexadd__" + corner + ".lib"));
    }
    inputs.swing = case_file("swing.tsv");
    inputs.typical = "tt_025C_1v80";
    inputs.picture = "../../build/datasheets/" + name + ".png";

    const std::string page = datasheet_page(inputs);
    EXPECT_EQ(page.rfind("<!-- Generated by lexadd-views --datasheet from cell.json,", 0), 0u) << name;
    EXPECT_TRUE(has(page, "do not edit. -->\n# " + name + "\n")) << name;
    EXPECT_EQ(page.find(source_dir), std::string::npos) << name;
    EXPECT_EQ(has(page, "## Stated swing"), name != "lexadd__fa_cmos28_1") << name;
    EXPECT_TRUE(has(page, "The tables of tt_025C_1v80 are 5 slews by 5 loads.")) << name;
  }
}

}  // namespace
}  // namespace lexadd
