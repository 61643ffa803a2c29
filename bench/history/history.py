"""History bench: the Liberty tables out of states entered by one input, against the cell after several histories.

    history.py run --corner NAME --out build/history/NAME.tsv [--jobs N]   every cell and grid point of history.toml
    history.py merge --out build/history/history.tsv PART.tsv...           one table for every corner
    history.py check --table build/history/history.tsv --pending signoff/pending

A cell whose cell.json names a group in entered_by_fall or entered_by_rise holds the states in which the
group is at that level (A = B = 0 of the 4T XOR and of the 16T adder, A = B = 1 of the 32T adder). lexadd-char
builds each table out of these states as the slowest of several histories. This bench times every input
edge out of each held state after each history in decks of its own, and compares the cell with the committed
Liberty (lib/lexadd__CORNER.lib) at the grid points of history.toml:

- dc: the cell starts at the DC operating point of the held state, which it has held for a long time.
- entered: for each member of the group, the cell starts at the DC operating point of the state in which that
  member alone is at the other level; the member's edge enters the held state, and the measured edge crosses
  50% of VDD exactly one period (lexadd_block's clock, 10 ns) after the entry does.
- held: the same entries, with the measured edge each hold of history.toml's `holds_ns` after the entry, at the
  grid points of `hold_points`. The weak node behind an entered state sinks by subthreshold current for
  microseconds, and an edge can be slowest at a hold between one period and the DC operating point.

The edges out of a held state are each member's edge leaving the held level, with every level of the other
inputs, and each other input's edge in both directions with the group held. Each output that the function
toggles is timed, 50% of VDD on the input to 50% on the output for delay and 20% to 80% of VDD for slew,
and compared with the arc of that input whose timing_sense and `when` take that side state. The slew of a
reduced-swing output (reduced_swing in cell.json) is not compared. A table faster than the cell by more than
the larger of 2 ps and 5% of the cell is a miss, and every miss needs a `history:` row in signoff/pending.
A table slower than the cell is expected, since it holds the slowest of several states and histories.

Each deck holds one cell at one corner and grid point, and the dc and entered histories or one hold: an
instance for every edge, side state and history, each with its own sources and loads, and one transient in
which every measured edge starts at the same time. A deck of one hold runs at the maximum step while the
entry settles (the measured window's length) and from ten and a half steps before the measured edge on, and
at ngspice's own step between, stopping twice (`stop when time >`, then `resume`) as lexadd-char does; a step
longer than the maximum after the measured edge starts fails the run. The kit's models are the cards of the
corner's process section of sky130.lib.spice, with method=gear and the default gmin as lexadd-char runs them;
inputs are straight ramps of the table's slew (20% to 80%), and every output carries the table's load. The
maximum time step is 5 ps at loads under 5 fF and 10 ps otherwise, as in lexadd-char. Every toggling output
must cross 50% of VDD and end within 10% of VDD of its new rail, or the run fails naming the case, and so does
a missing file or arc, an unreadable line or an ngspice complaint.

A cell and corner listed under [untimed] in history.toml, whose Liberty has no arcs out of the held state, is
not run: the check counts it as a miss of its own (history:CELL/CORNER/untimed) that signoff/pending must list,
and the run fails once that Liberty has every compared arc.

The bench does not time edges into the held states, states held by no group, grid points between those of
history.toml, holds at other grid points or between those of holds_ns, or the upper side of the tables (a table
far slower than the cell). signoff's arcs check times every grid point, after its own histories only.
"""

import argparse
import itertools
import json
import math
import os
import queue
import re
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "readers"))
import benchlib  # noqa: E402
from benchlib import BenchError  # noqa: E402
from readers import corners  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = Path(__file__).resolve().parent / "history.toml"
PENDING = ROOT / "signoff" / "pending"
END_MARK = "lexadd history run complete"
NGSPICE_TIMEOUT = 7200

# Start of the entry's ramp; the measured edge's starts one period later
ENTRY_START = 100e-12
# Window after the measured edge: the ramp, two delays and three slews of the slowest table, and at least this;
# an output that has not ended within 10% of its rail by then fails the run
SHORTEST_WINDOW = 2e-9
# Output end band, share of VDD
RAIL_SHARE = 0.10
# Allowance of a table faster than the cell
ALLOWED_PS = 2.0
ALLOWED_SHARE = 0.05

COLUMNS = ["cell", "corner", "slew_ps", "load_ff", "input", "input_edge", "side", "history", "output", "output_edge",
           "cell_delay_ps", "table_delay_ps", "cell_slew_ps", "table_slew_ps", "verdict", "delay_item", "slew_item"]
EDGES = {True: "rise", False: "fall"}


# SETTINGS
@dataclass
class Settings:
    cells: list
    points: list
    slews: list  # seconds
    loads: list  # farads
    period: float
    untimed: dict  # cell -> corners whose Liberty has no arcs out of the held state
    holds: list = ()        # seconds, each longer than the period
    hold_points: list = ()  # grid points at which the holds run


