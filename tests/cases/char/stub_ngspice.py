"""Stand-in for ngspice -b on a lexadd-char deck: straight-ramp waveforms from the cell's functions."""
import json
import os
import re
import signal
import sys

deck_name = sys.argv[-1]
if os.environ.get("STUB_LOG"):
    with open(os.environ["STUB_LOG"], "a") as log:
        log.write(deck_name + "\n")
if os.environ.get("STUB_PIDS"):
    with open(os.environ["STUB_PIDS"], "a") as pids:
        pids.write(f"{os.getpid()}\n")
if os.environ.get("STUB_HANG") and deck_name != "leakage.sp":
    signal.pause()  # a deck that runs until it is stopped

text = open(deck_name).read()
params = {}
for name, value in re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param (.*)$", text, re.M))):
    params[name] = value
vdd = float(params["vdd"])
cell = json.load(open(os.environ["STUB_CELL"]))
inputs = [p["name"] for p in cell["ports"] if p["direction"] == "input"]
outputs = [p for p in cell["ports"] if p["direction"] == "output"]
# Extra delay by the side inputs that are high, e.g. "B=120,C=180,BC=150" in ps
extra = {}
for item in filter(None, os.environ.get("STUB_EXTRA", "").split(",")):
    key, value = item.split("=")
    extra[key] = float(value) * 1e-12
stall = os.environ.get("STUB_STALL", "")  # INPUT:EDGE left 5 mV short of 80% of the supply
broken = os.environ.get("STUB_BREAK", "")  # missing, garbled, truncated, status or error on the first transient


sources = {}  # input net: PWL points from the last alter
loads = {}    # load name: farads


def level(name, time):
    """Input level from the PWL that the deck last gave the input's source."""
    points = sources[name.lower()]
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def logic(function, state):
    return bool(eval(function, {}, {name: int(state[name]) for name in inputs}))


first = True
stop = 0.0
for line in text.split(".control", 1)[1].splitlines():
    words = line.split()
    if not words:
        continue
    if words[0] == "alter" and words[1].endswith("[pwl]"):
        values = [float(value) for value in line.split("[", 2)[2].strip(" ]").split()]
        sources[words[1][2:-5]] = list(zip(values[0::2], values[1::2]))
    elif words[0] == "alter":
        loads[words[1]] = float(words[3])
    elif words[0] == "tran":
        # Samples at the largest step: tran STEP STOP 0 MAX, or tran STEP STOP of a free wait
        stop = float(words[2])
        sample = float(words[4]) if len(words) > 4 else float(words[1])
    elif words[0] == "op":
        stop = 0.0
    elif words[0] == "echo":
        print(" ".join(words[1:]))
    elif words[0] == "wrdata" and stop == 0.0:
        with open(words[1], "w") as out:
            out.write(" 1.0e-02  1.0e-12\n")
    elif words[0] == "wrdata":
        measured = re.match(r"v\((\w+)\)", words[2]).group(1).upper()
        times = [i * sample for i in range(int(stop / sample) + 1)]
        if times[-1] < stop:
            times.append(stop)
        edge = sources[measured.lower()]
        tm, ramp = edge[3][0], edge[4][0] - edge[3][0]
        load = max(loads.values()) / 1e-15
        before = {name: level(name, 0.0) > vdd / 2 for name in inputs}
        before.update({name: level(name, tm) > vdd / 2 for name in inputs})
        after = {name: level(name, stop) > vdd / 2 for name in inputs}
        rising = after[measured]
        side = "".join(name for name in inputs if name != measured and after[name])
        delay = 50e-12 + 2e-12 * load + extra.get(side, 0.0)
        out_ramp = (30e-12 + 3e-12 * load) / 0.6
        rows = []
        for time in times:
            row = [time, level(measured, time)]
            for port in outputs:
                start, end = logic(port["function"], before), logic(port["function"], after)
                high = vdd
                if stall == measured + ":" + ("rise" if rising else "fall") and end and not start:
                    high = 0.8 * vdd - 0.005
                begin = tm + ramp / 2 + delay - out_ramp / 2
                share = min(1.0, max(0.0, (time - begin) / out_ramp))
                v0, v1 = (high if start else 0.0), (high if end else 0.0)
                row.append(v0 + (v1 - v0) * share)
            in_ramp = tm <= time <= tm + ramp
            drive = (1e-6 if rising else -1e-6) if in_ramp else 0.0
            row += [0.0, drive, drive]
            rows.append(row)
        if first and broken == "truncated":
            rows = rows[:len(rows) // 2]
        if first and broken == "missing":
            pass
        else:
            with open(words[1], "w") as out:
                for index, row in enumerate(rows):
                    if first and broken == "garbled" and index == 3:
                        out.write(" 1.0e-11 0.9 abc\n")
                        continue
                    out.write(" " + " ".join("%.9e" % value for value in row) + "\n")
        if first and broken == "error":
            print("Error: stub singular matrix")
        if first and broken == "status":
            sys.exit(3)
        first = False
    elif words[0] == "quit":
        break
