import importlib.util
import os

import pytest

pytest.importorskip("pya")

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("ota_layout", os.path.join(ROOT, "layout", "ota.py"))
ota_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota_layout)


@pytest.fixture(scope="module")
def devices():
    return ota_layout.read_source(os.path.join(ROOT, ota_layout.SOURCE))[1]


def test_every_device_placed_once(devices):
    rows = ota_layout.plan(devices)
    assert len(rows) == len(ota_layout.ROWS)


def test_rows_mirror_about_the_centre(devices):
    for kind, height, placement, width in ota_layout.plan(devices):
        spans = {(round(x, 3), round(part.width, 3), part.kind) for part, x in placement}
        for left, size, part_kind in spans:
            assert (round(-left - size, 3), size, part_kind) in spans


@pytest.mark.parametrize("count", [2, 4, 6, 8, 10])
def test_centroid_pattern(count):
    first, second = ota_layout.centroid_pattern(count)
    assert first.count("A") == first.count("B") == count // 2
    assert second == ["B" if letter == "A" else "A" for letter in first]
    positions = [index for row in (first, second) for index, letter in enumerate(row) if letter == "A"]
    assert sum(positions) / len(positions) == pytest.approx((count - 1) / 2)


def plain_device(devices):
    for text in ota_layout.ROWS:
        for word in text.split():
            if word in devices:
                return word


def test_unplaced_device_refused(devices):
    name = plain_device(devices)
    rows = [" ".join(word for word in text.split() if word != name) for text in ota_layout.ROWS]
    with pytest.raises(ota_layout.LayoutError, match=f"no place for {name}"):
        ota_layout.plan(devices, rows)


def test_unknown_device_refused(devices):
    with pytest.raises(ota_layout.LayoutError, match="Mnone is placed but is no device"):
        ota_layout.plan(devices, ota_layout.ROWS + ["tap Mnone tap"])


def test_split_into_broken_fingers_refused(devices):
    name = plain_device(devices)
    pieces = devices[name].get("ng", 1) + 1
    rows = [" ".join(f"{word}/{pieces}" if word == name else word for word in text.split())
            for text in ota_layout.ROWS]
    with pytest.raises(ota_layout.LayoutError, match=f"do not split into {pieces}"):
        ota_layout.plan(devices, rows)


def riser_tracks(lower, upper, order):
    index = {track: position for position, track in enumerate(order)}
    ups = [(x, net, index.get((1, net), index.get((0, net)))) for x, net in lower]
    downs = [(x, net, index.get((1, net), index.get((2, net)))) for x, net in upper]
    return ups, downs


def assert_apart(lower, upper, order):
    ups, downs = riser_tracks(lower, upper, order)
    assert None not in [track for x, net, track in ups + downs]
    for x_up, net_up, track_up in ups:
        for x_down, net_down, track_down in downs:
            if abs(x_up - x_down) < 0.5 and (net_up != net_down or x_up != x_down):
                assert track_up < track_down


def test_channel_breaks_a_crossing():
    lower = [(0.0, "a"), (1.0, "b")]
    upper = [(0.1, "b"), (1.1, "a")]
    order = ota_layout.channel(lower, upper, {})
    assert len(order) == 3
    assert_apart(lower, upper, order)


def test_channels_keep_risers_apart(devices):
    rows = ota_layout.plan(devices)
    flips = ota_layout.row_flips(rows)
    partners = ota_layout.mirror_partners(rows)
    ends = [ota_layout.risers(row, flipped) for row, flipped in zip(rows, flips)]
    for gap in range(1, len(rows)):
        lower = [(x, net) for x, y, net, side in ends[gap - 1] if side == "up"]
        upper = [(x, net) for x, y, net, side in ends[gap] if side == "down"]
        assert_apart(lower, upper, ota_layout.channel(lower, upper, partners))
