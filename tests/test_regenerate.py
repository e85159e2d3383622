# Regeneration after a size change

import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bitrfcells import sizes
from bitrfcells.primitives import rf_route
from bitrfcells.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["bitrfcells", "xschem", "benches", "signoff", "Makefile", "pyproject.toml"]
CHANGED_SIZES = """[guard_ring]
nx = 2

[hbt_pair]
nx = 3

[hv_mirror]
ratio = 6
fingers = 2
finger_width = 8.0
length = 2.0

[hv_devices]
fingers = 1
finger_width = 0.3
length = 0.45

[rsil_array]
kind = "rsil"
pattern = "A B C D D C B A"
join = "series"
width = 1.0
length = 6.0
bends = 1

[rppd_array]
kind = "rppd"
pattern = "A B A B A B"
join = "parallel"
width = 0.5
length = 2.0
bends = 3

[cmim_array]
pattern = ["AB", "BA"]
unit = 12.0

[rf_route]
layer = "TopMetal2"
width = 5.0
gap = 2.0
wall = 2.0
margin = 0.0
pitch = 4.0
end = "Metal2"
space = 2.0
points = [[0.0, 0.0], [400.0, 0.0], [400.0, 300.0], [700.0, 300.0]]
termination = "rppd"
sizing = "build/qcirc/sizes.json"

[resistor_grids]
resistors = ["rup", "rin", "rd"]
sizing = "build/qcirc/sizes.json"

[cmim_blocks]
pair = "cb2"
mirror = "cbd"
single = ["cb3"]
sizing = "build/qcirc/sizes.json"
"""

# Cells whose lvs must pass
MATCHED = ["guard_ring", "hbt_pair", "hv_mirror", "hv_devices", "rsil_array", "rppd_array", "cmim_array",
           "resistor_grids", "rf_route", "cmim_blocks"]


def copy_project(folder):
    """Copy the project's sources into `folder`, sharing the venv."""
    folder.mkdir()
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    os.symlink(ROOT / ".venv", folder / ".venv")

    # Take the sizing as built, which the resistor grids read
    shutil.copytree(ROOT / "build" / "qcirc", folder / "build" / "qcirc")
    return folder


def items(folder, check, config="primitives"):
    """Status of each item of one check in the last signoff report, with its pending reason if any."""
    report = json.loads((folder / "build" / "signoff" / config / "report.json").read_text())
    found = {item["name"]: (item["status"], item.get("pending")) for item in report["checks"][check]["items"]}
    print(f"report: {check} {found}", flush=True)
    return found


def run(command, folder):
    print("regenerate: running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-3000:], flush=True)
    return result


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def shapes(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))


def emitter_windows(path):
    layout = read(path)
    return shapes(layout, "EmWind").count()


def gate_fingers(path):
    layout = read(path)
    return (shapes(layout, "GatPoly") & shapes(layout, "Activ")).count()


def resistor_bodies(path):
    layout = read(path)
    return shapes(layout, "PolyRes").count()


def capacitor_sides(path):
    layout = read(path)
    boxes = [polygon.bbox() for polygon in shapes(layout, "MIM").each()]
    return [(box.width() * layout.dbu, box.height() * layout.dbu) for box in boxes]


def labels(path, metal):
    """Place of each label on `metal`, in um."""
    layout = read(path)
    texts = db.Texts(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[metal + ".text"])))
    return {text.string: (text.x * layout.dbu, text.y * layout.dbu) for text in texts.each()}


def termination_reach(copy):
    """Distance from a line end to the centre of its termination's pin, as the package in `copy` draws it."""
    table = copy / "bitrfcells" / "primitives" / "sizes.toml"
    found, termination = sizes.route("rf_route", table), sizes.route_termination("rf_route", table)
    _, outer = rf_route.termination_cell(db.Layout(), found, termination)
    return outer.center().y


