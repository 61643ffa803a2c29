import fnmatch
import json
import os
import re
import shutil
import signal
import subprocess
import time
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("LEXADD_BUILD", ROOT / "build")).resolve()
CHAR = BUILD / "cmake" / "char" / "lexadd-char"
CASES = ROOT / "tests" / "cases" / "char"
DEMO = CASES / "demo_ao21"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "chain"))
import chain  # noqa: E402  (its Liberty table reader)

MODELS = CASES / "models"  # a model library in the kit's layout; the stub reads no models


def clean_environment():
    """No jobserver of an outer make reaches the runs of a test."""
    return {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def characterise(tmp_path, ceiling=1000, **stub):
    """Runs lexadd-char on the made-up demo_ao21 cell with the stub in place of ngspice."""
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir(parents=True, exist_ok=True)
    binary.write_text(f'#!/bin/sh\nexec python3 {CASES / "stub_ngspice.py"} "$@"\n')
    binary.chmod(0o755)
    environment = {**clean_environment(), "PATH": f"{binary.parent}:{os.environ['PATH']}",
                   "STUB_CELL": str(DEMO / "cell.json"), "STUB_LOG": str(tmp_path / "calls"), "PDK_ROOT": str(MODELS)}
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


def test_stopped_job_gives_its_slots_back_and_ends_ngspice(tmp_path):
    """SIGTERM while three decks hang: the two borrowed jobserver slots come back and no ngspice is left."""
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text(f'#!/bin/sh\nexec python3 {CASES / "stub_ngspice.py"} "$@"\n')
    binary.chmod(0o755)
    fifo = tmp_path / "jobserver"
    os.mkfifo(fifo)
    keeper = os.open(fifo, os.O_RDWR | os.O_NONBLOCK)
    os.write(keeper, b"++")
    pids = tmp_path / "pids"
    environment = {**clean_environment(), "PATH": f"{binary.parent}:{os.environ['PATH']}", "PDK_ROOT": str(MODELS),
                   "STUB_CELL": str(DEMO / "cell.json"), "STUB_PIDS": str(pids), "STUB_HANG": "1",
                   "MAKEFLAGS": f" -j3 --jobserver-auth=fifo:{fifo}"}
    job = subprocess.Popen(
        [str(CHAR), "--cell", str(DEMO / "cell.json"), "--netlist", str(DEMO / "demo_ao21.spice"),
         "--lef", str(DEMO / "demo_ao21.lef"), "--limits", str(ROOT / "signoff" / "lexadd.limits.toml"),
         "--corner", "tt_025C_1v80", "--out", str(tmp_path / "x.lib"), "--run", str(tmp_path / "run"),
         "--max-transients", "1000", "--deck-transients", "4"], env=environment, stderr=subprocess.PIPE, text=True)
    try:
        # the leakage deck and three hanging decks; at most 600 looks, 0.1 s apart
        for _ in range(600):
            if pids.exists() and len(pids.read_text().split()) == 4:
                break
            assert job.poll() is None, job.stderr.read()
            time.sleep(0.1)
        assert len(pids.read_text().split()) == 4
        job.terminate()
        assert job.wait(timeout=60) == -signal.SIGTERM
    finally:
        job.kill()
    tokens = os.read(keeper, 16)
    os.close(keeper)
    assert tokens == b"++"
    for pid in pids.read_text().split():
        assert not Path(f"/proc/{pid}").exists(), pid


def test_first_phase_over_the_ceiling_runs_nothing(tmp_path):
    result, _ = characterise(tmp_path, ceiling=1)
    assert result.returncode != 0 and "over the ceiling" in result.stderr
    assert not (tmp_path / "calls").exists()


@pytest.mark.parametrize("mode, says", [("missing", "no output"), ("garbled", "garbled line"),
                                        ("truncated", "before the window's end"), ("status", "ngspice failed"),
                                        ("error", "ngspice reported")])
def test_broken_ngspice_output_fails_naming_the_deck(tmp_path, mode, says):
    result, out = characterise(tmp_path, **{"break": mode})
    assert result.returncode != 0
    assert says in result.stderr and "phase1_deck1.sp" in result.stderr, result.stderr
    assert "demo_ao21 tt_025C_1v80" in result.stderr, result.stderr
    assert not out.exists()


def run_together(commands, timeout):
    """Starts the commands at once and waits for each; they share the cores of a CI run."""
    started = [subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                env=clean_environment()) for command in commands]
    results = []
    for process in started:
        stdout, stderr = process.communicate(timeout=timeout)
        results.append(subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr))
    return results


