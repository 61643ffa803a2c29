#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <tuple>

namespace lexchar {

// MEASUREMENT
Measured measure(const CellSpec& cell, const Corner& corner, const Grid& grid, const Transient& transient, const Trace& trace,
                 double leakage_current, const std::string& deck) {
  const Timing timing = transient_timing(transient, grid);
  const double vdd = corner.vdd;
  const State start = start_state(transient), end = end_state(transient);
  Measured measured;
  measured.transient = transient;
  measured.deck = deck;
  measured.edge_start = timing.edge_start;
  measured.stop = timing.stop;
  const Edge input_edge = transient.edge;
  const auto crossing_time = crossing(trace.input, vdd / 2, input_edge, timing.edge_start);
  if (!crossing_time) throw CharError(deck + ": the input never crosses mid-supply");
  measured.input_crossing = *crossing_time;
  const Thresholds input_levels{vdd / 2, 0.2 * vdd, 0.8 * vdd};

  double load_charge = 0;
  for (size_t o = 0; o < cell.outputs.size(); ++o) {
    const Function& function = cell.functions[o];
    if (function(start) == function(end)) continue;
    OutputEdge edge;
    edge.output = static_cast<int>(o);
    edge.edge = function(end) ? Edge::rise : Edge::fall;
    const Waveform& wave = trace.outputs[o];
    Thresholds levels{vdd / 2, 0.2 * vdd, 0.8 * vdd};
    if (cell.reduced[o]) {
      // First reading: the swing from before the edge to the end of the window
      const double before = value_at(wave, timing.edge_start), after = wave.value.back();
      levels.slew_low = std::min(before, after) + 0.2 * std::fabs(after - before);
      levels.slew_high = std::min(before, after) + 0.8 * std::fabs(after - before);
      edge.wave = wave;
    }
    try {
      const EdgeTiming result = edge_timing(trace.input, wave, input_edge, edge.edge, input_levels, levels, timing.edge_start);
      edge.delay = result.delay;
      edge.slew = result.slew;
      edge.first_slew = result.slew;
      edge.settle = settle_time(wave, 0.02 * vdd, timing.edge_start) - timing.edge_start;
      const double span = timing.stop - timing.edge_start;
      if (edge.settle > 0.9 * span) {
        char text[120];
        std::snprintf(text, sizeof text, "output still moving %.0f ps before the end of the window", (span - edge.settle) * 1e12);
        edge.failure = text;
        edge.unsettled = true;
      }
    } catch (const CharError& error) {
      edge.failure = error.what();
    }
    if (edge.edge == Edge::rise) {
      load_charge += grid.loads[transient.load] * (wave.value.back() - value_at(wave, timing.edge_start));
    }
    measured.outputs.push_back(edge);
  }

  const double span = timing.stop - timing.edge_start;
  measured.supply_energy = vdd * (integral(trace.supply_current, timing.edge_start, timing.stop) - leakage_current * span);
  measured.load_charge = load_charge;
  measured.input_charge = integral(trace.input_current, timing.edge_start, timing.stop);
  measured.inputs_charge = integral(trace.inputs_current, timing.edge_start, timing.stop);
  return measured;
}

double internal_energy(const Measured& measured, double pin_capacitance, double vdd) {
  const double own = (measured.transient.edge == Edge::rise ? 1 : -1) * pin_capacitance * vdd;
  const double through_inputs = std::clamp(measured.inputs_charge - own, 0.0, measured.load_charge);
  return measured.supply_energy - vdd * (measured.load_charge - through_inputs);
}

double signoff_step(const std::vector<const Measured*>& at_point) {
  double step = 2e-9;
  for (const Measured* measured : at_point) {
    for (const OutputEdge& edge : measured->outputs) {
      if (edge.failure.empty() && edge.reread_failure.empty()) step = std::max(step, 4 * edge.delay + 5 * edge.slew);
    }
  }
  return step;
}

void reread_reduced(OutputEdge& edge, const Measured& measured, double step) {
  if (edge.wave.time.empty() || !edge.failure.empty()) return;
  edge.reread_failure.clear();
  edge.short_by = std::max(0.0, measured.edge_start + step - measured.stop);
  const double at = std::min(measured.edge_start + step, measured.stop);
  const double before = value_at(edge.wave, measured.edge_start), after = value_at(edge.wave, at);
  const double low = std::min(before, after) + 0.2 * std::fabs(after - before);
  const double high = std::min(before, after) + 0.8 * std::fabs(after - before);
  const bool rising = edge.edge == Edge::rise;
  const auto first = crossing(edge.wave, rising ? low : high, edge.edge, measured.edge_start);
  const auto second = first ? crossing(edge.wave, rising ? high : low, edge.edge, *first) : std::nullopt;
  if (!second) {
    edge.reread_failure = "the reduced swing never crosses its own 20% and 80% levels";
    return;
  }
  edge.slew = *second - *first;
}

std::string problem(const OutputEdge& edge) {
  if (!edge.failure.empty()) return edge.failure;
  if (!edge.reread_failure.empty()) return edge.reread_failure;
  if (edge.short_by > 0) {
    char text[120];
    std::snprintf(text, sizeof text, "the window ends %.0f ps before one step after the edge", edge.short_by * 1e12);
    return text;
  }
  return "";
}

size_t slowest(const std::vector<double>& values) {
  if (values.empty()) throw CharError("no side state to choose from");
  size_t best = 0;
  for (size_t i = 1; i < values.size(); ++i) {
    if (values[i] > values[best]) best = i;
  }
  return best;
}

namespace {

struct Key {
  int input;
  Edge edge;
  State side;
  bool operator<(const Key& other) const {
    return std::tie(input, edge, side) < std::tie(other.input, other.edge, other.side);
  }
};

using Point = std::pair<int, int>;  // slew, load

class Runner {
 public:
  Runner(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options)
      : cell_(cell), corner_(corner), grid_(grid), options_(options) {}

