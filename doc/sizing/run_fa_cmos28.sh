#!/bin/sh
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

hold=4
version=$(ngspice -v 2>&1 | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -n 1)

# JOBS
# One process for each process corner and pfet type. The ss process runs both ss corners.
: > "$work/jobs"
for type in sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt; do
  for job in "tt 25 1.8" "ss -40,125 1.6" "ff -40 1.95"; do
    set -- $job
    name=$1_${type#sky130_fd_pr__}
    mkdir -p "$work/$name"
    sed -e "s#PDK_ROOT#$PDK_ROOT#g" -e "s/CORNER/$1/" -e "s/PFET/$type/g" -e "s/STEP/${hold}n/" \
      -e "s/TEMPS/$(echo "$2" | tr , ' ')/" -e "s/VDDS/$3/" "$here/fa_cmos28.sp" > "$work/$name/deck.sp"
    echo "$1 $type $(echo "$2" | tr , ' ' | wc -w)" > "$work/$name/job"
    echo "$name" >> "$work/jobs"
  done
done

sh "$here/run_jobs.sh" "$work"

# RESULTS
{
  echo "made by: sh doc/sizing/run_fa_cmos28.sh (deck fa_cmos28.sp, $version, hold $hold ns, leakage at dc with gmin 1e-15)"
  echo "process temp_C vdd_V pfet logic worst_error_V sum_delay_ps cout_delay_ps worst_delay_ps settle_ns pin_error_V leakage_pW"
  for name in $(cat "$work/jobs"); do
    log="$work/$name/deck.log"
    read -r corner type _ < "$work/$name/job"
    while read -r _ file _ temp _ vdd; do
      result=$(sh "$here/run_steps.sh" "$vdd" "${hold}e-9" "$work/$name/$file")
      set -- $result
      [ "$3" = pass ] || { echo "$name: logic fails at $temp C $vdd V: $*" >&2; exit 1; }

      # Mean VPWR current over the eight states, times VDD
      leakage=$(awk -v file="$file" -v vdd="$vdd" '$1 == "leakage" && $2 == file {
          if ($6 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) bad = 1
          sum += $6; n++
        }
        END { if (bad || n != 8) exit 1; printf "%.3g", sum / 8 * vdd * 1e12 }' "$log") || {
        echo "$name: leakage states missing or garbled at $temp C $vdd V" >&2; exit 1; }
      worst=$(echo "$7 $8" | awk '{ print ($1 > $2) ? $1 : $2 }')
      echo "$corner $temp $vdd ${type#sky130_fd_pr__} $3 $4 $7 $8 $worst $9 ${10} $leakage"
    done < "$work/$name/runs"
  done
} > "$work/fa_cmos28.txt"

# Results replace the old ones only when every deck ran
cp "$work/fa_cmos28.txt" "$here/fa_cmos28.txt"
