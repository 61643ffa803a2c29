import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
JOBS = ROOT / "doc" / "sizing" / "run_jobs.sh"

# Stands in for ngspice: prints the deck back as its log, and fails where the deck says so
STUB = """#!/bin/sh
deck=$2
grep -q '^exit' "$deck" && exit 1
cat "$deck"
"""


def pool(tmp_path, decks, runs, missing=()):
    """decks: name -> text of deck.sp; runs: name -> run lines the job file asks for;
    missing: names listed in the jobs file that have no folder."""
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text(STUB)
    stub.chmod(0o755)
    work = tmp_path / "work"
    for name, text in decks.items():
        (work / name).mkdir(parents=True)
        (work / name / "deck.sp").write_text(text)
        (work / name / "job").write_text(f"tt sky130_fd_pr__pfet_01v8 {runs[name]}\n")
    (work / "jobs").write_text("".join(f"{name}\n" for name in [*decks, *missing]))
    environment = {**os.environ, "PATH": f"{stub.parent}:{os.environ['PATH']}"}
    result = subprocess.run(["sh", str(JOBS), str(work)], capture_output=True, text=True,
                            env=environment, timeout=60)
    return result, work


def test_runs_are_gathered(tmp_path):
    result, work = pool(tmp_path, {"tt": "run a.txt\nrun b.txt\nnoise\n", "ss": "run c.txt\n"},
                        {"tt": 2, "ss": 1})
    assert result.returncode == 0, result.stderr
    assert (work / "tt" / "runs").read_text() == "run a.txt\nrun b.txt\n"
    assert (work / "ss" / "runs").read_text() == "run c.txt\n"


def test_one_run_short_fails(tmp_path):
    result, _ = pool(tmp_path, {"tt": "run a.txt\n"}, {"tt": 2})
    assert result.returncode != 0
    assert "tt: 1 of 2 runs reported" in result.stderr


def test_one_run_over_fails(tmp_path):
    result, _ = pool(tmp_path, {"tt": "run a.txt\nrun b.txt\nrun c.txt\n"}, {"tt": 2})
    assert result.returncode != 0
    assert "tt: 3 of 2 runs reported" in result.stderr


def test_error_in_log_fails(tmp_path):
    result, _ = pool(tmp_path, {"tt": "run a.txt\nError: no such vector\n"}, {"tt": 1})
    assert result.returncode != 0
    assert "tt: ngspice reported a failure" in result.stderr


def test_failed_process_fails(tmp_path):
    result, _ = pool(tmp_path, {"tt": "run a.txt\n", "ss": "exit\n"}, {"tt": 1, "ss": 0})
    assert result.returncode != 0
    assert "an ngspice process failed" in result.stderr


def test_missing_job_folder_fails(tmp_path):
    result, _ = pool(tmp_path, {"tt": "run a.txt\n"}, {"tt": 1}, missing=["nokit"])
    assert result.returncode != 0
    assert "an ngspice process failed" in result.stderr
