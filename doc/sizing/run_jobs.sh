#!/bin/sh
# usage: sh doc/sizing/run_jobs.sh WORK; runs WORK/NAME/deck.sp for each NAME listed in WORK/jobs
# The last field of WORK/NAME/job is the number of run lines the deck must print.
set -eu
work=$1

# One ngspice process a core
if ! xargs -P "$(nproc)" -I NAME sh -c 'cd "$1/NAME" && ngspice -b deck.sp > deck.log 2>&1' sh "$work" < "$work/jobs"; then
  for name in $(cat "$work/jobs"); do
    echo "== $name" >&2
    if [ -f "$work/$name/deck.log" ]; then tail -n 20 "$work/$name/deck.log" >&2; else echo "no log" >&2; fi
  done
  echo "an ngspice process failed" >&2
  exit 1
fi

# LOG CHECK
for name in $(cat "$work/jobs"); do
  log="$work/$name/deck.log"
  if grep -qiE "error|failed|abort" "$log"; then
    cat "$log" >&2
    echo "$name: ngspice reported a failure" >&2
    exit 1
  fi
  runs=$(awk '{ print $NF }' "$work/$name/job")
  found=$(grep -c '^run ' "$log" || true)
  if [ "$found" -ne "$runs" ]; then
    echo "$name: $found of $runs runs reported" >&2
    exit 1
  fi
  grep '^run ' "$log" > "$work/$name/runs"
done