  // Transients whose outputs are still moving at the end run again with twice the window, at most three times
  std::vector<Measured> run(const std::vector<Transient>& transients, const std::vector<State>& leakage_states) {
    std::vector<Measured> results = run_once(transients, leakage_states);
    for (int round = 0; round < 3; ++round) {
      std::vector<Transient> again;
      std::vector<size_t> where;
      for (size_t i = 0; i < results.size(); ++i) {
        bool unsettled = false;
        for (const OutputEdge& edge : results[i].outputs) unsettled = unsettled || edge.unsettled;
        if (!unsettled) continue;
        again.push_back(results[i].transient);
        again.back().window *= 2;
        where.push_back(i);
      }
      if (again.empty()) break;
      std::vector<Measured> longer = run_once(again, {});
      for (size_t i = 0; i < where.size(); ++i) results[where[i]] = std::move(longer[i]);
    }
    return results;
  }

  // One deck; the leakage of each state is read first when asked, and is used for the energies
  std::vector<Measured> run_once(const std::vector<Transient>& transients, const std::vector<State>& leakage_states) {
    if (transients_ + static_cast<int>(transients.size()) > options_.max_transients) {
      throw CharError(cell_.name + " " + corner_.name + ": the job list reaches " +
                      std::to_string(transients_ + transients.size()) + " transients, over the ceiling of " +
                      std::to_string(options_.max_transients));
    }
    const std::string tag = "phase" + std::to_string(++decks_);
    const std::string deck = tag + ".sp";
    std::filesystem::create_directories(options_.run_folder);
    std::ofstream(options_.run_folder + "/" + deck) << deck_text(cell_, corner_, grid_, options_.deck, transients, leakage_states, tag);
    cpu_seconds_ += run_ngspice(options_.run_folder, deck).cpu_seconds;
    transients_ += static_cast<int>(transients.size());

    const std::string where = options_.run_folder + "/" + deck;
    std::vector<Measured> results;
    try {
      for (size_t i = 0; i < leakage_states.size(); ++i) {
        leakage_[leakage_states[i]] = read_leakage(options_.run_folder + "/" + tag + "_leakage_" + std::to_string(i) + ".txt");
      }
      for (size_t i = 0; i < transients.size(); ++i) {
        const std::string file = options_.run_folder + "/" + tag + "_" + std::to_string(i) + ".txt";
        const Trace trace = read_trace(file, cell_.outputs.size());
        const State end = end_state(transients[i]);
        if (!leakage_.count(end)) throw CharError("no leakage for the end state");
        results.push_back(measure(cell_, corner_, grid_, transients[i], trace, leakage_.at(end), where));
      }
    } catch (const CharError& error) {
      throw CharError(where + ": " + error.what());
    }

    // Waveforms of a run that was read in full are not kept
    for (size_t i = 0; i < transients.size(); ++i) {
      std::filesystem::remove(options_.run_folder + "/" + tag + "_" + std::to_string(i) + ".txt");
    }
    return results;
  }

