#!/bin/sh
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }
here=$(cd "$(dirname "$0")" && pwd)
build=${LEXADD_BUILD:-$here/../../build}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# deck run: NAME DECK [CORNER TEMP VDD]
run() {
  if [ $# -eq 5 ]; then
    sed -e "s#PDK_ROOT#$PDK_ROOT#g" -e "s#BUILD#$build#g" -e "s/CORNER/$3/g" -e "s/TEMP/$4/g" -e "s/VDD/$5/g" \
      "$here/$2" > "$work/$1.sp"
  else
    sed -e "s#PDK_ROOT#$PDK_ROOT#g" -e "s#BUILD#$build#g" "$here/$2" > "$work/$1.sp"
  fi
  if ! (cd "$work" && ngspice -b "$1.sp" > "$1.log" 2>&1); then
    echo "$1: ngspice failed, log follows" >&2; cat "$work/$1.log" >&2; exit 1
  fi

  # A failed measure or an unknown vector leaves the result incomplete
  if grep -qiE "error|failed" "$work/$1.log" || ! grep -q "^result" "$work/$1.log"; then
    echo "$1: a measurement failed, log follows" >&2; cat "$work/$1.log" >&2; exit 1
  fi
  sed -n 's/^result //p' "$work/$1.log"
}

# CASES
version=$(ngspice -v 2>&1 | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -n 1)
{
  echo "made by: sh doc/review/run.sh (deck input_energy.sp, $version)"
  run input_energy input_energy.sp
} > "$work/input_energy.txt"
{
  echo "made by: sh doc/review/run.sh (deck dc_entry.sp at tt 27 C 1.8 V and ss -40 C 1.6 V, $version)"
  run dc_entry_tt dc_entry.sp tt 27 1.8
  run dc_entry_ss dc_entry.sp ss -40 1.6
} > "$work/dc_entry.txt"
{
  echo "made by: sh doc/review/run.sh (deck chain.sp, $version)"
  run chain chain.sp
} > "$work/chain.txt"
{
  echo "made by: sh doc/review/run.sh (deck swing_slew.sp, $version)"
  run swing_slew swing_slew.sp
} > "$work/swing_slew.txt"

{
  echo "made by: sh doc/review/run.sh (deck xor_fall_tail.sp on build/extracted, $version)"
  run xor_fall_tail xor_fall_tail.sp
} > "$work/xor_fall_tail.txt"

{
  echo "made by: sh doc/review/run.sh (deck hold_settle.sp on build/extracted at the four corners, $version)"
  for corner in "tt 25 1.8" "ss -40 1.6" "ss 125 1.6" "ff -40 1.95"; do
    echo "corner $corner"
    # shellcheck disable=SC2086
    run hold_settle hold_settle.sp $corner
  done
} > "$work/hold_settle.txt"

# Results replace the old ones only when every deck ran
for name in input_energy dc_entry chain swing_slew xor_fall_tail hold_settle; do
  cp "$work/$name.txt" "$here/$name.txt"
done
