# Resistor units and arrays

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bitrfcells import schematic, sizes
from bitrfcells.devices import resistor
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import rsil_array
from bitrfcells.tech import LAYERS
from test_layout import new_layout

ROOT = Path(__file__).resolve().parent.parent
CELLS = {
    "rsil_array": ("rsil", "A B C D", 2.0, 10.0, "A1 A2 B1 B2 C1 C2 D1 D2 VSS"),
    "rppd_array": ("rppd", "A B B A", 1.0, 4.0, "A1 A2 B1 B2 VSS"),
}
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (rsil|rppd) l=([0-9.]+)u w=([0-9.]+)u", re.MULTILINE)
BENT = re.compile(r"^X\S+ \S+ \S+ \S+ (rsil|rppd) l=([0-9.]+)u w=([0-9.]+)u b=(\d+) ps=([0-9.]+)u", re.MULTILINE)

# Bent arrays: kind, pattern, width, length and bends
BENT_CELLS = {
    "rsil_array": ("rsil", "A B C D", 1.0, 6.0, 1),
    "rppd_array": ("rppd", "A B", 0.5, 2.0, 3),
}


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def labels(layout, cell):
    found = []
    for metal in ("Metal1", "Metal2"):
        shapes = cell.shapes(layout.layer(*LAYERS[metal + ".text"]))
        found += [shape.text.string for shape in shapes.each() if shape.is_text()]
    return found


def net(node):
    """The labelled net of a node that resistance extraction split off, such as VSS__label8xt4."""
    return node.split("__")[0]


def project_copy(folder):
    copy = folder / "project"
    copy.mkdir()
    for name in ["bitrfcells", "xschem", "signoff", "Makefile", "pyproject.toml"]:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    return copy


