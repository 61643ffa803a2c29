#!/bin/sh
# usage: sh doc/sizing/run_jobs.sh WORK; runs WORK/NAME/deck.sp for each NAME listed in WORK/jobs
set -eu
work=$1

# Five ngspice processes at most
if ! xargs -P 5 -I NAME sh -c 'cd "$1/NAME" && ngspice -b deck.sp > deck.log 2>&1' sh "$work" < "$work/jobs"; then
  for name in $(cat "$work/jobs"); do
    echo "== $name" >&2
    tail -n 20 "$work/$name/deck.log" >&2
  done
  echo "an ngspice process failed" >&2
  exit 1
fi
