import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STEPS = ROOT / "doc" / "sizing" / "run_steps.sh"

VDD = 1.8
STEP = 4e-9
PS = 1e-12

# The decks' Euler circuit of the 3-cube, A B CIN
SEQUENCE = ("010 110 010 000 100 000 010 011 111 011 001 101 111 101 100 110 111 110 "
            "100 101 001 000 001 011 010").split()


def expected(state):
    ones = sum(int(bit) for bit in state)
    return ones % 2, int(ones >= 2)


def waveform(sum_delays, cout_delays, sum_error=0.0, xor_columns=False):
    """Rows of the decks' wrdata: time, sources, pins, SUM, COUT (then XOR, XNOR).

    Inputs switch at once at the step edge and their pins cross half supply 15 ps
    later. An output that toggles crosses half supply 10 ps plus its delay after
    that, so each delay reads back as given. sum_error shifts SUM off its rail.
    """
    rows = []

    def row(time, state, pins, sum_level, cout_level):
        values = [time] + [int(bit) * VDD for bit in state] + pins + [sum_level, cout_level]
        if xor_columns:
            values += [0.7, 1.7]
        rows.append(" ".join(f"{value:.6e}" for value in values))

    def levels(state):
        sum_bit, cout_bit = expected(state)
        return sum_bit * VDD + (sum_error if sum_bit == 0 else -sum_error), cout_bit * VDD

    first = SEQUENCE[0]
    pins = [int(bit) * VDD for bit in first]
    for time in (0.0, STEP / 2, STEP):
        row(time, first, pins, *levels(first))
    for step, state in enumerate(SEQUENCE[1:], start=1):
        edge = step * STEP
        old = SEQUENCE[step - 1]
        old_pins = [int(bit) * VDD for bit in old]
        new_pins = [int(bit) * VDD for bit in state]
        old_sum, old_cout = levels(old)
        new_sum, new_cout = levels(state)
        sum_delay = sum_delays[step - 1]
        cout_delay = cout_delays[step - 1]
        row(edge + 1 * PS, state, old_pins, old_sum, old_cout)
        row(edge + 10 * PS, state, old_pins, old_sum, old_cout)
        row(edge + 20 * PS, state, new_pins, old_sum, old_cout)
        times = sorted({20 * PS + sum_delay, 20 * PS + cout_delay, 30 * PS + sum_delay, 30 * PS + cout_delay})
        for offset in times:
            sum_level = old_sum if offset < 30 * PS + sum_delay else new_sum
            cout_level = old_cout if offset < 30 * PS + cout_delay else new_cout
            row(edge + offset, state, new_pins, sum_level, cout_level)
        row(edge + STEP, state, new_pins, new_sum, new_cout)
    return "\n".join(rows) + "\n"


def run(tmp_path, text):
    data = tmp_path / "steps.data"
    data.write_text(text)
    return subprocess.run(["sh", str(STEPS), str(VDD), str(STEP), str(data)], capture_output=True, text=True)


def fields(result):
    assert result.returncode == 0, result.stderr
    xor_low, xnor_low, logic, worst, output, edge, sum_delay, cout_delay, settle, pin_error = result.stdout.split()
    return {"logic": logic, "worst": float(worst), "sum": sum_delay, "cout": cout_delay}


def test_delays_read_back_as_drawn(tmp_path):
    # Pin crosses at 15 ps, output at 25 ps plus its delay: 10 ps plus the delay
    result = fields(run(tmp_path, waveform([100 * PS] * 24, [50 * PS] * 24)))
    assert result["logic"] == "pass"
    assert result["sum"] == "110.0"
    assert result["cout"] == "60.0"


@pytest.mark.parametrize("slow_step", [0, 23])
def test_slowest_step_wins_in_either_order(tmp_path, slow_step):
    sum_delays = [100 * PS] * 24
    cout_delays = [50 * PS] * 24
    sum_delays[slow_step] = 300 * PS
    cout_delays[23 - slow_step] = 200 * PS
    result = fields(run(tmp_path, waveform(sum_delays, cout_delays)))
    assert result["sum"] == "310.0"
    assert result["cout"] == "210.0"


@pytest.mark.parametrize("error, logic", [(0.179, "pass"), (0.181, "fail")])
def test_level_just_either_side_of_ten_percent(tmp_path, error, logic):
    result = fields(run(tmp_path, waveform([100 * PS] * 24, [50 * PS] * 24, sum_error=error)))
    assert result["logic"] == logic
    assert result["worst"] == pytest.approx(error, abs=1e-3)


def test_garbled_line_fails(tmp_path):
    text = waveform([100 * PS] * 24, [50 * PS] * 24).splitlines()
    text[40] = " ".join(text[40].split()[:8])
    result = run(tmp_path, "\n".join(text) + "\n")
    assert result.returncode != 0
    assert "unparsed line 41" in result.stderr


def test_cut_short_waveform_fails(tmp_path):
    text = waveform([100 * PS] * 24, [50 * PS] * 24).splitlines()
    result = run(tmp_path, "\n".join(text[: len(text) // 2]) + "\n")
    assert result.returncode != 0
    assert "expected 24 steps" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run(["sh", str(STEPS), str(VDD), str(STEP), str(tmp_path / "absent.data")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing or empty" in result.stderr
