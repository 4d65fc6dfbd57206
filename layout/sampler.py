import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

SOURCE = "design/sampler.cir"
OUTPUT = "build/layout/sampler.gds"
CELL = "sampler"

# the sampling capacitors as a four by four common centroid of units, p and n
# alternating along rows and columns, inside a ring of dummy units on vss
ARRAY = ["pnnp", "nppn", "nppn", "pnnp"]
UNIT = "Csample_p1"
DUMMY = f"dummy:{UNIT}:vss"


def array_rows(pattern=ARRAY):
    count = {"p": 0, "n": 0}
    texts = []
    for line in pattern:
        names = []
        for side in line:
            count[side] += 1
            names.append(f"Csample_{side}{count[side]}")
        texts.append(" ".join([DUMMY] + names + [DUMMY]))
    ring = " ".join([DUMMY] * (len(pattern[0]) + 2))
    return [ring] + texts + [ring]


# rows from the bottom up. The top-plate switches sit next to the array, on the
# summing nodes, and the reset switch rows lie below them, so that no output track
# runs beside a summing node, because a fraction of a femtofarad from a summing node
# to an output is already a gain error of 1e-4 in the held output.
ROWS = [
    "Cdecouple_cm Cdecouple_cmi",
    "Cband_p Cband_n",
    "tap Mreset_p tap",
    "tap Mreset_n tap",
    "tap Mtop_p Mtop_n tap",
] + array_rows()

# differential nets get tracks mirrored about the centre of their channel
PAIRS = [("xp", "xn"), ("bp", "bn"), ("outp", "outn")]


def read_source(path):
    return rows.read_source(path, CELL)


def plan(devices, texts=ROWS):
    return rows.plan(devices, texts)


if __name__ == "__main__":
    ports, devices = read_source(SOURCE)
    drawing = rows.draw(ports, devices, ROWS, CELL, pairs=PAIRS)
    rows.write(drawing, OUTPUT, "sampler.py")