  const std::map<State, double>& leakage() const { return leakage_; }
  int transients() const { return transients_; }
  double cpu_seconds() const { return cpu_seconds_; }

 private:
  const CellSpec& cell_;
  const Corner& corner_;
  const Grid& grid_;
  const CharOptions& options_;
  std::map<State, double> leakage_;
  int decks_ = 0;
  int transients_ = 0;
  double cpu_seconds_ = 0;
};

bool toggles(const CellSpec& cell, int output, const Key& key) {
  const State start = start_state(key.input, key.edge, key.side);
  return cell.functions[output](start) != cell.functions[output](start ^ (1u << key.input));
}

const OutputEdge* find_output(const Measured& measured, int output) {
  for (const OutputEdge& edge : measured.outputs) {
    if (edge.output == output) return &edge;
  }
  return nullptr;
}

// The worse of the ways into a state: a failure, else the larger delay of any output
const Measured& worse(const std::vector<Measured>& ways) {
  const Measured* chosen = &ways.front();
  auto score = [](const Measured& measured) {
    double value = 0;
    for (const OutputEdge& edge : measured.outputs) {
      value = edge.failure.empty() && edge.reread_failure.empty() ? std::max(value, edge.delay) : 1e9;
    }
    return value;
  };
  for (const Measured& way : ways) {
    if (score(way) > score(*chosen)) chosen = &way;
  }
  return *chosen;
}

// The entry group whose inputs are all low in the start state, or none
std::vector<int> entry_group(const CellSpec& cell, State start) {
  for (const auto& group : cell.entry_groups) {
    bool all_low = true;
    for (int member : group) all_low = all_low && !((start >> member) & 1u);
    if (all_low) return group;
  }
  return {};
}

// Window of a first run at a grid point; a run still moving at its end runs again with twice the window
double first_window(const Grid& grid, bool reduced, Point point) {
  double window = std::max(3e-9, 1.5e-9 + 1e5 * grid.loads[point.second]);
  if (reduced) window *= 3;
  return window + grid.slews[point.first] / 0.6;
}

double interpolate(const Grid& grid, const std::map<Point, double>& corners, int slew, int load) {
  const int last_slew = static_cast<int>(grid.slews.size()) - 1, last_load = static_cast<int>(grid.loads.size()) - 1;
  const double s = (grid.slews[slew] - grid.slews[0]) / (grid.slews[last_slew] - grid.slews[0]);
  const double c = (grid.loads[load] - grid.loads[0]) / (grid.loads[last_load] - grid.loads[0]);
  const double low = corners.at({0, 0}) * (1 - c) + corners.at({0, last_load}) * c;
  const double high = corners.at({last_slew, 0}) * (1 - c) + corners.at({last_slew, last_load}) * c;
  return low * (1 - s) + high * s;
}

}  // namespace

std::vector<Measured> measure_point(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options, int slew,
                                    int load) {
  Runner runner(cell, corner, grid, options);
  const int inputs = static_cast<int>(cell.inputs.size());
  std::vector<State> all_states;
  for (State state = 0; state < (1u << inputs); ++state) all_states.push_back(state);
  std::vector<Transient> plain, entered;
  for (int input = 0; input < inputs; ++input) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
      for (State side = 0; side < (1u << inputs); ++side) {
        if (side & (1u << input)) continue;
        Transient transient;
        transient.input = input;
        transient.edge = edge;
        transient.side = side;
        transient.slew = slew;
        transient.load = load;
        transient.window = first_window(grid, false, {slew, load});
        const std::vector<int> group = entry_group(cell, start_state(transient));
        if (group.empty()) plain.push_back(transient);
        for (int member : group) {
          transient.entry = member;
          transient.entry_wait = 2e-9;
          entered.push_back(transient);
        }
      }
    }
  }
  std::vector<Measured> results = runner.run(plain, all_states);
  if (!entered.empty()) {
    for (Measured& measured : runner.run(entered, {})) results.push_back(std::move(measured));
  }
  return results;
}

