#!/bin/sh
set -eu
[ $# -eq 3 ] || { echo "usage: sh run_steps.sh VDD STEP_S WRDATA_FILE" >&2; exit 2; }
[ -s "$3" ] || { echo "run_steps: $3 is missing or empty" >&2; exit 1; }

# Columns: time, the A B CIN sources, the A B CIN pins, SUM, COUT, then
# XOR and XNOR for a cell that has them. Step k has its source edge at k * STEP
# and is sampled at (k + 1) * STEP; step 0 is the operating point.
awk -v vdd="$1" -v ts="$2" '
function fatal(message) { print "run_steps: " FILENAME ": " message > "/dev/stderr"; failed = 1; exit 1 }
function abs(x) { return x < 0 ? -x : x }
function crossing(previous, value) { return (previous - half) * (value - half) < 0 || (value == half && previous != half) }
function at_half(t0, v0, t1, v1) { return t0 + (half - v0) * (t1 - t0) / (v1 - v0) }

function start(k,   i) {
  step = k
  for (i = 1; i <= 3; i++) pin_cross[i] = ""
  for (i = 1; i <= 2; i++) { out_cross[i] = ""; above[i] = k * ts; below[i] = k * ts }
}

function finish(k,   i, bit, state, flips, changed, edge, expect, error, settle) {
  state = ""
  for (i = 1; i <= 3; i++) { bit[i] = source[i] > half; state = state bit[i] }
  expect[1] = (bit[1] + bit[2] + bit[3]) % 2
  expect[2] = (bit[1] + bit[2] + bit[3]) >= 2
  edge = (k == 0) ? "dc>" state : last_state ">" state

  # LEVELS AT THE END OF THE STEP
  for (i = 1; i <= 3; i++) if (abs(pin[i] - bit[i] * vdd) > pin_error) pin_error = abs(pin[i] - bit[i] * vdd)
  for (i = 1; i <= 2; i++) {
    error = abs(output[i] - expect[i] * vdd)
    if (error > worst) { worst = error; worst_output = (i == 1) ? "SUM" : "COUT"; worst_edge = edge }
  }

  if (k == 0 && !bit[1] && !bit[2]) fatal("the sequence starts in A = B = 0")
  if (k > 0) {
    flips = 0
    for (i = 1; i <= 3; i++) if (bit[i] != last_bit[i]) { flips++; changed = i }
    if (flips != 1) fatal("step " k " changes " flips " inputs")
    if (edge in seen) fatal("step " k " repeats " edge)
    seen[edge] = 1
    edges++

    # DELAY, CHANGED PIN TO THE LAST CROSSING OF EACH TOGGLING OUTPUT
    for (i = 1; i <= 2; i++) {
      if (expect[i] == last_expect[i]) continue
      if (pin_cross[changed] == "" || out_cross[i] == "") { missing[i] = 1; continue }
      if (out_cross[i] - pin_cross[changed] > delay[i]) delay[i] = out_cross[i] - pin_cross[changed]
    }

    # SETTLING, SOURCE EDGE TO THE LAST TIME OUTSIDE THE 10% BAND
    for (i = 1; i <= 2; i++) {
      settle = (expect[i] ? below[i] : above[i]) - k * ts
      if (settle > settle_max) settle_max = settle
    }

    if (!bit[1] && !bit[2] && internal) {
      if (xor_end > xor_low) xor_low = xor_end
      if (xnor_end < xnor_low) xnor_low = xnor_end
      entries++
    }
  }

  last_state = state
  for (i = 1; i <= 3; i++) last_bit[i] = bit[i]
  for (i = 1; i <= 2; i++) last_expect[i] = expect[i]
}

BEGIN {
  half = vdd / 2; band = 0.1 * vdd; step = -1
  worst = -1; pin_error = 0; settle_max = 0; edges = 0; entries = 0
  xor_low = -1e9; xnor_low = 1e9; delay[1] = delay[2] = -1e9
}

(NF != 9 && NF != 11) || $1 !~ /^[0-9.eE+-]+$/ { fatal("unparsed line " NR) }

{
  t = $1
  internal = (NF == 11)

  # A sample on a step boundary closes the step before it
  x = t / ts - 1e-6
  k = int(x); if (k < x) k++
  k = (k > 0) ? k - 1 : 0
  if (k != step) { if (step >= 0) finish(step); start(k) }

  for (i = 1; i <= 3; i++) {
    if (NR > 1 && pin_cross[i] == "" && crossing(last[4 + i], $(4 + i))) pin_cross[i] = at_half(last_t, last[4 + i], t, $(4 + i))
    source[i] = $(1 + i)
    pin[i] = $(4 + i)
  }
  for (i = 1; i <= 2; i++) {
    v = $(7 + i)
    if (NR > 1 && crossing(last[7 + i], v)) out_cross[i] = at_half(last_t, last[7 + i], t, v)
    if (v > band) above[i] = t
    if (v < vdd - band) below[i] = t
    output[i] = v
  }
  if (internal) { xor_end = $10; xnor_end = $11 }
  for (i = 2; i <= NF; i++) last[i] = $i
  last_t = t
}

END {
  if (failed) exit 1
  if (step < 0) fatal("no data")
  finish(step)
  if (step != 24 || edges != 24) fatal("expected 24 steps with 24 distinct edges, found " step " and " edges)
  if (internal && entries == 0) fatal("no step ends in A = B = 0")

  # Delays and settling mean nothing once a level is wrong
  logic = (worst <= band) ? "pass" : "fail"
  for (i = 1; i <= 2; i++) {
    if (logic == "pass" && missing[i]) fatal("a toggling output or its input never crosses half supply")
    text[i] = (logic == "fail") ? "-" : sprintf("%.1f", delay[i] * 1e12)
  }
  if (internal) printf "%.3f %.3f ", xor_low, xnor_low
  else printf "- - "
  printf "%s %.3f %s %s %s %s %s %.2f\n", logic, worst, worst_output, worst_edge, text[1], text[2], \
    (logic == "pass") ? sprintf("%.2f", settle_max * 1e9) : "-", pin_error
}
' "$3"
