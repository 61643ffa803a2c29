#pragma once

#include <optional>
#include <string>
#include <vector>

#include "spice.hpp"

namespace lexchar {

using Table = std::vector<std::vector<double>>;  // [slew][load]

struct TimingArc {
  int output = 0;
  int input = 0;
  bool positive = true;
  std::vector<State> sides;
  std::optional<Table> cell_rise, rise_transition, cell_fall, fall_transition;
};

struct PowerArc {
  int output = 0;
  int input = 0;
  std::optional<Table> rise, fall;  // joules
};

struct CellResult {
  CellSpec cell;
  double small_load_step = 0;  // seconds, the maximum step below 5 fF that the step check kept
  Corner corner;
  Grid grid;
  std::vector<TimingArc> arcs;
  std::vector<PowerArc> power;
  std::vector<double> rise_capacitance, fall_capacitance;  // farads, an input each
  std::vector<std::pair<State, double>> leakage;           // watts
  std::vector<std::string> failures;                       // arcs that could not be measured
  int transients = 0;
  double cpu_seconds = 0;
};

struct CharOptions {
  DeckOptions deck;
  std::string run_folder;
  int max_transients = 0;
  int deck_transients = 64;  // most transients in one deck
};

// One output's edge in one transient
struct OutputEdge {
  int output = 0;
  Edge edge = Edge::rise;
  std::string failure;  // empty when measured
  double delay = 0, slew = 0, settle = 0;
  double start_level = 0;  // volts at the start of the input edge
  Waveform wave;           // kept for reduced-swing outputs
  bool unsettled = false;  // still moving near the end of the window
  double first_slew = 0;   // reduced swing: timed to the end of the window
  std::string reread_failure;  // reduced swing: its own levels never crossed
  double short_by = 0;         // reduced swing: seconds by which the window misses one step after the edge
};

struct Measured {
  Transient transient;
  std::string deck;
  std::vector<OutputEdge> outputs;  // toggling outputs
  double supply_energy = 0;         // joules from the supplies, less leakage
  double load_charge = 0;           // coulombs into the loads of rising outputs
  double input_charge = 0;          // coulombs into the input, positive on a rising edge
  double inputs_charge = 0;         // coulombs into all inputs
  double edge_start = 0, stop = 0, input_crossing = 0;
};

Measured measure(const CellSpec& cell, const Corner& corner, const Grid& grid, const Transient& transient, const Trace& trace,
                 double leakage_current, const std::string& deck);

// Fails where a step that ends inside the window, after from, is longer than the maximum step: the wait
// before a measured edge runs at ngspice's own step, and the edge must not
void check_window_steps(const Waveform& wave, double from, double step);

// Internal energy: the supplies' energy less the load's charge at the supply where the supplies, and not
// the inputs, carried it. The inputs' share is their charge less the measured pin's own (capacitance times
// its swing), so a pass output charged from an input keeps its supply energy whole.
double internal_energy(const Measured& measured, double pin_capacitance, double vdd);

// Signoff's step at a grid point: the larger of 2 ns and four delays plus five slews of the slowest arc there
double signoff_step(const std::vector<const Measured*>& at_point);

// Slew of a reduced-swing output between 20% and 80% of the swing from before the edge to one step after it;
// a window that ends sooner is read at its end and noted in short_by
void reread_reduced(OutputEdge& edge, const Measured& measured, double step);

// Why an output edge has no figure, or empty
std::string problem(const OutputEdge& edge);

// Holds between the entry's and the measured edge's mid-supply crossings past one period, a decade and a half
// apart. The weak node behind an entered state sinks by subthreshold current for microseconds, and an edge
// can be slowest between one period and the DC operating point, which stands for every longer hold.
inline const std::vector<double> long_holds{100e-9, 3e-6, 100e-6};

// A way into a start state: from the DC operating point (entry -1), or entered by one input's edge hold
// seconds before the measured edge, between their mid-supply crossings. Holds compare to the picosecond.
struct Way {
  int entry = -1;
  double hold = 0;
  bool operator==(const Way& other) const;
  bool operator<(const Way& other) const;
};

// Seconds from the end of the entry edge to the start of the measured edge, so that their mid-supply
// crossings lie hold apart; both are ramps of the same input slew (20% to 80%)
double entry_wait(double slew, double hold = block_period);

// The way of a transient, whose input slew is slew
Way way_of(const Transient& transient, double slew);

// The ways into a start state: the DC operating point, each input of its entry group one block period
// before the measured edge, then each input each of long_holds before it
std::vector<Way> ways_into(const std::vector<int>& entries);

// A way entered longer than one block period before the measured edge
bool longer_hold(const Way& way);

// A quarter of signoff's allowance (5% or 2 ps) of a figure
double hold_margin(double figure);

// The way that the table of one output needs at one grid point, in delay or in slew: the slowest of the DC
// start and the entries one period before, or the slowest longer hold where that is slower by more than
// hold_margin. A way that failed for the output counts as the slowest of its kind, and a failed DC start or
// entry one period before is chosen over any hold. None where no way toggles the output.
std::optional<Way> needed_way(const std::vector<Measured>& ways, int output, bool slew, double input_slew);

// The worse of the ways into a state: a failure, else the larger delay of any output; ties go to the first
const Measured& worse(const std::vector<Measured>& ways);

// One output over the ways into a state: its largest delay and its largest slew, each over every way that
// toggles it, or the problem of the first way that failed for it. Before the reduced-swing slews are
// read on signoff's step (screening), only a failed first reading counts as a problem.
struct Slowest {
  bool found = false;
  std::string problem;
  double delay = 0, slew = 0;
};
enum class Reading { screening, final };
Slowest slowest_over_ways(const std::vector<Measured>& ways, int output, Reading reading);

// The ways into a state that run on the full grid, from the slowest way of each output at each corner of
// the grid (in delay and in slew): that one where it is the same for all; else the DC operating point, each
// entry one period before, and each longer hold that is the slowest at some corner
std::vector<Way> full_grid_ways(const std::vector<Way>& ways, const std::vector<Way>& slowest_at_corners);

// The first grid point's runs at a step and at half of it, in the same order: the largest move of a delay or
// slew over half of signoff's allowance (5% or 2 ps of the finer figure), described, or empty where none
// moves that far. Output edges that failed in either run are not compared.
std::string step_moves(const std::vector<Measured>& coarse, const std::vector<Measured>& fine, const CellSpec& cell);

// Index of the side state with the largest value, in each of several runs; ties go to the first
size_t slowest(const std::vector<double>& values);

CellResult characterise(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options);

}  // namespace lexchar

namespace lexchar {

// Every edge and side state at one grid point without screening, from the DC operating point; an entered
// state is also entered by each input of its group, wait seconds (from the end of the entry edge) before
// its measured edge
std::vector<Measured> measure_point(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options, int slew,
                                    int load, double wait);

}  // namespace lexchar
