#include "spice.hpp"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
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

std::string number(double value) {
  std::ostringstream out;
  out << std::setprecision(6) << value;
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
  for (const auto& group : info.entered_by_fall) {
    std::vector<int> members;
    for (const std::string& name : group) members.push_back(index_of(cell.inputs, name, cell_json));
    cell.entry_groups.push_back(members);
  }
  if (cell.inputs.empty() || cell.outputs.empty()) throw CharError(cell_json + ": no inputs or no outputs");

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

Timing transient_timing(const Transient& transient, const Grid& grid) {
  Timing timing;
  timing.ramp = grid.slews.at(transient.slew) / 0.6;
  timing.entry_start = 20e-12;
  timing.edge_start = transient.entry >= 0 ? timing.entry_start + timing.ramp + transient.entry_wait : 100e-12;
  timing.stop = timing.edge_start + transient.window;
  return timing;
}

std::string deck_text(const CellSpec& cell, const Corner& corner, const Grid& grid, const DeckOptions& options,
                      const std::vector<Transient>& transients, const std::vector<State>& leakage_states,
                      const std::string& tag) {
  std::ostringstream out;
  out << "* lexadd-char " << cell.name << " " << corner.name << " " << tag << "\n";
  out << model_header(corner, options.pdk_root);
  out << ".param ramp=1e-10 eramp=1e-12 te=2e-11 tm=1e-10 cl=1e-15\n";
  for (const std::string& input : cell.inputs) {
    const std::string net = lower(input);
    out << ".param " << net << "_0=0 " << net << "_1=0 " << net << "_2=0\n";
  }
  out << ".include " << options.netlist << "\n\n";

  out << "xdut";
  for (const std::string& port : cell.ports) out << " " << lower(port);
  out << " " << cell.name << "\n";
  for (const auto& [name, power] : cell.supplies) out << "v" << lower(name) << " " << lower(name) << " 0 " << (power ? "{vdd}" : "0") << "\n";
  for (const std::string& input : cell.inputs) {
    const std::string net = lower(input);
    out << "v" << net << " " << net << " 0 pwl(0 {" << net << "_0} {te} {" << net << "_0} {te+eramp} {" << net << "_1} {tm} {"
        << net << "_1} {tm+ramp} {" << net << "_2})\n";
  }
  for (const std::string& output : cell.outputs) out << "c" << lower(output) << " " << lower(output) << " 0 {cl}\n";

  // Step and iteration limits end a stuck run
  out << ".option method=gear itl1=200 itl4=20\n\n";
  out << ".control\n";
  out << "set wr_singlescale\n";
  std::string supply_current, inputs_current;
  for (const auto& [name, power] : cell.supplies) {
    if (power) supply_current += "-i(v" + lower(name) + ")";
  }
  for (const std::string& name : cell.inputs) inputs_current += "-i(v" + lower(name) + ")";

  // Input levels before the entry edge, between the edges and after the measured edge
  auto set_levels = [&](State dc, State start, State end) {
    for (size_t i = 0; i < cell.inputs.size(); ++i) {
      const std::string net = lower(cell.inputs[i]);
      auto level = [&](State state) { return (state >> i) & 1u ? "{vdd}" : "0"; };
      out << "alterparam " << net << "_0=" << level(dc) << "\n";
      out << "alterparam " << net << "_1=" << level(start) << "\n";
      out << "alterparam " << net << "_2=" << level(end) << "\n";
    }
  };

  int number_index = 0;
  for (const Transient& transient : transients) {
    const Timing timing = transient_timing(transient, grid);
    const State start = start_state(transient), end = end_state(transient);
    const State dc = transient.entry >= 0 ? (start | (1u << transient.entry)) : start;
    set_levels(dc, start, end);
    out << "alterparam ramp=" << number(timing.ramp) << "\n";
    out << "alterparam eramp=" << number(transient.entry >= 0 ? timing.ramp : 1e-12) << "\n";
    out << "alterparam te=" << number(timing.entry_start) << "\n";
    out << "alterparam tm=" << number(timing.edge_start) << "\n";
    out << "alterparam cl=" << number(grid.loads.at(transient.load)) << "\n";
    out << "reset\n";
    // Output edges at the smallest loads last about 30 ps, and a 10 ps step leaves their slew 2 to 3 ps
    // long against a 1 ps run; half the step brings it within 0.5 ps
    const double step = grid.loads.at(transient.load) < 5e-15 ? options.max_step / 2 : options.max_step;
    out << "tran " << number(step / 10) << " " << number(timing.stop) << " 0 " << number(step) << "\n";
    const std::string input = lower(cell.inputs.at(transient.input));

    // Currents go through vectors, since wrdata would join a leading minus sign to the column before it
    out << "let supply=" << supply_current << "\nlet drive=-i(v" << input << ")\nlet inputs=" << inputs_current << "\n";
    out << "wrdata " << tag << "_" << number_index << ".txt v(" << input << ")";
    for (const std::string& output : cell.outputs) out << " v(" << lower(output) << ")";
    out << " supply drive inputs\n";
    out << "echo lexadd-char transient " << number_index << " done\n";
    ++number_index;
  }

  if (!leakage_states.empty()) {
    int leakage_index = 0;
    for (State state : leakage_states) {
      set_levels(state, state, state);
      // reset restores the deck's options, so gmin follows it
      out << "reset\noption gmin=1e-15\nop\n";
      out << "let supply=" << supply_current << "\n";
      out << "wrdata " << tag << "_leakage_" << leakage_index << ".txt supply\n";
      out << "echo lexadd-char leakage " << leakage_index << " done\n";
      ++leakage_index;
    }
  }
  out << "echo lexadd-char deck complete\nquit\n.endc\n.end\n";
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

RunStats run_ngspice(const std::string& folder, const std::string& deck_name) {
  const std::string where = folder + "/" + deck_name;
  std::ofstream(folder + "/.spiceinit") << "set ng_nomodcheck\nset num_threads=1\n";

  struct rusage before {};
  getrusage(RUSAGE_CHILDREN, &before);
  // The child would otherwise write out a copy of what the parent has buffered
  std::fflush(nullptr);
  const pid_t child = fork();
  if (child < 0) throw CharError(where + ": cannot fork");
  if (child == 0) {
    if (chdir(folder.c_str()) != 0) _exit(127);
    const std::string log = deck_name.substr(0, deck_name.rfind('.')) + ".log";
    if (!freopen(log.c_str(), "w", stdout) || !freopen(log.c_str(), "a", stderr)) _exit(127);
    setenv("OMP_NUM_THREADS", "1", 1);
    execlp("ngspice", "ngspice", "-b", deck_name.c_str(), static_cast<char*>(nullptr));
    _exit(127);
  }
  int status = 0;
  if (waitpid(child, &status, 0) < 0) throw CharError(where + ": lost ngspice");
  struct rusage after {};
  getrusage(RUSAGE_CHILDREN, &after);
  RunStats stats;
  stats.cpu_seconds = (after.ru_utime.tv_sec - before.ru_utime.tv_sec) + (after.ru_stime.tv_sec - before.ru_stime.tv_sec) +
                      1e-6 * ((after.ru_utime.tv_usec - before.ru_utime.tv_usec) + (after.ru_stime.tv_usec - before.ru_stime.tv_usec));

  const std::string log_path = folder + "/" + deck_name.substr(0, deck_name.rfind('.')) + ".log";
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
    throw CharError(where + ": ngspice failed (status " + std::to_string(WEXITSTATUS(status)) + "), see " + log_path);
  }
  const std::string log = read_text(log_path);
  const std::regex failure(R"((^|\n)[^\n]*(error|aborted|too small|singular|failed)[^\n]*)", std::regex::icase);
  std::smatch match;
  if (std::regex_search(log, match, failure)) {
    std::string line = match[0].str();
    line.erase(0, line.find_first_not_of('\n'));
    throw CharError(where + ": ngspice reported \"" + line + "\"");
  }
  if (log.find("lexadd-char deck complete") == std::string::npos) throw CharError(where + ": ngspice stopped before the end of the deck");
  return stats;
}

}  // namespace lexchar
