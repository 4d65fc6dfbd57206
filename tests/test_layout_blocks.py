import importlib.util
import os

import pytest

pytest.importorskip("pya")

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", os.path.join(ROOT, "layout", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sampler = script("sampler")
bootstrap = script("bootstrap")
cmkeep = script("cmkeep")
rows = bootstrap.rows


def source_of(block):
    return open(os.path.join(ROOT, "design", f"{block}.cir")).read()


def read(module, tmp_path, text):
    path = tmp_path / "block.cir"
    path.write_text(text)
    return module.read_source(str(path))[1]


def row_ties(placement):
    return [part.net for part, x in placement if isinstance(part, rows.Tap)]


def test_sampler_places_every_device():
    devices = sampler.read_source(os.path.join(ROOT, sampler.SOURCE))[1]
    assert len(sampler.plan(devices)) == len(sampler.ROWS)


def test_sampling_units_share_one_centroid():
    centres = {"p": [], "n": []}
    for row, line in enumerate(sampler.ARRAY):
        for column, side in enumerate(line):
            centres[side].append((row, column))
    assert len(centres["p"]) == len(centres["n"]) == 8
    for side in "pn":
        rows_of, columns_of = zip(*centres[side])
        assert sum(rows_of) / 8 == pytest.approx(1.5)
        assert sum(columns_of) / 8 == pytest.approx(1.5)


def test_sampling_units_inside_a_dummy_ring():
    texts = sampler.array_rows()
    assert set(texts[0].split()) == set(texts[-1].split()) == {sampler.DUMMY}
    for text in texts[1:-1]:
        words = text.split()
        assert words[0] == words[-1] == sampler.DUMMY
        assert sampler.DUMMY not in words[1:-1]


def placed_names(planned):
    return [part.name for kind, height, placement, width in planned for part, x in placement
            if not isinstance(part, rows.Tap)]


def test_bootstrap_places_every_device():
    devices = bootstrap.read_source(os.path.join(ROOT, bootstrap.SOURCE))[1]
    assert sorted(placed_names(bootstrap.plan(devices))) == sorted(devices)


def test_cmkeep_places_every_device():
    devices = cmkeep.read_source(os.path.join(ROOT, cmkeep.SOURCE))[1]
    # each diode is drawn as two halves, and the planner refuses shares that do not add up to one
    assert set(placed_names(cmkeep.plan(devices))) == set(devices)


def test_cmkeep_rows_mirror_about_the_centre():
    # the pairs and each mirror's eighth match only where every row is symmetric
    devices = cmkeep.read_source(os.path.join(ROOT, cmkeep.SOURCE))[1]
    for kind, height, placement, width in cmkeep.plan(devices):
        spans = {(round(x, 3), round(part.width, 3), part.kind) for part, x in placement}
        for left, size, part_kind in spans:
            assert (round(-left - size, 3), size, part_kind) in spans


def test_cmkeep_mirror_outputs_between_their_diode_halves():
    devices = cmkeep.read_source(os.path.join(ROOT, cmkeep.SOURCE))[1]
    names = [[part.name for part, x in placement if not isinstance(part, rows.Tap)]
             for kind, height, placement, width in cmkeep.plan(devices)]
    for output in ("Mkm", "Mkc", "Mkn"):
        row = next(row for row in names if output in row)
        assert len(row) == 3 and row[1] == output and row[0] == row[2]


def test_tracking_path_placed_where_the_source_has_it(tmp_path):
    path = "\n".join([
        "Mtrack_strong bottom drive a vss sg13_lv_nmos w=4u l=0.13u ng=2 $ strong path",
        "Rdrive drive gate vss rppd w=0.5u l=75u $ delay",
        "Cdrive drive top cap_cmim w=4.5u l=4.5u $ delay",
        "Mdrive_release drive avdd middle vss sg13_lv_nmos w=1u l=0.13u ng=1 $ release",
    ])
    devices = read(bootstrap, tmp_path, source_of("bootstrap").replace(".ends", path + "\n.ends"))
    names = placed_names(bootstrap.plan(devices))
    assert sorted(names) == sorted(devices)
    assert {"Mtrack_strong", "Rdrive", "Cdrive", "Mdrive_release"} <= set(names)