def test_changed_sizes_regenerate_layout_and_netlist(tmp_path):
    copy = copy_project(tmp_path / "project")

    # Change the sizes and rebuild
    print("regenerate: guard_ring nx 2, hbt_pair nx 3, hv_mirror 1:6 of two 8 x 2 um fingers, "
          "hv_devices one finger of the smallest size, rsil_array two 1 x 6 um units of one bend in series a group, "
          "rppd_array three 0.5 x 2 um units of three bends in parallel a group, cmim_array AB over BA of 12 um units, "
          "rf_route bent twice over 1 mm, cmim_blocks with cb2 and cbd of 4 units and cb3 of one", flush=True)
    (copy / "bitrfcells" / "primitives" / "sizes.toml").write_text(CHANGED_SIZES)
    sizing = copy / "build" / "qcirc" / "sizes.json"
    found = json.loads(sizing.read_text())
    found["capacitors"]["cb2"]["units"], found["capacitors"]["cb3"]["units"] = 4, 1
    sizing.write_text(json.dumps(found))
    assert run(["make", "-o", ".venv/.installed", "layouts", "netlists"], copy).returncode == 0

    # Check both views took the new sizes
    assert emitter_windows(copy / "build" / "gds" / "hbt_pair.gds") == 8 * 3
    assert emitter_windows(copy / "build" / "gds" / "guard_ring.gds") == 2
    assert (copy / "build" / "netlist" / "hbt_pair.spice").read_text().count("Nx=3") == 8
    assert "Nx=2" in (copy / "build" / "netlist" / "guard_ring.spice").read_text()
    assert gate_fingers(copy / "build" / "gds" / "hv_mirror.gds") == (6 + 1) * 2 + 2
    mirror = (copy / "build" / "netlist" / "hv_mirror.spice").read_text()
    assert "w=16.0u l=2.0u ng=2" in mirror
    assert "w=96.0u l=2.0u ng=12" in mirror
    assert (copy / "build" / "netlist" / "hv_devices.spice").read_text().count("w=0.3u l=0.45u ng=1") == 2
    assert resistor_bodies(copy / "build" / "gds" / "rsil_array.gds") == 8 + 2
    assert resistor_bodies(copy / "build" / "gds" / "rppd_array.gds") == 6 + 2
    assert (copy / "build" / "netlist" / "rsil_array.spice").read_text().count("rsil w=1.0u l=6.0u m=1 b=1") == 8
    assert (copy / "build" / "netlist" / "rppd_array.spice").read_text().count("rppd w=0.5u l=2.0u m=1 b=3") == 6
    assert capacitor_sides(copy / "build" / "gds" / "cmim_array.gds") == [(12.0, 12.0)] * 16
    assert (copy / "build" / "netlist" / "cmim_array.spice").read_text().count("w=12.0u l=12.0u m=2") == 2
    assert capacitor_sides(copy / "build" / "gds" / "cmim_blocks.gds") == [(40.0, 40.0)] * 9
    blocks = (copy / "build" / "netlist" / "cmim_blocks.spice").read_text()
    assert blocks.count("XC_CB2_") == blocks.count("XC_CBD_") == 4 and blocks.count("XC_CB3_") == 1
    ends = labels(copy / "build" / "gds" / "rf_route.gds", "Metal1")
    reach = termination_reach(copy)
    assert ends["OUT"][0] - ends["IN"][0] == pytest.approx(700.0 + 2 * reach)
    assert ends["OUT"][1] - ends["IN"][1] == pytest.approx(300.0)

    # Check and match them
    result = run(["signoff", "run", "signoff/primitives.toml", "--only", "drc,lvs"], copy)
    assert "PASS  drc" in result.stdout
    assert items(copy, "drc")["rf_route"] == ("pass", None)
    assert "FAIL  lvs" not in result.stdout and "ERROR lvs" not in result.stdout
    assert "SIGNOFF FAIL" not in result.stdout
    assert result.returncode == 0
    matched = items(copy, "lvs")
    assert {name.split("/")[0] for name in matched} == set(MATCHED)
    for name, (status, pending) in matched.items():
        assert (status, pending) == ("pass", None), name

    # Find every finger in the extracted MOS devices
    cells = ["hv_mirror", "hv_devices", "rsil_array", "rppd_array", "cmim_array"]
    assert run(["signoff", "extract", "signoff/primitives.toml"] + cells, copy).returncode == 0
    mirror = (copy / "build" / "extracted" / "hv_mirror.spice").read_text()
    assert mirror.count("sg13_hv_nmos") == mirror.count(" w=8u l=2u ") == (6 + 1) * 2 + 2
    devices = (copy / "build" / "extracted" / "hv_devices.spice").read_text()
    assert devices.count("sg13_hv_nmos") == devices.count("sg13_hv_pmos") == 1
    assert devices.count(" w=0.3u l=0.45u ") == 2
    extracted = (copy / "build" / "extracted" / "rsil_array.spice").read_text()
    assert extracted.count(" rsil l=6u w=1u b=1 ps=0.18u") == 8 + 2
    extracted = (copy / "build" / "extracted" / "rppd_array.spice").read_text()
    assert extracted.count(" rppd l=2u w=0.5u b=3 ps=0.18u") == 6 + 2

    # Count the extracted capacitors, dummies included
    capacitors = (copy / "build" / "extracted" / "cmim_array.spice").read_text()
    assert capacitors.count("cap_cmim l=12u w=12u") == 16
    assert capacitors.count("A1 A2 cap_cmim") == capacitors.count("B1 B2 cap_cmim") == 2

    # Refuse a schematic left at the old size
    netlist = copy / "build" / "netlist" / "hbt_pair.spice"
    netlist.write_text(netlist.read_text().replace("Nx=3", "Nx=4"))
    netlist = copy / "build" / "netlist" / "cmim_array.spice"
    netlist.write_text(netlist.read_text().replace("w=12.0u l=12.0u", "w=20.0u l=20.0u"))
    result = run(["signoff", "run", "signoff/primitives.toml", "--only", "lvs"], copy)
    assert "FAIL  lvs" in result.stdout
    assert "fail hbt_pair" in result.stdout and "fail cmim_array" in result.stdout
    assert result.returncode != 0
