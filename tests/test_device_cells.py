# Device cells

import klayout.db as db
import pytest

from bitrfcells import build
from bitrfcells.devices import cmim, mos_hv, resistor
from bitrfcells.drawing import Drawing, token
from bitrfcells.tech import LAYERS


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


@pytest.mark.parametrize("value, text", [(6.0, "6"), (0.9, "0p9"), (0.45, "0p45"), (10, "10"), (2.5, "2p5")])
def test_token(value, text):
    assert token(value) == text


@pytest.mark.parametrize("arguments, name", [(("rppd", 6.0, 0.9), "rppd_w6_l0p9"), (("rsil", 2.0, 10.0), "rsil_w2_l10"),
                                             (("rppd", 0.5, 4.0, 3), "rppd_w0p5_l4_b3")])
def test_resistor_cell_name(arguments, name):
    assert resistor.cell_name(*arguments) == name


def test_names_of_mos_and_cmim():
    assert mos_hv.cell_name("nmos", 10.0, 3.0, 22) == "sg13_hv_nmos_w10_l3_ng22"
    assert cmim.cell_name(40.0) == "cap_cmim_w40_l40"


def _flat(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return region.merged()


def test_placed_resistor_equals_drawn_one():
    print("test: two placed rppd units are one cell, instanced twice, with the shapes of units drawn in place")
    layout, top = new_cell()
    units = [resistor.place(Drawing(layout, top), "rppd", x, 5.0, 6.0, 0.9) for x in (0.0, 10.0)]
    flat_layout, flat = new_cell()
    drawn = [resistor.draw(Drawing(flat_layout, flat), "rppd", x, 5.0, 6.0, 0.9) for x in (0.0, 10.0)]
    assert [cell.name for cell in layout.each_cell()].count("rppd_w6_l0p9") == 1
    assert top.child_instances() == 2
    assert units == drawn
    for layer in ("GatPoly", "Cont", "Metal1", "SalBlock", "pSD", "EXTBlock", "PolyRes"):
        assert (_flat(layout, top, layer) ^ _flat(flat_layout, flat, layer)).is_empty(), layer


def test_placed_strip_and_unit_equal_drawn_ones():
    print("test: a placed sg13_hv pmos strip and a placed cap_cmim unit keep the geometry of ones drawn in place")
    layout, top = new_cell()
    strip = mos_hv.place(Drawing(layout, top), 3.0, 2.0, 2.0, 0.45, 3, kind="pmos")
    unit = cmim.place(Drawing(layout, top), 20.0, 0.0, 10.0)
    flat_layout, flat = new_cell()
    assert strip == mos_hv.strip(Drawing(flat_layout, flat), 3.0, 2.0, 2.0, 0.45, 3, kind="pmos")
    assert unit == cmim.draw(Drawing(flat_layout, flat), 20.0, 0.0, 10.0)
    for layer in ("Activ", "GatPoly", "NWell", "pSD", "ThickGateOx", "MIM", "Metal5", "TopMetal1", "Vmim"):
        assert (_flat(layout, top, layer) ^ _flat(flat_layout, flat, layer)).is_empty(), layer


def test_place_refuses_bad_sizes():
    layout, top = new_cell()
    with pytest.raises(ValueError):
        resistor.place(Drawing(layout, top), "nokit", 0, 0, 6.0, 0.9)
    with pytest.raises(ValueError):
        mos_hv.place(Drawing(layout, top), 0, 0, 2.0, 0.45, 2, kind="nokit")
    with pytest.raises(ValueError):
        cmim.place(Drawing(layout, top), 0, 0, 1.0)
    assert layout.cells() == 1


@pytest.mark.parametrize("cell, devices", [("rppd_array", ["rppd_w1_l4"]), ("rsil_array", ["rsil_w2_l10"]),
                                           ("cmim_array", ["cap_cmim_w20_l20"]),
                                           ("hv_mirror", ["sg13_hv_nmos_w10_l3_ng22"]),
                                           ("hv_devices", ["sg13_hv_nmos_w2_l0p45_ng2", "sg13_hv_pmos_w2_l0p45_ng2"])])
def test_test_cells_hold_device_cells(cell, devices, tmp_path):
    print(f"test: {cell} places its devices as cells")
    layout = db.Layout()
    layout.read(str(build.build(cell, tmp_path)))
    names = sorted(child.name for child in layout.each_cell() if child.name != cell)
    assert names == sorted(devices)
    top = layout.cell(cell)
    for layer in ("PolyRes", "SalBlock", "MIM", "Vmim", "ThickGateOx"):
        assert top.shapes(layout.layer(*LAYERS[layer])).is_empty(), layer
