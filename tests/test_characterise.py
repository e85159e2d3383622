# Tests of the qcirc device characterisation

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bitrfcells.blocks.qcirc import characterise, sizing

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def typical(key):
    """One figure of the committed table at tt, read as the sizing script reads it."""
    corners = sizing.load_corners(targets=sizing.load_targets())
    return next(corner for corner in corners if corner.name == "tt").value(key)


def run(*arguments):
    command = [sys.executable, "-m", "bitrfcells.blocks.qcirc.characterise", *map(str, arguments)]
    print("running", " ".join(command[1:]), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def section(text, start, end):
    match = re.search(rf"^{start}\s*$(.*?)^{end}", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert match, f"no {start!r} block"
    return match[1]


def kit_value(text, name):
    match = re.search(rf"^\s*\+?\s*(?:\.param\s+)?{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    assert match, f"no {name} in the kit text"
    return float(match[1])


def test_regenerates_the_committed_table(tmp_path):
    output = tmp_path / "devices.toml"
    result = run("--output", output)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    assert output.read_bytes() == characterise.DEVICES.read_bytes()


def test_rppd_unit_against_the_kit_formula():
    units = characterise.read_toml(characterise.TARGETS)["units"]["rppd"]
    width, length = units["width"] * 1e-6, units["length"] * 1e-6

    # Read the sheet resistance and the subckt's width offset and head resistance
    sheet = kit_value(section((MODELS / "cornerRES.lib").read_text(), r"\.LIB res_typ", r"\.ENDL res_typ"), "rsh_rppd")
    subckt = section((MODELS / "resistors_mod.lib").read_text(), r"\.subckt rppd 1 2 bn", r"\.ends rppd")
    offset = float(re.search(r"^\+weff=w\+(\S+)$", subckt, re.MULTILINE)[1])
    head = kit_value(subckt, "rzspec")
    assert re.search(r"^\+rz=rzspec/w", subckt, re.MULTILINE) and re.search(r"^\+rc=rz$", subckt, re.MULTILINE)

    # Add one head resistance rzspec / w at each end to the body rsh * leff / weff
    hand = sheet * length / (width + offset) + 2 * head / width
    found = typical("rppd_unit")
    print(f"rppd unit at tt: {found:.4f} ohm by ngspice, {hand:.4f} ohm by hand", flush=True)
    assert found == pytest.approx(hand, rel=0.02)


def test_cmim_unit_against_the_kit_area_and_perimeter():
    side = characterise.read_toml(characterise.TARGETS)["units"]["cmim"]["side"]

    # Read the area capacitance of cap_typ and the perimeter capacitance of the model card, both per um
    area = kit_value(section((MODELS / "cornerCAP.lib").read_text(), r"\.LIB cap_typ", r"\.ENDL cap_typ"), "cap_carea")
    card = re.search(r"^\.model cmim_core C \((.*)\)", (MODELS / "capacitors_mod.lib").read_text(), re.MULTILINE)[1]
    assert "CJ=cap_carea" in card
    perimeter = float(re.search(r"CJSW=(\S+)", card)[1])

    hand = area * side ** 2 + perimeter * 4 * side
    found = typical("cmim_unit")
    print(f"cmim unit at tt: {found * 1e12:.5f} pF by ngspice, {hand * 1e12:.5f} pF by hand", flush=True)
    assert found == pytest.approx(hand, rel=0.02)


def drop_table(text, header):
    lines = text.splitlines()
    start = lines.index(header)
    end = lines.index("", start)
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n"


NOKIT_CROSSING = """
[[crossing]]
name = "nokit_corner"
process = "nokit"
vdd = 1.5
temp = 27
"""


@pytest.mark.parametrize("case", ["missing file", "no units.nmos", "unknown process"])
def test_refuses_bad_inputs(tmp_path, case):
    targets = tmp_path / "targets.toml"
    text = characterise.TARGETS.read_text()
    if case == "no units.nmos":
        targets.write_text(drop_table(text, "[units.nmos]"))
    elif case == "unknown process":
        targets.write_text(text + NOKIT_CROSSING)
    output = tmp_path / "devices.toml"
    result = run("--targets", targets, "--output", output)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}", flush=True)
    assert result.returncode != 0
    assert "characterise: failed: " in result.stderr
    assert not output.exists()


def test_refuses_an_unknown_corner(tmp_path):
    limits = tmp_path / "qcirc.limits.toml"
    limits.write_text(sizing.LIMITS.read_text() + NOKIT_CROSSING.replace("[[crossing]]", "[[corner]]"))
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.load_corners(limits=limits, targets=sizing.load_targets())
    print("the device table reader refuses a locked corner that the table does not hold (nokit_corner)", flush=True)
