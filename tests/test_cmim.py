# cap_cmim unit and array

import re
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from bitrfcells import build, sizes
from bitrfcells.devices import cmim
from bitrfcells.drawing import STACK, Drawing, stack_nets
from bitrfcells.primitives import cmim_array
from bitrfcells.tech import LAYERS, rule
from test_layout import flat_region, new_layout

ROOT = Path(__file__).resolve().parent.parent
PWELL_BLOCK = (46, 21)
PATTERN = ("ABBA", "BAAB")
SIZES = cmim_array.Sizes(pattern=PATTERN, unit=20.0)


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def plates(layout, cell):
    """Top and bottom net names of every MIM, with the MIM's box."""
    netlister, layers = stack_nets(layout, cell, STACK)
    found = []
    for polygon in flat_region(layout, cell, "MIM").each():
        box = polygon.bbox()
        names = []
        for metal in ("TopMetal1", "Metal5"):
            net = netlister.probe_net(layers[metal], box.center())
            names.append(net.name if net else None)
        found.append((names[0], names[1], box))
    return found


def test_unit_layers_nest():
    print("cap_cmim unit: Metal5 around MIM around TopMetal1 around Vmim", flush=True)
    layout = new_layout()
    cell = layout.create_cell("unit")
    unit = cmim.draw(Drawing(layout, cell), 0.0, 0.0, 10.0)
    assert unit.mim.width() == pytest.approx(10.0) and unit.mim.height() == pytest.approx(10.0)
    assert unit.bottom == unit.mim.enlarged(rule("metal5_enclosure_mim"), rule("metal5_enclosure_mim"))
    assert unit.mim.contains(unit.top.p1) and unit.mim.contains(unit.top.p2)
    vias = flat_region(layout, cell, "Vmim")
    assert vias.count() == unit.vias > 1
    inner = unit.mim.enlarged(-rule("mim_enclosure_topvia1"), -rule("mim_enclosure_topvia1"))
    assert (vias - db.Region(inner.to_itype(layout.dbu))).is_empty()
    assert flat_region(layout, cell, "MIM").count() == 1


@pytest.mark.parametrize("side", [6.99, 5.0, 1.0, 75.01, 20.005, True, "20"])
def test_unit_refuses_side(side):
    print(f"cap_cmim unit of side {side!r} must be refused", flush=True)
    with pytest.raises(ValueError):
        cmim.check_size(side)


@pytest.mark.parametrize("side", [7.0, 75.0])
def test_unit_accepts_limits(side):
    print(f"cap_cmim unit of side {side} is taken", flush=True)
    cmim.check_size(side)


@pytest.mark.parametrize("pattern", [PATTERN, ("AB", "BA"), ("ABC", "CBA"), ("AABB", "BBAA"), ("A",)])
def test_pattern_groups_share_centroid(pattern):
    print(f"pattern {pattern}: every group centred on the array", flush=True)
    cmim_array.check_pattern(pattern)
    middle = ((len(pattern) - 1) / 2, (len(pattern[0]) - 1) / 2)
    for group in cmim_array.groups(pattern):
        assert cmim_array.centroid(pattern, group) == middle


@pytest.mark.parametrize("pattern", [[], (), ["AB", "B"], ["AB", ""], ["AABB"], ["AB", "AB"], ["ab", "ba"],
                                     ["AD", "DA"], "ABBA", [1, 2]])
def test_pattern_refused(pattern):
    print(f"pattern {pattern!r} must be refused", flush=True)
    with pytest.raises(ValueError):
        cmim_array.check_pattern(pattern)


def test_ports_in_order():
    print("ports: groups alphabetically, top plate first, then VSS", flush=True)
    assert cmim_array.ports(PATTERN) == ["A1", "A2", "B1", "B2", "VSS"]
    assert cmim_array.ports(("ABC", "CBA")) == ["A1", "A2", "B1", "B2", "C1", "C2", "VSS"]


@pytest.mark.parametrize("pattern, unit", [(PATTERN, 20.0), (("AB", "BA"), 12.0), (("ABC", "CBA"), 7.0)])
def test_array_units_and_dummies(pattern, unit):
    print(f"array {pattern} of {unit} um units: groups and dummies by their plates' nets", flush=True)
    layout = new_layout()
    cell = cmim_array.draw(layout, cmim_array.Sizes(pattern=pattern, unit=unit))
    found = plates(layout, cell)
    counts = Counter((top, bottom) for top, bottom, _ in found)
    rows, columns = len(pattern), len(pattern[0])
    expected = {(group + "1", group + "2"): "".join(pattern).count(group) for group in cmim_array.groups(pattern)}
    expected["VSS", "VSS"] = (rows + 2) * (columns + 2) - rows * columns
    print(f"array: {dict(counts)}", flush=True)
    assert dict(counts) == expected
    for _, _, box in found:
        assert box.width() * layout.dbu == pytest.approx(unit)
        assert box.height() * layout.dbu == pytest.approx(unit)


def test_array_centroids_coincide():
    print("array: each group's MIM centroid lies on the centre of the dummy ring", flush=True)
    layout = new_layout()
    cell = cmim_array.draw(layout, SIZES)
    found = plates(layout, cell)
    ring = db.Box()
    for _, _, box in found:
        ring += box
    for group in "AB":
        centres = [box.center() for top, _, box in found if top == group + "1"]
        assert len(centres) == 4
        assert sum(point.x for point in centres) / 4 == pytest.approx(ring.center().x, abs=1)
        assert sum(point.y for point in centres) / 4 == pytest.approx(ring.center().y, abs=1)


