#pragma once

#include <string>
#include <utility>
#include <vector>

#include "corner.hpp"
#include "logic.hpp"
#include "waveform.hpp"

namespace lexchar {

// Inputs whose state with every one of them low (entered by a fall) or high (entered by a rise) is
// entered by one input's edge from each state in which that input alone differs
struct EntryGroup {
  std::vector<int> inputs;
  Edge edge = Edge::fall;
};

struct CellSpec {
  std::string name;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<Function> functions;  // one an output
  std::vector<bool> reduced;        // reduced-swing outputs
  std::vector<std::string> ports;   // subcircuit order
  std::vector<EntryGroup> entry_groups;
  std::vector<std::pair<std::string, bool>> supplies;  // name, true for power
  double area = 0;
};

// cell.json for pins and functions, the extracted netlist for port order, the LEF for area
CellSpec read_cell(const std::string& cell_json, const std::string& netlist, const std::string& lef);

// One input edge in one side state, at one grid point
struct Transient {
  int input = 0;
  Edge edge = Edge::rise;
  State side = 0;   // the measured input's bit is ignored
  int entry = -1;   // input whose edge enters the start state, falling or rising as its group says
  int slew = 0;
  int load = 0;
  double entry_wait = 0;  // seconds from the end of the entry edge to the measured edge
  double window = 0;      // seconds simulated from the start of the measured edge
};

// lexadd_block's clock period. An entered state is timed after a long hold (from the DC operating point),
// with its measured edge crossing mid-supply this long after the entry's edge does, and after long_holds.
constexpr double block_period = 10e-9;

// States before and after an edge of one input; the side state's bit for that input is ignored
State start_state(int input, Edge edge, State side);
State start_state(const Transient& transient);
State end_state(const Transient& transient);

// The inputs of the entry group that holds a state, any of which enters it; none for a state from the
// operating point. A state that two groups hold cannot be entered by one input and fails.
std::vector<int> entry_group(const CellSpec& cell, State state);

// The state before the entry of an entered transient, the start state for any other
State first_state(const Transient& transient);

struct Grid {
  std::vector<double> slews;  // seconds, 20% to 80%
  std::vector<double> loads;  // farads
};

struct DeckOptions {
  std::string pdk_root;
  std::string netlist;
  // Largest step; below 5 fF small_load_step, or half the largest step where that is 0
  double max_step = 10e-12;
  double small_load_step = 0;
  // An entered state waits for its measured edge at ngspice's own step once its entry has settled;
  // false runs the whole transient at the largest step
  bool free_wait = true;
};

// The largest step of a transient at a load
double max_step(const DeckOptions& options, double load);

// Times of the stimulus of one transient
struct Timing {
  double ramp, entry_start, edge_start, stop;
};
Timing transient_timing(const Transient& transient, const Grid& grid);

// A hold (seconds between the entry's and the measured edge's mid-supply crossings) longer than one block
// period, to a part in a thousand
bool past_period(double hold);

// An entered transient whose measured edge crosses mid-supply more than one block period after its entry's
bool held_past_period(const Transient& transient, const Grid& grid);

// One line naming a transient for logs and errors, e.g. "A rise, B=1 CIN=0, slew 150 ps, load 8 fF"
std::string describe(const CellSpec& cell, const Grid& grid, const Transient& transient);

// A deck running the transients one after another; sources and loads change by alter, so the circuit
// and its options are loaded once
std::string deck_text(const CellSpec& cell, const Corner& corner, const Grid& grid, const DeckOptions& options,
                      const std::vector<Transient>& transients, const std::string& tag);

// A deck of one operating point an input state, with gmin 1e-15, kept apart from every transient deck
std::string leakage_deck_text(const CellSpec& cell, const Corner& corner, const DeckOptions& options,
                              const std::vector<State>& states, const std::string& tag);

struct Trace {
  Waveform input;                // the measured input
  std::vector<Waveform> outputs;
  Waveform supply_current;       // into VPWR and VPB from the supplies
  Waveform input_current;        // into the measured input from its driver
  Waveform inputs_current;       // into every input from its driver
};

// ngspice's wrdata file of one transient: time, measured input, outputs, supply current, measured input's
// current, all inputs' current
Trace read_trace(const std::string& path, size_t outputs);

// Supply current at a leakage operating point, amperes
double read_leakage(const std::string& path);

}  // namespace lexchar
