import fnmatch
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("LEXADD_BUILD", ROOT / "build"))
CHAR = BUILD / "cmake" / "char" / "lexadd-char"
CASES = ROOT / "tests" / "cases" / "char"
DEMO = CASES / "demo_ao21"


def characterise(tmp_path, ceiling=1000, **stub):
    """Runs lexadd-char on the made-up demo_ao21 cell with the stub in place of ngspice."""
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir(parents=True, exist_ok=True)
    binary.write_text(f'#!/bin/sh\nexec python3 {CASES / "stub_ngspice.py"} "$@"\n')
    binary.chmod(0o755)
    environment = {**os.environ, "PATH": f"{binary.parent}:{os.environ['PATH']}",
                   "STUB_CELL": str(DEMO / "cell.json"), "STUB_LOG": str(tmp_path / "calls"),
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "/nokit")}
    environment.update({f"STUB_{key.upper()}": value for key, value in stub.items()})
    out = tmp_path / "demo_ao21" / "tt_025C_1v80.lib"
    result = subprocess.run(
        [str(CHAR), "--cell", str(DEMO / "cell.json"), "--netlist", str(DEMO / "demo_ao21.spice"),
         "--lef", str(DEMO / "demo_ao21.lef"), "--limits", str(ROOT / "signoff" / "lexadd.limits.toml"),
         "--corner", "tt_025C_1v80", "--out", str(out), "--run", str(tmp_path / "run"),
         "--max-transients", str(ceiling)],
        capture_output=True, text=True, env=environment, timeout=300)
    return result, out


def table(liberty, related, sense, name):
    """Rows of one table of pin X's timing group for the related pin and sense."""
    for group in re.findall(r"timing \(\) \{(.*?)\n      \}", liberty, re.S):
        if f'related_pin : "{related}"' in group and f'timing_sense : "{sense}"' in group:
            found = re.search(name + r' \("lexadd_table"\) \{.*?values \((.*?)\);', group, re.S)
            if not found:
                return None
            return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', found.group(1))]
    raise AssertionError(f"no {sense} timing group for {related}")


@pytest.mark.parametrize("extra, slowest_ps", [("B=120,C=180,BC=150", 180), ("B=180,C=120,BC=150", 180),
                                               ("B=150,C=120,BC=180", 180)])
def test_slowest_side_state_gives_the_table(tmp_path, extra, slowest_ps):
    result, out = characterise(tmp_path, extra=extra)
    assert result.returncode == 0, result.stderr
    rise = table(out.read_text(), "A", "positive_unate", "cell_rise")
    # The stub delays by 50 ps, 2 ps a femtofarad and the side state's extra
    middle = 50 + 2 * 8 + slowest_ps
    assert rise[2][2] * 1000 == pytest.approx(middle, abs=1.0)


def test_stall_fails_that_arc_and_keeps_the_rest(tmp_path):
    result, out = characterise(tmp_path, stall="B:rise")
    assert result.returncode == 0, result.stderr
    failed = (tmp_path / "demo_ao21" / "tt_025C_1v80.failed").read_text().splitlines()
    assert len(failed) == 1 and "B to X rise" in failed[0] and "never rises through 1.440 V" in failed[0], failed
    liberty = out.read_text()
    assert table(liberty, "B", "positive_unate", "cell_rise") is None
    assert table(liberty, "B", "positive_unate", "cell_fall") is not None
    for related in ("A", "C"):
        assert table(liberty, related, "positive_unate", "cell_rise") is not None
        assert table(liberty, related, "positive_unate", "cell_fall") is not None


def test_ceiling_counts_transients_before_simulating(tmp_path):
    result, _ = characterise(tmp_path / "whole")
    assert result.returncode == 0, result.stderr
    fields = (tmp_path / "whole" / "demo_ao21" / "tt_025C_1v80.tsv").read_text().split("\t")
    total = int(fields[2])

    result, _ = characterise(tmp_path / "at", ceiling=total)
    assert result.returncode == 0, result.stderr

    result, _ = characterise(tmp_path / "over", ceiling=total - 1)
    assert result.returncode != 0
    assert "over the ceiling" in result.stderr
    decks = (tmp_path / "over" / "calls").read_text().split()
    assert len(decks) < len((tmp_path / "whole" / "calls").read_text().split())


def test_first_phase_over_the_ceiling_runs_nothing(tmp_path):
    result, _ = characterise(tmp_path, ceiling=1)
    assert result.returncode != 0 and "over the ceiling" in result.stderr
    assert not (tmp_path / "calls").exists()


@pytest.mark.parametrize("mode, says", [("missing", "no output"), ("garbled", "garbled line"),
                                        ("status", "ngspice failed"), ("error", "ngspice reported")])
