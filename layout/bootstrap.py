import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

SOURCE = "design/bootstrap.cir"
OUTPUT = "build/layout/bootstrap.gds"
CELL = "bootstrap"

# rows from the bottom up. The boost capacitor, the gate-transfer PMOS in its own
# well on the body net and the switch row are stacked, so the gate and top-plate
# wires cross one channel each, because their capacitance lowers the boost ratio.
# NAME? is the strong tracking path, drawn where the source has it.
ROWS = [
    "Rdelay",
    "Rdrive?",
    "Rdouble2 Rdouble1",
    "Cdelay Cmiddle Cdouble1 Cdouble2 Ccouple Cdrive?",
    "tap Mdouble1 Mdouble2 Mrelease Mpulse_clock Mpulse_delay Mdischarge Mdrive_release? Mground tap",
    "tap Mfloor Mcharge Mprecharge Mtrack Mtrack_strong? Mswitch Mprotect tap",
    "tap Mtransfer tap",
    "Cfollow Cboost Cbottom",
]


def read_source(path):
    return rows.read_source(path, CELL)


def plan(devices, texts=ROWS):
    return rows.plan(devices, texts)


if __name__ == "__main__":
    ports, devices = read_source(SOURCE)
    drawing = rows.draw(ports, devices, ROWS, CELL)
    rows.write(drawing, OUTPUT, "bootstrap.py")