def build_and_extract(copy):
    targets = [f"build/{folder}/{cell}.{suffix}" for cell in CELLS
               for folder, suffix in (("gds", "gds"), ("netlist", "spice"))]
    for command in (["make", "-o", ".venv/.installed"] + targets,
                    ["signoff", "extract", "signoff/primitives.toml"] + list(CELLS)):
        print("arrays: running", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        print(result.stdout[-2000:], result.stderr[-2000:], flush=True)
        assert result.returncode == 0
    return copy


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Both array cells drawn, netlisted and extracted by Magic in a copy of the project."""
    return build_and_extract(project_copy(tmp_path_factory.mktemp("arrays")))


@pytest.fixture(scope="module")
def extracted_bent(tmp_path_factory):
    """Both array cells with bent units, from a changed sizes table in a copy of the project."""
    copy = project_copy(tmp_path_factory.mktemp("bent"))
    table = copy / "bitrfcells" / "primitives" / "sizes.toml"
    text = table.read_text()
    for cell, (kind, pattern, width, length, bends) in BENT_CELLS.items():
        start = text.index(f"[{cell}]")
        end = text.find("\n[", start)
        end = len(text) if end < 0 else end + 1
        text = text[:start] + (f'[{cell}]\nkind = "{kind}"\npattern = "{pattern}"\njoin = "series"\n'
                               f"width = {width}\nlength = {length}\nbends = {bends}\n") + text[end:]
    table.write_text(text)
    return build_and_extract(copy)


@pytest.mark.parametrize("kind", resistor.KINDS)
def test_unit_body_and_heads(kind):
    print(f"{kind}: one 2 x 10 um unit has its body marked and two contacted heads", flush=True)
    layout = new_layout()
    cell = layout.create_cell("unit")
    unit = resistor.draw(Drawing(layout, cell), kind, 0, 0, 2.0, 10.0)
    body = list(region(layout, cell, "PolyRes").each())
    assert len(body) == 1 and body[0].bbox().to_dtype(layout.dbu) == unit.body
    assert region(layout, cell, "GatPoly").count() == 2
    contacts = region(layout, cell, "Cont")
    assert contacts.count() == 12
    assert (contacts & region(layout, cell, "PolyRes")).is_empty()
    marker = "RES" if kind == "rsil" else "SalBlock"
    assert region(layout, cell, marker).count() == 1
    assert not region(layout, cell, "EXTBlock").is_empty()


@pytest.mark.parametrize("kind, width, length", [("rsil", 0.45, 10.0), ("rppd", 1.0, 0.4), ("rhigh", 1.0, 4.0),
                                                  ("rsil", 1.003, 4.0)])
def test_unit_refuses_size(kind, width, length):
    print(f"{kind} {width} x {length} um must be refused", flush=True)
    with pytest.raises(ValueError):
        resistor.draw(Drawing(new_layout(), new_layout().create_cell("unit")), kind, 0, 0, width, length)


@pytest.mark.parametrize("kind, bends", [("rsil", 1), ("rsil", 2), ("rppd", 1), ("rppd", 3)])
def test_bent_unit_segments(kind, bends):
    print(f"{kind} with {bends} bends: one body of {bends + 1} segments, heads on the right ends", flush=True)
    layout = new_layout()
    cell = layout.create_cell("unit")
    width, length = 1.0, 6.0
    unit = resistor.draw(Drawing(layout, cell), kind, 0, 0, width, length, bends)
    body = region(layout, cell, "PolyRes")
    assert body.merged().count() == 1
    assert unit.body.width() == pytest.approx((bends + 1) * width + bends * resistor.bend_space(kind))
    assert [head.side for head in unit.heads] == [-1, -1 if bends % 2 else +1]
    assert (region(layout, cell, "GatPoly") & body).is_empty()

    # Check the straight segments add up to the kit's l for each one
    straight, turns = resistor.segments(kind, 0, 0, width, length, bends)
    assert len(straight) == bends + 1 and len(turns) == bends
    assert sum(segment.height() for segment in straight) == pytest.approx((bends + 1) * length)
    assert {round(turn.height(), 3) for turn in turns} == {width}
    marker = "RES" if kind == "rsil" else "SalBlock"
    assert (body - region(layout, cell, marker)).is_empty()


def test_rppd_heads_clear_of_bends():
    print("rppd with 2 bends: both heads start where the SalBlock over the bends ends", flush=True)
    layout = new_layout()
    cell = layout.create_cell("unit")
    unit = resistor.draw(Drawing(layout, cell), "rppd", 0, 0, 0.5, 4.0, 2)
    block = region(layout, cell, "SalBlock").bbox().to_dtype(layout.dbu)
    assert unit.heads[0].poly.top == pytest.approx(block.bottom)
    assert unit.heads[1].poly.bottom == pytest.approx(block.top)
    assert (region(layout, cell, "SalBlock") & region(layout, cell, "Cont")).is_empty()


@pytest.mark.parametrize("bends", [-1, 1.0, True, "1", 101])
def test_unit_refuses_bends(bends):
    print(f"rsil with bends = {bends!r} must be refused", flush=True)
    with pytest.raises(ValueError):
        resistor.draw(Drawing(new_layout(), new_layout().create_cell("unit")), "rsil", 0, 0, 1.0, 4.0, bends)


def test_array_refuses_even_bends():
    print("an array of units with 2 bends must be refused, since its shorted dummies cannot be extracted", flush=True)
    with pytest.raises(ValueError, match="odd number of bends"):
        rsil_array.check(rsil_array.Sizes("rsil", "A B", "series", 1.0, 4.0, 2))
    rsil_array.check(rsil_array.Sizes("rsil", "A B", "series", 1.0, 4.0, 3))


@pytest.mark.parametrize("cell", CELLS)
def test_array_units_and_dummies(cell):
    kind, pattern, width, length, ports = CELLS[cell]
    print(f"{cell}: {pattern} gives one unit a letter and a dummy at each end", flush=True)
    layout = new_layout()
    top = rsil_array.draw(layout, rsil_array.Sizes(kind, pattern, "series", width, length, 0), cell)
    bodies = sorted((polygon.bbox() for polygon in region(layout, top, "PolyRes").each()), key=lambda box: box.left)
    assert len(bodies) == len(pattern.split()) + 2
    assert {round(box.width() * layout.dbu, 3) for box in bodies} == {width}
    assert {round(box.height() * layout.dbu, 3) for box in bodies} == {length}
    assert sorted(labels(layout, top)) == sorted(ports.split())


def test_array_terminals_of_joined_groups():
    print("A B A B in series and in parallel: nodes of each head", flush=True)
    series = rsil_array.terminals(rsil_array.Sizes("rsil", "A B A B", "series", 1.0, 4.0, 0))
    nodes = {(terminal.unit, terminal.side): terminal.node for terminal in series}
    assert nodes[(1, -1)] == "A1" and nodes[(1, 1)] == nodes[(3, 1)] == "A_1" and nodes[(3, -1)] == "A2"
    assert nodes[(0, -1)] == nodes[(0, 1)] == nodes[(5, -1)] == nodes[(5, 1)] == rsil_array.DUMMY
    parallel = rsil_array.terminals(rsil_array.Sizes("rsil", "A B A B", "parallel", 1.0, 4.0, 0))
    nodes = {(terminal.unit, terminal.side): terminal.node for terminal in parallel}
    assert nodes[(1, -1)] == nodes[(3, -1)] == "A1" and nodes[(1, 1)] == nodes[(3, 1)] == "A2"


@pytest.mark.parametrize("cell", CELLS)
def test_array_extracted_units(cell, extracted):
    kind, pattern, width, length, ports = CELLS[cell]
    print(f"{cell}: Magic finds every unit at w = {width} um, l = {length} um, and the ports in order", flush=True)
    text = (extracted / "build" / "extracted" / f"{cell}.spice").read_text()
    assert re.search(rf"^\.subckt {cell} {ports}$", text, re.MULTILINE)
    devices = [(net(first), net(second), net(bulk), *sizes) for first, second, bulk, *sizes in DEVICE.findall(text)]
    assert len(devices) == len(pattern.split()) + 2
    for first, second, bulk, found_kind, found_length, found_width in devices:
        assert found_kind == kind and bulk == "VSS"
        assert float(found_width) == pytest.approx(width) and float(found_length) == pytest.approx(length)
    dummies = [device for device in devices if device[0] == device[1] == "VSS"]
    assert len(dummies) == 2


@pytest.mark.parametrize("cell", BENT_CELLS)
def test_array_extracted_bent_units(cell, extracted_bent):
    kind, pattern, width, length, bends = BENT_CELLS[cell]
    drawn = (bends + 1) * length + bends * (2 * width + resistor.bend_space(kind))
    print(f"{cell}: Magic measures a {width} um unit with {bends} bends along its centre line, {drawn:.2f} um; "
          f"the extracted netlist gives it back as the kit's l = {length} um per segment", flush=True)
    text = (extracted_bent / "build" / "extracted" / f"{cell}.spice").read_text()
    devices = BENT.findall(text)
    assert len(devices) == len(pattern.split()) + 2
    for found_kind, found_length, found_width, found_bends, found_space in devices:
        assert found_kind == kind and int(found_bends) == bends
        assert float(found_width) == pytest.approx(width) and float(found_length) == pytest.approx(length)
        assert float(found_space) == pytest.approx(resistor.bend_space(kind))

    # Check the schematic gives the same l, so both simulate the kit's leff
    netlist = (extracted_bent / "build" / "netlist" / f"{cell}.spice").read_text()
    assert netlist.count(f" {kind} w={width}u l={length}u m=1 b={bends}") == len(pattern.split())


@pytest.mark.parametrize("cell", CELLS)
def test_array_schematic_follows_table(cell):
    print(f"{cell}: xschem/{cell}.sch is the one written from the sizes table", flush=True)
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == schematic.text(cell)


def test_schematic_chains_series_units():
    print("a series group of three units chains A1 to A2 through two inner nets", flush=True)
    assert schematic.chain("A", 3, "series") == [("A1", "A_1"), ("A_1", "A_2"), ("A_2", "A2")]
    assert schematic.chain("B", 2, "parallel") == [("B1", "B2"), ("B1", "B2")]