CellResult characterise(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options) {
  Runner runner(cell, corner, grid, options);
  const int inputs = static_cast<int>(cell.inputs.size());
  const int last_slew = static_cast<int>(grid.slews.size()) - 1, last_load = static_cast<int>(grid.loads.size()) - 1;
  const std::vector<Point> corners = {{0, 0}, {0, last_load}, {last_slew, 0}, {last_slew, last_load}};
  const bool reduced = std::find(cell.reduced.begin(), cell.reduced.end(), true) != cell.reduced.end();

  // EDGES AND SIDE STATES
  std::vector<Key> keys;
  for (int input = 0; input < inputs; ++input) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
      for (State side = 0; side < (1u << inputs); ++side) {
        if (side & (1u << input)) continue;
        const Key key{input, edge, side};
        bool any = false;
        for (size_t o = 0; o < cell.outputs.size(); ++o) any = any || toggles(cell, static_cast<int>(o), key);
        if (any) keys.push_back(key);
      }
    }
  }
  auto make = [&](const Key& key, Point point, int entry, double window, double wait) {
    Transient transient;
    transient.input = key.input;
    transient.edge = key.edge;
    transient.side = key.side;
    transient.slew = point.first;
    transient.load = point.second;
    transient.entry = entry;
    transient.window = window;
    transient.entry_wait = wait;
    return transient;
  };
  auto entries = [&](const Key& key) { return entry_group(cell, start_state(key.input, key.edge, key.side)); };

  std::map<std::pair<Key, Point>, std::vector<Measured>> results;
  auto store = [&](std::vector<Measured>&& measured) {
    for (Measured& item : measured) {
      const Transient& t = item.transient;
      results[{Key{t.input, t.edge, t.side}, Point{t.slew, t.load}}].push_back(std::move(item));
    }
  };
  auto at_point = [&](Point point) {
    std::vector<const Measured*> list;
    for (const auto& [where, ways] : results) {
      if (where.second == point) list.push_back(&worse(ways));
    }
    return list;
  };

  // Signoff's step and the reduced-swing slews that it depends on, iterated together at each point
  auto converge = [&](const std::vector<Point>& points) {
    std::map<Point, double> steps;
    for (Point point : points) {
      double step = signoff_step(at_point(point));
      for (int round = 0; round < 20; ++round) {
        for (auto& [where, ways] : results) {
          if (where.second != point) continue;
          for (Measured& way : ways) {
            for (OutputEdge& edge : way.outputs) reread_reduced(edge, way, step);
          }
        }
        const double next = signoff_step(at_point(point));
        const bool settled = std::fabs(next - step) < 0.5e-12;
        step = next;
        if (settled) break;
      }
      steps[point] = step;
    }
    return steps;
  };

  // SCREENING: STATES FROM THE OPERATING POINT
  std::vector<Transient> batch;
  for (const Key& key : keys) {
    if (!entries(key).empty()) continue;
    for (Point point : corners) batch.push_back(make(key, point, -1, first_window(grid, reduced, point), 0));
  }
  std::vector<State> all_states;
  for (State state = 0; state < (1u << inputs); ++state) all_states.push_back(state);
  store(runner.run(batch, all_states));

  // SCREENING: STATES ENTERED BY A FALLING INPUT
  batch.clear();
  std::map<Point, double> corner_steps = converge(corners);
  for (const Key& key : keys) {
    for (int member : entries(key)) {
      for (Point point : corners) batch.push_back(make(key, point, member, first_window(grid, reduced, point), corner_steps[point]));
    }
  }
  if (!batch.empty()) store(runner.run(batch, {}));
  corner_steps = converge(corners);

  // SLOWEST SIDE STATE OF EACH WHEN
  CellResult result;
  result.cell = cell;
  result.corner = corner;
  result.grid = grid;
  std::set<Key> full_grid;
  for (size_t o = 0; o < cell.outputs.size(); ++o) {
    for (int input = 0; input < inputs; ++input) {
      for (bool positive : {true, false}) {
        TimingArc arc;
        arc.output = static_cast<int>(o);
        arc.input = input;
        arc.positive = positive;
        for (State side = 0; side < (1u << inputs); ++side) {
          if (side & (1u << input)) continue;
          const Key key{input, Edge::rise, side};
          if (!toggles(cell, arc.output, key)) continue;
          const bool follows = cell.functions[o](side | (1u << input));
          if (follows == positive) arc.sides.push_back(side);
        }
        if (arc.sides.empty()) continue;
        result.arcs.push_back(arc);
        for (Edge edge : {Edge::rise, Edge::fall}) {
          std::set<size_t> delay_choice, slew_choice;
          bool failed = false;
          for (Point point : corners) {
            std::vector<double> delays, slews;
            for (State side : arc.sides) {
              const OutputEdge* found = find_output(worse(results.at({Key{input, edge, side}, point})), arc.output);
              if (!found || !found->failure.empty()) failed = true;
              delays.push_back(found ? found->delay : 0);
              slews.push_back(found ? found->slew : 0);
            }
            delay_choice.insert(slowest(delays));
            slew_choice.insert(slowest(slews));
          }
          if (failed) continue;
          if (delay_choice.size() == 1 && slew_choice.size() == 1) {
            full_grid.insert(Key{input, edge, arc.sides[*delay_choice.begin()]});
            full_grid.insert(Key{input, edge, arc.sides[*slew_choice.begin()]});
          } else {
            for (State side : arc.sides) full_grid.insert(Key{input, edge, side});
          }
        }
      }
    }
  }

  // FULL GRID FOR THE CHOSEN STATES
  // States from the operating point run first, so that the states entered by a falling input
  // wait one step measured at their own grid point
  std::vector<Point> all_points;
  for (int slew = 0; slew <= last_slew; ++slew) {
    for (int load = 0; load <= last_load; ++load) all_points.push_back({slew, load});
  }
  auto full_grid_batch = [&](bool entered, const std::map<Point, double>& steps) {
    std::vector<Transient> list;
    for (const Key& key : full_grid) {
      const std::vector<int> members = entries(key);
      if (members.empty() == entered) continue;
      std::map<Point, double> settles;
      for (Point point : corners) {
        double settle = 0;
        for (const Measured& way : results.at({key, point})) {
          for (const OutputEdge& edge : way.outputs) settle = std::max(settle, edge.settle);
        }
        settles[point] = settle;
      }
      for (Point point : all_points) {
        if (std::find(corners.begin(), corners.end(), point) != corners.end()) continue;
        const double ramp = grid.slews[point.first] / 0.6;
        const double step = steps.count(point) ? steps.at(point) : interpolate(grid, corner_steps, point.first, point.second);
        double window = std::max({1e-9, 2 * interpolate(grid, settles, point.first, point.second), ramp + 0.5e-9});
        if (reduced) window = std::max(window, 1.3 * (ramp / 2 + step));
        if (members.empty()) list.push_back(make(key, point, -1, window, 0));
        for (int member : members) list.push_back(make(key, point, member, window, step));
      }
    }
    return list;
  };
  batch = full_grid_batch(false, {});
  if (!batch.empty()) store(runner.run(batch, {}));
  const std::map<Point, double> grid_steps = converge(all_points);
  batch = full_grid_batch(true, grid_steps);
  if (!batch.empty()) store(runner.run(batch, {}));

  // REDUCED-SWING SLEWS ON SIGNOFF'S STEP
  // The first readings time the swing to the end of the window, which overstates the step. Runs that
  // end before that step run again past it, and the step and the slews are then iterated together.
  if (reduced) {
    for (auto& [where, ways] : results) {
      for (Measured& way : ways) {
        for (OutputEdge& edge : way.outputs) edge.slew = edge.first_slew;
      }
    }
    std::map<Point, double> steps;
    for (Point point : all_points) steps[point] = signoff_step(at_point(point));
    auto too_short = [&](const Measured& way, Point point) { return way.stop < way.edge_start + steps.at(point); };
    batch.clear();
    for (auto& [where, ways] : results) {
      for (const Measured& way : ways) {
        if (!too_short(way, where.second)) continue;
        Transient transient = way.transient;
        transient.window = 1.2 * steps.at(where.second) + 0.2e-9;
        batch.push_back(transient);
      }
    }
    if (!batch.empty()) {
      for (auto& [where, ways] : results) {
        ways.erase(std::remove_if(ways.begin(), ways.end(), [&](const Measured& way) { return too_short(way, where.second); }),
                   ways.end());
      }
      store(runner.run(batch, {}));
    }
    converge(all_points);
  }

  // TABLES
  auto sense_name = [](bool positive) { return positive ? "positive_unate" : "negative_unate"; };
  for (TimingArc& arc : result.arcs) {
    for (Edge output_edge : {Edge::rise, Edge::fall}) {
      const Edge input_edge = arc.positive ? output_edge : (output_edge == Edge::rise ? Edge::fall : Edge::rise);
      Table delay(grid.slews.size(), std::vector<double>(grid.loads.size(), 0));
      Table slew = delay;
      std::string failure, missing;
      for (int s = 0; s <= last_slew && failure.empty(); ++s) {
        for (int l = 0; l <= last_load && failure.empty(); ++l) {
          bool any = false;
          for (State side : arc.sides) {
            const auto found = results.find({Key{arc.input, input_edge, side}, Point{s, l}});
            if (found == results.end()) continue;
            const Measured& way = worse(found->second);
            const OutputEdge* edge = find_output(way, arc.output);
            if (!edge) continue;
            if (!problem(*edge).empty()) {
              char where[200];
              std::snprintf(where, sizeof where, " at slew %.0f ps, load %.1f fF (%s)", grid.slews[s] * 1e12, grid.loads[l] * 1e15,
                            way.deck.c_str());
              failure = problem(*edge) + where;
              break;
            }
            delay[s][l] = any ? std::max(delay[s][l], edge->delay) : edge->delay;
            slew[s][l] = any ? std::max(slew[s][l], edge->slew) : edge->slew;
            any = true;
          }
          if (!any && missing.empty()) missing = "no measurement";
        }
      }
      if (failure.empty()) failure = missing;
      const std::string name = cell.inputs[arc.input] + " to " + cell.outputs[arc.output] + " " +
                               (output_edge == Edge::rise ? "rise" : "fall") + " (" + sense_name(arc.positive) + ", when " +
                               when_text(arc.sides, cell.inputs, arc.input) + ")";
      if (!failure.empty()) {
        result.failures.push_back(cell.name + " " + corner.name + " " + name + ": " + failure);
        continue;
      }
      if (output_edge == Edge::rise) {
        arc.cell_rise = delay;
        arc.rise_transition = slew;
      } else {
        arc.cell_fall = delay;
        arc.fall_transition = slew;
      }
    }
  }

  // PIN CAPACITANCE: CHARGE OVER SWING ON THE FIRST GRID POINT
  for (int input = 0; input < inputs; ++input) {
    double rise = 0, fall = 0;
    int rises = 0, falls = 0;
    for (const auto& [where, ways] : results) {
      if (where.first.input != input || where.second != Point{0, 0}) continue;
      const Measured& way = ways.front();
      if (way.transient.entry >= 0) continue;
      if (where.first.edge == Edge::rise) {
        rise += way.input_charge / corner.vdd;
        ++rises;
      } else {
        fall -= way.input_charge / corner.vdd;
        ++falls;
      }
    }
    if (!rises || !falls) throw CharError(cell.name + " " + corner.name + ": no capacitance for input " + cell.inputs[input]);
    result.rise_capacitance.push_back(rise / rises);
    result.fall_capacitance.push_back(fall / falls);
  }

  // INTERNAL ENERGY
  for (size_t o = 0; o < cell.outputs.size(); ++o) {
    for (int input = 0; input < inputs; ++input) {
      PowerArc power;
      power.output = static_cast<int>(o);
      power.input = input;
      for (Edge output_edge : {Edge::rise, Edge::fall}) {
        Table table(grid.slews.size(), std::vector<double>(grid.loads.size(), 0));
        bool complete = true;
        for (int s = 0; s <= last_slew; ++s) {
          for (int l = 0; l <= last_load; ++l) {
            double sum = 0;
            int count = 0;
            for (const Key& key : full_grid) {
              if (key.input != input) continue;
              const auto found = results.find({key, Point{s, l}});
              if (found == results.end()) continue;
              const Measured& way = worse(found->second);
              const OutputEdge* edge = find_output(way, power.output);
              if (!edge || edge->edge != output_edge || !problem(*edge).empty()) continue;
              const double capacitance = way.transient.edge == Edge::rise ? result.rise_capacitance[input] : result.fall_capacitance[input];
              sum += internal_energy(way, capacitance, corner.vdd) / way.outputs.size();
              ++count;
            }
            if (count == 0) complete = false;
            table[s][l] = count ? sum / count : 0;
          }
        }
        if (!complete) continue;
        (output_edge == Edge::rise ? power.rise : power.fall) = table;
      }
      if (power.rise || power.fall) result.power.push_back(power);
    }
  }

  // LEAKAGE
  for (const auto& [state, current] : runner.leakage()) result.leakage.emplace_back(state, current * corner.vdd);
  result.transients = runner.transients();
  result.cpu_seconds = runner.cpu_seconds();
  return result;
}

}  // namespace lexchar
