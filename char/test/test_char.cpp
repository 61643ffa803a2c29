#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>

#include "characterise.hpp"
#include "corner.hpp"
#include "liberty.hpp"
#include "logic.hpp"
#include "spice.hpp"
#include "waveform.hpp"

namespace lexchar {
namespace {

const std::string cases = std::string(LEXADD_SOURCE_DIR) + "/tests/cases/char/";

// Straight ramp from low to high between start and start + ramp, sampled every picosecond
Waveform ramp(double start, double ramp, double low, double high, double stop) {
  Waveform wave;
  for (int step = 0; step * 1e-12 <= stop + 1e-18; ++step) {
    const double time = step * 1e-12;
    const double share = std::min(1.0, std::max(0.0, (time - start) / ramp));
    wave.time.push_back(time);
    wave.value.push_back(low + (high - low) * share);
  }
  return wave;
}

TEST(Crossing, CubicBetweenSparseSamples) {
  // Samples of sin on a rising quarter wave, 10 samples apart: the crossing of 0.5 is at asin(0.5)
  Waveform wave;
  for (int i = 0; i <= 10; ++i) {
    wave.time.push_back(i * 0.157);
    wave.value.push_back(std::sin(i * 0.157));
  }
  EXPECT_NEAR(*crossing(wave, 0.5, Edge::rise, 0), std::asin(0.5), 2e-4);
  EXPECT_FALSE(crossing(wave, 0.5, Edge::fall, 0));
  EXPECT_FALSE(crossing(wave, 1.01, Edge::rise, 0));
}

// CROSSINGS
TEST(EdgeTiming, RampRisingAndFalling) {
  const double vdd = 1.8;
  const Thresholds levels{0.9, 0.36, 1.44};
  const Waveform input = ramp(100e-12, 100e-12, 0, vdd, 2e-9);  // mid-supply at 150 ps

  const Waveform falling = ramp(300e-12, 200e-12, vdd, 0, 2e-9);  // mid at 400 ps, 80% at 340 ps, 20% at 460 ps
  EdgeTiming timing = edge_timing(input, falling, Edge::rise, Edge::fall, levels, levels, 0);
  EXPECT_NEAR(timing.delay, 250e-12, 1e-14);
  EXPECT_NEAR(timing.slew, 120e-12, 1e-14);

  const Waveform rising = ramp(250e-12, 500e-12, 0, vdd, 2e-9);  // mid at 500 ps, 20% to 80% over 300 ps
  timing = edge_timing(input, rising, Edge::rise, Edge::rise, levels, levels, 0);
  EXPECT_NEAR(timing.delay, 350e-12, 1e-14);
  EXPECT_NEAR(timing.slew, 300e-12, 1e-14);

  const Waveform input_falling = ramp(100e-12, 100e-12, vdd, 0, 2e-9);
  timing = edge_timing(input_falling, rising, Edge::fall, Edge::rise, levels, levels, 0);
  EXPECT_NEAR(timing.delay, 350e-12, 1e-14);
}

TEST(EdgeTiming, StallShortOfThresholdFails) {
  const double vdd = 1.8;
  const Thresholds levels{0.9, 0.36, 1.44};
  const Waveform input = ramp(100e-12, 100e-12, 0, vdd, 2e-9);
  const Waveform stalls = ramp(300e-12, 200e-12, 0, 1.44 - 0.005, 2e-9);
  try {
    edge_timing(input, stalls, Edge::rise, Edge::rise, levels, levels, 0);
    FAIL() << "a stalled output was measured";
  } catch (const CharError& error) {
    EXPECT_NE(std::string(error.what()).find("never rises through 1.440 V"), std::string::npos) << error.what();
  }
  const Waveform reaches = ramp(300e-12, 200e-12, 0, 1.44 + 0.005, 2e-9);
  EXPECT_NO_THROW(edge_timing(input, reaches, Edge::rise, Edge::rise, levels, levels, 0));

  const Waveform falls_short = ramp(300e-12, 200e-12, vdd, 0.36 + 0.005, 2e-9);
  EXPECT_THROW(edge_timing(input, falls_short, Edge::rise, Edge::fall, levels, levels, 0), CharError);
}

TEST(Waveform, IntegralAndSettle) {
  const Waveform wave = ramp(1e-9, 1e-9, 0, 2, 4e-9);
  EXPECT_NEAR(integral(wave, 0, 4e-9), 1e-9 + 4e-9, 1e-15);
  EXPECT_NEAR(integral(wave, 1.5e-9, 2e-9), 0.5 * (1 + 2) * 0.5e-9, 1e-15);
  EXPECT_NEAR(settle_time(wave, 0.2, 0), 1.9e-9, 1e-14);
  EXPECT_THROW(settle_time(Waveform{}, 0.1, 0), CharError);
}

// SLOWEST SIDE STATE
TEST(Slowest, UnequalValuesInBothOrders) {
  EXPECT_EQ(slowest({120e-12, 180e-12, 150e-12}), 1u);
  EXPECT_EQ(slowest({180e-12, 120e-12, 150e-12}), 0u);
  EXPECT_EQ(slowest({150e-12, 120e-12, 180e-12}), 2u);
  EXPECT_EQ(slowest({150e-12, 150e-12}), 0u);
  EXPECT_THROW(slowest({}), CharError);
}

OutputEdge output_edge(Edge edge, double delay, double slew, Waveform wave = {}) {
  OutputEdge out;
  out.edge = edge;
  out.delay = delay;
  out.slew = slew;
  out.wave = std::move(wave);
  return out;
}

TEST(SignoffStep, SlowestArcOrTwoNanoseconds) {
  Measured fast, slow;
  fast.outputs.push_back(output_edge(Edge::rise, 100e-12, 100e-12));
  slow.outputs.push_back(output_edge(Edge::fall, 300e-12, 400e-12));
  EXPECT_DOUBLE_EQ(signoff_step({&fast}), 2e-9);
  EXPECT_NEAR(signoff_step({&fast, &slow}), 4 * 300e-12 + 5 * 400e-12, 1e-18);
  EXPECT_NEAR(signoff_step({&slow, &fast}), 4 * 300e-12 + 5 * 400e-12, 1e-18);
  slow.outputs[0].failure = "never falls";
  EXPECT_DOUBLE_EQ(signoff_step({&fast, &slow}), 2e-9);
}

TEST(ReducedSwing, SlewOnItsOwnSwingOneStepAfter) {
  // Falls from 1.8 V to a weak low of 0.8 V: 80% of the swing at 1.6 V, 20% at 1.0 V
  Measured measured;
  measured.edge_start = 100e-12;
  measured.input_crossing = 150e-12;
  measured.stop = 5e-9;
  OutputEdge edge = output_edge(Edge::fall, 0, 0, ramp(200e-12, 1000e-12, 1.8, 0.8, 5e-9));
  reread_reduced(edge, measured, 2e-9);
  EXPECT_TRUE(edge.failure.empty()) << edge.failure;
  EXPECT_NEAR(edge.slew, 600e-12, 1e-14);

  // A step past the window is read at the window's end and reported as short
  OutputEdge late = output_edge(Edge::fall, 0, 0, ramp(200e-12, 1000e-12, 1.8, 0.8, 5e-9));
  reread_reduced(late, measured, 4.95e-9);
  EXPECT_NEAR(late.short_by, 50e-12, 1e-15);
  EXPECT_NE(problem(late).find("window ends 50 ps before"), std::string::npos) << problem(late);
  EXPECT_TRUE(problem(edge).empty());
}

// SETTLING
TEST(Measure, OutputStillMovingInTheLastTenthOfTheWindow) {
  CellSpec cell;
  cell.name = "demo_buf";
  cell.inputs = {"A"};
  cell.outputs = {"X"};
  cell.functions.emplace_back("A", cell.inputs);
  cell.reduced = {false};
  const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  const Grid grid{{0.06e-9}, {1e-15}};
  Transient transient;
  transient.window = 2e-9;  // the edge starts at 100 ps, so the run stops at 2.1 ns

  // The output enters the 2% band 0.9 of the window after the edge starts, give or take 10 ps
  for (const double offset : {-10e-12, 10e-12}) {
    const double settled = 100e-12 + 0.9 * 2e-9 + offset;
    const double ramp_end = 400e-12 + (settled - 400e-12) / 0.98;
    Trace trace;
    trace.input = ramp(100e-12, 100e-12, 0, 1.8, 2.1e-9);
    trace.outputs = {ramp(400e-12, ramp_end - 400e-12, 0, 1.8, 2.1e-9)};
    trace.supply_current = trace.input_current = trace.inputs_current = ramp(0, 1e-9, 0, 0, 2.1e-9);
    const Measured measured = measure(cell, corner, grid, transient, trace, 0, "demo.sp");
    ASSERT_EQ(measured.outputs.size(), 1u);
    EXPECT_EQ(measured.outputs[0].unsettled, offset > 0) << offset;
    EXPECT_NEAR(measured.outputs[0].settle, settled - 100e-12, 2e-12);
  }
}

// INTERNAL ENERGY
TEST(Energy, LoadChargeSubtractedOnlyWhereTheSuppliesCarryIt) {
  // 10 fF rising to 1.8 V: 18 fC; the pin's own charge is 5 fF at 1.8 V, 9 fC
  Measured measured;
  measured.transient.edge = Edge::rise;
  measured.supply_energy = 50e-15;
  measured.load_charge = 18e-15;
  measured.inputs_charge = 9e-15;
  EXPECT_NEAR(internal_energy(measured, 5e-15, 1.8), 50e-15 - 1.8 * 18e-15, 1e-20);

  measured.inputs_charge = 9e-15 + 18e-15;
  EXPECT_NEAR(internal_energy(measured, 5e-15, 1.8), 50e-15, 1e-20);

  measured.inputs_charge = 9e-15 + 6e-15;
  EXPECT_NEAR(internal_energy(measured, 5e-15, 1.8), 50e-15 - 1.8 * 12e-15, 1e-20);

  // A falling input gives its own charge back, so the same pass charge reads 9 fC less
  measured.transient.edge = Edge::fall;
  measured.inputs_charge = -9e-15 + 18e-15;
  EXPECT_NEAR(internal_energy(measured, 5e-15, 1.8), 50e-15, 1e-20);
}

// FUNCTIONS
TEST(Function, TruthTablesAndGarbledText) {
  const std::vector<std::string> inputs = {"A", "B", "CIN"};
  const Function sum("A^B^CIN", inputs), carry("(A&B)|(A&CIN)|(B&CIN)", inputs);
  for (State state = 0; state < 8; ++state) {
    const int ones = (state & 1) + ((state >> 1) & 1) + ((state >> 2) & 1);
    EXPECT_EQ(sum(state), ones % 2 == 1);
    EXPECT_EQ(carry(state), ones >= 2);
  }
  EXPECT_TRUE(Function("!(A B)", {"A", "B"})(0));
  EXPECT_THROW(Function("A & Q", inputs), CharError);
  EXPECT_THROW(Function("(A & B", inputs), CharError);
  EXPECT_THROW(Function("A ? B", inputs), CharError);
  EXPECT_EQ(when_text({0b010, 0b100}, inputs, 0), "B&!CIN | !B&CIN");
}

// CORNERS
TEST(Corners, ReadsTheLockedLimits) {
  const auto corners = read_corners(std::string(LEXADD_SOURCE_DIR) + "/signoff/lexadd.limits.toml");
  const Corner slow = find_corner(corners, "ss_125C_1v60");
  EXPECT_EQ(slow.process, "ss");
  EXPECT_DOUBLE_EQ(slow.vdd, 1.6);
  EXPECT_DOUBLE_EQ(slow.temp, 125);
  EXPECT_THROW(find_corner(corners, "nokit_corner"), CharError);
  EXPECT_NE(model_header(slow, "/pdk").find(".temp 125\n"), std::string::npos);
}

TEST(Corners, MissingOrGarbledFails) {
  EXPECT_THROW(read_corners(cases + "no_such_limits.toml"), CharError);
  EXPECT_THROW(read_corners(cases + "limits_without_temp.toml"), CharError);
  EXPECT_THROW(read_corners(cases + "limits_garbled_vdd.toml"), CharError);
}

// NGSPICE OUTPUT
TEST(Trace, MissingOrGarbledOutputFails) {
  EXPECT_THROW(read_trace(cases + "no_such_output.txt", 1), CharError);
  EXPECT_THROW(read_trace(cases + "trace_garbled.txt", 1), CharError);
  EXPECT_THROW(read_trace(cases + "trace_short_row.txt", 1), CharError);
  const Trace trace = read_trace(cases + "trace_good.txt", 1);
  EXPECT_EQ(trace.input.time.size(), 3u);
  EXPECT_DOUBLE_EQ(trace.outputs[0].value[2], 0.1);
  EXPECT_THROW(read_leakage(cases + "trace_good.txt"), CharError);
}

// LIBERTY
TEST(Liberty, MergeRefusesDifferentHeaders) {
  const std::string first = "/* one */\nlibrary (\"x\") {\n  nom_voltage : 1.8;\n  cell (\"a\") {\n  }\n}\n";
  const std::string second = "/* two */\nlibrary (\"x\") {\n  nom_voltage : 1.8;\n  cell (\"b\") {\n  }\n}\n";
  const std::string other = "/* three */\nlibrary (\"x\") {\n  nom_voltage : 1.6;\n  cell (\"c\") {\n  }\n}\n";
  const std::string merged = merge_liberty({first, second}, {"a.lib", "b.lib"});
  EXPECT_NE(merged.find("cell (\"a\")"), std::string::npos);
  EXPECT_NE(merged.find("cell (\"b\")"), std::string::npos);
  EXPECT_THROW(merge_liberty({first, other}, {"a.lib", "c.lib"}), CharError);

  // A later library's cell replaces the one of the same name, in its place
  const std::string renewed = "/* four */\nlibrary (\"x\") {\n  nom_voltage : 1.8;\n  cell (\"a\") {\n    area : 2;\n  }\n}\n";
  const std::string replaced = merge_liberty({merged, renewed}, {"merged.lib", "a.lib"});
  EXPECT_NE(replaced.find("cell (\"a\") {\n    area : 2;"), std::string::npos);
  EXPECT_LT(replaced.find("cell (\"a\")"), replaced.find("cell (\"b\")"));
  EXPECT_EQ(replaced.find("cell (\"a\")"), replaced.rfind("cell (\"a\")"));
  EXPECT_THROW(merge_liberty({"garbage"}, {"g.lib"}), CharError);
}

}  // namespace
}  // namespace lexchar