def test_array_wiring_equal_for_every_group():
    print("array: equal metal on each layer for A and B, top plate and bottom plate", flush=True)
    layout = new_layout()
    cell = cmim_array.draw(layout, SIZES)
    netlister, layers = stack_nets(layout, cell, STACK)
    circuit = netlister.netlist().circuit_by_name(cell.name)
    area = {net.name: [netlister.shapes_of_net(net, layers[name], True).merged().area() for name in STACK]
            for net in circuit.each_net() if net.name}
    print(f"array: nets {sorted(area)}", flush=True)
    assert set(area) == {"A1", "A2", "B1", "B2", "VSS"}
    assert area["A1"] == area["B1"]
    assert area["A2"] == area["B2"]


def test_array_refuses_bad_sizes():
    print("array: an off-centre pattern and a small unit are refused", flush=True)
    with pytest.raises(ValueError):
        cmim_array.draw(new_layout(), cmim_array.Sizes(pattern=("AB", "AB"), unit=20.0))
    with pytest.raises(ValueError):
        cmim_array.draw(new_layout(), cmim_array.Sizes(pattern=PATTERN, unit=6.0))


def test_sizes_read_cmim_array(tmp_path):
    print("sizes: [cmim_array] gives the pattern, unit and group counts", flush=True)
    path = write(tmp_path, '[cmim_array]\npattern = ["ABBA", "BAAB"]\nunit = 20.0\n')
    assert sizes.capacitors("cmim_array", path) == SIZES
    tcl = sizes.tcl(path)
    assert "set cmim_array_unit 20.0" in tcl
    assert "set cmim_array_units_A 4" in tcl and "set cmim_array_units_B 4" in tcl
    assert "pattern" not in tcl
    assert ".param cmim_array_units_B=4" in sizes.spice(path)


@pytest.mark.parametrize("text", [
    '[cmim_array]\nunit = 20.0\n',
    '[cmim_array]\npattern = ["ABBA", "BAAB"]\n',
    '[cmim_array]\npattern = ["ABBA", "BAA"]\nunit = 20.0\n',
    '[cmim_array]\npattern = []\nunit = 20.0\n',
    '[cmim_array]\npattern = ["ABBA", "BAAB"]\nunit = 6.0\n',
    '[cmim_array]\npattern = ["ABBA", "BAAB"]\nunit = 1.0\n',
    '[cmim_array]\npattern = ["ABBA", "BAAB"]\nunit = 80.0\n',
    '[cmim_array]\npattern = ["ABBA", "BAAB"]\nunit = "20"\n',
    '[cmim_array]\npattern = ["AABB"]\nunit = 20.0\n',
    '[cmim_array\npattern = ["ABBA", "BAAB"]\nunit = 20.0\n',
])
def test_sizes_refuse_cmim_array(tmp_path, text):
    print(f"sizes: table {text!r} must be refused", flush=True)
    with pytest.raises(sizes.SizeError):
        sizes.capacitors("cmim_array", write(tmp_path, text))


def test_build_writes_cmim_array(tmp_path):
    print("build: cmim_array from the project's table, with no p-block that would make a cap_rfcmim", flush=True)
    path = build.build("cmim_array", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    found = sizes.capacitors("cmim_array")
    sites = (len(found.pattern) + 2) * (len(found.pattern[0]) + 2)
    assert flat_region(layout, layout.top_cell(), "MIM").count() == sites
    block = layout.find_layer(*PWELL_BLOCK)
    assert block is None or db.Region(layout.top_cell().begin_shapes_rec(block)).is_empty()


def run(command):
    print("cmim: running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-3000:], flush=True)
    return result


def test_extracted_devices_per_group():
    print("extracted: cap_cmim count, w and l of each group from Magic", flush=True)
    found = sizes.capacitors("cmim_array")
    extracted = ROOT / "build" / "extracted" / "cmim_array.spice"
    extracted.unlink(missing_ok=True)
    assert run(["make", "-o", ".venv/.installed", "build/gds/cmim_array.gds", "build/netlist/cmim_array.spice"]).returncode == 0
    assert run(["signoff", "extract", "signoff/primitives.toml", "cmim_array"]).returncode == 0
    text = extracted.read_text()

    # Read every cap_cmim line as its plates and size
    devices = re.findall(r"^X\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", text, re.M)
    assert devices, "no cap_cmim in the extracted netlist"
    counts = Counter()
    for plus, minus, parameters in devices:
        values = dict(re.findall(r"(\w+)=([\d.eE+-]+)u", parameters))
        assert float(values["w"]) == pytest.approx(found.unit, rel=0.01)
        assert float(values["l"]) == pytest.approx(found.unit, rel=0.01)
        counts[plus, minus] += 1
    print(f"extracted: {dict(counts)}", flush=True)
    pattern = "".join(found.pattern)
    for group in cmim_array.groups(found.pattern):
        assert counts[group + "1", group + "2"] == pattern.count(group)
    rows, columns = len(found.pattern), len(found.pattern[0])
    assert counts["VSS", "VSS"] == (rows + 2) * (columns + 2) - rows * columns
    assert sum(counts.values()) == (rows + 2) * (columns + 2)
