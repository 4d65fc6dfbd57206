import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA differential DC gain at mid-swing | at least 74 | 72.523 | dB | ss_wcs_1v08_85 | 72.523 | 72.523 | missed on the schematic |
| Largest offset | at most 10 | 0.1568 | mV | ss_wcs_1v08_85 | 0.1568 | 0.1568 | met on the schematic |
"""


def test_every_crossing_sets_both_supplies():
    points = crossings.crossings()
    assert len(points) == 16
    assert {(p[1], p[3], p[4]) for p in points} == {
        (process, vdd, temp) for process in ("ss", "ff") for vdd in (1.08, 1.32) for temp in (-40, 85)}
    assert {(p[1], p[2]) for p in points} == {("ss", "wcs"), ("ss", "bcs"), ("ff", "bcs"), ("ff", "wcs")}
    text = crossings.config_text(points)
    assert text.count("[[corner]]") == 16
    assert text.count("params = {dvdd = 1.08}") == 8
    assert text.count("params = {dvdd = 1.32}") == 8


def test_table_rows_and_misses(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_table(str(path))
    assert rows[0] == ("OTA differential DC gain at mid-swing", "at least 74", "72.523", "dB",
                       "missed on the schematic")
    points = [("ss_wcs_1v08_85", "ss", "wcs", 1.08, 85)]
    text = crossings.document(points, {"ss_wcs_1v08_85": rows}, "make crossings", "2026-01-01")
    misses = text.split("Misses")[1]
    assert "72.523 dB" in misses
    assert "0.1568" not in misses


@pytest.mark.parametrize("content", ["", "no table here\n", TABLE.replace("| met on the schematic |", "|")])
def test_garbled_or_missing_table_fails(tmp_path, content):
    path = tmp_path / "table.md"
    path.write_text(content)
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(str(path))
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(str(tmp_path / "absent.md"))


def test_tracking_run_at_the_slow_hot_low_crossing_alone():
    points = crossings.crossings()
    assert crossings.TRACKING_POINT in {p[0] for p in points}
    assert crossings.TRACKING_POINT == "ss_wcs_1v08_85"
    assert "tracking" in crossings.benches_at("ss_wcs_1v08_85")
    assert "tracking" not in crossings.benches_at("ff_bcs_1v32_m40")
    text = crossings.config_text(points)
    assert text.count('name = "tracking"') == 1
    assert 'corners = ["ss_wcs_1v08_85"]' in text
    assert "max = -76" in text


def test_stress_benches_at_the_fast_high_supply_crossings_alone():
    points = {p[0]: p for p in crossings.crossings()}
    assert set(crossings.STRESS_POINTS) <= set(points)
    assert {(points[name][1], points[name][3]) for name in crossings.STRESS_POINTS} == {("ff", 1.32)}
    assert {(points[name][2], points[name][4]) for name in crossings.STRESS_POINTS} == {
        (passives, temp) for passives in ("bcs", "wcs") for temp in (-40, 85)}
    for name in points:
        chosen = {"bootstrap", "clock_start", "clock_late"} <= set(crossings.benches_at(name))
        assert chosen == (name in crossings.STRESS_POINTS)
