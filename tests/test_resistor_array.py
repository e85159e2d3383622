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

ROOT = Path(__file__).resolve().parent.parent
CELLS = {
    "rsil_array": ("rsil", "A B C D", 2.0, 10.0, "A1 A2 B1 B2 C1 C2 D1 D2 VSS"),
    "rppd_array": ("rppd", "A B B A", 1.0, 4.0, "A1 A2 B1 B2 VSS"),
}
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (rsil|rppd) l=([0-9.]+)u w=([0-9.]+)u", re.MULTILINE)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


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


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Both array cells drawn, netlisted and extracted by Magic in a copy of the project."""
    copy = tmp_path_factory.mktemp("arrays") / "project"
    copy.mkdir()
    for name in ["bitrfcells", "xschem", "signoff", "Makefile", "pyproject.toml"]:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    targets = [f"build/{folder}/{cell}.{suffix}" for cell in CELLS
               for folder, suffix in (("gds", "gds"), ("netlist", "spice"))]
    for command in (["make", "-o", ".venv/.installed"] + targets,
                    ["signoff", "extract", "signoff/primitives.toml"] + list(CELLS)):
        print("arrays: running", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        print(result.stdout[-2000:], result.stderr[-2000:], flush=True)
        assert result.returncode == 0
    return copy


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


@pytest.mark.parametrize("cell", CELLS)
def test_array_units_and_dummies(cell):
    kind, pattern, width, length, ports = CELLS[cell]
    print(f"{cell}: {pattern} gives one unit a letter and a dummy at each end", flush=True)
    layout = new_layout()
    top = rsil_array.draw(layout, rsil_array.Sizes(kind, pattern, "series", width, length), cell)
    bodies = sorted((polygon.bbox() for polygon in region(layout, top, "PolyRes").each()), key=lambda box: box.left)
    assert len(bodies) == len(pattern.split()) + 2
    assert {round(box.width() * layout.dbu, 3) for box in bodies} == {width}
    assert {round(box.height() * layout.dbu, 3) for box in bodies} == {length}
    assert sorted(labels(layout, top)) == sorted(ports.split())


def test_array_terminals_of_joined_groups():
    print("A B A B in series and in parallel: nodes of each head", flush=True)
    series = rsil_array.terminals(rsil_array.Sizes("rsil", "A B A B", "series", 1.0, 4.0))
    nodes = {(terminal.unit, terminal.side): terminal.node for terminal in series}
    assert nodes[(1, -1)] == "A1" and nodes[(1, 1)] == nodes[(3, 1)] == "A_1" and nodes[(3, -1)] == "A2"
    assert nodes[(0, -1)] == nodes[(0, 1)] == nodes[(5, -1)] == nodes[(5, 1)] == rsil_array.DUMMY
    parallel = rsil_array.terminals(rsil_array.Sizes("rsil", "A B A B", "parallel", 1.0, 4.0))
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


@pytest.mark.parametrize("cell", CELLS)
def test_array_schematic_follows_table(cell):
    print(f"{cell}: xschem/{cell}.sch is the one written from the sizes table", flush=True)
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == schematic.text(cell)


def test_schematic_chains_series_units():
    print("a series group of three units chains A1 to A2 through two inner nets", flush=True)
    assert schematic.chain("A", 3, "series") == [("A1", "A_1"), ("A_1", "A_2"), ("A_2", "A2")]
    assert schematic.chain("B", 2, "parallel") == [("B1", "B2"), ("B1", "B2")]
