"""The history bench (bench/history): tables out of states entered by one input, against the cell after a long
hold, one clock period after each entry and the longer holds of history.toml."""

import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("LEXADD_BUILD", ROOT / "build")).resolve()
CASES = ROOT / "tests" / "cases" / "history"
sys.path.insert(0, str(ROOT / "bench" / "history"))
import history  # noqa: E402

XOR = "lexadd__xor2_4t_1"
HYBRID = "lexadd__fa_hybrid16_1"
SMALL_LIBERTY = CASES / f"{XOR}.lib"
TYPICAL_LIBERTY = ROOT / "lib" / "lexadd__tt_025C_1v80.lib"
VDD = 1.8
CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": VDD, "temp": 25}


def settings():
    return history.read_settings()


def xor_job(point=(2, 2), liberty=SMALL_LIBERTY, hold=None):
    cell = history.read_cell(XOR)
    ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    return history.plan(cell, ports, Path("nokit.spice"), history.read_liberty(liberty), settings(), point, hold)


# VERDICT
@pytest.mark.parametrize("cell_ps, table_ps, missed", [
    (100.0, 95.01, False), (100.0, 94.99, True),   # 5% of the cell, 5 ps
    (30.0, 28.01, False), (30.0, 27.99, True),     # 2 ps, above 5% of the cell (1.5 ps)
    (30.0, 400.0, False)])                         # a slower table is expected
def test_verdict_on_either_side_of_the_allowance(cell_ps, table_ps, missed):
    assert history.misses(cell_ps, table_ps) is missed


# EXPRESSIONS
def test_liberty_expressions_by_the_order_of_operators():
    levels = {"A": 1, "B": 0, "C": 1}
    assert history.evaluate("A | B & !C", levels) == 1
    assert history.evaluate("!A ^ C", levels) == 1
    assert history.evaluate("A B' C", levels) == 1
    assert history.evaluate("(A | B) & !C", levels) == 0
    assert history.evaluate("B&!C | !B&C", levels) == 1
    # ^ binds before &, in both orders of the two operators
    assert history.evaluate("A ^ B & C", {"A": 1, "B": 0, "C": 0}) == 0
    assert history.evaluate("A & B ^ C", {"A": 0, "B": 0, "C": 1}) == 0
    for garbled in ("A &", "(A | B", "A | D", "A ) B"):
        with pytest.raises(history.BenchError):
            history.evaluate(garbled, levels)


# CASES
def described(cell, found):
    return [(case.describe(), [(output, history.EDGES[rising]) for output, rising in history.toggled(cell, case)])
            for case in found]


def test_edges_out_of_the_xor_held_state_by_hand():
    cell = history.read_cell(XOR)
    found = history.cases(cell, [settings().period])
    expected = []
    for edge, side in (("A rising", "B=0"), ("B rising", "A=0")):
        for entry in ("dc", "A falling 10 ns", "B falling 10 ns"):
            expected.append((f"{edge}, {side}, {entry}", [("X", "rise")]))
    assert described(cell, found) == expected
    for entry in ("dc", "A falling 10 ns", "B falling 10 ns"):
        assert sum(case.history() == entry for case in found) == 2
    # A deck of one hold: the entries alone
    held = history.cases(cell, [3e-6], dc=False)
    assert [case.history() for case in held] == ["A falling 3 us", "B falling 3 us"] * 2
    assert [case.history_key() for case in held[:2]] == ["A-fall-3us", "B-fall-3us"]


def test_edges_out_of_the_hybrid_held_state_by_hand():
    cell = history.read_cell(HYBRID)
    found = history.cases(cell, [settings().period])
    # A = B = 0: A or B rising with CIN 0 and 1, CIN rising and falling; SUM always, COUT when it toggles
    by_edge = [("A rising, B=0 CIN=0", [("SUM", "rise")]), ("A rising, B=0 CIN=1", [("COUT", "rise"), ("SUM", "fall")]),
               ("B rising, A=0 CIN=0", [("SUM", "rise")]), ("B rising, A=0 CIN=1", [("COUT", "rise"), ("SUM", "fall")]),
               ("CIN rising, A=0 B=0", [("SUM", "rise")]), ("CIN falling, A=0 B=0", [("SUM", "fall")])]
    expected = [(f"{edge}, {entry}", outputs) for edge, outputs in by_edge
                for entry in ("dc", "A falling 10 ns", "B falling 10 ns")]
    assert described(cell, found) == expected
    for entry in ("dc", "A falling 10 ns", "B falling 10 ns"):
        assert sum(len(history.toggled(cell, case)) for case in found if case.history() == entry) == 8


