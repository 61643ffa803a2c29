"""Deliberate test bug: damages one transient of one lexadd-char deck, then runs the real ngspice on it.

PLANT=load:N misspells the first output load that transient N alters, and PLANT=pwl:N swaps the last two
time points of its first input source, so that ngspice sees non-increasing PWL times. PLANT_DECK names the deck.
"""
import os
import re
import sys

deck = sys.argv[-1]
kind, index = os.environ["PLANT"].split(":")
if os.path.basename(deck) == os.environ["PLANT_DECK"]:
    with open(deck) as source:
        text = source.read()
    start = text.index(f"echo lexadd-char transient {index} start")
    end = text.index(f"echo lexadd-char transient {index} done")
    block = text[start:end]
    if kind == "load":
        block = re.sub(r"^alter c(\w+) = ", r"alter c\1x = ", block, count=1, flags=re.M)
    else:
        line = re.search(r"^alter @v\w+\[pwl\] = \[(.*)\]$", block, re.M)
        values = line.group(1).split()
        values[6], values[8] = values[8], values[6]
        block = block[:line.start(1)] + " " + " ".join(values) + " " + block[line.end(1):]
    with open(deck, "w") as damaged:
        damaged.write(text[:start] + block + text[end:])
os.execv(os.environ["REAL_NGSPICE"], ["ngspice", *sys.argv[1:]])
