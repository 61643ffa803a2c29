#!/bin/sh
# usage: sh doc/sizing/run.sh; prints one line for each series nfet width
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set}"
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

sed "s#PDK_ROOT#$PDK_ROOT#g" "$here/xor2_4t.sp" > "$work/xor2_4t.sp"
(cd "$work" && ngspice -b xor2_4t.sp > xor2_4t.log 2>&1) || { cat "$work/xor2_4t.log" >&2; exit 1; }
if grep -qiE "error|failed" "$work/xor2_4t.log"; then
  cat "$work/xor2_4t.log" >&2
  exit 1
fi

echo "wn_um rise_b_low_ps fall_b_high_ps"
awk '/^result/ { printf "%s %.1f %.1f\n", $3, $5 * 1e12, $7 * 1e12; n++ } END { if (n != 2) exit 1 }' "$work/xor2_4t.log"
