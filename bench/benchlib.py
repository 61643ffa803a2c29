"""Plumbing that the project's ngspice benches share: their tables, runs and logs."""

import math
import os
import re
import subprocess
from pathlib import Path

COMPLAINT = re.compile(r"error|warning|aborted|too small|singular|failed", re.IGNORECASE)


class BenchError(Exception):
    """A missing, garbled or unreadable input or run; never a pass."""


# TABLES
def write_rows(path, columns, rows):
    """A tab-separated table with its header; every row a list of strings."""
    text = "\t".join(columns) + "\n" + "".join("\t".join(row) + "\n" for row in rows)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


def read_rows(path, columns):
    """(line number, fields) of each row; a missing file, another header or a short row fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    if not lines or lines[0].split("\t") != columns:
        raise BenchError(f"{path}: the header is not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(columns):
            raise BenchError(f"{path}:{number}: {len(fields)} fields")
        rows.append((number, fields))
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def numbers(path, number, fields):
    try:
        return [float(field) for field in fields]
    except ValueError as error:
        raise BenchError(f"{path}:{number}: {error}") from error


# WAVEFORMS
def read_columns(path, width, header=None):
    """Columns of an ngspice wrdata file written with wr_vecnames: width finite numbers a row, under a
    header of that width (or exactly the given names). A missing file, a short or garbled row fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    if not lines:
        raise BenchError(f"{path}: empty")
    names = lines[0].split()
    if len(names) != width or (header is not None and names != list(header)):
        raise BenchError(f"{path}: the columns are {' '.join(names)}, expected {width}"
                         + (f" named {' '.join(header)}" if header is not None else ""))
    columns = [[] for _ in range(width)]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        values = numbers(path, number, fields)
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    return columns


# NGSPICE
def check_log(log_text, end_mark):
    """Any complaint of the tool fails the bench, and so does a run that never reached its end mark."""
    for line in log_text.splitlines():
        if COMPLAINT.search(line):
            raise BenchError(f"the log reports: {line.strip()[:200]}")
    if end_mark not in log_text:
        raise BenchError(f"the run never reached '{end_mark}'")


def run_ngspice(folder, deck_name, deck_text, outputs, end_mark, timeout):
    """Writes the deck into its own folder, runs `ngspice -b` there and checks its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / (Path(deck_name).stem + ".log")
    for stale in [log_path] + [folder / output for output in outputs]:
        stale.unlink(missing_ok=True)
    (folder / deck_name).write_text(deck_text)
    # As in lexadd-char's run folders: ngspice's model check warns of the kit's negative Eta0 and Pdibl1
    # in some nfet bins at every load, which would fail every deck
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset num_threads=1\n")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {log_path}")
    check_log(log_path.read_text(), end_mark)
