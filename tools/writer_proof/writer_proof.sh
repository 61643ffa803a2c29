#!/usr/bin/env bash
set -u

usage() {
    echo "usage: $0 [--build DIR] CELL" >&2
    echo "  DIR defaults to \$LEXADD_BUILD, then build" >&2
    exit 2
}

# ARGUMENTS
build="${LEXADD_BUILD:-build}"
cell=""
while [ $# -gt 0 ]; do
    case "$1" in
        --build) [ $# -ge 2 ] || usage; build="$2"; shift 2 ;;
        --build=*) build="${1#--build=}"; shift ;;
        -h|--help) usage ;;
        -*) usage ;;
        *) [ -z "$cell" ] || usage; cell="$1"; shift ;;
    esac
done
[ -n "$cell" ] || usage
if ! [[ "$cell" =~ ^[A-Za-z0-9_]+$ ]]; then
    echo "writer proof: bad cell name '$cell'" >&2
    exit 2
fi

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
limit="${WRITER_PROOF_TIMEOUT:-120}"
python="${PYTHON_EXE:-python3}"

mag="$build/mag/$cell.mag"
gds="$build/gds/$cell.gds"
proof="$build/proof"
work="$proof/$cell"
report="$proof/$cell.txt"
magic_gds="$work/$cell.magic.gds"

# REPORT
if ! mkdir -p "$proof"; then
    echo "writer proof: cannot create $proof" >&2
    echo "PROOF FAIL $cell"
    exit 1
fi
rm -f "$report"
rm -rf "$work"

note() {
    echo "$*" | tee -a "$report"
}

fail() {
    note "reason: $*"
    note "PROOF FAIL $cell"
    exit 1
}

note "writer proof for $cell"
note "magic view: $mag"
note "layout GDS: $gds"

# TOOLS AND INPUTS
magicrc="${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc"
layer_names="${PDK_ROOT:-}/sky130A/libs.tech/klayout/tech/sky130A.lyp"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -r "$magicrc" ] || fail "cannot read the kit's Magic startup file under \$PDK_ROOT"
[ -r "$layer_names" ] || fail "cannot read the kit's KLayout layer properties under \$PDK_ROOT"
command -v timeout >/dev/null || fail "timeout not found"
command -v magic >/dev/null || fail "magic not found"
command -v "$python" >/dev/null || fail "Python '$python' not found (set PYTHON_EXE)"
[ -f "$mag" ] || fail "missing $mag (run the layout build first)"
[ -r "$mag" ] || fail "cannot read $mag"
[ -s "$mag" ] || fail "empty $mag"
[ -f "$gds" ] || fail "missing $gds (run the layout build first)"
[ -r "$gds" ] || fail "cannot read $gds"
[ -s "$gds" ] || fail "empty $gds"
mkdir -p "$work" || fail "cannot create $work"

# MAG SYNTAX
# Magic skips some malformed lines without a message, so the .mag is read
# line by line before Magic sees it.
timeout --kill-after=10 "$limit" "$python" "$here/check_mag.py" "$mag" >"$work/check_mag.log" 2>&1
status=$?
tee -a "$report" <"$work/check_mag.log"
verdict="$(tail -n 1 "$work/check_mag.log")"
[ $status -ne 124 ] && [ $status -ne 137 ] || fail "the .mag check timed out after $limit s or was killed (status $status)"
if [ $status -eq 1 ] && [[ "$verdict" == "mag garbled: "* ]]; then
    fail "garbled $mag (${verdict#mag garbled: })"
fi
if [ $status -ne 0 ] || [ "$verdict" != "mag readable" ]; then
    fail "the .mag check crashed with status $status"
fi

# MAGIC WRITES GDS
mag_absolute="$(realpath "$mag")"
magic_gds_absolute="$(realpath -m "$magic_gds")"
(
    cd "$work" &&
    WRITER_PROOF_MAG="$mag_absolute" WRITER_PROOF_GDS="$magic_gds_absolute" \
        timeout --kill-after=10 "$limit" \
        magic -dnull -noconsole -rcfile "$magicrc" "$here/magic_gds.tcl" \
        </dev/null >magic.log 2>&1
)
status=$?
[ $status -ne 124 ] && [ $status -ne 137 ] || fail "Magic timed out after $limit s or was killed (status $status)"

# Magic reports a garbled or unreadable .mag on its console and carries on
# with an empty cell, so its log is read for those messages.
complaint="$(grep -i -m 1 -E "error|couldn.t be read|creating new cell|cannot open|unrecognized|writer proof failed" "$work/magic.log" | sed -e 's/^[[:space:]]*//')"
[ -z "$complaint" ] || fail "Magic reported: $complaint (log $work/magic.log)"
[ $status -eq 0 ] || fail "Magic exited with status $status (log $work/magic.log)"
grep -q "^writer proof: wrote " "$work/magic.log" || fail "Magic did not finish writing GDS (log $work/magic.log)"
[ -s "$magic_gds" ] || fail "Magic wrote no GDS to $magic_gds"
note "GDS from Magic: $magic_gds"

# KLAYOUT COMPARES
timeout --kill-after=10 "$limit" "$python" "$here/compare.py" \
    "$magic_gds" "$gds" --layer-names "$layer_names" >"$work/compare.log" 2>&1
status=$?
tee -a "$report" <"$work/compare.log"
verdict="$(tail -n 1 "$work/compare.log")"
[ $status -ne 124 ] && [ $status -ne 137 ] || fail "KLayout comparison timed out after $limit s or was killed (status $status)"
if [ $status -eq 0 ] && [ "$verdict" = "compare same" ]; then
    note "PROOF PASS $cell"
    exit 0
fi
if [ $status -eq 1 ] && [[ "$verdict" == "compare different: "* ]]; then
    fail "the GDS from Magic and the layout GDS differ (${verdict#compare different: })"
fi
if [ $status -eq 2 ] && [ "$verdict" = "compare error" ]; then
    fail "KLayout comparison could not run"
fi
fail "KLayout comparison crashed with status $status"