def read_settings(path=SETTINGS):
    try:
        data = tomllib.loads(Path(path).read_text())
        cells = [str(name) for name in data["cells"]]
        points = [(int(slew), int(load)) for slew, load in data["points"]]
        slews = [float(value) * 1e-9 for value in data["slews_ns"]]
        loads = [float(value) * 1e-12 for value in data["loads_pf"]]
        period = float(data["period_ns"]) * 1e-9
        untimed = {str(cell): [str(corner) for corner in names] for cell, names in data.get("untimed", {}).items()}
        holds = [float(value) * 1e-9 for value in data.get("holds_ns", [])]
        hold_points = [(int(slew), int(load)) for slew, load in data.get("hold_points", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise BenchError(f"{path}: {error}") from error
    for slew, load in points + hold_points:
        if not (0 <= slew < len(slews) and 0 <= load < len(loads)):
            raise BenchError(f"{path}: the point ({slew}, {load}) lies outside the grid")
    if not cells or not points or period <= 0:
        raise BenchError(f"{path}: no cells, no points or no period")
    if any(not after > before for before, after in zip([period] + holds, holds)):
        raise BenchError(f"{path}: the holds {', '.join(duration(hold) for hold in holds)} do not rise from the period")
    if bool(holds) != bool(hold_points):
        raise BenchError(f"{path}: holds_ns and hold_points come together")
    for cell in untimed:
        if cell not in cells:
            raise BenchError(f"{path}: the untimed cell {cell} is not among the cells")
    return Settings(cells, points, slews, loads, period, untimed, holds, hold_points)


def duration(seconds, separator=""):
    """10ns, 300ns, 1us, 30us, 1ms: in the largest unit in which the time is at least 1."""
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale * (1 - 1e-9):
            return f"{seconds / scale:.6g}{separator}{unit}"
    return f"{seconds * 1e12:.6g}{separator}ps"


def untimed_key(cell, corner):
    return f"history:{cell}/{corner}/untimed"


# BOOLEAN EXPRESSIONS
def evaluate(text, levels):
    """Liberty's Boolean expression, 0 or 1, under levels (name -> 0 or 1). Inversion (! or a trailing ') binds
    first, then ^, then & and juxtaposition, then | and +. An unknown name or a garbled expression fails."""
    tokens = re.findall(r"\w+|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise BenchError(f"the expression {text!r} ends too early")
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("(", "!") or re.fullmatch(r"\w+", peek()))):
            if peek() in ("&", "*"):
                take()
            value &= exclusive()
        return value

    def exclusive():
        value = inverse()
        while peek() == "^":
            take()
            value ^= inverse()
        return value

    def inverse():
        if peek() == "!":
            take()
            return 1 - inverse()
        value = atom()
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def atom():
        token = take()
        if token == "(":
            value = either()
            if take() != ")":
                raise BenchError(f"the expression {text!r} has an unclosed parenthesis")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in levels:
            return int(levels[token])
        raise BenchError(f"the expression {text!r} names {token!r}, which is not among {', '.join(levels)}")

    value = either()
    if position != len(tokens):
        raise BenchError(f"the expression {text!r} has {tokens[position]!r} where it should end")
    return value


# CELLS
@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict
    reduced: set
    supplies: dict  # name -> True for power
    groups: list    # (members, held level)


def read_cell(name, root=ROOT):
    path = Path(root) / "cells" / name / "cell.json"
    try:
        data = json.loads(path.read_text())
        ports = data["ports"]
        inputs = [port["name"] for port in ports if port["direction"] == "input" and port.get("use", "signal") == "signal"]
        outputs = [port["name"] for port in ports if port["direction"] == "output" and port.get("use", "signal") == "signal"]
        functions = {port["name"]: port["function"] for port in ports if port["name"] in outputs}
        reduced = {port["name"] for port in ports if port["name"] in outputs and port.get("reduced_swing", False)}
        supplies = {port["name"]: port["use"] == "power" for port in ports if port.get("use", "signal") in ("power", "ground")}
        groups = [(tuple(members), level) for key, level in (("entered_by_fall", 0), ("entered_by_rise", 1))
                  for members in data.get(key, [])]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.get("cell") != name:
        raise BenchError(f"{path}: the cell is {data.get('cell')!r}, not {name}")
    if not inputs or not outputs:
        raise BenchError(f"{path}: no inputs or no outputs")
    for members, _ in groups:
        if len(set(members)) < 2 or any(member not in inputs for member in members):
            raise BenchError(f"{path}: the entry group {list(members)} is not two or more of the inputs")
    if not groups:
        raise BenchError(f"{path}: no entered_by_fall or entered_by_rise group")
    for output in outputs:
        evaluate(functions[output], dict.fromkeys(inputs, 0))
    return Cell(name, inputs, outputs, functions, reduced, supplies, groups)


def subcircuit_ports(netlist, cell):
    """Port order of the .subckt of the extracted netlist, which must hold every pin of cell.json."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error}; `signoff extract` writes it") from error
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError(f"{netlist}: no .subckt {cell.name}")
    ports = found[1].split()
    if sorted(ports) != sorted(cell.inputs + cell.outputs + list(cell.supplies)):
        raise BenchError(f"{netlist}: the ports {' '.join(ports)} are not the pins of cell.json")
    return ports


# CASES
@dataclass(frozen=True)
class Case:
    input: str
    rising: bool
    side: tuple     # (name, level) of every other input, in cell.json order
    entry: str      # the member whose edge entered the held state; empty for the DC history
    held: int       # level of the group
    hold: float = 0.0  # seconds from the entry's 50% crossing to the measured edge's; 0 for the DC history

    def start(self):
        return {**dict(self.side), self.input: 0 if self.rising else 1}

    def end(self):
        return {**dict(self.side), self.input: 1 if self.rising else 0}

    def first(self):
        """The DC state: the entry's member at the other level."""
        state = self.start()
        if self.entry:
            state[self.entry] = 1 - self.held
        return state

    def side_text(self):
        return " ".join(f"{name}={level}" for name, level in self.side)

    def history(self):
        if not self.entry:
            return "dc"
        return f"{self.entry} {'falling' if self.held == 0 else 'rising'} {duration(self.hold, ' ')}"

    def history_key(self):
        if not self.entry:
            return "dc"
        return f"{self.entry}-{'fall' if self.held == 0 else 'rise'}-{duration(self.hold)}"

    def describe(self):
        return f"{self.input} {'rising' if self.rising else 'falling'}, {self.side_text()}, {self.history()}"


def toggled(cell, case):
    """(output, rising) of every output that the function toggles on the case's edge."""
    found = []
    for output in cell.outputs:
        before, after = (evaluate(cell.functions[output], state) for state in (case.start(), case.end()))
        if before != after:
            found.append((output, after == 1))
    return found


def cases(cell, holds, dc=True):
    """Every input edge out of each held state, from the DC operating point where dc is set and entered by each
    member each hold (seconds) before the edge, that toggles an output."""
    found = []
    for members, held in cell.groups:
        others = [name for name in cell.inputs if name not in members]
        edges = []
        for member in members:
            for levels in itertools.product((0, 1), repeat=len(others)):
                edges.append((member, held == 0, {**dict.fromkeys(members, held), **dict(zip(others, levels))}))
        for other in others:
            rest = [name for name in others if name != other]
            for rising in (True, False):
                for levels in itertools.product((0, 1), repeat=len(rest)):
                    edges.append((other, rising, {**dict.fromkeys(members, held), **dict(zip(rest, levels))}))
        for name, rising, state in edges:
            side = tuple((other, state[other]) for other in cell.inputs if other != name)
            histories = ([("", 0.0)] if dc else []) + [(entry, hold) for hold in holds for entry in members]
            for entry, hold in histories:
                case = Case(name, rising, side, entry, held, hold)
                if toggled(cell, case):
                    found.append(case)
    return found


# LIBERTY
@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict
    complex: dict
    groups: list

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.names[:1] == [name])]


