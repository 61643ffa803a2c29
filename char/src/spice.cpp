#include "spice.hpp"

#include <optional>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <optional>
#include <regex>
#include <sstream>

#include "cell_info.hpp"

namespace lexchar {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string read_text(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw CharError("cannot open " + path);
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

int index_of(const std::vector<std::string>& names, const std::string& name, const std::string& where) {
  const auto found = std::find(names.begin(), names.end(), name);
  if (found == names.end()) throw CharError(where + ": " + name + " is not an input");
  return static_cast<int>(found - names.begin());
}

std::string number(double value, int digits = 6) {
  std::ostringstream out;
  out << std::setprecision(digits) << value;
  return out.str();
}

}  // namespace

CellSpec read_cell(const std::string& cell_json, const std::string& netlist, const std::string& lef) {
  lexadd::CellInfo info;
  try {
    info = lexadd::read_cell_info(cell_json);
  } catch (const lexadd::ViewError& error) {
    throw CharError(error.what());
  }
  CellSpec cell;
  cell.name = info.name;
  cell.inputs = lexadd::signal_pins(info, "input");
  for (const lexadd::Port& port : info.ports) {
    if (port.use != "signal") {
      cell.supplies.emplace_back(port.name, port.use == "power");
    } else if (port.direction == "output") {
      cell.outputs.push_back(port.name);
      cell.functions.emplace_back(port.function, cell.inputs);
      cell.reduced.push_back(port.reduced_swing);
    } else if (port.direction != "input") {
      throw CharError(cell_json + ": signal port " + port.name + " is " + port.direction);
    }
  }
  for (const auto& [groups, edge] : {std::pair{&info.entered_by_fall, Edge::fall}, std::pair{&info.entered_by_rise, Edge::rise}}) {
    for (const auto& group : *groups) {
      EntryGroup entry{{}, edge};
      for (const std::string& name : group) entry.inputs.push_back(index_of(cell.inputs, name, cell_json));
      cell.entry_groups.push_back(entry);
    }
  }
  if (cell.inputs.empty() || cell.outputs.empty()) throw CharError(cell_json + ": no inputs or no outputs");
  try {
    for (State state = 0; state < (1u << cell.inputs.size()); ++state) entry_group(cell, state);
  } catch (const CharError& error) {
    throw CharError(cell_json + ": " + error.what());
  }

  // Port order of the extracted subcircuit
  const std::regex subckt("^\\.subckt\\s+" + cell.name + "\\s+(.*)$", std::regex::icase);
  std::istringstream lines(read_text(netlist));
  std::string line;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (!std::regex_match(line, match, subckt)) continue;
    std::istringstream names(match[1].str());
    for (std::string name; names >> name;) cell.ports.push_back(name);
  }
  if (cell.ports.empty()) throw CharError(netlist + ": no .subckt " + cell.name);
  const size_t expected = cell.inputs.size() + cell.outputs.size() + cell.supplies.size();
  if (cell.ports.size() != expected) throw CharError(netlist + ": port count differs from " + cell_json);

  // Area from the LEF SIZE line of the macro
  const std::regex size_line(R"(^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$)");
  std::istringstream lef_lines(read_text(lef));
  bool in_macro = false;
  while (std::getline(lef_lines, line)) {
    if (line.rfind("MACRO " + cell.name, 0) == 0) in_macro = true;
    std::smatch match;
    if (in_macro && std::regex_match(line, match, size_line)) {
      cell.area = std::stod(match[1]) * std::stod(match[2]);
      break;
    }
  }
  if (cell.area <= 0) throw CharError(lef + ": no SIZE for macro " + cell.name);
  return cell;
}

State start_state(int input, Edge edge, State side) {
  const State bit = 1u << input;
  return edge == Edge::rise ? (side & ~bit) : (side | bit);
}

State start_state(const Transient& transient) { return start_state(transient.input, transient.edge, transient.side); }

State end_state(const Transient& transient) { return start_state(transient) ^ (1u << transient.input); }

std::vector<int> entry_group(const CellSpec& cell, State state) {
  const EntryGroup* found = nullptr;
  for (const EntryGroup& group : cell.entry_groups) {
    bool held = true;
    for (int member : group.inputs) held = held && ((state >> member) & 1u) == (group.edge == Edge::rise ? 1u : 0u);
    if (!held) continue;
    if (found) {
      std::string levels;
      for (size_t i = 0; i < cell.inputs.size(); ++i) {
        levels += (levels.empty() ? "" : " ") + cell.inputs[i] + "=" + std::to_string((state >> i) & 1u);
      }
      throw CharError("the state " + levels + " is held by two entry groups, and one input cannot enter it");
    }
    found = &group;
  }
  return found ? found->inputs : std::vector<int>{};
}

