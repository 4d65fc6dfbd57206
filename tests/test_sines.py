import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sines  # noqa: E402

OUTPUT = """\
hd3_dbc = -73.90
sfdr_db = 73.90
sndr_db = 72.80
sampled_hd3_dbc = -74.10
tracking_hd3_dbc = -86.2000
model_tracking_hd3_dbc = -86.10
model_sndr_db = 85.90
sndr_gap_db = 13.10
held samples: 0.1 -0.2
"""


def test_figures_of_a_run_and_their_table(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(OUTPUT)
    values = sines.read_figures(str(path))
    assert values["hd3_dbc"] == -73.9
    assert values["sndr_gap_db"] == 13.1
    other = dict(values, hd3_dbc=-79.2)
    text = sines.document({"typical": values, "fast": other}, ("typical", "fast"), "python3 tools/sines.py",
                          "2026-01-01")
    row = [line for line in text.splitlines() if line.startswith("HD3 of the held output")][0]
    assert row.split()[-3:] == ["-73.90", "-79.20", "dBc"]


@pytest.mark.parametrize("content", ["", OUTPUT.replace("sndr_gap_db = 13.10\n", ""),
                                     OUTPUT.replace("-73.90", "nan"), OUTPUT.replace("-73.90", "garbled")])
def test_missing_or_garbled_run_fails(tmp_path, content):
    path = tmp_path / "run.log"
    path.write_text(content)
    with pytest.raises(sines.SineError):
        sines.read_figures(str(path))
    with pytest.raises(sines.SineError):
        sines.read_figures(str(tmp_path / "absent.log"))
