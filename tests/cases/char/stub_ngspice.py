"""Stand-in for ngspice -b on a lexadd-char deck: straight-ramp waveforms from the cell's functions."""
import json
import os
import re
import sys

deck_name = sys.argv[-1]
if os.environ.get("STUB_LOG"):
    with open(os.environ["STUB_LOG"], "a") as log:
        log.write(deck_name + "\n")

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
broken = os.environ.get("STUB_BREAK", "")  # missing, garbled, status or error on the first transient


def number(value):
    return vdd if value == "{vdd}" else float(value)


def level(name, time):
    """Input level from the deck's pwl: net_0, te, eramp, net_1, tm, ramp, net_2."""
    net = name.lower()
    points = [(0, number(params[net + "_0"])), (float(params["te"]), number(params[net + "_0"])),
              (float(params["te"]) + float(params["eramp"]), number(params[net + "_1"])),
              (float(params["tm"]), number(params[net + "_1"])),
              (float(params["tm"]) + float(params["ramp"]), number(params[net + "_2"]))]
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
    if words[0] == "alterparam":
        name, value = words[1].split("=")
        params[name] = value
    elif words[0] == "tran":
        stop = float(words[2])
    elif words[0] == "op":
        stop = 0.0
    elif words[0] == "echo":
        print(" ".join(words[1:]))
    elif words[0] == "wrdata" and stop == 0.0:
        with open(words[1], "w") as out:
            out.write(" 1.0e-02  1.0e-12\n")
    elif words[0] == "wrdata":
        measured = re.match(r"v\((\w+)\)", words[2]).group(1).upper()
        times = [i * 5e-12 for i in range(int(stop / 5e-12) + 1)]
        tm, ramp = float(params["tm"]), float(params["ramp"])
        before = {name: level(name, 0.0) > vdd / 2 for name in inputs}
        before.update({name: level(name, tm) > vdd / 2 for name in inputs})
        after = {name: level(name, stop) > vdd / 2 for name in inputs}
        rising = after[measured]
        side = "".join(name for name in inputs if name != measured and after[name])
        delay = 50e-12 + 2e-12 * float(params["cl"]) / 1e-15 + extra.get(side, 0.0)
        out_ramp = (30e-12 + 3e-12 * float(params["cl"]) / 1e-15) / 0.6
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