// The start state holds the entry's group, so the entry input starts at the other level
State first_state(const Transient& transient) {
  return transient.entry >= 0 ? start_state(transient) ^ (1u << transient.entry) : start_state(transient);
}

Timing transient_timing(const Transient& transient, const Grid& grid) {
  Timing timing;
  timing.ramp = grid.slews.at(transient.slew) / 0.6;
  timing.entry_start = 20e-12;
  timing.edge_start = transient.entry >= 0 ? timing.entry_start + timing.ramp + transient.entry_wait : 100e-12;
  timing.stop = timing.edge_start + transient.window;
  return timing;
}

bool past_period(double hold) { return hold > block_period * 1.001; }

bool held_past_period(const Transient& transient, const Grid& grid) {
  return transient.entry >= 0 && past_period(transient.entry_wait + grid.slews.at(transient.slew) / 0.6);
}

std::string describe(const CellSpec& cell, const Grid& grid, const Transient& transient) {
  std::ostringstream out;
  out << cell.inputs.at(transient.input) << (transient.edge == Edge::rise ? " rise" : " fall");
  const State start = start_state(transient);
  std::string sides;
  for (size_t i = 0; i < cell.inputs.size(); ++i) {
    if (static_cast<int>(i) == transient.input) continue;
    sides += (sides.empty() ? "" : " ") + cell.inputs[i] + "=" + std::to_string((start >> i) & 1u);
  }
  if (!sides.empty()) out << ", " << sides;
  if (transient.entry >= 0) {
    out << ", entered by " << cell.inputs.at(transient.entry) << ((start >> transient.entry) & 1u ? " rising" : " falling");
    if (held_past_period(transient, grid)) {
      const double hold = transient.entry_wait + grid.slews.at(transient.slew) / 0.6;
      out << " " << (hold >= 1e-6 ? number(hold * 1e6, 7) + " us" : number(hold * 1e9, 7) + " ns") << " before";
    }
  }
  out << ", slew " << number(grid.slews.at(transient.slew) * 1e12) << " ps, load " << number(grid.loads.at(transient.load) * 1e15)
      << " fF";
  return out.str();
}

// Output edges at the smallest loads last about 30 ps, and a 10 ps step leaves their slew 2 to 3 ps long
// against a 1 ps run; half the step brings it within 0.5 ps
double max_step(const DeckOptions& options, double load) {
  if (load >= 5e-15) return options.max_step;
  return options.small_load_step > 0 ? options.small_load_step : options.max_step / 2;
}

