# RF route layout

import dataclasses
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from bitrfcells import build, schematic, sizes
from bitrfcells.devices import resistor
from bitrfcells.drawing import CUTS, STACK, VIA_ABOVE, stack_nets
from bitrfcells.primitives import rf_route
from bitrfcells.tech import rule
from test_layout import flat_region, new_layout

BASE = rf_route.Sizes(layer="TopMetal2", width=5.0, gap=2.0, wall=2.0, margin=0.0, pitch=4.0, end="Metal2",
                      space=2.0, points=((0.0, 0.0), (1000.0, 0.0)))
BENT = [[0.0, 0.0], [400.0, 0.0], [400.0, 300.0], [700.0, 300.0]]

# Label sets of the test cell's three nets
SIGNAL = frozenset({"IN", "OUT"})
AGGRESSOR = frozenset({"AGG_IN", "AGG_OUT"})
GROUND = frozenset({"VSS"})

ROOT = Path(__file__).resolve().parent.parent


def write(folder, text):
    path = folder / "sizes.toml"
    path.write_text(text)
    return path


def table(**changes):
    """An [rf_route] table of BASE with some keys changed, or dropped when given None."""
    values = dataclasses.asdict(BASE) | changes
    lines = ["[rf_route]"] + [f"{name} = {json.dumps(value)}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def bent_table(folder):
    """The package's sizes table with the route bent twice."""
    text, count = re.subn(r"(?m)^points = .*$", f"points = {BENT}", sizes.SIZES.read_text())
    assert count == 1
    return write(folder, text)


# Size refusals, each just past its limit
@pytest.mark.parametrize("changes", [
    pytest.param({"width": 1.995}, id="width_under_TM2.a"),
    pytest.param({"gap": 1.995}, id="gap_under_TM2.b"),
    pytest.param({"width": 5.005, "gap": 4.995, "space": 5.0}, id="gap_under_TM2.bR"),
    pytest.param({"space": 1.995}, id="space_under_TM2.b"),
    pytest.param({"width": 5.005, "gap": 5.0, "space": 4.995}, id="space_under_TM2.bR"),
    # The wall is TopMetal2 as well, so TM2.a governs over the 1.9 um of a TopVia2 in its enclosure
    pytest.param({"wall": 1.995}, id="wall_under_TM2.a"),
    pytest.param({"wall": 1.895}, id="wall_under_TopVia2"),
    pytest.param({"pitch": 1.955}, id="pitch_under_TopVia2"),
    pytest.param({"margin": -0.005}, id="margin_negative"),
    pytest.param({"margin": 8.505}, id="plane_over_Slt.c"),
    pytest.param({"end": "Metal1"}, id="end_on_plane"),
    pytest.param({"end": "TopMetal2"}, id="end_on_signal"),
    pytest.param({"layer": "Metal5", "end": "Metal2"}, id="layer_Metal5"),
    pytest.param({"layer": "TopMetal1", "end": "Metal5", "width": 1.635, "gap": 1.64, "space": 1.64,
                  "wall": 1.64}, id="width_under_TM1.a"),
])
def test_check_refuses(changes):
    print(f"rf_route sizes {changes} must be refused", flush=True)
    with pytest.raises(ValueError):
        rf_route.check(dataclasses.replace(BASE, **changes))


# Size limits, each taken
@pytest.mark.parametrize("changes", [
    pytest.param({"width": 2.0}, id="width_at_TM2.a"),
    pytest.param({"width": 5.0, "gap": 2.0, "space": 2.0}, id="gap_and_space_at_TM2.b"),
    pytest.param({"width": 5.005, "gap": 5.0, "space": 5.0}, id="gap_and_space_at_TM2.bR"),
    pytest.param({"wall": 2.0}, id="wall_at_TM2.a"),
    pytest.param({"pitch": 1.96}, id="pitch_at_TopVia2"),
    pytest.param({"margin": 0.0}, id="margin_zero"),
    pytest.param({"margin": 8.5}, id="plane_at_Slt.c"),
    pytest.param({"end": "Metal2"}, id="end_Metal2"),
    pytest.param({"end": "TopMetal1"}, id="end_TopMetal1"),
    pytest.param({"layer": "TopMetal1", "end": "Metal5", "width": 1.64, "gap": 1.64, "space": 1.64,
                  "wall": 1.64}, id="TopMetal1_at_TM1"),
])
def test_check_takes_limits(changes):
    print(f"rf_route sizes {changes} are taken", flush=True)
    rf_route.check(dataclasses.replace(BASE, **changes))


# Centre lines that are no chain of 90 degree turns
@pytest.mark.parametrize("points", [
    pytest.param(((0.0, 0.0),), id="one_point"),
    pytest.param(((0.0, 0.0), (100.0, 100.0)), id="diagonal"),
    pytest.param(((0.0, 0.0), (100.0, 0.0), (100.0, 0.0), (100.0, 100.0)), id="zero_length"),
    pytest.param(((0.0, 0.0), (100.0, 0.0), (200.0, 0.0)), id="straight_on"),
    pytest.param(((0.0, 0.0), (100.0, 0.0), (50.0, 0.0)), id="turn_back"),
])
def test_points_refused(points):
    print(f"centre line {points} must be refused", flush=True)
    with pytest.raises(ValueError):
        rf_route.check_points(points)
    with pytest.raises(ValueError):
        rf_route.check(dataclasses.replace(BASE, points=points))


def test_short_segment_between_bends():
    shield = 2 * rf_route.half_width(BASE)
    print(f"a segment of {shield - 0.005} um between two bends is refused, one of {shield} um taken", flush=True)
    with pytest.raises(ValueError):
        rf_route.check(dataclasses.replace(BASE, points=((0.0, 0.0), (100.0, 0.0), (100.0, 12.995), (200.0, 12.995))))
    rf_route.check(dataclasses.replace(BASE, points=((0.0, 0.0), (100.0, 0.0), (100.0, 13.0), (200.0, 13.0))))


# Tables that the sizes reader must refuse
@pytest.mark.parametrize("text", [
    pytest.param(table(pitch=None), id="missing_pitch"),
    pytest.param(table(points=None), id="missing_points"),
    pytest.param(table(width="5.0"), id="width_a_word"),
    pytest.param(table(gap=True), id="gap_a_boolean"),
    pytest.param(table(layer=5), id="layer_a_number"),
    pytest.param(table(points="0 0 1000 0"), id="points_a_word"),
    pytest.param(table(points=[[0.0, 0.0], [1000.0, 10.0]]), id="points_diagonal"),
    pytest.param(table(width=1.995), id="width_under_TM2.a"),
    pytest.param(table().replace("[rf_route]", "[rf_route"), id="garbled"),
    pytest.param(table().replace("gap = 2.0", "gap = "), id="no_value"),
])
def test_sizes_refuse_route(tmp_path, text):
    print(f"sizes: table {text!r} must be refused", flush=True)
    with pytest.raises(sizes.SizeError):
        sizes.route("rf_route", write(tmp_path, text))


def test_sizes_read_route(tmp_path):
    print("sizes: [rf_route] gives the sizes and the centre line as tuples", flush=True)
    assert sizes.route("rf_route", write(tmp_path, table())) == BASE


def labels_of(net):
    return frozenset(net.name.split(",")) if net is not None and net.name else frozenset()


def samples(line):
    """Each corner of a line and the middle of each segment."""
    middles = [((start[0] + end[0]) / 2, (start[1] + end[1]) / 2) for start, end in zip(line, line[1:])]
    return list(line) + middles


def route_nets(layout, cell, found, terminated=False):
    """Check that the signal, the aggressor and the shield each sit on a net of their own, and the pins where the
    cell has them: on the pads, or on the outer heads of the terminations, whose inner heads are on the lines.

    Returns the signal metal of the signal, aggressor and shield nets, keyed by their pins.
    """
    netlister, layers = stack_nets(layout, cell, STACK)
    circuit = netlister.netlist().circuit_by_name(cell.name)
    nets = [labels_of(net) for net in circuit.each_net()]
    print(f"nets: {sorted(sorted(net) for net in nets)}", flush=True)
    if terminated:
        pins = [frozenset({name}) for name in ("IN", "OUT", "AGG_IN", "AGG_OUT")]
        expected = sorted(map(sorted, pins + [GROUND, frozenset(), frozenset()]))
        assert sorted(map(sorted, nets)) == expected, "a short, an open or floating metal"
    else:
        assert len(nets) == 3 and set(nets) == {SIGNAL, AGGRESSOR, GROUND}, "a short, an open or floating metal"

    # Find the net of each line by its first point
    points = [tuple(point) for point in found.points]
    aggressor = rf_route.half_width(found) + found.space + found.width / 2
    beside = rf_route.offset(points, aggressor)
    line_nets = {}
    for name, line in (("signal", points), ("aggressor", beside)):
        net = netlister.probe_net(layers[found.layer], db.DPoint(*line[0]))
        assert net is not None, f"no {name} metal at {line[0]}"
        line_nets[name] = net.cluster_id
    assert line_nets["signal"] != line_nets["aggressor"]

    # Probe each part of the cell on its metal
    wall = rf_route.half_width(found) - found.margin - found.wall / 2
    probes = [("signal", [found.layer], points, SIGNAL), ("aggressor", [found.layer], beside, AGGRESSOR),
              ("plane", ["Metal1"], points, GROUND)]
    wall_metals = STACK[1:STACK.index(found.layer) + 1]
    probes += [(f"wall {side}", wall_metals, rf_route.offset(points, sign * wall), GROUND)
               for side, sign in (("left", 1), ("right", -1))]
    for part, metals, line, expected in probes:
        for metal in metals:
            for x, y in samples(line):
                net = netlister.probe_net(layers[metal], db.DPoint(x, y))
                if terminated and part in line_nets:
                    assert net is not None and net.cluster_id == line_nets[part], f"{part} on {metal} at ({x}, {y})"
                else:
                    assert labels_of(net) == expected, f"{part} on {metal} at ({x}, {y}) is on {net and net.name}"

    # Find each termination's via field on its line, and its outer head on its pin
    if terminated:
        field = rf_route.TAB_SPACE + rf_route.TAB_LENGTH / 2 + found.width / 2
        for part, line, names in (("signal", points, ("IN", "OUT")), ("aggressor", beside, ("AGG_IN", "AGG_OUT"))):
            for (end, before), name in zip(((line[0], line[1]), (line[-1], line[-2])), names):
                dx, dy = (end[0] - before[0], end[1] - before[1])
                length = (dx * dx + dy * dy) ** 0.5
                probe = db.DPoint(end[0] + dx / length * field, end[1] + dy / length * field)
                net = netlister.probe_net(layers["Metal1"], probe)
                assert net is not None and net.cluster_id == line_nets[part], f"{name}'s via field off the {part}"
                pins = [net for net in circuit.each_net() if labels_of(net) == frozenset({name})]
                assert len(pins) == 1 and pins[0].cluster_id != line_nets[part]

    # Collect the signal metal of each net
    keys = {line_nets["signal"]: SIGNAL, line_nets["aggressor"]: AGGRESSOR}
    found_nets = {keys.get(net.cluster_id, labels_of(net)): net for net in circuit.each_net()}
    return {labels: netlister.shapes_of_net(found_nets[labels], layers[found.layer], True).merged()
            for labels in (SIGNAL, AGGRESSOR, GROUND)}


def check_shield(layout, cell, found, metal):
    """Check the taps under both walls, and the walls' space to the signal and the aggressor."""
    walls = list(metal[GROUND].each())
    assert len(walls) == 2

    # Tap the substrate under each wall, contacted to the plane
    taps = flat_region(layout, cell, "Activ") & flat_region(layout, cell, "pSD")
    contacts = flat_region(layout, cell, "Cont") - flat_region(layout, cell, "GatPoly")
    assert (contacts - (taps & flat_region(layout, cell, "Metal1"))).is_empty()
    for wall in walls:
        under = taps & db.Region(wall)
        assert under.count() == 1
        assert contacts.interacting(under).count() > 1
    assert (taps - metal[GROUND]).is_empty()

    # Keep the walls the gap from the signal and the space from the aggressor
    gap = round(found.gap / layout.dbu)
    space = round(found.space / layout.dbu)
    assert (metal[GROUND] & metal[SIGNAL]).is_empty() and (metal[GROUND] & metal[AGGRESSOR]).is_empty()
    assert metal[GROUND].separation_check(metal[SIGNAL], gap).is_empty()
    assert metal[GROUND].separation_check(metal[AGGRESSOR], space).is_empty()


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_test_cell_nets(tmp_path):
    print("rf_route test cell: each line between two terminations, each pin on an outer head, the shield on VSS",
          flush=True)
    layout, cell = read(build.build("rf_route", tmp_path))
    route_nets(layout, cell, sizes.route("rf_route"), terminated=True)


def test_bare_route_nets():
    print("rf_route without terminations: IN and OUT on one net, AGG_IN and AGG_OUT on another, the shield on VSS",
          flush=True)
    layout = new_layout()
    found = sizes.route("rf_route")
    route_nets(layout, rf_route.draw(layout, found), found)


def test_test_cell_shield(tmp_path):
    print("rf_route test cell: taps under both walls, walls a gap from the signal", flush=True)
    found = sizes.route("rf_route")
    layout, cell = read(build.build("rf_route", tmp_path))
    check_shield(layout, cell, found, route_nets(layout, cell, found, terminated=True))


def test_test_cell_terminations(tmp_path):
    found = sizes.route("rf_route")
    termination = sizes.route_termination("rf_route")
    print(f"rf_route test cell: four {termination.kind} units of the sizing, one at each line end", flush=True)
    layout, cell = read(build.build("rf_route", tmp_path))
    name = resistor.cell_name(termination.kind, termination.width, termination.length)
    units = [instance for instance in cell.each_inst() for inner in instance.cell.each_inst()
             if inner.cell.name == name]
    assert len(units) == 4
    assert sizes.route_length(found)["length"] == pytest.approx(1000.0) and len(found.points) == 3


def test_bent_route(tmp_path):
    print(f"rf_route bent along {BENT}: nets, taps and gaps", flush=True)
    path = bent_table(tmp_path)
    found = sizes.route("rf_route", path)
    assert sizes.route_length(found)["length"] == pytest.approx(1000.0)
    layout, cell = read(build.build("rf_route", tmp_path / "gds", path))
    check_shield(layout, cell, found, route_nets(layout, cell, found, terminated=True))


@pytest.mark.parametrize("text, reason", [
    ('termination = "nokit"\nsizing = "build/qcirc/sizes.json"', "not one of"),
    ('termination = "rsil"\nsizing = "build/qcirc/missing.json"', "unreadable sizing"),
    ('sizing = "build/qcirc/sizes.json"', "no \\[rf_route\\] with termination"),
])
def test_sizes_refuse_termination(tmp_path, text, reason):
    print(f"sizes: a termination of {text!r} must be refused", flush=True)
    lines = [line for line in sizes.SIZES.read_text().splitlines() if not line.startswith(("termination =", "sizing ="))]
    path = write(tmp_path, "\n".join(lines).replace("[rf_route]", "[rf_route]\n" + text, 1) + "\n")
    with pytest.raises(sizes.SizeError, match=reason):
        sizes.route_termination("rf_route", path)


@pytest.mark.parametrize("middle, refused", [(20.0, True), (50.0, False)])
def test_left_u_turn_keeps_aggressor_apart(middle, refused):
    points = ((0.0, 0.0), (100.0, 0.0), (100.0, middle), (0.0, middle))
    print(f"rf_route turning back to the left along {points}: refused, or drawn with the aggressor apart", flush=True)
    found = dataclasses.replace(BASE, points=points)
    layout = new_layout()
    if refused:
        with pytest.raises(ValueError, match="aggressor"):
            rf_route.draw(layout, found)
        return
    route_nets(layout, rf_route.draw(layout, found), found)


# Fence cut spaces, straight and around corners
@pytest.mark.parametrize("points, pitch", [
    pytest.param(BASE.points, 1.96, id="straight_at_TopVia2_pitch"),
    pytest.param(BENT, 4.0, id="bent"),
    pytest.param(BENT, 1.96, id="bent_at_TopVia2_pitch"),
])
def test_fence_cut_spaces(points, pitch):
    print(f"fence of pitch {pitch} um along {points}: every cut layer keeps its space", flush=True)
    found = dataclasses.replace(BASE, points=tuple(map(tuple, points)), pitch=pitch)
    layout = new_layout()
    cell = rf_route.draw(layout, found)
    for via in ["Cont"] + [VIA_ABOVE[metal] for metal in STACK[:STACK.index(found.layer)]]:
        cuts = flat_region(layout, cell, via)
        errors = cuts.space_check(round(rule(CUTS[via][1]) / layout.dbu))
        assert cuts.count() > 0 and errors.is_empty(), f"{via}: {errors.count()} spaces under {rule(CUTS[via][1])} um"


def test_schematic_holds_the_terminations():
    termination = sizes.route_termination("rf_route")
    text = schematic.route_text("rf_route")
    units = re.findall(r"^C \{sg13g2_pr/(\w+)\.sym\} .*\{name=(\w+) w=([\d.]+)u l=([\d.]+)u", text, re.M)
    print(f"schematic: units {units}", flush=True)
    assert [name for _, name, _, _ in units] == ["R_IN", "R_OUT", "R_AGG_IN", "R_AGG_OUT"]
    assert {(kind, float(width), float(length)) for kind, _, width, length in units} == {
        (termination.kind, termination.width, termination.length)}
    assert re.findall(r"lab=(\w+)\}", text)[:5] == ["IN", "OUT", "AGG_IN", "AGG_OUT", "VSS"]


def test_committed_schematic_follows_sizing():
    print("schematic: xschem/rf_route.sch is the one written from build/qcirc/sizes.json", flush=True)
    assert (ROOT / "xschem" / "rf_route.sch").read_text() == schematic.route_text("rf_route")
