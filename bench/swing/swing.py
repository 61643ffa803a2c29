"""Swing bench of the 4T XOR's reduced-swing output X, as it sits in lexadd_block.

    swing.py run --corner NAME --out build/swing/NAME.tsv
    swing.py merge --out build/swing/swing.tsv NAME.tsv...

The extracted lexadd__xor2_4t_1 is driven by two kit buf_1 and loaded by the D pin of a kit dfxtp_1 (its
clock low, so the master latch is open). The inputs walk through every state and every entry into it, one
step each, and X is read at the end of each step: its highest 0 and lowest 1, with the state that gave them.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "readers"))
import benchlib  # noqa: E402
from benchlib import BenchError  # noqa: E402
from readers import corners  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CELL = "lexadd__xor2_4t_1"
# Signoff's logic run holds each vector for 1.8 ns on this cell; the weak low keeps sinking after that
STEP = 1.8e-9
RAMP = 50e-12
# A and B, one state a step; every state is entered from each neighbour that differs in one input
SEQUENCE = [(0, 0), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (1, 1)]
COLUMNS = ["corner", "vdd", "highest_0", "highest_0_state", "lowest_1", "lowest_1_state"]


@dataclass
class Swing:
    vdd: float
    highest_0: float
    highest_0_state: str
    lowest_1: float
    lowest_1_state: str


def state_name(index):
    a, b = SEQUENCE[index]
    if index == 0:
        return f"A={a} B={b} from the operating point"
    before = SEQUENCE[index - 1]
    moved = "A" if before[0] != a else "B"
    edge = "rising" if (a if moved == "A" else b) else "falling"
    return f"A={a} B={b} entered by {moved} {edge}"


def pwl(values, vdd):
    points = [(0.0, values[0] * vdd)]
    for index in range(1, len(values)):
        start = index * STEP
        points += [(start, values[index - 1] * vdd), (start + RAMP, values[index] * vdd)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def deck_text(corner, pdk_root, build):
    vdd = float(corner["vdd"])
    stop = len(SEQUENCE) * STEP
    return "\n".join([
        f"* lexadd swing bench, {CELL} X, {corner['name']}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner['process']}",
        f".temp {corner['temp']}",
        f".include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {build}/extracted/{CELL}.spice",
        "",
        f"vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
        f"vina ina 0 pwl({pwl([a for a, _ in SEQUENCE], vdd)})",
        f"vinb inb 0 pwl({pwl([b for _, b in SEQUENCE], vdd)})",
        "xbufa ina vgnd vgnd vpwr vpwr a sky130_fd_sc_hd__buf_1",
        "xbufb inb vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__buf_1",
        f"xdut a b vgnd vgnd vpwr vpwr x {CELL}",
        "xload vgnd x vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1",
        "", ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1e-12 {stop:.6g} 0 10e-12",
        "wrdata swing.txt v(x)",
        "echo lexadd swing run complete", "quit", ".endc", ".end", ""])


def read_trace(path):
    times, values = benchlib.read_columns(path, 2, ["time", "v(x)"])
    if len(times) < 2:
        raise BenchError(f"{path}: {len(times)} samples")
    return times, values


def value_at(times, values, at):
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise BenchError(f"no sample around {at:.4g} s")


def measure(times, values, vdd):
    """X at the end of every step, just before the next edge, and the worst 0 and 1."""
    stop = len(SEQUENCE) * STEP
    if times[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the trace ends at {times[-1]:.4g} s, before {stop:.4g} s")
    highest_0 = lowest_1 = None
    for index, (a, b) in enumerate(SEQUENCE):
        level = value_at(times, values, (index + 1) * STEP - 1e-12)
        if a ^ b:
            if lowest_1 is None or level < lowest_1[0]:
                lowest_1 = (level, state_name(index))
        elif highest_0 is None or level > highest_0[0]:
            highest_0 = (level, state_name(index))
    return Swing(vdd, highest_0[0], highest_0[1], lowest_1[0], lowest_1[1])


def write_table(path, rows):
    benchlib.write_rows(path, COLUMNS, [[corner, f"{swing.vdd:.4f}", f"{swing.highest_0:.4f}", swing.highest_0_state,
                                         f"{swing.lowest_1:.4f}", swing.lowest_1_state] for corner, swing in rows])


def read_table(path):
    table = {}
    for number, fields in benchlib.read_rows(path, COLUMNS):
        vdd, highest_0, lowest_1 = benchlib.numbers(path, number, [fields[1], fields[2], fields[4]])
        table[fields[0]] = Swing(vdd, highest_0, fields[3], lowest_1, fields[5])
    return table


def run(corner_name, out):
    corner = corners().get(corner_name)
    if corner is None:
        raise BenchError(f"no corner {corner_name}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    build = Path(os.environ.get("LEXADD_BUILD", ROOT / "build")).resolve()
    folder = Path(out).parent / corner_name
    benchlib.run_ngspice(folder, "swing.sp", deck_text(corner, pdk_root, build), ["swing.txt"], "lexadd swing run complete",
                         600)
    times, values = read_trace(folder / "swing.txt")
    write_table(out, [(corner_name, measure(times, values, float(corner["vdd"])))])


def merge(out, parts):
    rows = []
    for part in parts:
        rows += list(read_table(part).items())
    write_table(out, rows)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run")
    one.add_argument("--corner", required=True)
    one.add_argument("--out", required=True)
    joined = commands.add_parser("merge")
    joined.add_argument("--out", required=True)
    joined.add_argument("parts", nargs="+")
    options = parser.parse_args(arguments)
    try:
        if options.command == "run":
            run(options.corner, options.out)
        else:
            merge(options.out, options.parts)
    except BenchError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