LIBERTY_TOKEN = re.compile(r'\s+|/\*.*?\*/|"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


def parse_liberty(text, path="liberty"):
    """The file's groups, each with its simple and complex attributes; anything it cannot read fails."""
    text = re.sub(r"\\([ \t\r]*\n)", r" \1", text)
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise BenchError(f"{path}:{line}: cannot read {text[position:position + 30]!r}")
        word = match[0]
        if not word.isspace() and not word.startswith("/*"):
            tokens.append((word, line))
        line += word.count("\n")
        position = match.end()
    tokens.append(("", line))
    at = 0

    def fail(message):
        raise BenchError(f"{path}:{tokens[at][1]}: {message}")

    def unquote(word):
        return word[1:-1] if word.startswith('"') else word

    def body(group, closing):
        nonlocal at
        while True:
            word, line = tokens[at]
            if word == closing:
                at += 1
                return
            if word == "" or word in "(){}:;,":
                fail(f"unexpected {word or 'end of file'!r}")
            at += 1
            if tokens[at][0] == ":":
                at += 1
                values = []
                while tokens[at][0] not in (";", "", "{", "}"):
                    values.append(unquote(tokens[at][0]))
                    at += 1
                if tokens[at][0] != ";" or not values:
                    fail(f"the attribute {word} has no value or no ;")
                at += 1
                group.attributes[word] = " ".join(values)
            elif tokens[at][0] == "(":
                at += 1
                arguments = []
                while tokens[at][0] != ")":
                    if tokens[at][0] in ("", "{", "}", ";", "(", ":"):
                        fail(f"{word} has an unclosed argument list")
                    if tokens[at][0] != ",":
                        arguments.append(unquote(tokens[at][0]))
                    at += 1
                at += 1
                if tokens[at][0] == "{":
                    at += 1
                    child = Group(word, arguments, line, {}, {}, [])
                    body(child, "}")
                    group.groups.append(child)
                else:
                    if tokens[at][0] == ";":
                        at += 1
                    group.complex.setdefault(word, arguments)
            else:
                fail(f"{word} is followed by {tokens[at][0] or 'the end of file'!r}")

    root = Group("file", [], 1, {}, {}, [])
    body(root, "")
    if len(root.children("library")) != 1:
        raise BenchError(f"{path}: {len(root.children('library'))} library groups, not one")
    return root.children("library")[0]


def read_liberty(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {error}") from error
    library = parse_liberty(text, path)
    time_unit = {"1ns": 1e-9, "1ps": 1e-12}.get(library.attributes.get("time_unit"))
    load_unit = library.complex.get("capacitive_load_unit", [])
    load_scale = {"pf": 1e-12, "ff": 1e-15}.get(load_unit[1].lower()) if len(load_unit) == 2 else None
    if time_unit is None or load_scale is None:
        raise BenchError(f"{path}: time_unit {library.attributes.get('time_unit')!r} or capacitive_load_unit "
                         f"{load_unit} is not one the bench reads")
    for name, value in (("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_rise", 80),
                        ("slew_lower_threshold_pct_fall", 20), ("slew_upper_threshold_pct_fall", 80),
                        ("input_threshold_pct_rise", 50), ("output_threshold_pct_rise", 50),
                        ("input_threshold_pct_fall", 50), ("output_threshold_pct_fall", 50),
                        ("slew_derate_from_library", 1)):
        stated = library.attributes.get(name, "1" if name == "slew_derate_from_library" else "none")
        if list_of_numbers(stated, f"{path}: {name}") != [value]:
            raise BenchError(f"{path}: {name} is {stated}, not {value}")
    library.time_unit, library.load_scale, library.path = time_unit, load_scale, path
    return library


def list_of_numbers(text, where):
    try:
        return [float(field) for field in text.replace("\\", " ").split(",") if field.strip()]
    except ValueError as error:
        raise BenchError(f"{where}: {error}") from error


@dataclass
class Arc:
    when: str
    delay: float       # seconds
    slew: float        # seconds, or None for a reduced-swing output


def find_arc(library, cell, output, case, rising_output):
    """The arc of the case's input to output whose timing_sense and `when` take the case's side state."""
    cells = library.children("cell", cell.name)
    if len(cells) != 1:
        raise BenchError(f"{library.path}: {len(cells)} cells {cell.name}")
    pins = cells[0].children("pin", output)
    if len(pins) != 1:
        raise BenchError(f"{library.path}: {len(pins)} pins {output} of {cell.name}")
    sense = "positive_unate" if rising_output == case.rising else "negative_unate"
    side = dict(case.side)
    found = []
    for arc in pins[0].children("timing"):
        if arc.attributes.get("related_pin") != case.input or arc.attributes.get("timing_sense") != sense:
            continue
        if arc.attributes.get("timing_type", "combinational") != "combinational":
            continue
        when = arc.attributes.get("when", "1")
        if evaluate(when, side):
            found.append((arc, when))
    if len(found) != 1:
        raise BenchError(f"{library.path}: {len(found)} {sense} arcs {case.input} to {output} of {cell.name} take "
                         f"{case.side_text()}")
    return found[0]


def table_at(library, arc, name, point, settings, where):
    """One table's value at the grid point, whose grid must be that of history.toml."""
    tables = arc.children(name)
    if len(tables) != 1:
        raise BenchError(f"{library.path}:{arc.line}: {len(tables)} {name} tables for {where}")
    table = tables[0]
    templates = library.children("lu_table_template", table.names[0]) if table.names else []
    indices = []
    for index, grid, scale in (("index_1", settings.slews, library.time_unit),
                               ("index_2", settings.loads, library.load_scale)):
        source = table.complex.get(index) or (templates[0].complex.get(index) if templates else None)
        if not source:
            raise BenchError(f"{library.path}:{table.line}: {name} of {where} has no {index}")
        values = [value * scale for value in list_of_numbers(",".join(source), f"{library.path}:{table.line}")]
        if len(values) != len(grid) or any(abs(value - expected) > 1e-9 * expected for value, expected in zip(values, grid)):
            raise BenchError(f"{library.path}:{table.line}: {name} of {where} has the {index} "
                             f"{', '.join(f'{value / scale:g}' for value in values)}, not the grid of history.toml")
        indices.append(values)
    rows = [list_of_numbers(row, f"{library.path}:{table.line}") for row in table.complex.get("values", [])]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise BenchError(f"{library.path}:{table.line}: {name} of {where} is not {len(indices[0])} by {len(indices[1])}")
    return rows[point[0]][point[1]] * library.time_unit


# DECK
@dataclass
class Timing:
    ramp: float
    entry_start: float
    edge_start: float
    stop: float
    step: float
    settled: float = None  # a hold's free wait: from this time
    resumed: float = None  # to this one, ten and a half steps before the measured edge


def timing(settings, point, arcs, hold=None):
    """arcs: every compared Arc of the deck; hold: seconds from the entry to the measured edge, or None for the
    deck of the dc and entered histories, which runs at the maximum step throughout."""
    slew, load = settings.slews[point[0]], settings.loads[point[1]]
    ramp = slew / 0.6
    delay = max(arc.delay for arc in arcs)
    slowest = max([arc.slew for arc in arcs if arc.slew is not None] + [ramp])
    window = max(SHORTEST_WINDOW, ramp + 2 * max(delay, 0.0) + 3 * slowest)
    # Both ramps have the same length, so the starts lie one period apart as the 50% crossings do
    edge_start = ENTRY_START + (settings.period if hold is None else hold)
    step = 5e-12 if load < 5e-15 else 10e-12
    if hold is None:
        return Timing(ramp, ENTRY_START, edge_start, edge_start + window, step)
    settled, resumed = ENTRY_START + ramp + window, edge_start - 10.5 * step
    if not settled < resumed:
        raise BenchError(f"the hold of {duration(hold, ' ')} is too short for a free wait at slew "
                         f"{slew * 1e12:g} ps and load {load * 1e15:g} fF")
    return Timing(ramp, ENTRY_START, edge_start, edge_start + window, step, settled, resumed)


def input_points(case, name, vdd, times):
    """PWL points of one input of one instance: the DC state, the entry, the held state, the measured edge."""
    def level(state):
        return vdd * state[name]

    first, start, end = case.first(), case.start(), case.end()
    return [(0.0, level(first)), (times.entry_start, level(first)), (times.entry_start + times.ramp, level(start)),
            (times.edge_start, level(start)), (times.edge_start + times.ramp, level(end))]


def node(name, index):
    return f"{name.lower()}_{index}"


def probes(cell, job_cases):
    names = []
    for index, case in enumerate(job_cases):
        names.append(f"v({node(case.input, index)})")
        names += [f"v({node(output, index)})" for output, _ in toggled(cell, case)]
    return names


def model_cards(library, section, depth=0):
    """The cards of one section of the kit's model library with whole paths, a section that it calls written out
    in place: ngspice reads the models so in about 17 s of CPU where a .lib line of the same deck took 29 s."""
    library = Path(library)
    if depth > 4:
        raise BenchError(f"{library}: sections call each other too deeply at {section}")
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{library}: {error}") from error
    cards, inside, found = [], False, False
    for number, line in enumerate(lines, start=1):
        if not inside:
            match = re.match(r"^\.lib\s+(\S+)\s*$", line, re.IGNORECASE)
            inside = bool(match) and match[1] == section
            found = found or inside
            continue
        if re.match(r"^\.endl\b", line, re.IGNORECASE):
            break
        if not line.strip() or line.startswith("*"):
            continue
        match = re.match(r"^\.(\w+)\s+(.*?)\s*$", line)
        words = match[2].split() if match else []
        if match and match[1] == "param":
            cards.append(line)
        elif match and match[1] == "include" and words:
            cards.append(f".include {(library.parent / words[0].strip(chr(34) + chr(39))).resolve()}")
        elif match and match[1] == "lib" and len(words) == 2:
            cards += model_cards(library.parent / words[0].strip(chr(34) + chr(39)), words[1], depth + 1)
        else:
            raise BenchError(f"{library}:{number}: {line.strip()[:60]!r} is not a card of a model section")
    if not found:
        raise BenchError(f"{library}: no section {section}")
    return cards


def deck_text(cell, ports, corner, netlist, pdk_root, job_cases, load, times, settings, output_name):
    vdd = float(corner["vdd"])
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* lexadd history bench {cell.name} {corner['name']}",
             *model_cards(library, corner["process"]),
             f".temp {corner['temp']}",
             f".include {netlist}", ""]
    for supply, power in cell.supplies.items():
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {vdd if power else 0}")
    for index, case in enumerate(job_cases):
        lines += ["", f"* {case.describe()}"]
        nets = [port.lower() if port in cell.supplies else node(port, index) for port in ports]
        lines.append(f"x{index} {' '.join(nets)} {cell.name}")
        for name in cell.inputs:
            points = " ".join(f"{time:.12g} {value:.6g}" for time, value in input_points(case, name, vdd, times))
            lines.append(f"v{node(name, index)} {node(name, index)} 0 pwl({points})")
        for output in cell.outputs:
            lines.append(f"c{node(output, index)} {node(output, index)} 0 {load:.6g}")
    # Iteration limits end a stuck run, as in lexadd-char
    lines += ["", ".option method=gear itl1=200 itl4=20",
              # wrdata's default 8 digits could not tell 5 ps steps apart 100 us into a run
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    if times.resumed is None:
        lines.append(f"tran {times.step / 10:.6g} {times.stop:.12g} 0 {times.step:.6g}")
    else:
        # Without a fourth value the step is at most the first, and at most a fiftieth of the run where
        # nostepsizelimit is set; ngspice reads the limit again on every resume. A stop on time stays true,
        # so each is deleted once it has fired. ngspice lands on the second stop's time. A source breakpoint
        # at that time as well, as lexadd-char sets, failed a 30 us hold with "Timestep too small" there.
        lines += [f"stop when time > {times.settled:.12g}", f"tran {times.step:.6g} {times.stop:.12g}",
                  "delete all", f"stop when time > {times.resumed:.12g}", "set nostepsizelimit", "resume",
                  "delete all", "unset nostepsizelimit", "resume"]
    lines += [f"wrdata {output_name} " + " ".join(probes(cell, job_cases)),
              f"echo {END_MARK}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# WAVEFORMS
def read_waves(path, names):
    times, *columns = benchlib.read_columns(path, len(names) + 1, ["time"] + list(names))
    if len(times) < 2 or any(after <= before for before, after in zip(times, times[1:])):
        raise BenchError(f"{path}: the times do not rise at every sample")
    return times, dict(zip(names, columns))


def edge_crossings(times, values, level, start, rising):
    """Times from start on at which values pass level in the edge's direction, linear between samples."""
    found = []
    for i in range(len(times) - 1):
        if times[i + 1] < start:
            continue
        a, b = values[i] - level, values[i + 1] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            time = times[i] + (times[i + 1] - times[i]) * a / (a - b)
            if time >= start:
                found.append(time)
    return found


def value_at(times, values, time):
    for i in range(len(times) - 1):
        if times[i] <= time <= times[i + 1]:
            return values[i] + (time - times[i]) / (times[i + 1] - times[i]) * (values[i + 1] - values[i])
    raise BenchError(f"{time * 1e9:.3f} ns lies outside the run")


def measure_output(times, values, vdd, start, rising, reduced, name):
    """(the last 50% crossing, the slew or None) of one output edge from start on."""
    middle = vdd / 2
    before = value_at(times, values, start)
    if (before >= middle) if rising else (before <= middle):
        raise BenchError(f"{name} is at {before:.4f} V when the edge starts, already past 50% of VDD")
    crossed = edge_crossings(times, values, middle, start, rising)
    if not crossed:
        raise BenchError(f"{name} never crosses 50% of VDD ({middle:.4f} V); it ends at {values[-1]:.4f} V")
    rail = vdd if rising else 0.0
    if abs(values[-1] - rail) > RAIL_SHARE * vdd:
        raise BenchError(f"{name} ends at {values[-1]:.4f} V, not within {RAIL_SHARE * vdd:.4f} V of {rail:g} V")
    if reduced:
        return crossed[-1], None
    low = edge_crossings(times, values, 0.2 * vdd, start, rising)
    high = edge_crossings(times, values, 0.8 * vdd, start, rising)
    if not low or not high:
        raise BenchError(f"{name} never crosses {'20%' if not low else '80%'} of VDD")
    slew = high[-1] - low[-1] if rising else low[-1] - high[-1]
    if not slew > 0:
        raise BenchError(f"{name}'s last 20% and 80% crossings give a slew of {slew * 1e12:.2f} ps")
    return crossed[-1], slew


# VERDICT
def misses(cell_ps, table_ps):
    """The table is faster than the cell by more than the allowance."""
    return table_ps < cell_ps - max(ALLOWED_PS, ALLOWED_SHARE * abs(cell_ps))


def rounded(seconds):
    return round(seconds * 1e12, 2)


@dataclass
class Row:
    cell: str
    corner: str
    slew_ps: float
    load_ff: float
    input: str
    input_edge: str
    side: str
    history: str
    output: str
    output_edge: str
    cell_delay_ps: float
    table_delay_ps: float
    cell_slew_ps: float    # None when not compared
    table_slew_ps: float
    delay_item: str
    slew_item: str         # "-" when not compared

    def missed(self):
        """Item keys of the figures that miss."""
        found = [self.delay_item] if misses(self.cell_delay_ps, self.table_delay_ps) else []
        if self.slew_item != "-" and misses(self.cell_slew_ps, self.table_slew_ps):
            found.append(self.slew_item)
        return found

    def verdict(self):
        return "miss" if self.missed() else "pass"


def item_key(cell, corner, kind, case, output, when, rising_output, point, settings):
    return (f"history:{cell}/{corner}/{kind}/{case.input}-{output}@{when.replace(' ', '')}/{EDGES[rising_output]}/"
            f"{point[0]},{point[1]}/{case.history_key()}")


# JOBS
@dataclass
class Job:
    cell: Cell
    ports: list
    netlist: Path
    point: tuple
    cases: list
    arcs: dict      # (case index, output) -> (Arc, rising output)
    times: Timing
    hold: float = None  # seconds, for a deck of one hold

    def name(self):
        held = "" if self.hold is None else f"_{duration(self.hold)}"
        return f"{self.cell.name}_{self.point[0]}_{self.point[1]}{held}"


def plan(cell, ports, netlist, library, settings, point, hold=None):
    """The deck's cases and the table of every output edge; every missing arc or table is named at once. hold:
    the entries that hold seconds before the edge alone, or None for the dc history and one period."""
    job_cases = cases(cell, [settings.period]) if hold is None else cases(cell, [hold], dc=False)
    arcs, problems = {}, {}
    for index, case in enumerate(job_cases):
        for output, rising_output in toggled(cell, case):
            where = f"{cell.name} {case.input} to {output}, {case.side_text()}"
            try:
                arc, when = find_arc(library, cell, output, case, rising_output)
                delay = table_at(library, arc, f"cell_{EDGES[rising_output]}", point, settings, where)
                slew = None if output in cell.reduced else table_at(library, arc, f"{EDGES[rising_output]}_transition",
                                                                    point, settings, where)
                arcs[(index, output)] = (Arc(when, delay, slew), rising_output)
            except BenchError as error:
                edge = f"{case.input} {'rising' if case.rising else 'falling'}, {case.side_text()}"
                problems.setdefault(str(error), {}).setdefault(f"{edge}, {output} {EDGES[rising_output]}", None)
    if problems:
        raise BenchError("\n".join(f"{error} ({'; '.join(edges)})" for error, edges in problems.items()))
    times = timing(settings, point, [arc for arc, _ in arcs.values()], hold)
    return Job(cell, ports, netlist, point, job_cases, arcs, times, hold)


def measure(job, corner, settings, times, waves):
    """Rows of one deck's run; every case that cannot be measured is named at once."""
    vdd = float(corner["vdd"])
    rows, problems = [], []
    slew, load = settings.slews[job.point[0]], settings.loads[job.point[1]]
    for index, case in enumerate(job.cases):
        try:
            entered = edge_crossings(times, waves[f"v({node(case.input, index)})"], vdd / 2, job.times.edge_start,
                                     case.rising)
            if len(entered) != 1:
                raise BenchError(f"{case.input} crosses 50% of VDD {len(entered)} times at its edge")
        except BenchError as error:
            problems.append(f"{case.describe()}: {error}")
            continue
        for output, rising_output in toggled(job.cell, case):
            arc, _ = job.arcs[(index, output)]
            try:
                crossed, output_slew = measure_output(times, waves[f"v({node(output, index)})"], vdd,
                                                      job.times.edge_start, rising_output, output in job.cell.reduced,
                                                      output)
            except BenchError as error:
                problems.append(f"{case.describe()}: {error}")
                continue
            keys = [item_key(job.cell.name, corner["name"], kind, case, output, arc.when, rising_output, job.point,
                             settings) for kind in ("delay", "slew")]
            rows.append(Row(job.cell.name, corner["name"], round(slew * 1e12, 2), round(load * 1e15, 3), case.input,
                            EDGES[case.rising], case.side_text(), case.history(), output,
                            EDGES[rising_output], rounded(crossed - entered[0]), rounded(arc.delay),
                            None if output_slew is None else rounded(output_slew),
                            None if arc.slew is None else rounded(arc.slew),
                            keys[0], "-" if arc.slew is None else keys[1]))
    if problems:
        raise BenchError("\n  ".join([f"{job.cell.name} at {corner['name']}, slew {slew * 1e12:g} ps, load "
                                      f"{load * 1e15:g} fF, cannot be timed:"] + problems))
    return rows


def simulate(job, corner, settings, folder, pdk_root):
    output = f"{job.name()}.txt"
    names = probes(job.cell, job.cases)
    text = deck_text(job.cell, job.ports, corner, job.netlist, pdk_root, job.cases, settings.loads[job.point[1]],
                     job.times, settings, output)
    benchlib.run_ngspice(folder, f"{job.name()}.sp", text, [output], END_MARK, NGSPICE_TIMEOUT)
    times, waves = read_waves(Path(folder) / output, names)
    if times[-1] < job.times.stop * (1 - 1e-9):
        raise BenchError(f"{job.name()}: the run ends at {times[-1] * 1e9:.3f} ns, before {job.times.stop * 1e9:.3f} ns")
    check_window_steps(times, job.times)
    return measure(job, corner, settings, times, waves)


def check_window_steps(times, window):
    """Fails on a step longer than the maximum step after the measured edge starts; ngspice's own step between
    the stops of a hold must not reach the edge. The limit takes up times written to 15 digits."""
    for before, after in zip(times, times[1:]):
        if after > window.edge_start and after - before > window.step * (1 + 1e-9) + 1e-14 * after:
            raise BenchError(f"a step of {(after - before) * 1e12:.3f} ps ends at {after * 1e9:.6f} ns, after the "
                             f"measured edge starts at {window.edge_start * 1e9:.6f} ns; the maximum step is "
                             f"{window.step * 1e12:g} ps")


def run(corner_name, out, jobs=1, cells=None, settings_path=SETTINGS, lib_folder=ROOT / "lib"):
    settings = read_settings(settings_path)
    corner = corners().get(corner_name)
    if corner is None:
        raise BenchError(f"no corner {corner_name}")
    corner = {**corner, "name": corner_name}
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    if jobs < 1:
        raise BenchError(f"--jobs {jobs} is not a count of workers")
    build = Path(os.environ.get("LEXADD_BUILD", ROOT / "build")).resolve()
    library = read_liberty(Path(lib_folder) / f"lexadd__{corner_name}.lib")
    chosen = settings.cells if not cells else cells
    unknown = [name for name in chosen if name not in settings.cells]
    if unknown:
        raise BenchError(f"{', '.join(unknown)} not in {settings_path}")

    # Plans before any run; an untimed cell must still lack an arc
    planned, problems = [], {}
    for name in chosen:
        cell = read_cell(name)
        netlist = build / "extracted" / f"{name}.spice"
        ports = subcircuit_ports(netlist, cell)
        if corner_name in settings.untimed.get(name, []):
            lacking = []
            for point in settings.points:
                try:
                    plan(cell, ports, netlist, library, settings, point)
                except BenchError:
                    lacking.append(point)
            if not lacking:
                raise BenchError(f"{name} has every arc out of its held state at {corner_name}; take it off "
                                 f"[untimed] in {settings_path} and its row off signoff/pending")
            continue
        decks = [(point, None) for point in settings.points]
        decks += [(point, hold) for point in settings.hold_points for hold in settings.holds]
        for point, hold in decks:
            try:
                planned.append(plan(cell, ports, netlist, library, settings, point, hold))
            except BenchError as error:
                for line in str(error).splitlines():
                    problems.setdefault(line, []).append(f"{point[0]},{point[1]}")
    if problems:
        raise BenchError("\n".join(["these decks cannot be planned, for want of a table or of time for a hold's wait, "
                                     "at the points named:"]
                                    + [f"  {line}, points {' '.join(points)}" for line, points in problems.items()]))

    # Worker pool
    waiting = queue.Queue()
    for index in range(len(planned)):
        waiting.put(index)
    results, failures = {}, {}

    def worker(number):
        folder = Path(out).parent / corner_name / f"worker{number}"
        while True:
            try:
                index = waiting.get_nowait()
            except queue.Empty:
                return
            try:
                results[index] = simulate(planned[index], corner, settings, folder, pdk_root)
            except BenchError as error:
                failures[index] = f"{planned[index].name()} (run folder {folder}): {error}"

    threads = [threading.Thread(target=worker, args=(number,)) for number in range(min(jobs, len(planned)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise BenchError("\n".join(failures[index] for index in sorted(failures)))
    rows = [row for index in range(len(planned)) for row in results[index]]
    check_unique(rows)
    write_table(out, rows)
    return rows


# TABLE
def write_table(path, rows):
    lines = []
    for row in rows:
        lines.append([row.cell, row.corner, f"{row.slew_ps:g}", f"{row.load_ff:g}", row.input, row.input_edge, row.side,
                      row.history, row.output, row.output_edge, f"{row.cell_delay_ps:.2f}", f"{row.table_delay_ps:.2f}",
                      "-" if row.cell_slew_ps is None else f"{row.cell_slew_ps:.2f}",
                      "-" if row.table_slew_ps is None else f"{row.table_slew_ps:.2f}",
                      row.verdict(), row.delay_item, row.slew_item])
    benchlib.write_rows(path, COLUMNS, lines)


def read_table(path):
    """Rows of a history table; a garbled figure, or a verdict that its figures do not give, fails."""
    rows = []
    for number, fields in benchlib.read_rows(path, COLUMNS):
        slew, load, cell_delay, table_delay = benchlib.numbers(path, number, [fields[2], fields[3], fields[10], fields[11]])
        slews = [None if field == "-" else benchlib.numbers(path, number, [field])[0] for field in fields[12:14]]
        if (slews[0] is None) != (slews[1] is None) or (slews[0] is None) != (fields[16] == "-"):
            raise BenchError(f"{path}:{number}: the slew figures and the slew item do not agree")
        if not all(math.isfinite(value) for value in [slew, load, cell_delay, table_delay] + [v for v in slews if v is not None]):
            raise BenchError(f"{path}:{number}: a figure is not finite")
        row = Row(*fields[:2], slew, load, *fields[4:10], cell_delay, table_delay, slews[0], slews[1], fields[15], fields[16])
        if fields[14] != row.verdict():
            raise BenchError(f"{path}:{number}: the verdict {fields[14]!r} is not the figures' {row.verdict()!r}")
        if not row.delay_item.startswith("history:") or not (row.slew_item == "-" or row.slew_item.startswith("history:")):
            raise BenchError(f"{path}:{number}: an item is not a history: key")
        rows.append(row)
    check_unique(rows, path)
    return rows


def check_unique(rows, path="the run"):
    seen = set()
    for row in rows:
        for key in (row.delay_item, row.slew_item):
            if key != "-" and key in seen:
                raise BenchError(f"{path}: the item {key} appears twice")
            seen.add(key)


def merge(out, parts):
    rows = []
    for part in parts:
        rows += read_table(part)
    check_unique(rows)
    write_table(out, rows)


# PENDING
def matches(pattern, name):
    """Only * is special."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_rows(path):
    """{key: reason} of every history: row of the list of open items."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not key.startswith("history:"):
            continue
        if len(reason.split()) < 3:
            raise BenchError(f"{path}:{number}: {key} needs its reason, in three words or more, on the same line")
        if key in found:
            raise BenchError(f"{path}:{number}: {key} appears twice")
        found[key] = reason.strip()
    return found


def check(table, pending, settings_path=SETTINGS):
    """(problems, misses): a miss that no row covers and a row that covers no miss are problems. An untimed
    cell and corner of history.toml is a miss of its own."""
    rows = read_table(table)
    listed = pending_rows(pending)
    settings = read_settings(settings_path)
    missed = [(row, key) for row in rows for key in row.missed()]
    missed += [(None, untimed_key(cell, corner)) for cell, names in settings.untimed.items() for corner in names]
    problems = []
    for row, key in missed:
        if not any(matches(pattern, key) for pattern in listed):
            problems.append(f"{key} misses, and no row of {pending} covers it")
    for pattern in listed:
        if not any(matches(pattern, key) for _, key in missed):
            problems.append(f"{pattern} of {pending} covers no miss")
    return problems, missed


def print_check(rows_missed, problems):
    for row, key in rows_missed:
        if row is None:
            print(f"miss {key}: no arc out of the held state to compare")
            continue
        slow, fast = ((row.cell_delay_ps, row.table_delay_ps) if "/delay/" in key else (row.cell_slew_ps, row.table_slew_ps))
        print(f"miss {key}: cell {slow:.2f} ps, table {fast:.2f} ps ({fast / slow:.3f} of the cell)")
    for problem in problems:
        print(f"history: {problem}", file=sys.stderr)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run")
    one.add_argument("--corner", required=True)
    one.add_argument("--out", required=True)
    one.add_argument("--jobs", type=int, default=1)
    one.add_argument("--cell", action="append", help="one cell of history.toml; by default every cell")
    joined = commands.add_parser("merge")
    joined.add_argument("--out", required=True)
    joined.add_argument("parts", nargs="+")
    checked = commands.add_parser("check")
    checked.add_argument("--table", required=True)
    checked.add_argument("--pending", default=str(PENDING))
    options = parser.parse_args(arguments)
    try:
        if options.command == "run":
            rows = run(options.corner, options.out, options.jobs, options.cell)
            for name in dict.fromkeys(row.cell for row in rows):
                own = [row for row in rows if row.cell == name]
                print(f"{name} {options.corner}: {len(own)} rows, {sum(bool(row.missed()) for row in own)} with a miss")
        elif options.command == "merge":
            merge(options.out, options.parts)
        else:
            problems, missed = check(options.table, options.pending)
            print_check(missed, problems)
            if problems:
                return 1
            print(f"history: {len(missed)} misses, each covered by {options.pending}")
    except BenchError as error:
        print(f"history: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