def extracted(cell):
    netlist = BUILD / "extracted" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is missing; make extract builds it"
    return netlist


def char_command(cell, corner, run, cell_json=None):
    return [str(CHAR), "--cell", str(cell_json or ROOT / "cells" / cell / "cell.json"), "--netlist", str(extracted(cell)),
            "--lef", str(BUILD / "lef" / f"{cell}.lef"), "--limits", str(ROOT / "signoff" / "lexadd.limits.toml"),
            "--corner", corner, "--run", str(run), "--max-transients", "1000"]


@pytest.mark.parametrize("plant, says", [("load:2", "no such device or model name"),
                                         ("pwl:3", "non-increasing PWL time points")])
def test_failed_alter_fails_naming_the_transient(tmp_path, plant, says):
    """ngspice reports these on stderr only, exits 0 and repeats the previous stimulus."""
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    wrapper = tmp_path / "bin" / "ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f'#!/bin/sh\nexec python3 {CASES / "plant_ngspice.py"} "$@"\n')
    wrapper.chmod(0o755)
    environment = {**clean_environment(), "PATH": f"{wrapper.parent}:{os.environ['PATH']}", "REAL_NGSPICE": real,
                   "PLANT": plant, "PLANT_DECK": "phase1_deck1.sp"}
    out = tmp_path / "xor.lib"
    result = subprocess.run(char_command("lexadd__xor2_4t_1", "tt_025C_1v80", tmp_path / "run") + ["--out", str(out)],
                            capture_output=True, text=True, env=environment, timeout=300)
    assert result.returncode != 0
    index = plant.split(":")[1]
    assert says in result.stderr, result.stderr
    assert "lexadd__xor2_4t_1 tt_025C_1v80:" in result.stderr and "phase1_deck1.sp" in result.stderr, result.stderr
    assert re.search(r"in transient %s \([AB] (rise|fall), .*slew [\d.]+ ps, load [\d.]+ fF\)" % index, result.stderr), result.stderr
    assert not out.exists()


