import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import LayoutError, centroid_pattern, channel, mirror_partners, risers, row_flips  # noqa: E402
import rows  # noqa: E402

SOURCE = "design/ota.cir"
OUTPUT = "build/layout/ota.gds"
CELL = "ota"

# rows from bottom to top, each centred on x = 0. A part right of the centre
# line is mirrored, cc:0 and cc:1 are the two rows of the input pair's
# common-centroid array, and NAME/2 is one half of a device's fingers. A row
# is turned upside down where that lets it share more tracks with its neighbours.
ROWS = [
    "tap Mbpcmt1 Mbpsrc1 Mbnin1 Mbntail/2 cc:1 Mbntail/2 Mbnin2 Mbpsrc2 Mbpcmt2 tap",
    "tap Mtail/2 cc:0 Mtail/2 tap",
    "tap Mrcasn1 Mcasn1 Mbnsink1 Mbnsink2 Mcasn2 Mrcasn2 tap",
    "tap Msink1 Mcmfb1 Mrsink Mbpcmd Mrcmfb Mcmfb2 Msink2 tap",
    "Cbnff1 Ccmref Cbnff2",
    "tap Mbpload1 Mbpin1 Mbncas1 Mbncmt1 Mbncm1 Mbncm2 Mbptail Mbncm4 Mbncm3 Mbncmt2 Mbncas2 Mbpin2 Mbpload2 tap",
    "tap Mbpcas1 Mbpcm1 Mbpcm2 Mbnlc1 Mbnload1 Mrcasp/2 Mrtop Mrcasp/2 Mbnload2 Mbnlc2 Mbpcm4 Mbpcm3 Mbpcas2 tap",
    "tap Mcasp1 Mbncmd Mcasp2 tap",
    "tap Mtop1 Mtop2 tap",
    "tap Mra1p Msa1p Msa2p Mra2p tap",
    "tap Mrb1n Msb1n Mra1n Msa1n Msa2n Mra2n Msb2n Mrb2n tap",
    "Crefresh1 Csense1 Csense2 Crefresh2",
]
CENTROID = ("M1", "M2")


def read_source(path):
    return rows.read_source(path, CELL)


def plan(devices, texts=ROWS):
    return rows.plan(devices, texts, CENTROID)


if __name__ == "__main__":
    ports, devices = read_source(SOURCE)
    drawing = rows.draw(ports, devices, ROWS, CELL, CENTROID)
    rows.write(drawing, OUTPUT, "ota.py")