def test_broken_ngspice_output_fails_naming_the_deck(tmp_path, mode, says):
    result, out = characterise(tmp_path, **{"break": mode})
    assert result.returncode != 0
    assert says in result.stderr and "phase1.sp" in result.stderr, result.stderr
    assert not out.exists()


def test_ten_picosecond_step_against_one(tmp_path):
    """One grid point of the extracted 28T adder at tt, every edge and side state, at both maximum steps."""
    cell = "lexadd__fa_cmos28_1"
    netlist = BUILD / "extracted" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is missing; make extract builds it"
    rows = {}
    for step in ("1e-11", "1e-12"):
        result = subprocess.run(
            [str(CHAR), "--cell", str(ROOT / "cells" / cell / "cell.json"), "--netlist", str(netlist),
             "--lef", str(BUILD / "lef" / f"{cell}.lef"), "--limits", str(ROOT / "signoff" / "lexadd.limits.toml"),
             "--corner", "tt_025C_1v80", "--run", str(tmp_path / step), "--max-transients", "100",
             "--max-step", step, "--grid-point", "2,2"],
            capture_output=True, text=True, timeout=900)
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        assert lines[0].split("\t")[5] == "delay_ps"
        rows[step] = {tuple(line.split("\t")[:5]): [float(v) for v in line.split("\t")[5:]] for line in lines[1:]}
    assert rows["1e-11"].keys() == rows["1e-12"].keys() and len(rows["1e-11"]) >= 24
    for key, (delay, slew) in rows["1e-11"].items():
        fine_delay, fine_slew = rows["1e-12"][key]
        assert delay == pytest.approx(fine_delay, abs=1.0), key
        assert slew == pytest.approx(fine_slew, abs=2.0), key


def pending_keys():
    keys = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def test_every_failed_arc_is_pending():
    failed = sorted((BUILD / "char").glob("*/*.failed"))
    assert failed, "no characterisation results in build/char"
    keys = pending_keys()
    for path in failed:
        if not path.read_text().strip():
            continue
        cell, corner = path.parent.name, path.stem
        item = f"lexadd:liberty:{cell}/{corner}/complete"
        assert any(fnmatch.fnmatch(item, key) for key in keys), f"{path} lists failed arcs but {item} is not pending"


def test_levels_follow_the_stated_swing():
    toml = (ROOT / "signoff" / "lexadd.toml").read_text()
    for cell_json in (ROOT / "cells").glob("*/cell.json"):
        cell = json.loads(cell_json.read_text())
        for port in cell["ports"]:
            if not port.get("reduced_swing"):
                continue
            low, high = port["swing"]
            block = re.search(r'\[\[cell\]\]\nname = "%s"\nlevels = \{(.*?)\}' % cell["cell"], toml)
            assert block, f"{cell['cell']} has no levels in signoff/lexadd.toml"
            assert f'{port["name"]} = [{low}, "{high}"]' in block.group(1)


def test_area_comes_from_the_lef(tmp_path):
    result, out = characterise(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "    area : 6.256;\n" in out.read_text()  # 2.300 by 2.720 um in demo_ao21.lef

    lef = tmp_path / "no_size.lef"
    lef.write_text("MACRO demo_ao21\n  CLASS CORE ;\nEND demo_ao21\n")
    result = subprocess.run(
        [str(CHAR), "--cell", str(DEMO / "cell.json"), "--netlist", str(DEMO / "demo_ao21.spice"),
         "--lef", str(lef), "--limits", str(ROOT / "signoff" / "lexadd.limits.toml"), "--corner", "tt_025C_1v80",
         "--out", str(tmp_path / "x.lib"), "--run", str(tmp_path / "run2"), "--max-transients", "10"],
        capture_output=True, text=True, env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/nokit")}, timeout=60)
    assert result.returncode != 0 and "no SIZE" in result.stderr


def test_one_cell_edit_recharacterises_that_cell():
    """make -n with one cell.json taken as new lists lexadd-char runs for that cell only. The characteriser's
    own sources are held as old, so that a build older than them does not remake every cell."""
    listed = subprocess.run(["make", "-s", "--eval", "print-held: ; @echo $(CHAR_SOURCES) $(LIMITS)", "print-held"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert listed.returncode == 0 and listed.stdout.split(), listed.stderr
    held = listed.stdout.split()
    command = ["make", "-n", f"BUILD={BUILD}", "-W", "cells/lexadd__xor2_4t_1/cell.json"]
    for path in held:
        command += ["-o", path]
    result = subprocess.run(command + ["lib"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    runs = [line for line in result.stdout.splitlines() if "lexadd-char --cell" in line]
    assert len(runs) == 4, result.stdout
    assert all("cells/lexadd__xor2_4t_1/cell.json" in line for line in runs)
