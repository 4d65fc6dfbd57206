import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

SOURCE = "design/cmkeep.cir"
OUTPUT = "build/layout/cmkeep.gds"
CELL = "cmkeep"

# rows from the bottom up. Each mirror's output device sits between the halves of its
# diode, so the eighth holds against a gradient along the row; the two pairs lie side by
# side with their vcm devices inside, and the tails share a row below them. The NMOS
# mirror lies between the two PMOS rows, which are of unequal width, so each has a
# well of its own without a step beside a tie.
ROWS = [
    "tap Mkta Mktb tap",
    "tap Mkas Mkar Mkbr Mkbs tap",
    "tap Mkds/2 Mkm Mkds/2 tap",
    "tap Mknd/2 Mkn Mknd/2 tap",
    "tap Mkdr/2 Mkc Mkdr/2 tap",
]

# the two outputs get tracks mirrored about the centre of their channel
PAIRS = [("outp", "outn")]


def read_source(path):
    return rows.read_source(path, CELL)


def plan(devices, texts=ROWS):
    return rows.plan(devices, texts)


if __name__ == "__main__":
    ports, devices = read_source(SOURCE)
    drawing = rows.draw(ports, devices, ROWS, CELL, pairs=PAIRS)
    rows.write(drawing, OUTPUT, "cmkeep.py")