def test_dc_start_after_the_leakage_deck_matches_a_fresh_process(tmp_path):
    """X of the 4T XOR at A = B = 0 from the DC operating point is a gmin artefact (about 0.2 V at ngspice's
    default, near 0 at the leakage deck's 1e-15), so a gmin carried over from the leakage deck would show."""
    cell = "lexadd__xor2_4t_1"
    result = subprocess.run(char_command(cell, "tt_025C_1v80", tmp_path / "run", CASES / "xor_dc_start.json")
                            + ["--grid-point", "0,0"], capture_output=True, text=True, env=clean_environment(), timeout=300)
    assert result.returncode == 0, result.stderr
    rows = [line.split("\t") for line in result.stdout.splitlines()]
    assert rows[0][7] == "start_v"
    from_zero = [float(row[7]) for row in rows[1:] if row[1] == "rise" and row[2] == "0" and row[4] == "X"]
    assert len(from_zero) == 2, result.stdout

    deck = tmp_path / "op.sp"
    deck.write_text((CASES / "xor_dc_op.sp").read_text().format(
        combined=Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined", netlist=extracted(cell)))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    levels = dict(re.findall(r"^level_x_(\w+) (\S+)", run.stdout, re.M))
    assert run.returncode == 0 and len(levels) == 2, run.stdout + run.stderr
    default, small = float(levels["default"]), float(levels["small_gmin"])
    assert abs(default - small) > 0.1, levels
    for level in from_zero:
        assert level == pytest.approx(default, abs=1e-3), (level, levels)


def test_one_job_over_two_workers_gives_identical_liberty(tmp_path):
    cell, corner = "lexadd__xor2_4t_1", "ff_n40C_1v95"
    commands = []
    for jobs in (1, 2):
        variables = [f"CHAR={CHAR}", f"CELL_JSON={ROOT / 'cells' / cell / 'cell.json'}", f"NETLIST={extracted(cell)}",
                     f"LEF={BUILD / 'lef' / f'{cell}.lef'}", f"LIMITS={ROOT / 'signoff' / 'lexadd.limits.toml'}",
                     f"CORNER={corner}", f"OUT={tmp_path / f'j{jobs}' / 'out.lib'}", f"RUN={tmp_path / f'run{jobs}'}",
                     "DECK_TRANSIENTS=16"]
        commands.append(["make", "-s", "-j", str(jobs), "-f", str(CASES / "split.mk")] + variables)
    for jobs, result in zip((1, 2), run_together(commands, timeout=600)):
        assert result.returncode == 0, result.stderr
        workers = sorted(path.name for path in (tmp_path / f"run{jobs}").iterdir())
        assert workers == ["worker0", "worker1"][:jobs], workers
    assert (tmp_path / "j1" / "out.lib").read_bytes() == (tmp_path / "j2" / "out.lib").read_bytes()


def test_ten_picosecond_step_against_one(tmp_path):
    """One grid point of the extracted 28T adder at tt, every edge and side state, at both maximum steps."""
    cell = "lexadd__fa_cmos28_1"
    netlist = extracted(cell)
    rows = {}
    steps = ("1e-11", "1e-12")
    commands = [[str(CHAR), "--cell", str(ROOT / "cells" / cell / "cell.json"), "--netlist", str(netlist),
                 "--lef", str(BUILD / "lef" / f"{cell}.lef"), "--limits", str(ROOT / "signoff" / "lexadd.limits.toml"),
                 "--corner", "tt_025C_1v80", "--run", str(tmp_path / step), "--max-transients", "100",
                 "--max-step", step, "--grid-point", "2,2"] for step in steps]
    for step, result in zip(steps, run_together(commands, timeout=900)):
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        assert lines[0].split("\t")[5:7] == ["delay_ps", "slew_ps"]
        rows[step] = {tuple(line.split("\t")[:5]): [float(v) for v in line.split("\t")[5:7]] for line in lines[1:]}
    assert rows["1e-11"].keys() == rows["1e-12"].keys() and len(rows["1e-11"]) >= 24
    for key, (delay, slew) in rows["1e-11"].items():
        fine_delay, fine_slew = rows["1e-12"][key]
        assert delay == pytest.approx(fine_delay, abs=1.0), key
        assert slew == pytest.approx(fine_slew, abs=2.0), key


def test_wait_at_ngspice_step_against_one_picosecond(tmp_path):
    """The 16T adder's states entered by a falling input, with a 20 ns wait, at one grid point at tt: the
    engine, whose wait runs at ngspice's own step, against a run at a 1 ps step throughout. Each delay and
    slew must agree within 1%, a fifth of signoff's 5%."""
    cell = "lexadd__fa_hybrid16_1"
    runs = {"engine": [], "fine": ["--wait", "max", "--max-step", "1e-12"]}
    commands = [[str(CHAR), "--cell", str(ROOT / "cells" / cell / "cell.json"), "--netlist", str(extracted(cell)),
                 "--lef", str(BUILD / "lef" / f"{cell}.lef"), "--limits", str(ROOT / "signoff" / "lexadd.limits.toml"),
                 "--corner", "tt_025C_1v80", "--run", str(tmp_path / name), "--max-transients", "100",
                 "--grid-point", "2,2", "--entry-wait", "20e-9"] + extra for name, extra in runs.items()]
    rows = {}
    for name, result in zip(runs, run_together(commands, timeout=900)):
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        assert lines[0].split("\t")[3:7] == ["entry", "output", "delay_ps", "slew_ps"]
        rows[name] = {tuple(line.split("\t")[:5]): [float(v) for v in line.split("\t")[5:7]]
                      for line in lines[1:] if line.split("\t")[3] != "-1"}
    assert rows["engine"].keys() == rows["fine"].keys() and len(rows["engine"]) >= 16
    for key, (delay, slew) in rows["engine"].items():
        fine_delay, fine_slew = rows["fine"][key]
        assert delay == pytest.approx(fine_delay, rel=0.01), key
        assert slew == pytest.approx(fine_slew, rel=0.01), key


def test_cpl_first_point_against_one_picosecond(tmp_path):
    """lexadd__fa_cpl32_1 at ff_n40C_1v95, slew 10 ps and 0.5 fF: A to COUT rise (when B&!CIN | !B&CIN) in both
    side states at a 1 ps step, against the committed table entries. A table faster than the slower side state
    by more than 5% or 2 ps is a miss, which signoff/pending lists as an accuracy: row while it lasts; a listed
    row with no miss fails too."""
    cell, corner, when = "lexadd__fa_cpl32_1", "ff_n40C_1v95", "B&!CIN | !B&CIN"
    result = subprocess.run(char_command(cell, corner, tmp_path / "run") + ["--max-step", "2e-12", "--grid-point", "0,0"],
                            capture_output=True, text=True, env=clean_environment(), timeout=900)
    assert result.returncode == 0, result.stderr
    lines = [line.split("\t") for line in result.stdout.splitlines()]
    assert lines[0][:7] == ["input", "edge", "side", "entry", "output", "delay_ps", "slew_ps"]
    # Side states: B=1 CIN=0 is 2, B=0 CIN=1 is 4
    rows = [row for row in lines[1:] if row[0] == "A" and row[1] == "rise" and row[4] == "COUT"]
    assert sorted(row[2] for row in rows) == ["2", "4"], rows
    liberty = ROOT / "lib" / f"lexadd__{corner}.lib"
    pending = pending_keys()
    for kind, column, table in (("delay", 5, "cell_rise"), ("slew", 6, "rise_transition")):
        cell_ps = max(float(row[column]) for row in rows)
        table_ps = 1e3 * chain.liberty_table(liberty, cell, "COUT", "A", when, table)[2][0][0]
        missed = table_ps < cell_ps - max(2.0, 0.05 * cell_ps)
        key = f"accuracy:{cell}/{corner}/{kind}/A-COUT@{when.replace(' ', '')}/rise/0,0"
        assert missed == (key in pending), (key, cell_ps, table_ps, "a miss needs its row" if missed else "the row is stale")


def test_every_deck_ran_at_its_corner_temperature():
    """make lib runs every cell and corner at once; each ngspice process must simulate at its own corner's
    temperature, which a circuit shared between workers would not."""
    corners = tomllib.loads((ROOT / "signoff" / "lexadd.limits.toml").read_text())["corner"]
    for corner in corners:
        logs = sorted((BUILD / "char").glob(f"*/{corner['name']}/worker*/*.log"))
        assert logs, f"no ngspice logs for {corner['name']} in build/char"
        for log in logs:
            temperatures = {float(value) for value in re.findall(r"analysis at TEMP = (\S+)", log.read_text())}
            assert temperatures == {float(corner["temp"])}, (log, temperatures)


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
        capture_output=True, text=True, env={**clean_environment(), "PDK_ROOT": str(MODELS)}, timeout=60)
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


XNOR = CASES / "xnor2_4t"


def xnor_commands(tmp_path, extra):
    """lexadd-char on the schematic 4T XNOR at ss_125C_1v60, as cell.json has it and with entered_by_rise
    taken out, so that A = B = 1 starts from the DC operating point."""
    described = json.loads((XNOR / "cell.json").read_text())
    assert described["entered_by_rise"] == [["A", "B"]]
    del described["entered_by_rise"]
    without = tmp_path / "without_entry.json"
    without.write_text(json.dumps(described))
    return {name: [str(CHAR), "--cell", str(cell_json), "--netlist", str(XNOR / "xnor2_4t.spice"),
                   "--lef", str(XNOR / "xnor2_4t.lef"), "--limits", str(ROOT / "signoff" / "lexadd.limits.toml"),
                   "--corner", "ss_125C_1v60", "--run", str(tmp_path / f"run_{name}"), "--max-transients", "1000"]
            + extra(name) for name, cell_json in (("entered", XNOR / "cell.json"), ("dc", without))}


def test_rising_entry_starts_at_the_weak_high(tmp_path):
    """XN out of A = B = 1 starts one block period (10 ns) after one rising input at the pass nfets' weak
    high, about 0.94 V, and from the DC operating point at 1.60 V, which the entered run times too."""
    commands = xnor_commands(tmp_path, lambda name: ["--grid-point", "2,2"])
    rows = {}
    for name, result in zip(commands, run_together(commands.values(), timeout=300)):
        assert result.returncode == 0, result.stderr
        lines = [line.split("\t") for line in result.stdout.splitlines()]
        assert lines[0] == ["input", "edge", "side", "entry", "output", "delay_ps", "slew_ps", "start_v"]
        rows[name] = lines[1:]

    # A falls with B = 1 (side 2) and B falls with A = 1 (side 1)
    out_of_high = {("A", "2"), ("B", "1")}
    out = [row for row in rows["entered"] if row[1] == "fall" and (row[0], row[2]) in out_of_high]
    assert sorted((row[0], row[3]) for row in out) == [("A", "-1"), ("A", "0"), ("A", "1"), ("B", "-1"), ("B", "0"), ("B", "1")], out
    entered = [row for row in out if row[3] != "-1"]
    for row in entered:
        assert 0.80 < float(row[7]) < 1.0, row
    from_dc = [row for row in rows["dc"] if row[1] == "fall" and (row[0], row[2]) in out_of_high]
    assert len(from_dc) == 2 and all(row[3] == "-1" for row in from_dc), from_dc
    for row in from_dc:
        assert float(row[7]) > 1.55, row
    assert sorted(row for row in out if row[3] == "-1") == sorted(from_dc)

    # The stated swing, 0.1 V and 0.45 VDD, holds here: XN's strong low and its entered weak high
    lows = [float(row[7]) for row in rows["entered"] if row[1] == "rise" and (row[0], row[2]) in out_of_high]
    assert len(lows) == 2 and max(lows) < 0.1, lows
    assert min(float(row[7]) for row in entered) > 0.45 * 1.6


def test_rising_entry_gives_the_tables_out_of_the_weak_high(tmp_path):
    """The full ss_125C_1v60 Liberty of the 4T XNOR: XN's falls out of A = B = 1 (the positive-unate falls of
    A and B) are timed from the DC operating point and one block period after each rising entry, and each
    table holds the slowest way. The delays hold the DC start, from 1.60 V against the entered weak high near
    0.94 V, within 0.5% of a run without the entry group (whose windows differ); the slews hold the entries'
    where those are slower, by over 5% at some grid points; every other timing table is equal."""
    commands = xnor_commands(tmp_path, lambda name: ["--out", str(tmp_path / name / "xnor2_4t.lib")])
    for result in run_together(commands.values(), timeout=900):
        assert result.returncode == 0, result.stderr
    for name in commands:
        assert (tmp_path / name / "xnor2_4t.failed").read_text() == "", name

    decks = "".join(path.read_text() for path in (tmp_path / "run_entered").glob("worker*/phase*.sp"))
    for input_name, other in (("A", "B"), ("B", "A")):
        for entry in ("A", "B"):
            assert f"* {input_name} fall, {other}=1, entered by {entry} rising," in decks, (input_name, entry)
        assert f"* {input_name} fall, {other}=1, slew" in decks, input_name
    assert "falling" not in decks
    dc_decks = "".join(path.read_text() for path in (tmp_path / "run_dc").glob("worker*/phase*.sp"))
    assert "entered by" not in dc_decks

    liberty = {name: (tmp_path / name / "xnor2_4t.lib").read_text() for name in commands}
    for related in ("A", "B"):
        for sense in ("positive_unate", "negative_unate"):
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                entered, dc = (table(liberty[run], related, sense, name) for run in ("entered", "dc"))
                assert entered and dc and len(entered) == 5 and all(len(row) == 5 for row in entered), (related, sense, name)
                pairs = [(e, d) for e_row, d_row in zip(entered, dc) for e, d in zip(e_row, d_row)]
                if sense == "positive_unate" and name == "cell_fall":
                    assert all(e == pytest.approx(d, rel=0.005) for e, d in pairs), (related, entered, dc)
                elif sense == "positive_unate" and name == "fall_transition":
                    assert all(e >= d * (1 - 0.005) for e, d in pairs), (related, entered, dc)
                    assert any(e > 1.05 * d for e, d in pairs), (related, entered, dc)
                else:
                    assert entered == dc, (related, sense, name)