def test_hybrid_arcs_take_the_when_of_their_side_state():
    cell = history.read_cell(HYBRID)
    library = history.read_liberty(TYPICAL_LIBERTY)
    whens = {}
    for case in history.cases(cell, [settings().period]):
        for output, rising in history.toggled(cell, case):
            arc, when = history.find_arc(library, cell, output, case, rising)
            whens[(case.input, history.EDGES[case.rising], case.side_text(), output)] = (when, arc.attributes["timing_sense"])
    assert whens == {
        ("A", "rise", "B=0 CIN=0", "SUM"): ("!B&!CIN | B&CIN", "positive_unate"),
        ("A", "rise", "B=0 CIN=1", "SUM"): ("B&!CIN | !B&CIN", "negative_unate"),
        ("A", "rise", "B=0 CIN=1", "COUT"): ("B&!CIN | !B&CIN", "positive_unate"),
        ("B", "rise", "A=0 CIN=0", "SUM"): ("!A&!CIN | A&CIN", "positive_unate"),
        ("B", "rise", "A=0 CIN=1", "SUM"): ("A&!CIN | !A&CIN", "negative_unate"),
        ("B", "rise", "A=0 CIN=1", "COUT"): ("A&!CIN | !A&CIN", "positive_unate"),
        ("CIN", "rise", "A=0 B=0", "SUM"): ("!A&!B | A&B", "positive_unate"),
        ("CIN", "fall", "A=0 B=0", "SUM"): ("!A&!B | A&B", "positive_unate")}


