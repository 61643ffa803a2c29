"""The swing bench of the 4T XOR (bench/swing)."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("LEXADD_BUILD", ROOT / "build")).resolve()
sys.path.insert(0, str(ROOT / "bench" / "swing"))
import swing  # noqa: E402


def trace(levels, points=50):
    """X holding one level a step, moving over the first ramp of the next."""
    times, values = [], []
    for index, level in enumerate(levels):
        start = index * swing.STEP + (swing.RAMP if index else 0)
        for sample in range(points + 1):
            times.append(start + (swing.STEP * (index + 1) - start) * sample / points)
            values.append(level)
    return times, values


def levels():
    return [1.79 if a ^ b else 0.02 for a, b in swing.SEQUENCE]


def test_worst_zero_and_one_in_either_order():
    base = levels()
    # Two weak lows, unequal, in both orders
    for first, second in ((0.71, 0.69), (0.69, 0.71)):
        values = list(base)
        values[2], values[4] = first, second
        values[3] = 1.72
        result = swing.measure(*trace(values), 1.8)
        assert result.highest_0 == pytest.approx(max(first, second))
        assert result.highest_0_state == swing.state_name(2 if first > second else 4)
        assert result.lowest_1 == pytest.approx(1.72)
        assert result.lowest_1_state == "A=0 B=1 entered by B rising"


def test_state_names():
    assert swing.state_name(0) == "A=0 B=0 from the operating point"
    assert swing.state_name(2) == "A=0 B=0 entered by A falling"
    assert swing.state_name(4) == "A=0 B=0 entered by B falling"
    assert swing.state_name(6) == "A=1 B=1 entered by B rising"


def test_short_missing_or_garbled_traces_fail(tmp_path):
    times, values = trace(levels())
    with pytest.raises(swing.BenchError):
        swing.measure(times[:-60], values[:-60], 1.8)
    cases = {"garbled.txt": "time v(x)\n0 0.1\n1e-12 0.1x\n2e-12 0.1\n",
             "short_row.txt": "time v(x)\n0 0.1\n1e-12\n2e-12 0.1\n",
             "header.txt": "time v(y)\n0 0.1\n1e-12 0.1\n2e-12 0.1\n",
             "empty.txt": ""}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(swing.BenchError):
            swing.read_trace(tmp_path / name)
    with pytest.raises(swing.BenchError):
        swing.read_trace(tmp_path / "missing.txt")


def test_table_round_trip_and_broken_tables_fail(tmp_path):
    path = tmp_path / "swing.tsv"
    swing.write_table(path, [("tt_025C_1v80", swing.Swing(1.8, 0.729, "A=0 B=0 entered by B falling", 1.7997, "x"))])
    assert swing.read_table(path)["tt_025C_1v80"].highest_0 == pytest.approx(0.729)
    for name, text in {"header.tsv": "corner\tvdd\n", "garbled.tsv": "\t".join(swing.COLUMNS) + "\ntt\t1.8\t0.7x\ts\t1.7\ts\n",
                       "short.tsv": "\t".join(swing.COLUMNS) + "\ntt\t1.8\n", "empty.tsv": ""}.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(swing.BenchError):
            swing.read_table(tmp_path / name)


def test_every_corner_in_the_bench():
    path = BUILD / "swing" / "swing.tsv"
    assert path.exists(), f"{path} is missing; make swing writes it"
    table = swing.read_table(path)
    assert sorted(table) == sorted(swing.corners())
    for corner, figures in table.items():
        assert figures.lowest_1 > figures.highest_0, corner
        assert "A=0 B=0" in figures.highest_0_state, corner
