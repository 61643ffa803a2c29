#include "waveform.hpp"

#include <cmath>
#include <cstdio>

#include "logic.hpp"

namespace lexchar {

namespace {

// Monotone cubic (Fritsch and Carlson) slope at sample i, from its neighbours' secants
double slope(const Waveform& wave, size_t i) {
  const size_t last = wave.time.size() - 1;
  auto secant = [&](size_t a) { return (wave.value[a + 1] - wave.value[a]) / (wave.time[a + 1] - wave.time[a]); };
  if (i == 0) return secant(0);
  if (i == last) return secant(last - 1);
  const double left = secant(i - 1), right = secant(i);
  if (left * right <= 0) return 0;
  const double h0 = wave.time[i] - wave.time[i - 1], h1 = wave.time[i + 1] - wave.time[i];
  const double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
  return (w0 + w1) / (w0 / left + w1 / right);
}

}  // namespace

// Between samples the waveform follows a monotone cubic, so a crossing on a fast edge sampled
// every 10 ps lands within a fraction of a picosecond of a finely stepped run
std::optional<double> crossing(const Waveform& wave, double level, Edge edge, double after) {
  for (size_t i = 1; i < wave.time.size(); ++i) {
    if (wave.time[i] < after) continue;
    const double v0 = wave.value[i - 1], v1 = wave.value[i];
    const bool crosses = edge == Edge::rise ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
    if (!crosses) continue;
    const double t0 = wave.time[i - 1], t1 = wave.time[i], h = t1 - t0;
    const double m0 = slope(wave, i - 1) * h, m1 = slope(wave, i) * h;
    auto cubic = [&](double u) {
      const double u2 = u * u, u3 = u2 * u;
      return (2 * u3 - 3 * u2 + 1) * v0 + (u3 - 2 * u2 + u) * m0 + (-2 * u3 + 3 * u2) * v1 + (u3 - u2) * m1;
    };
    double low = 0, high = 1;
    for (int step = 0; step < 60; ++step) {
      const double middle = 0.5 * (low + high);
      const bool below = edge == Edge::rise ? cubic(middle) < level : cubic(middle) > level;
      (below ? low : high) = middle;
    }
    const double time = t0 + 0.5 * (low + high) * h;
    if (time >= after) return time;
  }
  return std::nullopt;
}

double value_at(const Waveform& wave, double time) {
  if (wave.time.empty()) throw CharError("empty waveform");
  if (time <= wave.time.front()) return wave.value.front();
  for (size_t i = 1; i < wave.time.size(); ++i) {
    if (wave.time[i] >= time) {
      const double t0 = wave.time[i - 1], t1 = wave.time[i];
      if (t1 == t0) return wave.value[i];
      return wave.value[i - 1] + (wave.value[i] - wave.value[i - 1]) * (time - t0) / (t1 - t0);
    }
  }
  return wave.value.back();
}

double integral(const Waveform& wave, double start, double stop) {
  double sum = 0;
  for (size_t i = 1; i < wave.time.size(); ++i) {
    const double t0 = std::max(wave.time[i - 1], start), t1 = std::min(wave.time[i], stop);
    if (t1 <= t0) continue;
    const double span = wave.time[i] - wave.time[i - 1];
    auto at = [&](double time) {
      return wave.value[i - 1] + (wave.value[i] - wave.value[i - 1]) * (time - wave.time[i - 1]) / span;
    };
    sum += 0.5 * (at(t0) + at(t1)) * (t1 - t0);
  }
  return sum;
}

double settle_time(const Waveform& wave, double band, double after) {
  if (wave.time.empty()) throw CharError("empty waveform");
  const double final_value = wave.value.back();
  double last = after;
  for (size_t i = 0; i + 1 < wave.time.size(); ++i) {
    const double distance = std::fabs(wave.value[i] - final_value);
    if (wave.time[i] < after || distance <= band) continue;
    // Where the waveform enters the band after the last sample outside it
    const double next = std::fabs(wave.value[i + 1] - final_value);
    last = next >= band ? wave.time[i + 1]
                        : wave.time[i] + (distance - band) / (distance - next) * (wave.time[i + 1] - wave.time[i]);
  }
  return last;
}

namespace {

double must_cross(const Waveform& wave, double level, Edge edge, double after, const char* what) {
  const std::optional<double> time = crossing(wave, level, edge, after);
  if (!time) {
    char text[160];
    std::snprintf(text, sizeof text, "%s never %s through %.3f V", what, edge == Edge::rise ? "rises" : "falls", level);
    throw CharError(text);
  }
  return *time;
}

}  // namespace

EdgeTiming edge_timing(const Waveform& input, const Waveform& output, Edge input_edge, Edge output_edge,
                       const Thresholds& input_levels, const Thresholds& output_levels, double after) {
  const double input_time = must_cross(input, input_levels.delay, input_edge, after, "input");
  EdgeTiming timing;
  timing.delay = must_cross(output, output_levels.delay, output_edge, after, "output") - input_time;
  const bool rising = output_edge == Edge::rise;
  const double first = must_cross(output, rising ? output_levels.slew_low : output_levels.slew_high, output_edge, after, "output");
  const double second = must_cross(output, rising ? output_levels.slew_high : output_levels.slew_low, output_edge, first, "output");
  timing.slew = second - first;
  return timing;
}

}  // namespace lexchar
