#!/bin/sh
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }
here=$(cd "$(dirname "$0")" && pwd)
mode=${1:-all}
case $mode in
  sweep|table|all) ;;
  *) echo "usage: sh doc/sizing/run_fa_hybrid16.sh [sweep|table|all]" >&2; exit 2 ;;
esac
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# CHOSEN DESIGN
pass=sky130_fd_pr__pfet_01v8
wp3=0.84
wn3=0.36
wn12=0.42

# Step hold in ns, and the longer hold that checks it
hold=4
long_hold=16

version=$(ngspice -v 2>&1 | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -n 1)
header="process temp_C vdd_V pass wp3_um wn3_um wn12_um trip_V xor_low_V xnor_low_V logic worst_error_V worst_output worst_step sum_delay_ps cout_delay_ps settle_ns pin_error_V"

# deck NAME HOLD CORNER PASS WN3 TEMPS VDDS WP3S WN12S [fresh]
# A fresh deck has one temperature, set by .temp instead of the option.
deck() {
  if [ "$5" = 0.42 ]; then nfet=sky130_fd_pr__nfet_01v8; else nfet=sky130_fd_pr__special_nfet_01v8; fi
  mkdir -p "$work/$1"
  sed -e "s#PDK_ROOT#$PDK_ROOT#g" -e "s/CORNER/$3/" -e "s/PASSPFET/$4/g" -e "s/XNORNFET/$nfet/" \
    -e "s/WN3/$5/" -e "s/STEP/${2}n/" -e "s/TEMPS/$6/" -e "s/VDDS/$7/" -e "s/WP3S/$8/" -e "s/WN12S/$9/" \
    "$here/fa_hybrid16.sp" > "$work/$1/deck.sp"
  if [ "${10:-}" = fresh ]; then
    sed -i -e "/^\.csparam/a .temp $6" -e '/option temp=/d' "$work/$1/deck.sp"
  fi
  runs=$(( $(echo $6 | wc -w) * $(echo $7 | wc -w) * $(echo $8 | wc -w) * $(echo $9 | wc -w) ))
  echo "$2 $3 $4 $5 $runs" > "$work/$1/job"
  echo "$1" >> "$work/jobs"
}

# collect NAME: one result line for each run of the job
collect() {
  read -r step corner type width _ < "$work/$1/job"
  while read -r _ file _ temp _ vdd _ wp _ wn _ trip; do
    result=$(sh "$here/run_steps.sh" "$vdd" "${step}e-9" "$work/$1/$file")
    printf '%s %s %s %s %s %s %s %.3f %s\n' "$corner" "$temp" "$vdd" "${type#sky130_fd_pr__}" \
      "$wp" "$width" "$wn" "$trip" "$result"
  done < "$work/$1/runs"
}

# KNOB SWEEP
if [ "$mode" != table ]; then
  : > "$work/jobs"
  for type in sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt; do
    for width in 0.36 0.42; do
      tag=${type#sky130_fd_pr__}_$width
      deck "ss_$tag" $hold ss "$type" "$width" "-40 125" 1.6 "0.42 0.55 0.65 0.84 1.0" "0.42 0.65"
      deck "sf_$tag" $hold sf "$type" "$width" -40 1.8 "0.42 0.55 0.65 0.84 1.0" "0.42 0.65"
      deck "tt_$tag" $hold tt "$type" "$width" 27 1.8 "0.42 0.55 0.65 0.84 1.0" "0.42 0.65"
      deck "ff_$tag" $hold ff "$type" "$width" -40 1.8 "0.42 0.55 0.65 0.84 1.0" "0.42 0.65"
    done
  done
  sh "$here/run_jobs.sh" "$work"
  {
    echo "made by: sh doc/sizing/run_fa_hybrid16.sh sweep (deck fa_hybrid16.sp, $version, hold $hold ns)"
    echo "$header"
    for name in $(cat "$work/jobs"); do collect "$name"; done
  } > "$work/fa_hybrid16_sweep.txt"
fi

# FULL TABLE
if [ "$mode" != sweep ]; then
  : > "$work/jobs"
  for corner in tt ss ff sf fs; do
    deck "$corner" $hold "$corner" "$pass" "$wn3" "-40 27 125" "1.6 1.8 1.95" "$wp3" "$wn12"
    deck "long_$corner" $long_hold "$corner" "$pass" "$wn3" "-40 27 125" "1.6 1.8 1.95" "$wp3" "$wn12"
  done
  deck fresh $hold tt "$pass" "$wn3" 125 1.8 "$wp3" "$wn12" fresh
  sh "$here/run_jobs.sh" "$work"
  for corner in tt ss ff sf fs; do
    collect "$corner" >> "$work/table.txt"
    collect "long_$corner" >> "$work/long.txt"
  done
  collect fresh > "$work/fresh.txt"

  # TEMPERATURE CHECK
  looped=$(awk '$1 == "tt" && $2 == 125 && $3 == 1.8' "$work/table.txt")
  fresh=$(cat "$work/fresh.txt")
  if [ -z "$looped" ] || [ "$looped" != "$fresh" ]; then
    echo "temperature check failed: the loop gave '$looped', a fresh process '$fresh'" >&2
    exit 1
  fi

  # HOLD CHECK
  # Every condition that passes must pass with the long hold and settle at the same time.
  awk 'NR == FNR { long[$1 " " $2 " " $3] = $11 " " $17; next }
    $11 == "pass" {
      split(long[$1 " " $2 " " $3], other, " ")
      if (other[1] != "pass" || other[2] - $17 > 0.05 || $17 - other[2] > 0.05) {
        print "hold check failed at " $1 " " $2 " C " $3 " V" > "/dev/stderr"; bad = 1
      }
    }
    END { exit bad }' "$work/long.txt" "$work/table.txt"

  {
    echo "made by: sh doc/sizing/run_fa_hybrid16.sh table (deck fa_hybrid16.sp, $version, hold $hold ns)"
    echo "$header"
    cat "$work/table.txt"
    echo "temperature check: the line for tt 125 C 1.8 V equals a fresh process with .temp 125"
  } > "$work/fa_hybrid16.txt"
  {
    echo "made by: sh doc/sizing/run_fa_hybrid16.sh table (deck fa_hybrid16.sp, $version, hold $long_hold ns)"
    echo "$header"
    cat "$work/long.txt"
  } > "$work/fa_hybrid16_hold$long_hold.txt"
fi

# Results replace the old ones only when every deck ran
for name in fa_hybrid16_sweep fa_hybrid16 fa_hybrid16_hold$long_hold; do
  if [ -f "$work/$name.txt" ]; then cp "$work/$name.txt" "$here/$name.txt"; fi
done