namespace {

// The two stops of an entered state's wait, where it has one: once the entry has had as long as the
// measured window to settle, and ten and a half steps before the measured edge
struct Wait {
  double settled = 0, resumed = 0;
};

std::optional<Wait> free_wait(const DeckOptions& options, const Transient& transient, const Timing& timing, double step) {
  const Wait wait{timing.entry_start + timing.ramp + (timing.stop - timing.edge_start), timing.edge_start - 10.5 * step};
  if (!options.free_wait || transient.entry < 0 || wait.settled >= wait.resumed) return std::nullopt;
  return wait;
}

// Significant digits of the times of a transient: ten, and fifteen after a hold past one period, whose
// input ramps and stops lie up to 100 us into the run
int time_digits(const Transient& transient, const Grid& grid) { return held_past_period(transient, grid) ? 15 : 10; }

// Points of an input's PWL source in one transient, seconds and volts. With a free wait of one period, the
// measured input holds its level at the second stop too, which puts a breakpoint there. A hold past one
// period has none: with it, holds of 30 us and 100 us failed with "Timestep too small" at the second stop
// (16T adder, ss_125C_1v60, slew 10 ps, 0.5 fF), and ngspice lands on the stop's own time without it.
std::vector<std::pair<double, double>> input_points(const Corner& corner, const Grid& grid, const DeckOptions& options,
                                                    const Transient& transient, int input) {
  const Timing timing = transient_timing(transient, grid);
  const State start = start_state(transient), end = end_state(transient), dc = first_state(transient);
  auto level = [&](State state) { return (state >> input) & 1u ? corner.vdd : 0.0; };
  const double entry_ramp = transient.entry >= 0 ? timing.ramp : 1e-12;
  std::vector<std::pair<double, double>> points{{0, level(dc)}, {timing.entry_start, level(dc)}, {timing.entry_start + entry_ramp, level(start)}};
  const auto wait = free_wait(options, transient, timing, max_step(options, grid.loads.at(transient.load)));
  if (wait && input == transient.input && !held_past_period(transient, grid)) points.push_back({wait->resumed, level(start)});
  points.push_back({timing.edge_start, level(start)});
  points.push_back({timing.edge_start + timing.ramp, level(end)});
  return points;
}

// An entered state waits one block period less its ramp before its measured edge, and most of that
// time the cell only settles. Where the wait is longer than the measured window, the transient stops
// twice, at the first time points past the two stops of free_wait. Between them nostepsizelimit is set and
// ngspice steps up to a fiftieth of the run; elsewhere the step is at most tstep, the maximum step, since
// ngspice reads the step limit again on every resume (check_window_steps fails a run where it did not).
// - Each stop is deleted once it has fired, since a condition on time stays true and would stop the run
//   again at every later time point. The conditions are "time >": "time =" holds within 3 units in the
//   last place, and a run at the maximum step came within a breakpoint's tolerance of the first stop but
//   not within that (4T XOR, ff_n40C_1v95, slew 150 ps, 0.5 fF), so it never stopped there and ran the
//   measured edge at free steps.
// - The measured input's breakpoint at the second stop makes ngspice land on it and step on from a small
//   step, so the last step before the edge falls short and is cut to meet it, as in a run at the maximum
//   step throughout. Resumed a whole number of steps before the edge, a slow edge ran at exactly the
//   maximum step to the end of its window, landed 2e-21 s short of the stop and failed there with
//   "Timestep too small" (16T adder, A rise, slew 1500 ps, 70 fF, tt).
// - An op analysis first sets the circuit's time back to zero, since the stop command warns of a time
//   that the previous transient has already passed.
std::string tran_commands(const DeckOptions& options, const Grid& grid, const Transient& transient, const Timing& timing, double step) {
  std::ostringstream out;
  const auto wait = free_wait(options, transient, timing, step);
  if (!wait) {
    out << "tran " << number(step / 10) << " " << number(timing.stop, time_digits(transient, grid)) << " 0 " << number(step) << "\n";
    return out.str();
  }
  out << "op\ndestroy all\n";
  const int digits = time_digits(transient, grid);
  out << "stop when time > " << number(wait->settled, digits) << "\n";
  out << "tran " << number(step) << " " << number(timing.stop, digits) << "\n";
  out << "delete all\nstop when time > " << number(wait->resumed, digits) << "\nset nostepsizelimit\nresume\n";
  out << "delete all\nunset nostepsizelimit\nresume\n";
  return out.str();
}

// Title, models, the cell, its supplies, a source on every input and a load on every output, and the
// start of the control block
void write_circuit(std::ostream& out, const CellSpec& cell, const Corner& corner, const DeckOptions& options,
                   const std::string& tag, const std::string& options_line) {
  out << "* lexadd-char " << cell.name << " " << corner.name << " " << tag << "\n";
  out << model_header(corner, options.pdk_root);
  out << ".include " << options.netlist << "\n\n";
  out << "xdut";
  for (const std::string& port : cell.ports) out << " " << lower(port);
  out << " " << cell.name << "\n";
  for (const auto& [name, power] : cell.supplies) out << "v" << lower(name) << " " << lower(name) << " 0 " << (power ? number(corner.vdd) : "0") << "\n";
  for (const std::string& input : cell.inputs) out << "v" << lower(input) << " " << lower(input) << " 0 pwl(0 0 1e-09 0)\n";
  for (const std::string& output : cell.outputs) out << "c" << lower(output) << " " << lower(output) << " 0 1e-15\n";
  // Step and iteration limits end a stuck run
  out << ".option " << options_line << "\n\n";
  out << ".control\n";
  out << "set wr_singlescale\n";
}

std::string supply_current(const CellSpec& cell) {
  std::string text;
  for (const auto& [name, power] : cell.supplies) {
    if (power) text += "-i(v" + lower(name) + ")";
  }
  return text;
}

std::string pwl_alter(const std::string& input, const std::vector<std::pair<double, double>>& points, int digits = 10) {
  std::ostringstream out;
  out << "alter @v" << lower(input) << "[pwl] = [";
  for (const auto& [time, value] : points) out << " " << number(time, digits) << " " << number(value, 10);
  out << " ]\n";
  return out.str();
}

}  // namespace

