# Magic's resistance extraction on shorted ports

import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from bitrfcells import build, sizes
from cases import extresist_crash
from test_route import bare_route, hand_resistance

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
TIMEOUT = 300

# The script that signoff runs for parasitics = "rc", on flat.gds and its cell flat
SCRIPT = """crashbackups stop
if {[catch {
drc off
gds read flat.gds
if {[cellname list exists "flat"] eq 0} { error {the cell was not read} }
load "flat"
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o flat.spice
} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }
quit -noprompt
"""


def run_magic(folder, layout):
    """Write the layout as flat.gds in `folder`, run the script on it, and return the exit code and the log."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "flat.gds"))
    (folder / "extract.tcl").write_text(SCRIPT)
    print(f"extresist: running Magic in {folder}", flush=True)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"Magic ran past {TIMEOUT} s in {folder}")
    log = result.stdout + result.stderr
    (folder / "log").write_text(log)
    return result.returncode, log


def outcome(code, log):
    if code < 0:
        return f"Magic was killed by {signal.Signals(-code).name} (exit {128 - code} in a shell)"
    finished = "SCRIPT FINISHED" in log
    return f"Magic exited with {code}, {'and' if finished else 'but without'} SCRIPT FINISHED"


def case_layout(names):
    layout = db.Layout()
    layout.dbu = build.DATABASE_UNIT
    extresist_crash.draw(layout, names)
    return layout


def test_one_port_name_finishes(tmp_path):
    code, log = run_magic(tmp_path, case_layout(("IN",)))
    print(f"extresist: the case with IN alone: {outcome(code, log)}", flush=True)
    assert code == 0 and "SCRIPT FINISHED" in log, log[-1500:]


def test_two_port_names_on_one_net(tmp_path):
    # Report the outcome only, so that a Magic that has been mended does not fail the suite
    code, log = run_magic(tmp_path, case_layout(extresist_crash.NAMES))
    shorted = "are electrically shorted" in log
    print(f"extresist: the case with {' and '.join(extresist_crash.NAMES)} on one square: {outcome(code, log)}"
          f"{'; Magic warned that the ports are shorted' if shorted else ''}", flush=True)


# Route pad to pad

def largest_resistance(folder, port, area):
    """The largest resistance from `port` to a node of Magic's network that lies in `area`, in um."""
    spice = (folder / "flat.spice").read_text()
    places = {}
    for name, x, y in re.findall(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)', (folder / "flat.res.ext").read_text(), re.M):
        places.setdefault(name, (int(x), int(y)))
    unit = float(re.search(r"^UNIT (\S+)", (folder / "log").read_text(), re.M)[1])
    resistors = [(a, b, float(ohms)) for a, b, ohms in re.findall(r"^R\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)\s*$", spice, re.M)
                 if a != b and a.split(".")[0] == port and b.split(".")[0] == port]
    assert resistors, f"Magic wrote no resistor on {port}"

    # Solve the network with the port grounded
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - {port})
    index = {node: n for n, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        for one, other in ((a, b), (b, a)):
            if one in index:
                conductance[index[one], index[one]] += 1 / ohms
                if other in index:
                    conductance[index[one], index[other]] -= 1 / ohms
    resistance = np.diag(np.linalg.inv(conductance))
    inside = [resistance[index[node]] for node in nodes
              if node in places and area.contains(db.DPoint(places[node][0] * unit, places[node][1] * unit))]
    assert inside, f"no node of {port} lies in {area}"
    return max(inside)


def test_bare_route_resistance_with_one_port_name(tmp_path):
    found = sizes.route("rf_route")
    layout, _ = bare_route(tmp_path, found)
    top = layout.top_cell()
    hand = hand_resistance(found, layout, top)

    # Flatten the test cell and keep one port name on each net
    top.flatten(True)
    top.name = "flat"
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for text in [shape for shape in shapes.each() if shape.is_text() and shape.text_string in ("OUT", "AGG_OUT")]:
            shapes.erase(text)
    code, log = run_magic(tmp_path / "magic", layout)
    print(f"extresist: rf_route with IN, AGG_IN and VSS alone: {outcome(code, log)}", flush=True)
    assert code == 0 and "SCRIPT FINISHED" in log, log[-1500:]

    # Compare the resistance from IN to the far side of OUT's pad with the hand value
    end = found.points[-1]
    pad = db.DBox(end[0] - found.width / 2, end[1] - found.width / 2, end[0] + found.width / 2, end[1] + found.width / 2)
    magic = largest_resistance(tmp_path / "magic", "IN", pad)
    print(f"extresist: IN to OUT's pad {magic:.4g} ohm by Magic, {hand:.4g} ohm by hand", flush=True)
    assert magic == pytest.approx(hand, rel=0.02)
