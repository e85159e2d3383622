# Device and primitive geometry

import klayout.db as db
import pytest

from bitrfcells.devices import npn13g2
from bitrfcells.drawing import stack_nets
from bitrfcells.primitives import guard_ring, hbt_pair
from bitrfcells.tech import EMITTER_LENGTH, EMITTER_WIDTH, LAYERS

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def flat_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def top_region(layout, cell, name):
    return db.Region(cell.shapes(layout.layer(*LAYERS[name]))).merged()


def nets(layout, cell):
    """Metal of each labelled net, as a region per layer."""
    netlister, layers = stack_nets(layout, cell, METALS)
    circuit = netlister.netlist().circuit_by_name(cell.name)
    return {net.name: {metal: netlister.shapes_of_net(net, layers[metal], True).merged() for metal in METALS}
            for net in circuit.each_net() if net.name}


def ring_hole(layout, cell):
    """The opening of the cell's own Activ ring, which must be one polygon with one hole."""
    polygons = list(top_region(layout, cell, "Activ").each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    return db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))


def wiring_by_net(layout, cell):
    """Metal area of each labelled net, layer by layer, in um2."""
    return {name: [region.area() * layout.dbu ** 2 for region in regions.values()]
            for name, regions in nets(layout, cell).items()}


@pytest.mark.parametrize("emitters", range(1, 11))
def test_device_emitters(emitters):
    print(f"npn13G2 with {emitters} emitters", flush=True)
    layout = new_layout()
    cell = npn13g2.draw(layout, emitters)
    windows = list(flat_region(layout, cell, "EmWind").each())
    assert len(windows) == emitters
    for window in windows:
        box = window.bbox()
        assert box.width() * layout.dbu == pytest.approx(EMITTER_WIDTH)
        assert box.height() * layout.dbu == pytest.approx(EMITTER_LENGTH)
    assert cell.dbbox().width() == pytest.approx(npn13g2.frame(emitters).width())


@pytest.mark.parametrize("emitters", [0, 11])
def test_device_refuses_emitter_count(emitters):
    print(f"npn13G2 with {emitters} emitters must be refused", flush=True)
    with pytest.raises(ValueError):
        npn13g2.draw(new_layout(), emitters)


def test_device_frame_grows_by_finger_pitch():
    print("frame width against emitter count", flush=True)
    widths = [npn13g2.frame(emitters).width() for emitters in (1, 2, 10)]
    assert widths[1] - widths[0] == pytest.approx(npn13g2.FINGER_PITCH)
    assert widths[2] - widths[0] == pytest.approx(9 * npn13g2.FINGER_PITCH)


@pytest.mark.parametrize("layer", ["Activ", "pSD", "Metal1"])
def test_guard_ring_is_one_closed_loop(layer):
    print(f"guard ring on {layer} is one polygon with one hole", flush=True)
    layout = new_layout()
    cell = guard_ring.test_cell(layout, 1)
    polygons = list(top_region(layout, cell, layer).each())
    assert len(polygons) == 1
    assert polygons[0].holes() == 1


def test_guard_ring_encloses_device():
    print("guard ring encloses the device's frame", flush=True)
    layout = new_layout()
    cell = guard_ring.test_cell(layout, 1)
    assert (flat_region(layout, cell, "TRANS") - ring_hole(layout, cell)).is_empty()


def test_guard_ring_with_well_ring():
    print("guard ring with its n-well ring", flush=True)
    layout = new_layout()
    cell = layout.create_cell("ring")
    ring = guard_ring.draw(layout, cell, db.DBox(0, 0, 10, 8), nwell=True)
    wells = list(top_region(layout, cell, "NWell").each())
    assert len(wells) == 1 and wells[0].holes() == 1
    assert ring.outer.contains(ring.tap.p1) and ring.outer.contains(ring.tap.p2)


def test_pair_halves_share_centroid():
    print("halves A and B share their centroid at the origin", flush=True)
    places = hbt_pair.placements(4)
    for role in "AB":
        points = [(x, y) for name, x, y, flip_x, flip_y in places if name == role]
        assert len(points) == 2
        assert sum(x for x, y in points) == pytest.approx(0, abs=1e-9)
        assert sum(y for x, y in points) == pytest.approx(0, abs=1e-9)


def test_pair_dummies_at_row_ends():
    print("dummies stand at both ends of each row", flush=True)
    places = hbt_pair.placements(4)
    for row in (places[:4], places[4:]):
        assert row[0][0] == "D" and row[-1][0] == "D"
        assert {row[1][0], row[2][0]} == {"A", "B"}


@pytest.mark.parametrize("emitters", [1, 4, 10])
def test_pair_wiring_equal_for_both_halves(emitters):
    print(f"pair with {emitters} emitters: equal wiring to both halves", flush=True)
    layout = new_layout()
    cell = hbt_pair.draw(layout, emitters)
    wiring = wiring_by_net(layout, cell)
    assert set(wiring) == {"CA", "CB", "BA", "BB", "E", "VSS"}
    assert wiring["CA"] == pytest.approx(wiring["CB"])
    assert wiring["BA"] == pytest.approx(wiring["BB"])
    assert wiring["CA"] != pytest.approx(wiring["BA"])


def test_pair_emitter_wiring_is_mirror_symmetric():
    print("emitter wiring mirrors onto itself about both axes", flush=True)
    layout = new_layout()
    cell = hbt_pair.draw(layout, 4)
    emitter = nets(layout, cell)["E"]
    for metal, region in emitter.items():
        for mirror in (db.Trans.M0, db.Trans.M90):
            assert (region.transformed(db.Trans(mirror)) ^ region).is_empty(), metal


def test_pair_ring_is_one_closed_loop():
    print("pair's guard ring is one closed loop", flush=True)
    layout = new_layout()
    cell = hbt_pair.draw(layout, 4)
    assert (flat_region(layout, cell, "TRANS") - ring_hole(layout, cell)).is_empty()