def test_transfer_well_follows_its_body(tmp_path):
    text = source_of("bootstrap")
    for body in ("top", "avdd"):
        moved = text.replace("Mtransfer gate control top top ", f"Mtransfer gate control top {body} ")
        planned = bootstrap.plan(read(bootstrap, tmp_path, moved))
        pmos = [placement for kind, height, placement, width in planned if kind == "pmos"]
        assert [row_ties(placement) for placement in pmos] == [[body, body]]


def test_new_device_refused(tmp_path):
    text = source_of("bootstrap").replace(
        ".ends", "Mextra gate clk top vss sg13_lv_nmos w=1u l=0.13u ng=1 $ extra\n.ends")
    with pytest.raises(rows.LayoutError, match="no place for Mextra"):
        bootstrap.plan(read(bootstrap, tmp_path, text))


def test_wire_load_refused(tmp_path):
    text = source_of("bootstrap").replace(".ends", "Cwgate gate vss cparasitic C=10f\n.ends")
    with pytest.raises(rows.LayoutError, match="Cwgate .* is no device that this script draws"):
        read(bootstrap, tmp_path, text)


def test_undrawn_parameter_refused(tmp_path):
    text = source_of("bootstrap").replace("Mswitch a gate b vss sg13_lv_nmos w=24u l=0.13u ng=12",
                                          "Mswitch a gate b vss sg13_lv_nmos w=24u l=0.13u ng=12 m=2")
    with pytest.raises(rows.LayoutError, match="Mswitch has m"):
        read(bootstrap, tmp_path, text)


def test_resistor_off_the_substrate_refused(tmp_path):
    text = source_of("bootstrap").replace("Rdelay delayed clkb vss rppd", "Rdelay delayed clkb avdd rppd")
    with pytest.raises(rows.LayoutError, match="Rdelay has its body on avdd"):
        read(bootstrap, tmp_path, text)


def test_nmos_off_the_substrate_refused(tmp_path):
    text = source_of("bootstrap").replace("Mground bottom clkb vss vss", "Mground bottom clkb vss a")
    with pytest.raises(rows.LayoutError, match="Mground has its body on a"):
        read(bootstrap, tmp_path, text)


def test_row_of_two_bodies_refused(tmp_path):
    text = source_of("sampler").replace("Mreset_p outp p1eb outn avdd sg13_lv_pmos",
                                        "Mreset_p outp p1eb outn vcm sg13_lv_pmos")
    texts = [row.replace("tap Mreset_p tap", "tap Mreset_p Mreset_p2 tap") for row in sampler.ROWS]
    text = text.replace(".ends", "Mreset_p2 outp p1eb outn avdd sg13_lv_pmos w=1u l=0.13u ng=1 $ extra\n.ends")
    with pytest.raises(rows.LayoutError, match="mixes the bodies avdd vcm"):
        sampler.plan(read(sampler, tmp_path, text), texts)


def test_continued_line_read(tmp_path):
    text = source_of("bootstrap").replace("Mswitch a gate b vss sg13_lv_nmos w=24u l=0.13u ng=12",
                                          "Mswitch a gate b vss sg13_lv_nmos\n+ w=24u l=0.13u ng=12")
    devices = read(bootstrap, tmp_path, text)
    assert (devices["Mswitch"]["w"], devices["Mswitch"]["ng"]) == (24.0, 12)


def test_resistor_lies_along_its_row():
    device = {"kind": "rppd", "plus": "delayed", "minus": "clkb", "b": "vss", "w": 0.5, "l": 75.0}
    part = rows.Res("Rdelay", device)
    ends = part.terminals(0.0, False)
    assert part.width > 75 > part.height
    assert {net for x, y, net, side in ends} == {"delayed", "clkb"}
    assert abs(ends[0][0] - ends[1][0]) > 75
