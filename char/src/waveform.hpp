#pragma once

#include <optional>
#include <string>
#include <vector>

namespace lexchar {

struct Waveform {
  std::vector<double> time;
  std::vector<double> value;
};

enum class Edge { rise, fall };

// First time after `after` at which the waveform crosses level in the given direction, linearly interpolated
std::optional<double> crossing(const Waveform& wave, double level, Edge edge, double after);

double value_at(const Waveform& wave, double time);

// Trapezoidal integral from start to stop
double integral(const Waveform& wave, double start, double stop);

// Last time after `after` at which the waveform is more than band away from its value at the end
double settle_time(const Waveform& wave, double band, double after);

// Output edge timing against one input edge
struct Thresholds {
  double delay;       // input and output, volts
  double slew_low;    // output slew window, volts
  double slew_high;
};

struct EdgeTiming {
  double delay = 0;  // output crossing less input crossing
  double slew = 0;   // between the slew thresholds
};

// Throws CharError naming the threshold that the output never crosses
EdgeTiming edge_timing(const Waveform& input, const Waveform& output, Edge input_edge, Edge output_edge,
                       const Thresholds& input_levels, const Thresholds& output_levels, double after);

}  // namespace lexchar
