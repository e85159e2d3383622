# sg13_hv device, device cell and mirror geometry

import klayout.db as db
import pytest

from bitrfcells import sizes
from bitrfcells.devices import mos_hv
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import hv_devices, hv_mirror
from bitrfcells.tech import rule
from test_layout import flat_region, new_layout

SIZES = hv_mirror.Sizes(ratio=4, finger_width=10.0, length=3.0, fingers=4)


def centroid(roles, name):
    places = [index for index, role in enumerate(roles) if role == name]
    return sum(places) / len(places)


@pytest.mark.parametrize("ratio", [2, 4, 8])
def test_pattern_puts_reference_in_the_middle(ratio):
    pattern = hv_mirror.pattern(ratio)
    print(f"pattern 1:{ratio}: {pattern}", flush=True)
    assert pattern == pattern[::-1]
    assert pattern.count("R") == 1 and pattern.count("O") == ratio


@pytest.mark.parametrize("ratio", [0, 1, 3, 2.0, "4"])
def test_pattern_refuses_ratio(ratio):
    with pytest.raises(ValueError):
        hv_mirror.pattern(ratio)


@pytest.mark.parametrize("fingers", [1, 3, 0])
def test_roles_refuse_odd_fingers(fingers):
    with pytest.raises(ValueError, match="fingers"):
        hv_mirror.roles(hv_mirror.Sizes(4, 10.0, 3.0, fingers))


@pytest.mark.parametrize("ratio, fingers", [(2, 2), (4, 4), (6, 2), (8, 6)])
def test_roles_share_one_centroid(ratio, fingers):
    columns, gates = hv_mirror.roles(hv_mirror.Sizes(ratio, 10.0, 3.0, fingers))
    print(f"roles 1:{ratio}, {fingers} fingers: columns {' '.join(columns)}", flush=True)
    assert columns.count("REF") == fingers // 2
    assert columns.count("OUT") == ratio * fingers // 2
    assert gates.count("REF") == (ratio + 1) * fingers
    assert gates[0] == gates[-1] == "DUMMY" and gates.count("DUMMY") == 2
    assert centroid(columns, "REF") == centroid(columns, "OUT") == (len(columns) - 1) / 2


def test_strip_gates_and_contacts():
    layout = new_layout()
    cell = layout.create_cell("strip")
    strip = mos_hv.strip(Drawing(layout, cell), 0, 0, 2.0, 0.45, 3)
    gates = flat_region(layout, cell, "GatPoly") & flat_region(layout, cell, "Activ")
    print(f"strip: {gates.count()} gates, columns at {strip.columns}", flush=True)
    assert gates.count() == 3
    assert all(abs(box.width() - 0.45) < 1e-6 and abs(box.height() - 2.0) < 1e-6 for box in
               (polygon.bbox().to_dtype(layout.dbu) for polygon in gates.each()))
    assert flat_region(layout, cell, "ThickGateOx").count() == 1
    assert (flat_region(layout, cell, "Cont") - flat_region(layout, cell, "Activ")).is_empty()
    assert (flat_region(layout, cell, "Cont") & flat_region(layout, cell, "GatPoly")).is_empty()


def test_pmos_strip_sits_in_its_well():
    layout = new_layout()
    cell = layout.create_cell("strip")
    mos_hv.strip(Drawing(layout, cell), 0, 0, 1.0, 0.45, 2, kind="pmos")
    active = flat_region(layout, cell, "Activ")
    well = flat_region(layout, cell, "NWell")
    print(f"pmos strip: well {well.bbox()}", flush=True)
    assert (active - flat_region(layout, cell, "pSD")).is_empty()
    assert (active.sized(int(rule("nwell_enclosure_pmos_hv") * 1000)) - well).is_empty()


@pytest.mark.parametrize("width, length, gates", [(0.295, 1.0, 1), (10.005, 1.0, 1), (1.0, 0.445, 1),
                                                  (1.0, 10.005, 1), (1.0, 1.0, 0), (1.0, 1.0001, 1)])
def test_strip_refuses_size(width, length, gates):
    layout = new_layout()
    with pytest.raises(ValueError):
        mos_hv.strip(Drawing(layout, layout.create_cell("strip")), 0, 0, width, length, gates)


def test_strip_refuses_unknown_kind():
    layout = new_layout()
    with pytest.raises(ValueError, match="kind"):
        mos_hv.strip(Drawing(layout, layout.create_cell("strip")), 0, 0, 1.0, 1.0, 1, kind="nokit")


def test_mirror_fingers_in_ring():
    layout = new_layout()
    cell = hv_mirror.draw(layout, SIZES)
    gates = flat_region(layout, cell, "GatPoly") & flat_region(layout, cell, "Activ")
    oxide = flat_region(layout, cell, "ThickGateOx")
    print(f"hv_mirror: {gates.count()} gate fingers, oxide {oxide.bbox()}", flush=True)
    assert gates.count() == (SIZES.ratio + 1) * SIZES.fingers + 2
    assert (gates - oxide).is_empty()

    # Find the ring as the one p+ Activ polygon with a hole, around the oxide
    ring = [polygon for polygon in (flat_region(layout, cell, "Activ") & flat_region(layout, cell, "pSD")).each()
            if polygon.holes() == 1]
    assert len(ring) == 1
    hole = db.Region(db.Polygon(list(ring[0].each_point_hole(0))))
    assert (oxide - hole).is_empty()


def test_sizes_reader_takes_the_table(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[hv_mirror]\nratio = 6\nfingers = 2\nfinger_width = 8.0\nlength = 2\n")
    assert sizes.mirror("hv_mirror", path) == hv_mirror.Sizes(6, 8.0, 2, 2)
    assert "set hv_mirror_ratio 6" in sizes.tcl(path)


@pytest.mark.parametrize("text", ["[hv_mirror]\nratio = 4\nfingers = 4\nfinger_width = 10.0\n",
                                  "[hv_mirror]\nratio = 5\nfingers = 4\nfinger_width = 10.0\nlength = 3.0\n",
                                  "[hv_mirror]\nratio = 4\nfingers = 4\nfinger_width = \"10\"\nlength = 3.0\n",
                                  "[hv_mirror]\nratio = 4\nfingers = 4\nfinger_width = 10.0\nlength = 0.4\n",
                                  "hv_mirror = 4\n"])
def test_sizes_reader_refuses(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(sizes.SizeError) as error:
        sizes.mirror("hv_mirror", path)
    print(f"sizes: {error.value}", flush=True)


def test_sizes_refuse_unknown_cell(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[nokit_cell]\nnx = 1\n")
    with pytest.raises(sizes.SizeError, match="no cell"):
        sizes.tcl(path)


def test_device_cell_keeps_pmos_in_its_well():
    layout = new_layout()
    cell = hv_devices.draw(layout, hv_devices.Sizes(finger_width=2.0, length=0.45, fingers=2))
    gates = flat_region(layout, cell, "GatPoly") & flat_region(layout, cell, "Activ")
    well = flat_region(layout, cell, "NWell")
    print(f"hv_devices: {gates.count()} gates, {(gates & well).count()} in the well", flush=True)
    assert gates.count() == 4
    assert (gates & well).count() == 2
    assert ((gates & well) - flat_region(layout, cell, "pSD")).is_empty()
    assert (gates - well - flat_region(layout, cell, "pSD")).count() == 2