# ENTRY TIMING
def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    numbers = [float(field) for field in re.search(r"pwl\((.*)\)", line)[1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level_crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


@pytest.mark.parametrize("point", [(0, 0), (2, 2), (4, 4)])
def test_measured_edge_crosses_one_period_after_the_entry(point):
    job = xor_job(point)
    chosen = settings()
    cell = job.cell
    deck = history.deck_text(cell, job.ports, CORNER, "nokit.spice", os.environ["PDK_ROOT"], job.cases,
                             chosen.loads[point[1]], job.times, chosen, "run.txt")
    slew = chosen.slews[point[0]]
    for index, case in enumerate(job.cases):
        measured = pwl_points(deck, f"v{history.node(case.input, index)}")
        edge = level_crossings(measured, VDD / 2)[-1]
        assert edge == pytest.approx(job.times.edge_start + slew / 1.2, abs=1e-15)
        # 20% to 80% of the ramp is the table's slew
        low, high = level_crossings(measured, 0.2 * VDD)[-1], level_crossings(measured, 0.8 * VDD)[-1]
        assert high - low == pytest.approx(slew, abs=1e-15)
        if case.entry:
            entered = level_crossings(pwl_points(deck, f"v{history.node(case.entry, index)}"), VDD / 2)
            assert edge - entered[0] == pytest.approx(chosen.period, abs=1e-15)
            assert (len(entered) == 2) == (case.entry == case.input)
        else:
            for name in cell.inputs:
                points = pwl_points(deck, f"v{history.node(name, index)}")
                assert len(level_crossings(points, VDD / 2)) == (name == case.input)
                assert points[0][1] == VDD * case.start()[name]


def control_lines(deck):
    return deck[deck.index(".control"):].splitlines()


def test_deck_of_one_hold_waits_between_two_stops():
    """The measured edge crosses 50% of VDD 3 us after the entry; the run stops once the entry has had the window to
    settle and ten and a half steps before the edge, with ngspice's own step between."""
    chosen = settings()
    job = xor_job((0, 0), hold=3e-6)
    assert job.name() == f"{XOR}_0_0_3us" and {case.entry for case in job.cases} == {"A", "B"}
    deck = history.deck_text(job.cell, job.ports, CORNER, "nokit.spice", os.environ["PDK_ROOT"], job.cases,
                             chosen.loads[0], job.times, chosen, "run.txt")
    times = job.times
    window = times.stop - times.edge_start
    assert times.settled == pytest.approx(times.entry_start + times.ramp + window, abs=1e-18)
    assert times.resumed == pytest.approx(times.edge_start - 10.5 * 5e-12, abs=1e-18)
    for index, case in enumerate(job.cases):
        measured = pwl_points(deck, f"v{history.node(case.input, index)}")
        entered = level_crossings(pwl_points(deck, f"v{history.node(case.entry, index)}"), VDD / 2)
        assert level_crossings(measured, VDD / 2)[-1] - entered[0] == pytest.approx(3e-6, abs=1e-15)
        assert len(measured) == 5
    lines = control_lines(deck)
    first, second = lines.index(f"stop when time > {times.settled:.12g}"), lines.index(f"stop when time > {times.resumed:.12g}")
    assert lines[first + 1] == f"tran 5e-12 {times.stop:.12g}"
    assert lines[first + 1:second + 3] == [lines[first + 1], "delete all", lines[second], "set nostepsizelimit", "resume"]
    assert lines[second + 3:second + 6] == ["delete all", "unset nostepsizelimit", "resume"]
    assert "set numdgt=15" in lines
    # The deck of the dc history and one period runs at the maximum step throughout
    period = xor_job((0, 0))
    plain = history.deck_text(period.cell, period.ports, CORNER, "nokit.spice", os.environ["PDK_ROOT"], period.cases,
                              chosen.loads[0], period.times, chosen, "run.txt")
    assert not any(line.startswith("stop") for line in control_lines(plain))
    assert f"tran 5e-13 {period.times.stop:.12g} 0 5e-12" in control_lines(plain)


def test_hold_too_short_for_its_wait_fails():
    """The shortest hold with a free wait is the entry's ramp, the window and ten and a half steps."""
    chosen = settings()
    job = xor_job((0, 0), hold=3e-6)
    arcs = [arc for arc, _ in job.arcs.values()]
    window = job.times.stop - job.times.edge_start
    shortest = job.times.ramp + window + 10.5 * job.times.step
    assert history.timing(chosen, (0, 0), arcs, shortest * 1.001).resumed is not None
    with pytest.raises(history.BenchError, match="too short"):
        history.timing(chosen, (0, 0), arcs, shortest * 0.999)


def test_steps_in_the_measured_window():
    times = history.Timing(ramp=16e-12, entry_start=100e-12, edge_start=1e-2, stop=1e-2 + 2e-9, step=5e-12)
    before = [0.0, 5e-3, 1e-2]
    steps = [1e-2 + i * 5e-12 for i in range(1, 401)]
    history.check_window_steps(before + steps, times)
    # 15 digits a centisecond in: 1e-17 s either way
    history.check_window_steps(before + [time + (1e-17 if i % 2 else -1e-17) for i, time in enumerate(steps)], times)
    late = before + steps[:10] + [steps[10] + 0.01e-12] + [time + 0.01e-12 for time in steps[11:]]
    with pytest.raises(history.BenchError, match="a step of 5.010 ps"):
        history.check_window_steps(late, times)


def test_model_section_written_out(tmp_path):
    """The tt section of the kit's library as whole-path cards, a called section in place, and a garbled card,
    a missing section or a missing library failing."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    cards = history.model_cards(library, "tt")
    includes = [card.split()[1] for card in cards if card.startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).exists() for path in includes)
    assert any(path.endswith("parameters_fet_tt.spice") for path in includes)
    assert ".param mismatch_factor=1" in cards
    own = tmp_path / "models.lib"
    own.write_text(f".lib outer\n.param a=1\n.lib {library} tt\n.endl outer\n.lib broken\n.option x=1\n.endl broken\n")
    assert history.model_cards(own, "outer")[1:] == cards
    for section, says in (("broken", "not a card"), ("nokit", "no section")):
        with pytest.raises(history.BenchError, match=says):
            history.model_cards(own, section)
    with pytest.raises(history.BenchError):
        history.model_cards(tmp_path / "nokit.lib", "tt")


# LIBERTY
def test_table_values_at_exact_grid_points():
    job = xor_job((4, 1))
    arcs = {job.cases[index].input: arc for (index, _), (arc, _) in job.arcs.items()}
    # Bases 0.1 ns (A to X rise, when !B) and 0.9 ns (B to X rise, when !A), 0.01 ns a slew step, 0.001 ns a load step
    assert arcs["A"].delay == pytest.approx(0.141e-9, abs=1e-18)
    assert arcs["B"].delay == pytest.approx(0.941e-9, abs=1e-18)
    assert arcs["A"].when == "!B" and arcs["B"].when == "!A"
    # X is reduced-swing, so its slew is not compared
    assert arcs["A"].slew is None


def edited(tmp_path, old, new, count=1):
    text = SMALL_LIBERTY.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


def test_garbled_or_missing_liberty_fails(tmp_path):
    with pytest.raises(history.BenchError, match="nokit"):
        history.read_liberty(tmp_path / "nokit.lib")
    for old, new in (("    }\n  }\n}\n", "    }\n  }\n"),                     # unclosed group
                     ('when : "!B";', 'when : "!B"'),                         # no ;
                     ('"0.1000, 0.1010', '"0.1000, 0.10x0'),                  # a value
                     ('time_unit : "1ns";', 'time_unit : "1us";'),            # a unit
                     ('related_pin : "A";', 'related_pin : "A;')):            # an open string
        with pytest.raises(history.BenchError):
            xor_job(liberty=edited(tmp_path, old, new))


def test_missing_arc_or_table_or_another_grid_fails(tmp_path):
    with pytest.raises(history.BenchError, match="A rising, B=0"):
        xor_job(liberty=edited(tmp_path, 'timing_sense : "positive_unate";\n        when : "!B";',
                               'timing_sense : "negative_unate";\n        when : "!B";'))
    with pytest.raises(history.BenchError, match="cell_rise"):
        xor_job(liberty=edited(tmp_path, "cell_rise (", "cell_rose ("))
    with pytest.raises(history.BenchError, match="not the grid"):
        xor_job(liberty=edited(tmp_path, 'index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");\n          values ("0.1000',
                               'index_2 ("0.0005, 0.002, 0.009, 0.025, 0.07");\n          values ("0.1000'))
    with pytest.raises(history.BenchError, match="5 by 5"):
        xor_job(liberty=edited(tmp_path, '"0.1000, 0.1010, 0.1020, 0.1030, 0.1040"', '"0.1000, 0.1010, 0.1020, 0.1030"'))


# WAVEFORMS
def ramp_wave(times, middle, full, rising, top=VDD):
    values = []
    for time in times:
        level = min(1.0, max(0.0, 0.5 + (time - middle) / full))
        values.append(top * (level if rising else 1 - level))
    return values


def synthetic(job, output_delay=100e-12, output_top=VDD, output_start=0.0):
    """Every measured input a ramp at the deck's edge, every output a ramp 0.6 ns long crossing 50% output_delay
    after its input."""
    step = 1e-12
    start = job.times.edge_start - 1e-9
    times = [start + i * step for i in range(round((job.times.stop - start) / step) + 1)]
    middle = job.times.edge_start + job.times.ramp / 2
    waves = {}
    for index, case in enumerate(job.cases):
        waves[f"v({history.node(case.input, index)})"] = ramp_wave(times, middle, job.times.ramp, case.rising)
        for output, rising in history.toggled(job.cell, case):
            wave = ramp_wave(times, middle + output_delay, 0.6e-9 / 0.6, rising, output_top)
            waves[f"v({history.node(output, index)})"] = [max(value, output_start) for value in wave]
    return times, waves


def test_measure_against_synthetic_waveforms():
    job = xor_job()
    rows = history.measure(job, CORNER, settings(), *synthetic(job))
    assert len(rows) == 6
    for row in rows:
        assert row.cell_delay_ps == pytest.approx(100.0, abs=0.01)
        assert row.cell_slew_ps is None and row.slew_item == "-"
    assert rows[0].delay_item == f"history:{XOR}/tt_025C_1v80/delay/A-X@!B/rise/2,2/dc"
    assert rows[1].delay_item == f"history:{XOR}/tt_025C_1v80/delay/A-X@!B/rise/2,2/A-fall-10ns"
    assert rows[1].history == "A falling 10 ns" and rows[1].side == "B=0"


def test_an_output_that_never_crosses_or_never_settles_fails():
    job = xor_job()
    # Stops short of 50%
    with pytest.raises(history.BenchError, match="A rising, B=0, dc: X never crosses"):
        history.measure(job, CORNER, settings(), *synthetic(job, output_top=0.49 * VDD))
    # Crosses, but ends 0.2 V short of the rail
    with pytest.raises(history.BenchError, match="ends at 1.6000 V"):
        history.measure(job, CORNER, settings(), *synthetic(job, output_top=VDD - 0.2))
    # Already past 50% when the edge starts
    with pytest.raises(history.BenchError, match="already past"):
        history.measure(job, CORNER, settings(), *synthetic(job, output_start=0.95))


def test_waveform_file_missing_or_garbled_fails(tmp_path):
    names = ["v(a_0)", "v(x_0)"]
    header = "time " + " ".join(names) + "\n"
    with pytest.raises(history.BenchError):
        history.read_waves(tmp_path / "nokit.txt", names)
    for name, text in {"garbled.txt": header + "0 0 0\n1e-12 0.1 0.x\n", "short.txt": header + "0 0 0\n1e-12 0.1\n",
                       "header.txt": "time v(a_0) v(y_0)\n0 0 0\n1e-12 0 0\n", "backwards.txt": header + "0 0 0\n0 0 0\n",
                       "empty.txt": ""}.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(history.BenchError):
            history.read_waves(tmp_path / name, names)


# TABLE AND PENDING
def rows_of(job):
    times, waves = synthetic(job)
    rows = history.measure(job, CORNER, settings(), times, waves)
    # The DC rows miss by 10 ps against a table at 100 ps minus 10 ps
    for row in rows:
        row.table_delay_ps = 90.0 if row.history == "dc" else 100.0
    return rows


def test_table_round_trip_and_a_wrong_verdict_fails(tmp_path):
    rows = rows_of(xor_job())
    path = tmp_path / "history.tsv"
    history.write_table(path, rows)
    assert history.read_table(path) == rows
    assert [row.verdict() for row in rows] == ["miss", "pass", "pass"] * 2
    text = path.read_text()
    (tmp_path / "wrong.tsv").write_text(text.replace("\tmiss\t", "\tpass\t", 1))
    with pytest.raises(history.BenchError, match="verdict"):
        history.read_table(tmp_path / "wrong.tsv")
    (tmp_path / "twice.tsv").write_text(text + text.splitlines()[1] + "\n")
    with pytest.raises(history.BenchError, match="twice"):
        history.read_table(tmp_path / "twice.tsv")


def settings_without_untimed(tmp_path):
    """history.toml with no [untimed] table."""
    path = tmp_path / "history.toml"
    text = history.SETTINGS.read_text()
    path.write_text(text[:text.index("[untimed]")])
    return path


def test_every_miss_needs_a_row_and_every_row_a_miss(tmp_path):
    plain = settings_without_untimed(tmp_path)
    table = tmp_path / "history.tsv"
    history.write_table(table, rows_of(xor_job()))
    pending = tmp_path / "pending"
    covering = f"history:{XOR}/*/delay/*/dc  the DC operating point holds X at 0 V"
    other = "lexadd:arcs:nokit/*  rows of other checks are not ours"

    pending.write_text(f"# SIGNOFF ITEMS NOT MET\n{covering}\n{other}\n")
    problems, missed = history.check(table, pending, plain)
    assert problems == [] and len(missed) == 2

    # A miss without a row
    pending.write_text(f"history:{XOR}/*/delay/A-X*/dc  the DC operating point holds X at 0 V\n{other}\n")
    problems, _ = history.check(table, pending, plain)
    assert problems == [f"history:{XOR}/tt_025C_1v80/delay/B-X@!A/rise/2,2/dc misses, and no row of {pending} covers it"]

    # A row without a miss
    stale = f"history:{XOR}/*/delay/*/A-fall-10ns  the entered state was faster once"
    pending.write_text(f"{covering}\n{stale}\n")
    problems, _ = history.check(table, pending, plain)
    assert problems == [f"history:{XOR}/*/delay/*/A-fall-10ns of {pending} covers no miss"]

    # A row without its reason
    pending.write_text(f"history:{XOR}/*/delay/*/dc  X low\n")
    with pytest.raises(history.BenchError, match="reason"):
        history.check(table, pending, plain)
    assert history.main(["check", "--table", str(table), "--pending", str(tmp_path / "nokit")]) == 2


def test_an_untimed_cell_and_corner_needs_its_row(tmp_path):
    table = tmp_path / "history.tsv"
    history.write_table(table, rows_of(xor_job()))
    covering = f"history:{XOR}/*/delay/*/dc  the DC operating point holds X at 0 V"
    untimed = {(cell, corner) for cell, names in settings().untimed.items() for corner in names}
    assert (XOR, "ss_n40C_1v60") in untimed and (HYBRID, "ss_n40C_1v60") in untimed
    pending = tmp_path / "pending"
    pending.write_text(covering + "\n")
    problems, _ = history.check(table, pending)
    assert sorted(problems) == sorted(f"{history.untimed_key(cell, corner)} misses, and no row of {pending} covers it"
                                      for cell, corner in untimed)
    pending.write_text(covering + "\nhistory:*/ss_n40C_1v60/untimed  R3: no arc out of A = B = 0 there\n")
    problems, missed = history.check(table, pending)
    assert problems == [] and len(missed) == 2 + len(untimed)


def test_an_untimed_cell_with_every_arc_fails(tmp_path, monkeypatch):
    """The committed typical Liberty has every arc out of A = B = 0 of the 4T XOR, so listing it as untimed there
    fails before any run."""
    if not (BUILD / "extracted" / f"{XOR}.spice").exists():
        pytest.fail("build/extracted is missing; make extract writes it")
    monkeypatch.setenv("LEXADD_BUILD", str(BUILD))
    path = tmp_path / "history.toml"
    text = history.SETTINGS.read_text()
    path.write_text(text[:text.index("[untimed]")] + f'[untimed]\n{XOR} = ["tt_025C_1v80"]\n')
    with pytest.raises(history.BenchError, match="take it off"):
        history.run("tt_025C_1v80", tmp_path / "tt.tsv", cells=[XOR], settings_path=path)


# SETTINGS
def test_settings_name_cells_with_a_group_and_points_on_the_grid():
    data = tomllib.loads(history.SETTINGS.read_text())
    chosen = settings()
    assert chosen.period == pytest.approx(10e-9)
    assert [tuple(point) for point in data["points"]] == [(0, 0), (2, 2), (4, 4)]
    assert chosen.holds == pytest.approx([30e-9, 300e-9, 3e-6, 30e-6, 300e-6, 3e-3])
    assert chosen.hold_points == [(0, 0)]
    for name in chosen.cells:
        assert history.read_cell(name).groups


def settings_with(tmp_path, **values):
    """history.toml with some keys replaced by TOML text."""
    text = history.SETTINGS.read_text()
    for key, value in values.items():
        text = re.sub(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.MULTILINE)
    path = tmp_path / "history.toml"
    path.write_text(text)
    return path


def test_holds_rise_from_the_period_and_come_with_points(tmp_path):
    assert history.read_settings(settings_with(tmp_path, holds_ns="[10.001, 30]")).holds == pytest.approx([10.001e-9, 30e-9])
    for holds, points in (("[10, 30]", "[[0, 0]]"),      # one period is not a longer hold
                          ("[30, 30]", "[[0, 0]]"),      # not rising
                          ("[300, 30]", "[[0, 0]]"),
                          ("[30]", "[]"),                # holds without points
                          ("[]", "[[0, 0]]"),            # points without holds
                          ("[30]", "[[0, 5]]"),          # off the grid
                          ('["30 ns"]', "[[0, 0]]")):    # garbled
        with pytest.raises(history.BenchError):
            history.read_settings(settings_with(tmp_path, holds_ns=holds, hold_points=points))
    assert history.read_settings(settings_with(tmp_path, holds_ns="[]", hold_points="[]")).holds == []


@pytest.mark.parametrize("seconds, name", [(10e-9, "10ns"), (999e-9, "999ns"), (1e-6, "1us"), (300e-6, "300us"),
                                           (3e-3, "3ms"), (0.5e-9, "500ps")])
def test_durations_in_the_largest_unit(seconds, name):
    assert history.duration(seconds) == name


def test_a_hold_too_short_for_its_point_fails_before_any_run(tmp_path, monkeypatch):
    """At slew 1.5 ns and 70 fF the 4T XOR's window leaves a hold of 10.5 ns no time to wait at ngspice's own
    step; the run names the point and the hold before it simulates."""
    if not (BUILD / "extracted" / f"{XOR}.spice").exists():
        pytest.fail("build/extracted is missing; make extract writes it")
    monkeypatch.setenv("LEXADD_BUILD", str(BUILD))
    path = settings_with(tmp_path, cells=f'["{XOR}"]', holds_ns="[10.5]", hold_points="[[4, 4]]")
    path.write_text(path.read_text().split("[untimed]")[0])
    with pytest.raises(history.BenchError, match=r"the hold of 10.5 ns is too short .* points 4,4"):
        history.run("tt_025C_1v80", tmp_path / "tt.tsv", settings_path=path)
    assert not (tmp_path / "tt_025C_1v80").exists()


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(history.BenchError, match="nokit"):
        history.run("nokit_025C_1v80", "unused.tsv")


# ONE REAL RUN
def test_xor_at_the_smallest_grid_point(tmp_path, monkeypatch):
    """The 4T XOR at tt, slew 10 ps and 0.5 fF. Each entry leaves X at its weak low, a pfet threshold above
    ground, for the measured edge to start from, so every entered X rise is faster than the one from the DC
    operating point with X at 0 V."""
    if not (BUILD / "extracted" / f"{XOR}.spice").exists():
        pytest.fail("build/extracted is missing; make extract writes it")
    monkeypatch.setenv("LEXADD_BUILD", str(BUILD))
    chosen = tomllib.loads(history.SETTINGS.read_text()) | {"cells": [XOR], "points": [[0, 0]], "holds_ns": [],
                                                            "hold_points": []}
    del chosen["untimed"]
    path = tmp_path / "history.toml"
    path.write_text("\n".join(f"{key} = {value!r}".replace("'", '"') for key, value in chosen.items()) + "\n")
    rows = history.run("tt_025C_1v80", tmp_path / "tt_025C_1v80.tsv", settings_path=path)
    assert len(rows) == 6
    assert history.read_table(tmp_path / "tt_025C_1v80.tsv") == rows
    for edge in ("A", "B"):
        dc = next(row for row in rows if row.input == edge and row.history == "dc")
        for row in rows:
            if row.input == edge and row.history != "dc":
                assert 0 < row.cell_delay_ps < dc.cell_delay_ps, row


def test_hybrid_three_microseconds_after_the_entry_at_ss_125C(tmp_path, monkeypatch):
    """The 16T adder at ss_125C_1v60, slew 10 ps and 0.5 fF, 3 us after A or B fell into A = B = 0, against the
    committed Liberty: no table is faster than the cell by more than 5% or 2 ps."""
    if not (BUILD / "extracted" / f"{HYBRID}.spice").exists():
        pytest.fail("build/extracted is missing; make extract writes it")
    chosen = settings()
    cell = history.read_cell(HYBRID)
    netlist = BUILD / "extracted" / f"{HYBRID}.spice"
    library = history.read_liberty(ROOT / "lib" / "lexadd__ss_125C_1v60.lib")
    job = history.plan(cell, history.subcircuit_ports(netlist, cell), netlist, library, chosen, (0, 0), 3e-6)
    corner = history.corners()["ss_125C_1v60"] | {"name": "ss_125C_1v60"}
    rows = history.simulate(job, corner, chosen, tmp_path, os.environ["PDK_ROOT"])
    assert len(rows) == 16
    slowest = max((row for row in rows if row.output == "COUT" and row.input == "B"), key=lambda row: row.cell_slew_ps)
    assert [key for row in rows for key in row.missed()] == [], (slowest.cell_slew_ps, slowest.table_slew_ps)
