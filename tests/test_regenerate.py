# Regeneration after a size change

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from bitrfcells.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["bitrfcells", "xschem", "benches", "signoff", "Makefile", "pyproject.toml"]
CHANGED_SIZES = "[guard_ring]\nnx = 2\n\n[hbt_pair]\nnx = 3\n"


def run(command, folder):
    print("regenerate: running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-3000:], flush=True)
    return result


def emitter_windows(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["EmWind"]))).count()


def test_changed_emitter_count_regenerates_layout_and_netlist(tmp_path):
    copy = tmp_path / "project"
    copy.mkdir()
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    os.symlink(ROOT / ".venv", copy / ".venv")

    # Change the sizes and rebuild
    print("regenerate: guard_ring nx 2, hbt_pair nx 3", flush=True)
    (copy / "bitrfcells" / "primitives" / "sizes.toml").write_text(CHANGED_SIZES)
    assert run(["make", "-o", ".venv/.installed", "layouts", "netlists"], copy).returncode == 0

    # Check both views took the new sizes
    assert emitter_windows(copy / "build" / "gds" / "hbt_pair.gds") == 8 * 3
    assert emitter_windows(copy / "build" / "gds" / "guard_ring.gds") == 2
    assert (copy / "build" / "netlist" / "hbt_pair.spice").read_text().count("Nx=3") == 8
    assert "Nx=2" in (copy / "build" / "netlist" / "guard_ring.spice").read_text()

    # Match them in LVS
    result = run(["signoff", "run", "signoff/primitives.toml", "--only", "lvs"], copy)
    assert "PASS  lvs" in result.stdout
    assert result.returncode == 0

    # Refuse a schematic left at the old size
    netlist = copy / "build" / "netlist" / "hbt_pair.spice"
    netlist.write_text(netlist.read_text().replace("Nx=3", "Nx=4"))
    result = run(["signoff", "run", "signoff/primitives.toml", "--only", "lvs"], copy)
    assert "FAIL  lvs" in result.stdout
    assert result.returncode != 0
