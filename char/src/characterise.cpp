#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <tuple>

#include "pool.hpp"

namespace lexchar {

// MEASUREMENT
void check_window_steps(const Waveform& wave, double from, double step) {
  if (wave.time.size() < 2) throw CharError("the waveform has fewer than two points");
  for (size_t i = 0; i + 1 < wave.time.size(); ++i) {
    const double length = wave.time[i + 1] - wave.time[i];
    // wrdata writes times to nine digits, a part in 1e8 of a 50 ns run, and to fifteen after a longer hold
    if (wave.time[i + 1] > from + 1e-15 && length > step * 1.001) {
      char text[200];
      std::snprintf(text, sizeof text, "ngspice stepped %.2f ps to %.4f ns, inside the window from %.4f ns, above the maximum step of %.2f ps",
                    length * 1e12, wave.time[i + 1] * 1e9, from * 1e9, step * 1e12);
      throw CharError(text);
    }
  }
}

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
  const double last = trace.input.time.back();
  if (last < timing.stop * (1 - 1e-6)) {
    char text[160];
    std::snprintf(text, sizeof text, "the waveform ends at %.4g ns, before the window's end at %.4g ns", last * 1e9, timing.stop * 1e9);
    throw CharError(text);
  }
  const Edge input_edge = transient.edge;
  const auto crossing_time = crossing(trace.input, vdd / 2, input_edge, timing.edge_start);
  if (!crossing_time) throw CharError("the input never crosses mid-supply");
  // ngspice drops an alter of a long PWL (500 points) without a word and repeats the previous stimulus
  const double written = timing.edge_start + timing.ramp / 2;
  if (std::fabs(*crossing_time - written) > 1e-12 + 1e-3 * timing.ramp) {
    char text[200];
    std::snprintf(text, sizeof text, "the input crosses mid-supply at %.4f ns, not at %.4f ns as its PWL was written",
                  *crossing_time * 1e9, written * 1e9);
    throw CharError(text);
  }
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
    edge.start_level = value_at(wave, timing.edge_start);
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

const Measured& worse(const std::vector<Measured>& ways) {
  if (ways.empty()) throw CharError("no way into a state to choose from");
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

bool Way::operator==(const Way& other) const { return !(*this < other) && !(other < *this); }

bool Way::operator<(const Way& other) const {
  if (entry != other.entry) return entry < other.entry;
  return std::llround(hold * 1e12) < std::llround(other.hold * 1e12);
}

double entry_wait(double slew, double hold) { return hold - slew / 0.6; }

Way way_of(const Transient& transient, double slew) {
  if (transient.entry < 0) return Way{};
  return Way{transient.entry, transient.entry_wait + slew / 0.6};
}

std::vector<Way> ways_into(const std::vector<int>& entries) {
  std::vector<Way> ways{Way{}};
  for (int entry : entries) ways.push_back(Way{entry, block_period});
  for (double hold : long_holds) {
    for (int entry : entries) ways.push_back(Way{entry, hold});
  }
  return ways;
}

Slowest slowest_over_ways(const std::vector<Measured>& ways, int output, Reading reading) {
  Slowest result;
  for (const Measured& way : ways) {
    for (const OutputEdge& edge : way.outputs) {
      if (edge.output != output) continue;
      const std::string why = reading == Reading::final ? problem(edge) : edge.failure;
      if (!why.empty()) {
        if (result.problem.empty()) result.problem = why;
        continue;
      }
      result.delay = result.found ? std::max(result.delay, edge.delay) : edge.delay;
      result.slew = result.found ? std::max(result.slew, edge.slew) : edge.slew;
      result.found = true;
    }
  }
  if (!result.problem.empty()) result.found = true;
  return result;
}

namespace {

const OutputEdge* find_output(const Measured& measured, int output) {
  for (const OutputEdge& edge : measured.outputs) {
    if (edge.output == output) return &edge;
  }
  return nullptr;
}

}  // namespace

bool longer_hold(const Way& way) { return way.entry >= 0 && past_period(way.hold); }

double hold_margin(double figure) { return std::max(0.5e-12, 0.0125 * std::fabs(figure)); }

std::optional<Way> needed_way(const std::vector<Measured>& ways, int output, bool slew, double input_slew) {
  // The slowest of each kind, a way that failed for the output counting as its slowest
  const Measured* slowest[2] = {nullptr, nullptr};  // the DC start and one period, a longer hold
  bool failed[2] = {false, false};
  auto figure = [&](const Measured& way) {
    const OutputEdge* edge = find_output(way, output);
    return slew ? edge->slew : edge->delay;
  };
  for (const Measured& way : ways) {
    const OutputEdge* edge = find_output(way, output);
    if (!edge) continue;
    const int kind = longer_hold(way_of(way.transient, input_slew)) ? 1 : 0;
    if (failed[kind]) continue;
    if (!edge->failure.empty() || !edge->reread_failure.empty()) {
      slowest[kind] = &way;
      failed[kind] = true;
    } else if (!slowest[kind] || figure(way) > figure(*slowest[kind])) {
      slowest[kind] = &way;
    }
  }
  const Measured* chosen = slowest[0];
  if (!chosen || (slowest[1] && !failed[0] && (failed[1] || figure(*slowest[1]) > figure(*chosen) + hold_margin(figure(*chosen))))) {
    chosen = slowest[1];
  }
  if (!chosen) return std::nullopt;
  return way_of(chosen->transient, input_slew);
}

std::vector<Way> full_grid_ways(const std::vector<Way>& ways, const std::vector<Way>& slowest_at_corners) {
  if (ways.empty()) throw CharError("no way into a state");
  for (const Way& way : slowest_at_corners) {
    if (std::find(ways.begin(), ways.end(), way) == ways.end()) {
      char text[160];
      std::snprintf(text, sizeof text, "the slowest way at a corner of the grid, input %d %g s before, is not a way into the state",
                    way.entry, way.hold);
      throw CharError(text);
    }
  }
  const std::set<Way> chosen(slowest_at_corners.begin(), slowest_at_corners.end());
  if (chosen.size() == 1 && ways.size() > 1) return {*chosen.begin()};
  std::vector<Way> kept;
  for (const Way& way : ways) {
    if (!longer_hold(way) || chosen.count(way)) kept.push_back(way);
  }
  return kept;
}

std::string step_moves(const std::vector<Measured>& coarse, const std::vector<Measured>& fine, const CellSpec& cell) {
  if (coarse.size() != fine.size()) throw CharError("the step check's two runs differ in length");
  double worst = 1;  // share of the tolerance
  std::string found;
  for (size_t i = 0; i < coarse.size(); ++i) {
    for (const OutputEdge& edge : coarse[i].outputs) {
      const OutputEdge* other = nullptr;
      for (const OutputEdge& candidate : fine[i].outputs) {
        if (candidate.output == edge.output) other = &candidate;
      }
      if (!other) throw CharError("the step check's two runs toggle different outputs");
      if (!edge.failure.empty() || !other->failure.empty()) continue;
      for (const auto& [what, a, b] : {std::tuple{"delay", edge.delay, other->delay}, std::tuple{"slew", edge.slew, other->slew}}) {
        const double tolerance = 0.5 * std::max(2e-12, 0.05 * std::fabs(b));
        const double share = std::fabs(a - b) / tolerance;
        if (share <= worst) continue;
        worst = share;
        char text[300];
        std::snprintf(text, sizeof text, "%s %s %s, %s of %s moves from %.2f to %.2f ps at half the step, over %.2f ps",
                      cell.inputs.at(coarse[i].transient.input).c_str(), coarse[i].transient.edge == Edge::rise ? "rise" : "fall",
                      coarse[i].transient.entry >= 0 ? ("entered by " + cell.inputs.at(coarse[i].transient.entry)).c_str() : "from DC",
                      what, cell.outputs.at(edge.output).c_str(), a * 1e12, b * 1e12, tolerance * 1e12);
        found = text;
      }
    }
  }
  return found;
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

// Decks of nearly equal length, at most options.deck_transients each, so that idle workers can share a phase.
// The split depends on the list alone, never on the number of workers.
std::vector<std::pair<size_t, size_t>> split(size_t count, int most) {
  const size_t decks = std::max<size_t>(1, (count + static_cast<size_t>(most) - 1) / static_cast<size_t>(most));
  std::vector<std::pair<size_t, size_t>> ranges;
  size_t begin = 0;
  for (size_t deck = 0; deck < decks; ++deck) {
    const size_t length = count / decks + (deck < count % decks ? 1 : 0);
    ranges.emplace_back(begin, begin + length);
    begin += length;
  }
  return ranges;
}

std::vector<State> every_state(size_t inputs) {
  std::vector<State> states;
  for (State state = 0; state < (1u << inputs); ++state) states.push_back(state);
  return states;
}

// Runs phases of transients; before the first, once the ceiling allows it, the leakage deck of the given states
class Runner {
 public:
  Runner(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options, Jobserver& jobserver,
         std::vector<State> leakage_states)
      : cell_(cell), corner_(corner), grid_(grid), options_(options), jobserver_(jobserver), leakage_states_(std::move(leakage_states)) {}

  // Transients whose outputs are still moving at the end run again with twice the window, at most three times
  std::vector<Measured> run(const std::vector<Transient>& transients) {
    std::vector<Measured> results = run_once(transients);
    for (int round = 0; round < 3; ++round) {
      std::vector<Transient> again;
      std::vector<size_t> positions;
      for (size_t i = 0; i < results.size(); ++i) {
        bool unsettled = false;
        for (const OutputEdge& edge : results[i].outputs) unsettled = unsettled || edge.unsettled;
        if (!unsettled) continue;
        again.push_back(results[i].transient);
        again.back().window *= 2;
        positions.push_back(i);
      }
      if (again.empty()) break;
      std::vector<Measured> longer = run_once(again);
      for (size_t i = 0; i < positions.size(); ++i) results[positions[i]] = std::move(longer[i]);
    }
    return results;
  }

  const std::map<State, double>& leakage() const { return leakage_; }
  int transients() const { return transients_; }
  double cpu_seconds() const { return cpu_seconds_; }

 private:
  std::string where() const { return cell_.name + " " + corner_.name + ": "; }

  // Supply current of each state at its operating point, in a deck of its own so that its gmin stays there
  void run_leakage() {
    const std::vector<State>& states = leakage_states_;
    Deck deck;
    deck.name = "leakage.sp";
    deck.unit_kind = "leakage";
    deck.text = leakage_deck_text(cell_, corner_, options_.deck, states, "leakage");
    for (State state : states) deck.units.push_back("input state " + std::to_string(state));
    const std::vector<DeckRun> runs = execute({deck});
    for (size_t i = 0; i < states.size(); ++i) {
      const std::string file = runs[0].folder + "/leakage_" + std::to_string(i) + ".txt";
      try {
        leakage_[states[i]] = read_leakage(file);
      } catch (const CharError& error) {
        throw CharError(where() + error.what());
      }
    }
  }

  std::vector<DeckRun> execute(const std::vector<Deck>& decks) {
    try {
      const std::vector<DeckRun> runs = run_decks(options_.run_folder, decks, jobserver_);
      for (const DeckRun& run : runs) cpu_seconds_ += run.cpu_seconds;
      return runs;
    } catch (const CharError& error) {
      throw CharError(where() + error.what());
    }
  }

  // One phase, split into decks; the energies use the leakage of each end state
  std::vector<Measured> run_once(const std::vector<Transient>& transients) {
    if (transients.empty()) return {};
    if (transients_ + static_cast<int>(transients.size()) > options_.max_transients) {
      throw CharError(where() + "the job list reaches " + std::to_string(transients_ + transients.size()) +
                      " transients, over the ceiling of " + std::to_string(options_.max_transients));
    }
    if (phases_ == 0) run_leakage();
    const int phase = ++phases_;
    std::vector<Deck> decks;
    std::vector<std::string> tags;
    const auto ranges = split(transients.size(), options_.deck_transients);
    for (size_t d = 0; d < ranges.size(); ++d) {
      const std::string tag = tags.emplace_back("phase" + std::to_string(phase) + "_deck" + std::to_string(d + 1));
      const std::vector<Transient> part(transients.begin() + static_cast<long>(ranges[d].first),
                                        transients.begin() + static_cast<long>(ranges[d].second));
      Deck deck;
      deck.name = tag + ".sp";
      deck.text = deck_text(cell_, corner_, grid_, options_.deck, part, tag);
      for (const Transient& transient : part) deck.units.push_back(describe(cell_, grid_, transient));
      decks.push_back(deck);
    }
    const std::vector<DeckRun> runs = execute(decks);
    transients_ += static_cast<int>(transients.size());

    std::vector<Measured> results;
    for (size_t d = 0; d < ranges.size(); ++d) {
      const std::string deck = runs[d].folder + "/" + decks[d].name;
      auto trace_file = [&](size_t i) { return runs[d].folder + "/" + tags[d] + "_" + std::to_string(i - ranges[d].first) + ".txt"; };
      try {
        for (size_t i = ranges[d].first; i < ranges[d].second; ++i) {
          const Trace trace = read_trace(trace_file(i), cell_.outputs.size());
          const State end = end_state(transients[i]);
          if (!leakage_.count(end)) throw CharError("no leakage for the end state");
          check_window_steps(trace.input, transient_timing(transients[i], grid_).edge_start,
                             max_step(options_.deck, grid_.loads.at(transients[i].load)));
          results.push_back(measure(cell_, corner_, grid_, transients[i], trace, leakage_.at(end), deck));
        }
      } catch (const CharError& error) {
        throw CharError(where() + deck + ": " + error.what());
      }

      // Waveforms of a deck that was read in full are not kept
      for (size_t i = ranges[d].first; i < ranges[d].second; ++i) std::filesystem::remove(trace_file(i));
    }
    return results;
  }

  const CellSpec& cell_;
  const Corner& corner_;
  const Grid& grid_;
  const CharOptions& options_;
  Jobserver& jobserver_;
  std::vector<State> leakage_states_;
  std::map<State, double> leakage_;
  int phases_ = 0;
  int transients_ = 0;
  double cpu_seconds_ = 0;
};

bool toggles(const CellSpec& cell, int output, const Key& key) {
  const State start = start_state(key.input, key.edge, key.side);
  return cell.functions[output](start) != cell.functions[output](start ^ (1u << key.input));
}

// The deck of the first way that failed for an output
std::string failed_deck(const std::vector<Measured>& ways, int output) {
  for (const Measured& way : ways) {
    const OutputEdge* edge = find_output(way, output);
    if (edge && !problem(*edge).empty()) return way.deck;
  }
  return "";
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

// One cell at one corner, phase by phase
class Characterisation {
 public:
  Characterisation(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options, Jobserver& jobserver)
      : cell_(cell), corner_(corner), grid_(grid), options_(options),
        runner_(cell, corner, grid, options_, jobserver, every_state(cell.inputs.size())) {
    inputs_ = static_cast<int>(cell.inputs.size());
    last_slew_ = static_cast<int>(grid.slews.size()) - 1;
    last_load_ = static_cast<int>(grid.loads.size()) - 1;
    corners_ = {{0, 0}, {0, last_load_}, {last_slew_, 0}, {last_slew_, last_load_}};
    for (int slew = 0; slew <= last_slew_; ++slew) {
      for (int load = 0; load <= last_load_; ++load) all_points_.push_back({slew, load});
    }
    reduced_ = std::find(cell.reduced.begin(), cell.reduced.end(), true) != cell.reduced.end();
  }

  CellResult run() {
    result_.cell = cell_;
    result_.corner = corner_;
    result_.grid = grid_;
    list_keys();
    check_step();
    screen();
    choose_full_grid();
    run_full_grid();
    if (reduced_) reduced_slews_on_step();
    write_tables();
    pin_capacitance();
    internal_energy_tables();
    for (const auto& [state, current] : runner_.leakage()) result_.leakage.emplace_back(state, current * corner_.vdd);
    result_.small_load_step = max_step(options_.deck, 0);
    result_.transients = runner_.transients();
    result_.cpu_seconds = runner_.cpu_seconds();
    return result_;
  }

 private:
  Transient make(const Key& key, Point point, int entry, double window, double wait) const {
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
  }

  std::vector<int> entries(const Key& key) const { return entry_group(cell_, start_state(key.input, key.edge, key.side)); }

  // An entered state's edge from the DC operating point, or a hold after one entry
  Transient make_way(const Key& key, Point point, const Way& way, double window) const {
    return make(key, point, way.entry, window, way.entry < 0 ? 0 : entry_wait(grid_.slews[point.first], way.hold));
  }

  void store(std::vector<Measured>&& measured) {
    for (Measured& item : measured) {
      const Transient& t = item.transient;
      results_[{Key{t.input, t.edge, t.side}, Point{t.slew, t.load}}].push_back(std::move(item));
    }
  }

  std::vector<const Measured*> at_point(Point point) const {
    std::vector<const Measured*> list;
    for (const auto& [where, ways] : results_) {
      if (where.second == point) list.push_back(&worse(ways));
    }
    return list;
  }

  // Signoff's step and the reduced-swing slews that it depends on, iterated together at each point
  std::map<Point, double> converge(const std::vector<Point>& points) {
    std::map<Point, double> steps;
    for (Point point : points) {
      double step = signoff_step(at_point(point));
      for (int round = 0; round < 20; ++round) {
        for (auto& [where, ways] : results_) {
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
  }

  // EDGES AND SIDE STATES
  void list_keys() {
    for (int input = 0; input < inputs_; ++input) {
      for (Edge edge : {Edge::rise, Edge::fall}) {
        for (State side = 0; side < (1u << inputs_); ++side) {
          if (side & (1u << input)) continue;
          const Key key{input, edge, side};
          bool any = false;
          for (size_t o = 0; o < cell_.outputs.size(); ++o) any = any || toggles(cell_, static_cast<int>(o), key);
          if (any) keys_.push_back(key);
        }
      }
    }
  }

  // SMALL-LOAD STEP
  // The first grid point, whose output edges are the fastest, at the small-load step and at half of it. While
  // some delay or slew moves by more than half of signoff's allowance, the step halves, at most three times,
  // and the run at the step kept is that point's screening.
  void check_step() {
    const std::vector<Transient> batch = screening_batch({corners_.front()}, Holds::without);
    double step = max_step(options_.deck, grid_.loads.front());
    std::vector<Measured> coarse = runner_.run(batch);
    for (int halving = 1;; ++halving) {
      options_.deck.small_load_step = step / 2;
      std::vector<Measured> fine = runner_.run(batch);
      const std::string moved = step_moves(coarse, fine, cell_);
      if (moved.empty()) break;
      if (halving == 3) {
        throw CharError(cell_.name + " " + corner_.name + ": at a small-load step of " + std::to_string(step * 1e12 / 2) +
                        " ps, " + moved);
      }
      step /= 2;
      coarse = std::move(fine);
    }
    options_.deck.small_load_step = step;
    store(std::move(coarse));
  }

  // SCREENING
  // Every side state at the other three corners of the grid, an entered one by every way into it, and the
  // longer holds at the first corner too, which the step check leaves out
  enum class Holds { without, with, only };  // the longer holds among the ways
  std::vector<Transient> screening_batch(const std::vector<Point>& points, Holds holds) const {
    std::vector<Transient> batch;
    for (const Key& key : keys_) {
      for (const Way& way : ways_into(entries(key))) {
        if (longer_hold(way) ? holds == Holds::without : holds == Holds::only) continue;
        for (Point point : points) batch.push_back(make_way(key, point, way, first_window(grid_, reduced_, point)));
      }
    }
    return batch;
  }

  void screen() {
    std::vector<Transient> batch = screening_batch({corners_.begin() + 1, corners_.end()}, Holds::with);
    const std::vector<Transient> first = screening_batch({corners_.front()}, Holds::only);
    batch.insert(batch.end(), first.begin(), first.end());
    store(runner_.run(batch));
    converge(corners_);
    // A longer hold that no output needs at any corner of the grid leaves the tables, so that they hold the
    // DC start and one period alone, as before the longer holds, and the steps are read again without it
    for (const Key& key : keys_) {
      if (entries(key).empty()) continue;
      kept_ways_[key] = slowest_ways(key);
      for (Point point : corners_) {
        std::vector<Measured>& ways = results_.at({key, point});
        ways.erase(std::remove_if(ways.begin(), ways.end(),
                                  [&](const Measured& way) {
                                    const Way of = way_of(way.transient, grid_.slews[point.first]);
                                    const std::vector<Way>& kept = kept_ways_.at(key);
                                    return longer_hold(of) && std::find(kept.begin(), kept.end(), of) == kept.end();
                                  }),
                   ways.end());
      }
    }
    corner_steps_ = converge(corners_);
  }

  // SLOWEST SIDE STATE OF EACH WHEN
  void choose_full_grid() {
    for (size_t o = 0; o < cell_.outputs.size(); ++o) {
      for (int input = 0; input < inputs_; ++input) {
        for (bool positive : {true, false}) {
          TimingArc arc;
          arc.output = static_cast<int>(o);
          arc.input = input;
          arc.positive = positive;
          for (State side = 0; side < (1u << inputs_); ++side) {
            if (side & (1u << input)) continue;
            const Key key{input, Edge::rise, side};
            if (!toggles(cell_, arc.output, key)) continue;
            const bool follows = cell_.functions[o](side | (1u << input));
            if (follows == positive) arc.sides.push_back(side);
          }
          if (arc.sides.empty()) continue;
          result_.arcs.push_back(arc);
          for (Edge edge : {Edge::rise, Edge::fall}) choose_states(arc, edge);
        }
      }
    }
  }

  void choose_states(const TimingArc& arc, Edge edge) {
    std::set<size_t> delay_choice, slew_choice;
    for (Point point : corners_) {
      std::vector<double> delays, slews;
      for (State side : arc.sides) {
        const Slowest found = slowest_over_ways(results_.at({Key{arc.input, edge, side}, point}), arc.output, Reading::screening);
        if (!found.found || !found.problem.empty()) return;
        delays.push_back(found.delay);
        slews.push_back(found.slew);
      }
      delay_choice.insert(slowest(delays));
      slew_choice.insert(slowest(slews));
    }
    if (delay_choice.size() == 1 && slew_choice.size() == 1) {
      full_grid_.insert(Key{arc.input, edge, arc.sides[*delay_choice.begin()]});
      full_grid_.insert(Key{arc.input, edge, arc.sides[*slew_choice.begin()]});
    } else {
      for (State side : arc.sides) full_grid_.insert(Key{arc.input, edge, side});
    }
  }

  // FULL GRID FOR THE CHOSEN STATES
  // States with no entry run first, and their steps at every grid point size the windows of the entered
  // states' reduced-swing outputs
  void run_full_grid() {
    store(runner_.run(full_grid_batch(false, {})));
    const std::map<Point, double> steps = converge(all_points_);
    store(runner_.run(full_grid_batch(true, steps)));
  }

  std::vector<Transient> full_grid_batch(bool entered, const std::map<Point, double>& steps) const {
    std::vector<Transient> list;
    for (const Key& key : full_grid_) {
      if (entries(key).empty() == entered) continue;
      const std::vector<Way> ways = entered ? kept_ways_.at(key) : std::vector<Way>{Way{}};
      std::map<Point, double> settles;
      for (Point point : corners_) {
        double settle = 0;
        for (const Measured& way : results_.at({key, point})) {
          for (const OutputEdge& edge : way.outputs) settle = std::max(settle, edge.settle);
        }
        settles[point] = settle;
      }
      for (Point point : all_points_) {
        if (std::find(corners_.begin(), corners_.end(), point) != corners_.end()) continue;
        const double ramp = grid_.slews[point.first] / 0.6;
        const double step = steps.count(point) ? steps.at(point) : interpolate(grid_, corner_steps_, point.first, point.second);
        double window = std::max({1e-9, 2 * interpolate(grid_, settles, point.first, point.second), ramp + 0.5e-9});
        if (reduced_) window = std::max(window, 1.3 * (ramp / 2 + step));
        for (const Way& way : ways) list.push_back(make_way(key, point, way, window));
      }
    }
    return list;
  }

  // The ways that the tables need of some output at some corner of the grid, in delay or in slew
  std::vector<Way> slowest_ways(const Key& key) const {
    std::vector<Way> slowest;
    for (Point point : corners_) {
      const std::vector<Measured>& ways = results_.at({key, point});
      for (size_t o = 0; o < cell_.outputs.size(); ++o) {
        for (bool slew : {false, true}) {
          const std::optional<Way> way = needed_way(ways, static_cast<int>(o), slew, grid_.slews[point.first]);
          if (way) slowest.push_back(*way);
        }
      }
    }
    return full_grid_ways(ways_into(entries(key)), slowest);
  }

  // REDUCED-SWING SLEWS ON SIGNOFF'S STEP
  // The first readings time the swing to the end of the window, which overstates the step. Runs that
  // end before that step run again past it, and the step and the slews are then iterated together.
  void reduced_slews_on_step() {
    for (auto& [where, ways] : results_) {
      for (Measured& way : ways) {
        for (OutputEdge& edge : way.outputs) edge.slew = edge.first_slew;
      }
    }
    std::map<Point, double> steps;
    for (Point point : all_points_) steps[point] = signoff_step(at_point(point));
    auto too_short = [&](const Measured& way, Point point) { return way.stop < way.edge_start + steps.at(point); };
    std::vector<Transient> batch;
    for (auto& [where, ways] : results_) {
      for (const Measured& way : ways) {
        if (!too_short(way, where.second)) continue;
        Transient transient = way.transient;
        transient.window = 1.2 * steps.at(where.second) + 0.2e-9;
        batch.push_back(transient);
      }
    }
    if (!batch.empty()) {
      for (auto& [where, ways] : results_) {
        ways.erase(std::remove_if(ways.begin(), ways.end(), [&](const Measured& way) { return too_short(way, where.second); }),
                   ways.end());
      }
      store(runner_.run(batch));
    }
    converge(all_points_);
  }

  // TABLES
  void write_tables() {
    auto sense_name = [](bool positive) { return positive ? "positive_unate" : "negative_unate"; };
    for (TimingArc& arc : result_.arcs) {
      for (Edge output_edge : {Edge::rise, Edge::fall}) {
        const Edge input_edge = arc.positive ? output_edge : (output_edge == Edge::rise ? Edge::fall : Edge::rise);
        Table delay(grid_.slews.size(), std::vector<double>(grid_.loads.size(), 0));
        Table slew = delay;
        std::string failure, missing;
        for (int s = 0; s <= last_slew_ && failure.empty(); ++s) {
          for (int l = 0; l <= last_load_ && failure.empty(); ++l) {
            bool any = false;
            for (State side : arc.sides) {
              const auto found = results_.find({Key{arc.input, input_edge, side}, Point{s, l}});
              if (found == results_.end()) continue;
              const Slowest edge = slowest_over_ways(found->second, arc.output, Reading::final);
              if (!edge.found) continue;
              if (!edge.problem.empty()) {
                char where[300];
                std::snprintf(where, sizeof where, " at slew %.0f ps, load %.1f fF (%s)", grid_.slews[s] * 1e12, grid_.loads[l] * 1e15,
                              failed_deck(found->second, arc.output).c_str());
                failure = edge.problem + where;
                break;
              }
              delay[s][l] = any ? std::max(delay[s][l], edge.delay) : edge.delay;
              slew[s][l] = any ? std::max(slew[s][l], edge.slew) : edge.slew;
              any = true;
            }
            if (!any && missing.empty()) missing = "no measurement";
          }
        }
        if (failure.empty()) failure = missing;
        const std::string name = cell_.inputs[arc.input] + " to " + cell_.outputs[arc.output] + " " +
                                 (output_edge == Edge::rise ? "rise" : "fall") + " (" + sense_name(arc.positive) + ", when " +
                                 when_text(arc.sides, cell_.inputs, arc.input) + ")";
        if (!failure.empty()) {
          result_.failures.push_back(cell_.name + " " + corner_.name + " " + name + ": " + failure);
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
  }

  // PIN CAPACITANCE: CHARGE OVER SWING ON THE FIRST GRID POINT
  // In the states with no entry, from the DC operating point
  void pin_capacitance() {
    for (int input = 0; input < inputs_; ++input) {
      double rise = 0, fall = 0;
      int rises = 0, falls = 0;
      for (const auto& [where, ways] : results_) {
        if (where.first.input != input || where.second != Point{0, 0} || !entries(where.first).empty()) continue;
        const Measured& way = ways.front();
        if (where.first.edge == Edge::rise) {
          rise += way.input_charge / corner_.vdd;
          ++rises;
        } else {
          fall -= way.input_charge / corner_.vdd;
          ++falls;
        }
      }
      if (!rises || !falls) throw CharError(cell_.name + " " + corner_.name + ": no capacitance for input " + cell_.inputs[input]);
      result_.rise_capacitance.push_back(rise / rises);
      result_.fall_capacitance.push_back(fall / falls);
    }
  }

  // INTERNAL ENERGY
  // The ways whose worse gives the energy: the DC start and one period, as before the longer holds, which
  // move the timing tables only; every way where the full grid ran a longer hold alone
  static std::vector<Measured> energy_ways(const std::vector<Measured>& ways, double slew) {
    std::vector<Measured> kept;
    for (const Measured& way : ways) {
      if (!longer_hold(way_of(way.transient, slew))) kept.push_back(way);
    }
    return kept.empty() ? ways : kept;
  }

  void internal_energy_tables() {
    for (size_t o = 0; o < cell_.outputs.size(); ++o) {
      for (int input = 0; input < inputs_; ++input) {
        PowerArc power;
        power.output = static_cast<int>(o);
        power.input = input;
        for (Edge output_edge : {Edge::rise, Edge::fall}) {
          Table table(grid_.slews.size(), std::vector<double>(grid_.loads.size(), 0));
          bool complete = true;
          for (int s = 0; s <= last_slew_; ++s) {
            for (int l = 0; l <= last_load_; ++l) {
              double sum = 0;
              int count = 0;
              for (const Key& key : full_grid_) {
                if (key.input != input) continue;
                const auto found = results_.find({key, Point{s, l}});
                if (found == results_.end()) continue;
                const Measured way = worse(energy_ways(found->second, grid_.slews[s]));
                const OutputEdge* edge = find_output(way, power.output);
                if (!edge || edge->edge != output_edge || !problem(*edge).empty()) continue;
                const double capacitance =
                    way.transient.edge == Edge::rise ? result_.rise_capacitance[input] : result_.fall_capacitance[input];
                sum += internal_energy(way, capacitance, corner_.vdd) / way.outputs.size();
                ++count;
              }
              if (count == 0) complete = false;
              table[s][l] = count ? sum / count : 0;
            }
          }
          if (!complete) continue;
          (output_edge == Edge::rise ? power.rise : power.fall) = table;
        }
        if (power.rise || power.fall) result_.power.push_back(power);
      }
    }
  }

  const CellSpec& cell_;
  const Corner& corner_;
  const Grid& grid_;
  CharOptions options_;  // its small-load step is the step check's
  Runner runner_;
  int inputs_ = 0, last_slew_ = 0, last_load_ = 0;
  bool reduced_ = false;
  std::vector<Point> corners_, all_points_;
  std::vector<Key> keys_;
  std::map<std::pair<Key, Point>, std::vector<Measured>> results_;
  std::map<Point, double> corner_steps_;
  std::set<Key> full_grid_;
  std::map<Key, std::vector<Way>> kept_ways_;  // ways of each entered state that the tables need
  CellResult result_;
};

}  // namespace

std::vector<Measured> measure_point(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options, int slew,
                                    int load, double wait) {
  Jobserver jobserver = Jobserver::from_environment();
  const int inputs = static_cast<int>(cell.inputs.size());
  Runner runner(cell, corner, grid, options, jobserver, every_state(inputs));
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
        plain.push_back(transient);
        for (int member : entry_group(cell, start_state(transient))) {
          transient.entry = member;
          transient.entry_wait = wait;
          entered.push_back(transient);
        }
      }
    }
  }
  std::vector<Measured> results = runner.run(plain);
  for (Measured& measured : runner.run(entered)) results.push_back(std::move(measured));
  return results;
}

CellResult characterise(const CellSpec& cell, const Corner& corner, const Grid& grid, const CharOptions& options) {
  Jobserver jobserver = Jobserver::from_environment();
  return Characterisation(cell, corner, grid, options, jobserver).run();
}

}  // namespace lexchar