std::string deck_text(const CellSpec& cell, const Corner& corner, const Grid& grid, const DeckOptions& options,
                      const std::vector<Transient>& transients, const std::string& tag) {
  std::ostringstream out;
  write_circuit(out, cell, corner, options, tag, "method=gear itl1=200 itl4=20");
  std::string inputs_current;
  for (const std::string& name : cell.inputs) inputs_current += "-i(v" + lower(name) + ")";

  for (size_t index = 0; index < transients.size(); ++index) {
    const Transient& transient = transients[index];
    const Timing timing = transient_timing(transient, grid);
    out << "\n* " << describe(cell, grid, transient) << "\n";
    out << "echo lexadd-char transient " << index << " start\n";
    const int digits = time_digits(transient, grid);
    for (size_t i = 0; i < cell.inputs.size(); ++i) {
      out << pwl_alter(cell.inputs[i], input_points(corner, grid, options, transient, static_cast<int>(i)), digits);
    }
    for (const std::string& output : cell.outputs) out << "alter c" << lower(output) << " = " << number(grid.loads.at(transient.load)) << "\n";

    out << tran_commands(options, grid, transient, timing, max_step(options, grid.loads.at(transient.load)));
    const std::string input = lower(cell.inputs.at(transient.input));

    // Currents go through vectors, since wrdata would join a leading minus sign to the column before it
    out << "let supply=" << supply_current(cell) << "\nlet drive=-i(v" << input << ")\nlet inputs=" << inputs_current << "\n";
    // wrdata writes nine significant digits unless numdgt says more, too few for 5 ps steps 100 us in
    if (digits > 10) out << "set numdgt=15\n";
    out << "wrdata " << tag << "_" << index << ".txt v(" << input << ")";
    for (const std::string& output : cell.outputs) out << " v(" << lower(output) << ")";
    out << " supply drive inputs\n";
    if (digits > 10) out << "unset numdgt\n";

    // A plot kept in memory makes every later transient of the deck slower
    out << "destroy all\n";
    out << "echo lexadd-char transient " << index << " done\n";
  }
  out << "\necho lexadd-char deck complete\nquit\n.endc\n.end\n";
  return out.str();
}

std::string leakage_deck_text(const CellSpec& cell, const Corner& corner, const DeckOptions& options,
                              const std::vector<State>& states, const std::string& tag) {
  std::ostringstream out;
  write_circuit(out, cell, corner, options, tag, "method=gear itl1=200 itl4=20 gmin=1e-15");
  for (size_t index = 0; index < states.size(); ++index) {
    out << "\necho lexadd-char leakage " << index << " start\n";
    for (size_t i = 0; i < cell.inputs.size(); ++i) {
      const double level = (states[index] >> i) & 1u ? corner.vdd : 0.0;
      out << pwl_alter(cell.inputs[i], {{0, level}, {1e-9, level}});
    }
    out << "op\n";
    out << "let supply=" << supply_current(cell) << "\n";
    out << "wrdata " << tag << "_" << index << ".txt supply\n";
    out << "echo lexadd-char leakage " << index << " done\n";
  }
  out << "\necho lexadd-char deck complete\nquit\n.endc\n.end\n";
  return out.str();
}

namespace {

std::vector<std::vector<double>> read_columns(const std::string& path, size_t columns) {
  std::ifstream input(path);
  if (!input) throw CharError("no output " + path);
  std::vector<std::vector<double>> data(columns);
  std::string line;
  int number_line = 0;
  while (std::getline(input, line)) {
    ++number_line;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream fields(line);
    size_t column = 0;
    std::string field;
    while (fields >> field) {
      const std::optional<double> value = parse_number(field);
      if (!value || column >= columns) throw CharError(path + ":" + std::to_string(number_line) + ": garbled line");
      data[column++].push_back(*value);
    }
    if (column != columns) throw CharError(path + ":" + std::to_string(number_line) + ": garbled line");
  }
  if (data[0].empty()) throw CharError(path + ": empty output");
  return data;
}

}  // namespace

Trace read_trace(const std::string& path, size_t outputs) {
  const auto data = read_columns(path, outputs + 5);
  for (size_t i = 1; i < data[0].size(); ++i) {
    if (data[0][i] < data[0][i - 1]) throw CharError(path + ": time runs backwards");
  }
  Trace trace;
  trace.input = {data[0], data[1]};
  for (size_t i = 0; i < outputs; ++i) trace.outputs.push_back({data[0], data[2 + i]});
  trace.supply_current = {data[0], data[2 + outputs]};
  trace.input_current = {data[0], data[3 + outputs]};
  trace.inputs_current = {data[0], data[4 + outputs]};
  return trace;
}

double read_leakage(const std::string& path) {
  // wrdata puts the operating point's first vector before the current
  const auto data = read_columns(path, 2);
  if (data[1].size() != 1) throw CharError(path + ": expected one value");
  return data[1][0];
}

}  // namespace lexchar
