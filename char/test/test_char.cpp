#include <fcntl.h>
#include <gtest/gtest.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>

#include "characterise.hpp"
#include "corner.hpp"
#include "liberty.hpp"
#include "logic.hpp"
#include "pool.hpp"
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
CellSpec demo_buffer() {
  CellSpec cell;
  cell.name = "demo_buf";
  cell.inputs = {"A"};
  cell.outputs = {"X"};
  cell.functions.emplace_back("A", cell.inputs);
  cell.reduced = {false};
  return cell;
}

TEST(Measure, OutputStillMovingInTheLastTenthOfTheWindow) {
  const CellSpec cell = demo_buffer();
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

TEST(Measure, WaveformEndingBeforeTheWindowFails) {
  const CellSpec cell = demo_buffer();
  const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  const Grid grid{{0.06e-9}, {1e-15}};
  Transient transient;
  transient.window = 2e-9;
  for (const double end : {2.1e-9, 2.095e-9}) {
    Trace trace;
    trace.input = ramp(100e-12, 100e-12, 0, 1.8, end);
    trace.outputs = {ramp(400e-12, 100e-12, 0, 1.8, end)};
    trace.supply_current = trace.input_current = trace.inputs_current = ramp(0, 1e-9, 0, 0, end);
    if (end < 2.1e-9) {
      try {
        measure(cell, corner, grid, transient, trace, 0, "demo.sp");
        ADD_FAILURE() << "a waveform ending 5 ps early was read";
      } catch (const CharError& error) {
        EXPECT_NE(std::string(error.what()).find("before the window's end"), std::string::npos) << error.what();
      }
    } else {
      EXPECT_EQ(measure(cell, corner, grid, transient, trace, 0, "demo.sp").outputs.size(), 1u);
    }
  }
}

TEST(Measure, InputOtherThanItsPwlFails) {
  const CellSpec cell = demo_buffer();
  const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  const Grid grid{{0.06e-9}, {1e-15}};
  Transient transient;
  transient.window = 2e-9;
  // The PWL ramps from 100 ps for 100 ps; a stimulus 5 ps late is not the one written
  for (const double start : {100e-12, 105e-12}) {
    Trace trace;
    trace.input = ramp(start, 100e-12, 0, 1.8, 2.1e-9);
    trace.outputs = {ramp(400e-12, 100e-12, 0, 1.8, 2.1e-9)};
    trace.supply_current = trace.input_current = trace.inputs_current = ramp(0, 1e-9, 0, 0, 2.1e-9);
    if (start > 100e-12) {
      try {
        measure(cell, corner, grid, transient, trace, 0, "demo.sp");
        ADD_FAILURE() << "an input 5 ps late was read";
      } catch (const CharError& error) {
        EXPECT_NE(std::string(error.what()).find("as its PWL was written"), std::string::npos) << error.what();
      }
    } else {
      EXPECT_EQ(measure(cell, corner, grid, transient, trace, 0, "demo.sp").outputs.size(), 1u);
    }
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
  // Liberty takes ^ before &, in both orders of the two operators: A=1 B=0 CIN=0 is state 1, A=0 B=0 CIN=1 state 4
  EXPECT_FALSE(Function("A ^ B & CIN", inputs)(0b001));
  EXPECT_TRUE(Function("A ^ B & CIN", inputs)(0b101));
  EXPECT_FALSE(Function("A & B ^ CIN", inputs)(0b100));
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
}

TEST(Corners, MissingOrGarbledFails) {
  EXPECT_THROW(read_corners(cases + "no_such_limits.toml"), CharError);
  EXPECT_THROW(read_corners(cases + "limits_without_temp.toml"), CharError);
  EXPECT_THROW(read_corners(cases + "limits_garbled_vdd.toml"), CharError);
}

// MODELS
std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw CharError("PDK_ROOT is not set");
  return root;
}

TEST(Models, CornerSectionWrittenOutWithWholePaths) {
  const std::string root = pdk_root();
  const Corner slow = find_corner(read_corners(std::string(LEXADD_SOURCE_DIR) + "/signoff/lexadd.limits.toml"), "ss_125C_1v60");
  const std::string header = model_header(slow, root);
  const std::string combined = root + "/sky130A/libs.tech/combined/";
  EXPECT_EQ(header.find(".lib"), std::string::npos) << header;
  EXPECT_NE(header.find(".include " + combined + "continuous/parameters_fet_ss.spice\n"), std::string::npos) << header;
  EXPECT_NE(header.find(".include " + combined + "continuous/models_fet.spice\n"), std::string::npos) << header;
  EXPECT_NE(header.find(".include " + combined + "corners/ss.spice\n"), std::string::npos) << header;
  EXPECT_EQ(header.find("parameters_fet_tt"), std::string::npos);
  EXPECT_NE(header.find(".temp 125\n"), std::string::npos);
  EXPECT_NE(header.find(".param vdd=1.6\n"), std::string::npos);

  // The locked slow corners take the kit's high resistor and capacitor corners
  EXPECT_EQ(slow.res, "high");
  EXPECT_NE(header.find(".include " + combined + "continuous/parameters_res_high.spice\n"), std::string::npos) << header;
  EXPECT_NE(header.find(".include " + combined + "continuous/parameters_cap_high.spice\n"), std::string::npos) << header;
  EXPECT_NE(header.find(".include " + combined + "rescap/res_high__cap_high.spice\n"), std::string::npos) << header;
  EXPECT_EQ(header.find("_nom"), std::string::npos) << header;
  Corner typical = slow;
  typical.process = "tt";
  typical.res = typical.cap = "typ";
  EXPECT_NE(model_header(typical, root).find("continuous/parameters_res_nom.spice\n"), std::string::npos);

  Corner unknown = slow;
  unknown.process = "nokit";
  EXPECT_THROW(model_header(unknown, root), CharError);
  EXPECT_THROW(model_header(slow, "/nokit"), CharError);
}

TEST(Models, CalledSectionsAndGarbledCards) {
  const std::string root = cases + "models";
  Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
  const std::string header = model_header(corner, root);
  const std::string combined = root + "/sky130A/libs.tech/combined/";
  EXPECT_NE(header.find(".param corner_factor=1\n"), std::string::npos) << header;
  EXPECT_NE(header.find(".include " + combined + "continuous/models_fet.spice\n"), std::string::npos) << header;
  EXPECT_NE(header.find(".include " + combined + "corners/inner.spice\n"), std::string::npos) << header;
  corner.res = "high";
  EXPECT_THROW(model_header(corner, root), CharError);  // no passive corner to replace
  corner.res = "typ";
  corner.process = "ss";
  try {
    model_header(corner, root);
    ADD_FAILURE() << "a section with an .option card was read";
  } catch (const CharError& error) {
    EXPECT_NE(std::string(error.what()).find("sky130.lib.spice:"), std::string::npos) << error.what();
  }
}

// NGSPICE LOGS
Deck named_deck() {
  Deck deck;
  deck.name = "phase2_deck1.sp";
  deck.units = {"A rise, B=0, slew 10 ps, load 0.5 fF", "B fall, A=1, slew 10 ps, load 0.5 fF"};
  return deck;
}

std::string log_file(const std::string& name, const std::string& text) {
  const std::string path = testing::TempDir() + name;
  std::ofstream(path) << text;
  return path;
}

std::string log_complaint(const std::string& path, int status) {
  try {
    check_log(path, "phase2_deck1.sp", named_deck(), status);
  } catch (const CharError& error) {
    return error.what();
  }
  return "";
}

// STEPS INSIDE THE WINDOW
Waveform times(const std::vector<double>& points) {
  Waveform wave;
  wave.time = points;
  wave.value.assign(points.size(), 0.0);
  return wave;
}

TEST(Steps, LongerThanTheMaximumInsideTheWindowFails) {
  const double from = 1e-9, step = 10e-12;
  // A wait at 500 ps steps, then steps of the maximum up to 2 ns
  std::vector<double> points = {0, 0.5e-9, 1e-9};
  for (int i = 1; i <= 100; ++i) points.push_back(from + i * step);
  EXPECT_NO_THROW(check_window_steps(times(points), from, step));

  // Just inside and just past the 0.1% allowed for nine-digit times
  for (const double length : {10.005e-12, 10.02e-12}) {
    std::vector<double> stretched = points;
    for (size_t i = 40; i < stretched.size(); ++i) stretched[i] += length - step;
    if (length < 10.01e-12) {
      EXPECT_NO_THROW(check_window_steps(times(stretched), from, step));
    } else {
      try {
        check_window_steps(times(stretched), from, step);
        ADD_FAILURE() << "a 10.02 ps step inside the window was read";
      } catch (const CharError& error) {
        EXPECT_NE(std::string(error.what()).find("above the maximum step of 10.00 ps"), std::string::npos) << error.what();
      }
    }
  }

  // A long step that ends inside the window fails; one that ends at its start does not
  EXPECT_THROW(check_window_steps(times({0, 0.99e-9, 1.02e-9}), from, step), CharError);
  EXPECT_NO_THROW(check_window_steps(times({0, 0.99e-9, 1e-9, 1.01e-9}), from, step));
  EXPECT_THROW(check_window_steps(times({1e-9}), from, step), CharError);
}

// A state entered by a falling input waits at ngspice's own step between two stops
TEST(Deck, EnteredStateWaitsBetweenTwoStops) {
  CellSpec cell;
  cell.name = "demo_xor";
  cell.inputs = {"A", "B"};
  cell.outputs = {"X"};
  cell.ports = {"A", "B", "X"};
  cell.functions.emplace_back("A&!B | !A&B", cell.inputs);
  cell.reduced = {false};
  const Corner corner = find_corner(read_corners(std::string(LEXADD_SOURCE_DIR) + "/signoff/lexadd.limits.toml"), "tt_025C_1v80");
  const Grid grid{{0.15e-9}, {8e-15}};
  DeckOptions options;
  options.pdk_root = pdk_root();
  options.netlist = "demo_xor.spice";
  Transient entered;
  entered.input = 0;
  entered.side = 0;
  entered.entry = 1;
  entered.entry_wait = entry_wait(0.15e-9);
  entered.window = 2e-9;
  Transient plain = entered;
  plain.entry = -1;
  plain.entry_wait = 0;

  // Entry ramp 250 ps from 20 ps, the edge at 10.02 ns and the stop at 12.02 ns; the plain edge at 100 ps
  const std::string text = deck_text(cell, corner, grid, options, {entered, plain}, "demo");
  const std::string first = text.substr(0, text.find("transient 1 start")), second = text.substr(text.find("transient 1 start"));
  EXPECT_NE(first.find("op\ndestroy all\nstop when time > 2.27e-09\ntran 1e-11 1.202e-08\n"
                       "delete all\nstop when time > 9.915e-09\nset nostepsizelimit\nresume\n"
                       "delete all\nunset nostepsizelimit\nresume\n"),
            std::string::npos)
      << first;
  // The measured input A holds its level at the second stop, a breakpoint there; B, the entry, does not
  EXPECT_NE(first.find("alter @va[pwl] = [ 0 0 2e-11 0 2.7e-10 0 9.915e-09 0 1.002e-08 0 1.027e-08 1.8 ]\n"), std::string::npos)
      << first;
  EXPECT_NE(first.find("alter @vb[pwl] = [ 0 1.8 2e-11 1.8 2.7e-10 0 1.002e-08 0 1.027e-08 0 ]\n"), std::string::npos) << first;
  EXPECT_NE(first.find("* A rise, B=0, entered by B falling, slew 150 ps, load 8 fF\n"), std::string::npos) << first;
  EXPECT_NE(second.find("tran 1e-12 2.1e-09 0 1e-11\n"), std::string::npos) << second;
  EXPECT_EQ(second.find("stop when"), std::string::npos) << second;

  // A hold past one period: times to 15 digits, no breakpoint at the second stop, and 15 digits from wrdata
  Transient held = entered;
  held.entry_wait = 30e-6;
  const std::string long_text = deck_text(cell, corner, grid, options, {held}, "demo");
  EXPECT_NE(long_text.find("* A rise, B=0, entered by B falling 30.00025 us before, slew 150 ps, load 8 fF\n"), std::string::npos)
      << long_text;
  EXPECT_NE(long_text.find("stop when time > 2.270000000001e-09\ntran 1e-11 3.000227e-05\n"
                           "delete all\nstop when time > 3.0000165e-05\nset nostepsizelimit\nresume\n"),
            std::string::npos)
      << long_text;
  EXPECT_NE(long_text.find("alter @va[pwl] = [ 0 0 2e-11 0 2.7e-10 0 3.000027e-05 0 3.000052e-05 1.8 ]\n"), std::string::npos)
      << long_text;
  EXPECT_NE(long_text.find("alter @vb[pwl] = [ 0 1.8 2e-11 1.8 2.7e-10 0 3.000027e-05 0 3.000052e-05 0 ]\n"), std::string::npos)
      << long_text;
  EXPECT_NE(long_text.find("set numdgt=15\nwrdata demo_0.txt"), std::string::npos) << long_text;
  EXPECT_NE(long_text.find("supply drive inputs\nunset numdgt\n"), std::string::npos) << long_text;
  EXPECT_EQ(first.find("numdgt"), std::string::npos) << first;

  // A wait at the maximum step, and an entry that has not settled ten and a half steps before the edge
  options.free_wait = false;
  EXPECT_EQ(deck_text(cell, corner, grid, options, {entered}, "demo").find("stop when"), std::string::npos);
  options.free_wait = true;
  entered.entry_wait = 1.8e-9;
  EXPECT_EQ(deck_text(cell, corner, grid, options, {entered}, "demo").find("stop when"), std::string::npos);
}

// ENTERED STATES
CellSpec demo_two_input(const std::string& function, std::vector<EntryGroup> groups) {
  CellSpec cell;
  cell.name = "demo";
  cell.inputs = {"A", "B"};
  cell.outputs = {"X"};
  cell.ports = {"A", "B", "X"};
  cell.functions.emplace_back(function, cell.inputs);
  cell.reduced = {true};
  cell.entry_groups = std::move(groups);
  return cell;
}

TEST(Entry, StatesHeldByEachGroup) {
  // A = bit 0, B = bit 1
  const CellSpec rise = demo_two_input("!(A^B)", {{{0, 1}, Edge::rise}});
  EXPECT_EQ(entry_group(rise, 3), (std::vector<int>{0, 1}));
  for (State state : {0u, 1u, 2u}) EXPECT_TRUE(entry_group(rise, state).empty()) << state;

  const CellSpec fall = demo_two_input("A^B", {{{0, 1}, Edge::fall}});
  EXPECT_EQ(entry_group(fall, 0), (std::vector<int>{0, 1}));
  for (State state : {1u, 2u, 3u}) EXPECT_TRUE(entry_group(fall, state).empty()) << state;

  const CellSpec both = demo_two_input("A^B", {{{0, 1}, Edge::fall}, {{0, 1}, Edge::rise}});
  EXPECT_EQ(entry_group(both, 0), (std::vector<int>{0, 1}));
  EXPECT_EQ(entry_group(both, 3), (std::vector<int>{0, 1}));
  EXPECT_TRUE(entry_group(both, 1).empty());
  EXPECT_TRUE(entry_group(both, 2).empty());

  // With a third input the group holds A = B = 1 whatever C is
  CellSpec three = rise;
  three.inputs = {"A", "B", "C"};
  for (State state = 0; state < 8; ++state) EXPECT_EQ(entry_group(three, state).empty(), (state & 3u) != 3u) << state;

  // A = B = 0 with C = D = 1 is held by both groups, and one input cannot enter it
  CellSpec four = demo_two_input("A^B", {{{0, 1}, Edge::fall}, {{2, 3}, Edge::rise}});
  four.inputs = {"A", "B", "C", "D"};
  EXPECT_EQ(entry_group(four, 0b1000u).size(), 2u);  // A = B = C = 0, D = 1
  EXPECT_THROW(entry_group(four, 0b1100u), CharError);
}

TEST(Entry, EachEntryStartsFromTheStateWhereItsInputDiffers) {
  Transient transient;
  transient.input = 0;
  transient.edge = Edge::fall;
  transient.side = 2;  // B = 1
  EXPECT_EQ(first_state(transient), 3u);
  transient.entry = 1;
  EXPECT_EQ(first_state(transient), 1u);  // from A = 1, B = 0
  transient.entry = 0;
  EXPECT_EQ(first_state(transient), 2u);  // from A = 0, B = 1

  // Into A = B = 0 of a falling entry
  transient.edge = Edge::rise;
  transient.side = 0;
  transient.entry = 1;
  EXPECT_EQ(first_state(transient), 2u);  // B falls from A = 0, B = 1
  transient.entry = 0;
  EXPECT_EQ(first_state(transient), 1u);
}

// The entry input moves first, one ramp from 20 ps, and the measured edge follows one block period later
TEST(Entry, RisingEntryPwlAndName) {
  const CellSpec cell = demo_two_input("!(A^B)", {{{0, 1}, Edge::rise}});
  const Corner corner = find_corner(read_corners(std::string(LEXADD_SOURCE_DIR) + "/signoff/lexadd.limits.toml"), "ss_125C_1v60");
  const Grid grid{{0.15e-9}, {8e-15}};
  DeckOptions options;
  options.pdk_root = pdk_root();
  options.netlist = "demo.spice";
  Transient by_b;
  by_b.input = 0;
  by_b.edge = Edge::fall;
  by_b.side = 2;
  by_b.entry = 1;
  by_b.entry_wait = entry_wait(0.15e-9);
  by_b.window = 2e-9;
  Transient by_a = by_b;
  by_a.entry = 0;

  const std::string text = deck_text(cell, corner, grid, options, {by_b, by_a}, "demo");
  const size_t second = text.find("transient 1 start");
  const std::string first_text = text.substr(0, second), second_text = text.substr(second);
  EXPECT_NE(first_text.find("* A fall, B=1, entered by B rising, slew 150 ps, load 8 fF\n"), std::string::npos) << first_text;
  EXPECT_NE(first_text.find("alter @va[pwl] = [ 0 1.6 2e-11 1.6 2.7e-10 1.6 9.915e-09 1.6 1.002e-08 1.6 1.027e-08 0 ]\n"),
            std::string::npos)
      << first_text;
  EXPECT_NE(first_text.find("alter @vb[pwl] = [ 0 0 2e-11 0 2.7e-10 1.6 1.002e-08 1.6 1.027e-08 1.6 ]\n"), std::string::npos) << first_text;
  EXPECT_NE(text.find("* A fall, B=1, entered by A rising, slew 150 ps, load 8 fF\n"), std::string::npos) << text;
  EXPECT_NE(second_text.find("alter @va[pwl] = [ 0 0 2e-11 0 2.7e-10 1.6 9.915e-09 1.6 1.002e-08 1.6 1.027e-08 0 ]\n"),
            std::string::npos)
      << second_text;
  EXPECT_NE(second_text.find("alter @vb[pwl] = [ 0 1.6 2e-11 1.6 2.7e-10 1.6 1.002e-08 1.6 1.027e-08 1.6 ]\n"), std::string::npos)
      << second_text;
  // Both stops and the free wait, as for a falling entry
  EXPECT_NE(first_text.find("stop when time > 2.27e-09\ntran 1e-11 1.202e-08\ndelete all\nstop when time > 9.915e-09\n"),
            std::string::npos)
      << first_text;

  // The falling entry is unchanged: B falls from A = 0, B = 1 before A rises
  const CellSpec xor_cell = demo_two_input("A^B", {{{0, 1}, Edge::fall}});
  Transient falling = by_b;
  falling.edge = Edge::rise;
  falling.side = 0;
  const std::string xor_text = deck_text(xor_cell, corner, grid, options, {falling}, "demo");
  EXPECT_NE(xor_text.find("* A rise, B=0, entered by B falling, slew 150 ps, load 8 fF\n"), std::string::npos) << xor_text;
  EXPECT_NE(xor_text.find("alter @va[pwl] = [ 0 0 2e-11 0 2.7e-10 0 9.915e-09 0 1.002e-08 0 1.027e-08 1.6 ]\n"), std::string::npos)
      << xor_text;
  EXPECT_NE(xor_text.find("alter @vb[pwl] = [ 0 1.6 2e-11 1.6 2.7e-10 0 1.002e-08 0 1.027e-08 0 ]\n"), std::string::npos) << xor_text;
}

Measured entered_way(int entry, double delay, const std::string& failure = "") {
  Measured way;
  way.transient.entry = entry;
  way.outputs.push_back(output_edge(Edge::fall, delay, 100e-12));
  way.outputs.back().failure = failure;
  return way;
}

TEST(Entry, WorseEntryInBothOrders) {
  EXPECT_EQ(worse({entered_way(0, 180e-12), entered_way(1, 120e-12)}).transient.entry, 0);
  EXPECT_EQ(worse({entered_way(0, 120e-12), entered_way(1, 180e-12)}).transient.entry, 1);
  EXPECT_EQ(worse({entered_way(0, 150e-12), entered_way(1, 150e-12)}).transient.entry, 0);
  EXPECT_EQ(worse({entered_way(0, 180e-12), entered_way(1, 120e-12, "never falls")}).transient.entry, 1);
  EXPECT_EQ(worse({entered_way(0, 120e-12, "never falls"), entered_way(1, 180e-12)}).transient.entry, 0);
  EXPECT_THROW(worse({}), CharError);

  // The full grid runs the way that is slowest at all four corners of the grid; else the DC start and both
  // entries one period before, and each longer hold that is the slowest somewhere
  const Way dc{}, a{0, block_period}, b{1, block_period}, a_long{0, 3e-6}, b_long{1, 3e-6}, b_longer{1, 100e-6};
  const std::vector<Way> ways = ways_into({0, 1});
  ASSERT_EQ(ways.size(), 3 + 2 * long_holds.size());
  EXPECT_EQ(std::vector<Way>(ways.begin(), ways.begin() + 5), (std::vector<Way>{dc, a, b, Way{0, 100e-9}, Way{1, 100e-9}}));
  EXPECT_EQ(ways.back(), b_longer);
  EXPECT_EQ(long_holds, (std::vector<double>{100e-9, 3e-6, 100e-6}));
  EXPECT_EQ(ways_into({}), (std::vector<Way>{dc}));
  const std::vector<Way> base{dc, a, b};
  EXPECT_EQ(full_grid_ways(ways, {a, a, a, a}), (std::vector<Way>{a}));
  EXPECT_EQ(full_grid_ways(ways, {dc, dc, dc, dc}), (std::vector<Way>{dc}));
  EXPECT_EQ(full_grid_ways(ways, {b_long, b_long, b_long, b_long}), (std::vector<Way>{b_long}));
  EXPECT_EQ(full_grid_ways(ways, {a, b, b, b}), base);
  EXPECT_EQ(full_grid_ways(ways, {b, b, b, dc}), base);
  // Longer holds in both orders, and one that wins at one corner only
  EXPECT_EQ(full_grid_ways(ways, {a_long, b_longer, dc, dc}), (std::vector<Way>{dc, a, b, a_long, b_longer}));
  EXPECT_EQ(full_grid_ways(ways, {b_longer, a_long, dc, dc}), (std::vector<Way>{dc, a, b, a_long, b_longer}));
  EXPECT_EQ(full_grid_ways(ways, {a, a, a, b_long}), (std::vector<Way>{dc, a, b, b_long}));
  EXPECT_EQ(full_grid_ways({dc}, {dc, dc, dc, dc}), (std::vector<Way>{dc}));
  // A hold that is not a way into the state, to the picosecond
  EXPECT_THROW(full_grid_ways(ways, {a, Way{2, block_period}, a, a}), CharError);
  EXPECT_THROW(full_grid_ways(ways, {a, Way{0, 2e-6}, a, a}), CharError);
  EXPECT_NO_THROW(full_grid_ways(ways, {a, Way{0, 3e-6 + 0.4e-12}, a, a}));
  EXPECT_THROW(full_grid_ways(ways, {a, Way{0, 3e-6 + 0.6e-12}, a, a}), CharError);
  EXPECT_THROW(full_grid_ways({a, b}, {a, dc, a, a}), CharError);
  EXPECT_THROW(full_grid_ways({}, {}), CharError);
}

// One way with an output of each given delay and slew, or none where the delay is negative
Measured way_with(int entry, std::vector<std::pair<double, double>> outputs, const std::string& failure = "") {
  Measured way;
  way.transient.entry = entry;
  for (size_t o = 0; o < outputs.size(); ++o) {
    if (outputs[o].first < 0) continue;
    way.outputs.push_back(output_edge(Edge::rise, outputs[o].first, outputs[o].second));
    way.outputs.back().output = static_cast<int>(o);
    way.outputs.back().failure = failure;
  }
  return way;
}

TEST(Entry, SlowestOverWaysTakesDelayAndSlewApart) {
  // The DC start is slower in delay, the entry in slew, in both orders
  for (bool dc_first : {true, false}) {
    std::vector<Measured> ways{way_with(-1, {{170e-12, 60e-12}}), way_with(0, {{95e-12, 80e-12}})};
    if (!dc_first) std::swap(ways[0], ways[1]);
    const Slowest found = slowest_over_ways(ways, 0, Reading::final);
    EXPECT_TRUE(found.found && found.problem.empty());
    EXPECT_DOUBLE_EQ(found.delay, 170e-12);
    EXPECT_DOUBLE_EQ(found.slew, 80e-12);
  }
  // Each output on its own: the second output's slowest way is the other one
  const std::vector<Measured> two{way_with(-1, {{170e-12, 60e-12}, {100e-12, 50e-12}}), way_with(1, {{95e-12, 50e-12}, {300e-12, 90e-12}})};
  EXPECT_DOUBLE_EQ(slowest_over_ways(two, 1, Reading::final).delay, 300e-12);
  EXPECT_DOUBLE_EQ(slowest_over_ways(two, 1, Reading::final).slew, 90e-12);
  // An output that no way toggles, and a way that failed, which wins over any figure
  EXPECT_FALSE(slowest_over_ways({way_with(-1, {{-1, 0}, {100e-12, 50e-12}})}, 0, Reading::final).found);
  const Slowest failed =
      slowest_over_ways({way_with(-1, {{170e-12, 60e-12}}), way_with(0, {{95e-12, 80e-12}}, "never rises")}, 0, Reading::screening);
  EXPECT_TRUE(failed.found);
  EXPECT_EQ(failed.problem, "never rises");
  // A reduced-swing window short of signoff's step is a problem only in the final reading
  std::vector<Measured> short_window{way_with(0, {{95e-12, 80e-12}})};
  short_window[0].outputs[0].short_by = 1e-9;
  EXPECT_TRUE(slowest_over_ways(short_window, 0, Reading::screening).problem.empty());
  EXPECT_FALSE(slowest_over_ways(short_window, 0, Reading::final).problem.empty());
}

// A way into a state after a hold, at input slew 10 ps, with one output of the given delay and slew
Measured held_way(int entry, double hold, double delay, double slew, const std::string& failure = "") {
  Measured way = way_with(entry, {{delay, slew}}, failure);
  way.transient.entry_wait = entry < 0 ? 0 : entry_wait(10e-12, hold);
  return way;
}

TEST(Entry, LongerHoldNeededPastAQuarterOfTheAllowance) {
  EXPECT_DOUBLE_EQ(hold_margin(100e-12), 1.25e-12);
  EXPECT_DOUBLE_EQ(hold_margin(20e-12), 0.5e-12);
  EXPECT_DOUBLE_EQ(hold_margin(41e-12), 0.5125e-12);
  const Way dc{}, a{0, block_period}, a_long{0, 3e-6}, b_longer{1, 100e-6};
  auto needed = [](std::vector<Measured> ways, bool slew, bool reversed) {
    if (reversed) std::reverse(ways.begin(), ways.end());
    return needed_way(ways, 0, slew, 10e-12);
  };
  for (bool reversed : {false, true}) {
    // Just inside and just past 1.25% of 100 ps, and 0.5 ps of 20 ps
    EXPECT_EQ(needed({held_way(-1, 0, 100e-12, 50e-12), held_way(0, 3e-6, 101.24e-12, 50e-12)}, false, reversed), dc);
    EXPECT_EQ(needed({held_way(-1, 0, 100e-12, 50e-12), held_way(0, 3e-6, 101.26e-12, 50e-12)}, false, reversed), a_long);
    EXPECT_EQ(needed({held_way(0, block_period, 20e-12, 50e-12), held_way(0, 3e-6, 20.49e-12, 50e-12)}, false, reversed), a);
    EXPECT_EQ(needed({held_way(0, block_period, 20e-12, 50e-12), held_way(0, 3e-6, 20.51e-12, 50e-12)}, false, reversed), a_long);
    // Delay and slew apart, and the slowest of two holds
    const std::vector<Measured> apart{held_way(-1, 0, 100e-12, 50e-12), held_way(0, 3e-6, 90e-12, 60e-12),
                                      held_way(1, 100e-6, 95e-12, 70e-12)};
    EXPECT_EQ(needed(apart, false, reversed), dc);
    EXPECT_EQ(needed(apart, true, reversed), b_longer);
    // A hold that failed is needed, unless the DC start or one period failed too
    EXPECT_EQ(needed({held_way(-1, 0, 100e-12, 50e-12), held_way(0, 3e-6, 10e-12, 5e-12, "never rises")}, false, reversed), a_long);
    EXPECT_EQ(needed({held_way(-1, 0, 100e-12, 50e-12, "never rises"), held_way(0, 3e-6, 200e-12, 50e-12)}, false, reversed), dc);
    EXPECT_EQ(needed({held_way(-1, 0, 100e-12, 50e-12, "never rises"), held_way(0, 3e-6, 200e-12, 50e-12, "never rises")}, false,
                     reversed),
              dc);
  }
  // Holds alone, and no way that toggles the output
  EXPECT_EQ(needed_way({held_way(0, 3e-6, 10e-12, 5e-12)}, 0, false, 10e-12), a_long);
  EXPECT_FALSE(needed_way({held_way(-1, 0, 100e-12, 50e-12)}, 1, false, 10e-12));
  EXPECT_TRUE(longer_hold(a_long) && !longer_hold(a) && !longer_hold(dc));
  // One period, to a part in a thousand, and just past it
  EXPECT_FALSE(longer_hold(Way{0, 10.009e-9}));
  EXPECT_TRUE(longer_hold(Way{0, 10.011e-9}));
  EXPECT_FALSE(past_period(10.009e-9));
  EXPECT_TRUE(past_period(10.011e-9));
}

TEST(Entry, OneBlockPeriodBetweenCrossings) {
  // The entry edge and the measured edge are ramps of slew / 0.6, so their mid-supply crossings lie one
  // ramp plus the wait apart
  for (double slew : {10e-12, 150e-12, 1.5e-9}) EXPECT_NEAR(entry_wait(slew) + slew / 0.6, 10e-9, 1e-18) << slew;
  for (double hold : long_holds) EXPECT_NEAR(entry_wait(1.5e-9, hold) + 2.5e-9, hold, 1e-18) << hold;
  Transient transient;
  transient.entry = 0;
  transient.slew = 4;
  const Grid grid{{0.01e-9, 0.04e-9, 0.15e-9, 0.5e-9, 1.5e-9}, {0.5e-15, 2e-15, 8e-15, 25e-15, 70e-15}};
  transient.entry_wait = entry_wait(grid.slews[4]);
  const Timing timing = transient_timing(transient, grid);
  EXPECT_NEAR((timing.edge_start + timing.ramp / 2) - (timing.entry_start + timing.ramp / 2), block_period, 1e-18);
  EXPECT_EQ(way_of(transient, grid.slews[4]), (Way{0, block_period}));
  EXPECT_FALSE(held_past_period(transient, grid));
  // A hold past one period, and the DC start
  transient.entry_wait = entry_wait(grid.slews[4], 10e-6);
  EXPECT_EQ(way_of(transient, grid.slews[4]), (Way{0, 10e-6}));
  EXPECT_TRUE(held_past_period(transient, grid));
  transient.entry_wait = entry_wait(grid.slews[4], 10.011e-9);
  EXPECT_TRUE(held_past_period(transient, grid));
  transient.entry_wait = entry_wait(grid.slews[4], 10.009e-9);
  EXPECT_FALSE(held_past_period(transient, grid));
  transient.entry = -1;
  EXPECT_EQ(way_of(transient, grid.slews[4]), Way{});
  EXPECT_FALSE(held_past_period(transient, grid));
}

// One run of one transient with an output edge of the given delay and slew
std::vector<Measured> step_run(double delay, double slew, const std::string& failure = "") {
  Measured way;
  way.transient.input = 0;
  way.outputs.push_back(output_edge(Edge::rise, delay, slew));
  way.outputs.back().failure = failure;
  return {way};
}

TEST(SmallLoadStep, MovesPastHalfTheAllowance) {
  CellSpec cell;
  cell.inputs = {"A"};
  cell.outputs = {"X"};
  // 5% regime: half the allowance of 102.4 ps is 2.56 ps, of 102.7 ps 2.5675 ps; either run may be the larger
  EXPECT_EQ(step_moves(step_run(100e-12, 10e-12), step_run(102.4e-12, 10e-12), cell), "");
  EXPECT_NE(step_moves(step_run(100e-12, 10e-12), step_run(102.7e-12, 10e-12), cell), "");
  EXPECT_EQ(step_moves(step_run(102.4e-12, 10e-12), step_run(100e-12, 10e-12), cell), "");
  EXPECT_NE(step_moves(step_run(102.7e-12, 10e-12), step_run(100e-12, 10e-12), cell), "");
  // 2 ps regime, on the slew: half the allowance is 1 ps
  EXPECT_EQ(step_moves(step_run(100e-12, 20e-12), step_run(100e-12, 20.9e-12), cell), "");
  EXPECT_NE(step_moves(step_run(100e-12, 21.1e-12), step_run(100e-12, 20e-12), cell), "");
  EXPECT_NE(step_moves(step_run(100e-12, 20e-12), step_run(100e-12, 21.1e-12), cell).find("slew of X moves from 20.00 to 21.10 ps"),
            std::string::npos);
  // A failed edge is not compared; runs of another length or other outputs fail
  EXPECT_EQ(step_moves(step_run(100e-12, 20e-12, "never rises"), step_run(200e-12, 20e-12), cell), "");
  EXPECT_THROW(step_moves(step_run(100e-12, 20e-12), {}, cell), CharError);
  std::vector<Measured> other = step_run(100e-12, 20e-12);
  other[0].outputs[0].output = 1;
  EXPECT_THROW(step_moves(step_run(100e-12, 20e-12), other, cell), CharError);
}

TEST(Entry, ReadFromCellJson) {
  const std::string folder = cases + "xnor2_4t/";
  const CellSpec cell = read_cell(folder + "cell.json", folder + "xnor2_4t.spice", folder + "xnor2_4t.lef");
  ASSERT_EQ(cell.entry_groups.size(), 1u);
  EXPECT_EQ(cell.entry_groups[0].inputs, (std::vector<int>{0, 1}));
  EXPECT_EQ(cell.entry_groups[0].edge, Edge::rise);

  // Both keys over the same inputs hold different states; a garbled group fails
  const std::filesystem::path scratch = std::filesystem::path(::testing::TempDir()) / "entry_cell.json";
  std::ifstream input(folder + "cell.json");
  const std::string text((std::istreambuf_iterator<char>(input)), std::istreambuf_iterator<char>());
  const std::string key = R"("entered_by_rise": [["A", "B"]])";
  ASSERT_NE(text.find(key), std::string::npos);
  auto with = [&](const std::string& groups) {
    std::string changed = text;
    changed.replace(changed.find(key), key.size(), groups);
    std::ofstream(scratch) << changed;
    return read_cell(scratch.string(), folder + "xnor2_4t.spice", folder + "xnor2_4t.lef");
  };
  const CellSpec both = with(R"("entered_by_fall": [["A", "B"]], "entered_by_rise": [["B", "A"]])");
  ASSERT_EQ(both.entry_groups.size(), 2u);
  EXPECT_EQ(both.entry_groups[0].edge, Edge::fall);
  EXPECT_EQ(both.entry_groups[1].inputs, (std::vector<int>{1, 0}));
  EXPECT_EQ(both.entry_groups[1].edge, Edge::rise);
  EXPECT_THROW(with(R"("entered_by_rise": [["A", "XN"]])"), CharError);
  EXPECT_THROW(with(R"("entered_by_rise": [["A"]])"), CharError);
  EXPECT_THROW(with(R"("entered_by_rise": [["A", "B"], ["B", "A"]])"), CharError);
}

TEST(Log, ComplaintNamesItsTransient) {
  const std::string clean =
      "Circuit: * lexadd-char\nlexadd-char transient 0 start\nNo. of Data Rows : 649\nlexadd-char transient 0 done\n"
      "lexadd-char transient 1 start\nlexadd-char transient 1 done\nlexadd-char deck complete\n";
  EXPECT_EQ(log_complaint(log_file("clean.log", clean), 0), "");

  const std::string warned = "lexadd-char transient 0 start\nlexadd-char transient 0 done\nlexadd-char transient 1 start\n"
                             "Warning : voltage source va has non-increasing PWL time points.\nlexadd-char transient 1 done\n"
                             "lexadd-char deck complete\n";
  const std::string said = log_complaint(log_file("warned.log", warned), 0);
  EXPECT_NE(said.find("non-increasing PWL"), std::string::npos) << said;
  EXPECT_NE(said.find("in transient 1 (B fall, A=1, slew 10 ps, load 0.5 fF)"), std::string::npos) << said;

  const std::string misspelt = "lexadd-char transient 0 start\nError: no such device or model name cxx\n"
                               "lexadd-char transient 0 done\nlexadd-char deck complete\n";
  EXPECT_NE(log_complaint(log_file("misspelt.log", misspelt), 0).find("in transient 0 (A rise"), std::string::npos);

  const std::string cut = "lexadd-char transient 0 start\nlexadd-char transient 0 done\nlexadd-char transient 1 start\n";
  const std::string stopped = log_complaint(log_file("cut.log", cut), 0);
  EXPECT_NE(stopped.find("stopped before the end of the deck, in transient 1"), std::string::npos) << stopped;
  EXPECT_NE(log_complaint(log_file("status.log", clean), 3).find("status 3"), std::string::npos);
  EXPECT_NE(log_complaint(testing::TempDir() + "no_such.log", 0).find("no log"), std::string::npos);
}

// WORKERS
Deck divider_deck(const std::string& name, const std::string& extra = "") {
  Deck deck;
  deck.name = name;
  deck.units = {"divider"};
  deck.text = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\necho lexadd-char transient 0 start\n" + extra +
              "op\nwrdata " + name.substr(0, name.rfind('.')) +
              "_0.txt v(b)\necho lexadd-char transient 0 done\necho lexadd-char deck complete\nquit\n.endc\n.end\n";
  return deck;
}

std::string make_fifo(const std::string& name) {
  const std::string path = testing::TempDir() + name;
  std::filesystem::remove(path);
  if (mkfifo(path.c_str(), 0600) != 0) throw CharError("cannot make " + path);
  return path;
}

// The test's own end of the fifo, holding one token for lexadd-char to borrow
int open_with_token(const std::string& fifo) {
  const int keeper = open(fifo.c_str(), O_RDWR | O_NONBLOCK);
  if (keeper >= 0 && write(keeper, "+", 1) != 1) {
    close(keeper);
    return -1;
  }
  return keeper;
}

// Reads every token left in the fifo, without blocking
int tokens_in(int fd) {
  int count = 0;
  char token = 0;
  while (read(fd, &token, 1) == 1) ++count;
  return count;
}

TEST(Workers, BorrowedTokenRunsASecondWorkerAndGoesBack) {
  const std::string fifo = make_fifo("tokens_ok");
  const int keeper = open_with_token(fifo);
  ASSERT_GE(keeper, 0);
  const std::string folder = testing::TempDir() + "workers_ok";
  std::filesystem::remove_all(folder);
  {
    Jobserver jobserver(fifo);
    const std::vector<DeckRun> runs =
        run_decks(folder, {divider_deck("one.sp"), divider_deck("two.sp"), divider_deck("three.sp")}, jobserver);
    std::set<std::string> folders;
    for (const DeckRun& run : runs) folders.insert(run.folder);
    EXPECT_EQ(folders, (std::set<std::string>{folder + "/worker0", folder + "/worker1"}));
    for (size_t i = 0; i < runs.size(); ++i) {
      const std::string stem = std::vector<std::string>{"one", "two", "three"}[i];
      EXPECT_TRUE(std::filesystem::exists(runs[i].folder + "/" + stem + "_0.txt")) << stem;
    }
    EXPECT_EQ(jobserver.held(), 0);
  }
  EXPECT_EQ(tokens_in(keeper), 1);
  close(keeper);
}

TEST(Workers, WithoutJobserverOneWorker) {
  const std::string folder = testing::TempDir() + "workers_one";
  std::filesystem::remove_all(folder);
  Jobserver none;
  for (const DeckRun& run : run_decks(folder, {divider_deck("one.sp"), divider_deck("two.sp")}, none)) {
    EXPECT_EQ(run.folder, folder + "/worker0");
  }
}

TEST(Workers, FailedDeckStopsAndGivesTokensBack) {
  const std::string fifo = make_fifo("tokens_failed");
  const int keeper = open_with_token(fifo);
  ASSERT_GE(keeper, 0);
  const std::string folder = testing::TempDir() + "workers_failed";
  std::filesystem::remove_all(folder);
  {
    Jobserver jobserver(fifo);
    try {
      run_decks(folder, {divider_deck("one.sp"), divider_deck("two.sp", "alter rnone = 2k\n"), divider_deck("three.sp")}, jobserver);
      ADD_FAILURE() << "a misspelt alter passed";
    } catch (const CharError& error) {
      const std::string said = error.what();
      EXPECT_NE(said.find("two.sp: ngspice reported \"Error: no such device or model name rnone\" in transient 0 (divider)"),
                std::string::npos)
          << said;
    }
    EXPECT_EQ(jobserver.held(), 0);
  }
  EXPECT_EQ(tokens_in(keeper), 1);
  close(keeper);
}

TEST(Workers, JobserverFromMakeflags) {
  const char* saved = std::getenv("MAKEFLAGS");
  const std::string fifo = make_fifo("tokens_env");
  setenv("MAKEFLAGS", " -j1", 1);
  EXPECT_FALSE(Jobserver::from_environment().present());
  setenv("MAKEFLAGS", (" -j4 --jobserver-auth=fifo:" + fifo).c_str(), 1);
  EXPECT_TRUE(Jobserver::from_environment().present());
  setenv("MAKEFLAGS", " -j4 --jobserver-auth=fifo:/nokit/fifo", 1);
  EXPECT_FALSE(Jobserver::from_environment().present());
  if (saved) {
    setenv("MAKEFLAGS", saved, 1);
  } else {
    unsetenv("MAKEFLAGS");
  }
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
