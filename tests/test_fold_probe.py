import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import fold_probe  # noqa: E402

CURRENTS = ["tail", "inp", "inn", "sinkp", "sinkn", "cmfbp", "cmfbn", "casp", "casn"]


def probe_file(path, low_side, dip=0.1):
    """A probe record: p2 rises at 176 ns, the folding node of one side lifts by 80 mV and its cascode
    falls from 180 to 18 uA for a nanosecond."""
    time = np.linspace(170e-9, 200e-9, 3001)
    p2 = np.where(time > 176e-9, 1.2, 0.0)
    pulse = np.exp(-((time - 177e-9) / 0.5e-9) ** 2)
    wave = {"time": time, "v(xdut.p2)": p2}
    for name in CURRENTS:
        wave[f"i(v.xdut.xota.v{name})"] = np.full_like(time, 180e-6)
    wave[f"i(v.xdut.xota.v{low_side})"] = 180e-6 * (1 - (1 - dip) * pulse)
    wave["v(xdut.xota.fp)"] = 0.2 + (0.08 if low_side == "casp" else 0.0) * pulse
    wave["v(xdut.xota.fn)"] = 0.2 + (0.08 if low_side == "casn" else 0.0) * pulse
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([wave[name] for name in names]))


def figures(text):
    return dict(line.split(" = ")[0:2] for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("side", ["casp", "casn"])
def test_excursion_and_share_of_either_side(tmp_path, capsys, side):
    path = tmp_path / "probe.txt"
    probe_file(path, side)
    fold_probe.summary(path)
    found = figures(capsys.readouterr().out)
    assert float(found["fold_excursion_mv"]) == pytest.approx(80.0, abs=0.2)
    assert float(found["cascode_min_share"]) == pytest.approx(0.1, abs=0.002)
    assert float(found["cascode_min_at_ns"]) == pytest.approx(1.0, abs=0.02)
    assert f"{side}_at_min_ua = 18.0" in "\n".join(f"{k} = {v}" for k, v in found.items())


def test_missing_probe_fails(tmp_path):
    path = tmp_path / "probe.txt"
    probe_file(path, "casp")
    text = path.read_text().splitlines()
    names = text[0].split()
    keep = [index for index, name in enumerate(names) if name != "i(v.xdut.xota.vcasn)"]
    rows = [" ".join(line.split()[index] for index in keep) for line in text[1:]]
    path.write_text(" ".join(names[index] for index in keep) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(KeyError):
        fold_probe.summary(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text("time v(xdut.p2)\n0 zero\n")
    with pytest.raises(ValueError):
        fold_probe.summary(path)
