#!/usr/bin/env bash
# usage: stage.sh NAME COMMAND...
set -u
name=$1
shift
start=$(date +%s)
echo "=== stage $name"
"$@"
status=$?
echo "=== stage $name: $(( $(date +%s) - start )) s, exit $status"
exit $status
