# Tests of the qcirc device characterisation

import math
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
    # Guard a hang only: nine corners take about 310 s on two cores
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1200)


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


# Admittance tables against a second calculation

def tt_corner():
    return next(corner for corner in sizing.load_corners(targets=sizing.load_targets()) if corner.name == "tt")


def slope(corner, x_key, y_key, at):
    """dy/dx of a committed DC curve at `at`, by the two neighbouring grid points."""
    x, y = (corner.table[key] for key in (x_key, y_key))
    index = min(range(len(x)), key=lambda step: abs(x[step] - at))
    return (y[index + 1] - y[index - 1]) / (x[index + 1] - x[index - 1]), x[index]


@pytest.mark.parametrize("kind, drain", [("nmos", 0.6), ("pmos", 0.6), ("pmos", 0.3)])
def test_hv_drain_conductance_against_the_dc_curve(kind, drain):
    # The gate network adds a part that grows as the square of frequency, so take the two lowest frequencies to DC
    corner = tt_corner()
    low, high = (corner.admittances(kind, 1, drain, frequency)[0].real for frequency in (1.5e9, 2.1e9))
    found = (low * 2.1 ** 2 - high * 1.5 ** 2) / (2.1 ** 2 - 1.5 ** 2)
    hand, at = slope(corner, f"{kind}_drain", f"{kind}_current", drain)
    print(f"{kind} at {at} V: drain conductance {low * 1e6:.3f} uS at 1.5 GHz, {found * 1e6:.3f} uS taken to DC, "
          f"{hand * 1e6:.3f} uS from the DC curve", flush=True)
    assert at == pytest.approx(drain)
    assert found == pytest.approx(hand, rel=0.10)


def test_lv_pmos_transconductance_against_the_dc_curve():
    # The DC gate sweep holds the drain 0.5 V below the source, a drain voltage of the admittance table
    corner = tt_corner()
    found = corner.admittances("lv_pmos", 1, 0.5, 1.5e9, characterise.PMOS_SWEEP_DRAIN)[1].real
    hand, at = slope(corner, "lv_pmos_source_gate", "lv_pmos_source_current", 0.5)
    print(f"sg13_lv_pmos at {at} V: transconductance {found * 1e3:.4f} mS at 1.5 GHz, {hand * 1e3:.4f} mS from the DC "
          f"curve", flush=True)
    assert found == pytest.approx(hand, rel=0.10)


def test_npn_admittances_against_the_hybrid_pi_figures():
    corner, current, omega = tt_corner(), 1e-3, 2 * math.pi * 1.5e9
    ycc, ycb, ybc, ybb = corner.npn_admittances(current, 1, 1.5e9)
    beta, resistance = corner.beta(current, 1), corner.emitter_resistance(current, 1)
    base_emitter, base_collector = corner.input_capacitances(current, 1)

    # Compare the transconductance, the base's capacitance and the base-collector capacitance
    pairs = {"transconductance": (ycb.real, beta / ((beta + 1) * resistance)),
             "base capacitance": (ybb.imag / omega, base_emitter + base_collector),
             "base-collector capacitance": (-ybc.imag / omega, base_collector)}
    for name, (found, hand) in pairs.items():
        print(f"npn13G2 at 1 mA: {name} {found:.5g} from the band table, {hand:.5g} from the 200 MHz and 1 GHz "
              f"figures", flush=True)
        assert found == pytest.approx(hand, rel=0.10)


def test_rppd_capacitance_against_the_kit_formula():
    units = characterise.read_toml(characterise.TARGETS)["units"]["rppd"]
    width, length = units["width"], units["length"]

    # Read the area and perimeter capacitances per um and the head length of the subckt, each end taking both
    subckt = section((MODELS / "resistors_mod.lib").read_text(), r"\.subckt rppd 1 2 bn", r"\.ends rppd")
    area, perimeter, head = (kit_value(subckt, name) for name in ("cax", "cpx", "lhead"))
    assert re.search(r"^\+a0=0\.5\*\(leff\+lhead\)\*w", subckt, re.MULTILINE)
    assert re.search(r"^\+p0=leff\+lhead\+w", subckt, re.MULTILINE)
    hand = 2 * (area * 0.5 * (length + head * 1e6) * width + perimeter * (length + head * 1e6 + width))
    found = typical("rppd_capacitance")
    print(f"rppd unit at tt: {found * 1e15:.4f} fF to the substrate by ngspice, {hand * 1e15:.4f} fF by hand", flush=True)
    assert found == pytest.approx(hand, rel=0.02)
