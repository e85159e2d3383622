# Route bench figures and the shield's capacitance

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from bitrfcells import build, passive, sizes
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import rf_route
from bitrfcells.tech import LAYERS
from cases import route_cases
from test_passive import run_deck
from test_rf import write_raw

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

FREQUENCY = 2.7e9
PORT = 50.0

# Limits of the specification's route rows
LOSS_MAX_DB = 0.5
ISOLATION_MIN_DB = 40.0

# SG13G2 Process Specification, section 2.13: TopMetal2 sheet resistance and line width delta
TM2_SHEET = 0.011
TM2_WIDTH_DELTA = -0.14

# Section 2.14: resistance of one cut, by via layer
CUT_RESISTANCE = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# Section 2.16: isolator and metal thicknesses between Metal1 and TopMetal2, um
STACK_HEIGHT = 4 * 0.54 + 4 * 0.49 + 0.85 + 2.0 + 2.8

# Section 2.17: TopMetal2 to TopMetal1 area capacitance over their 2.8 um isolator gives the oxide's permittivity
TM2_TM1_AREA = 13e-18
TM2_TM1_GAP = 2.8

# The kit's Magic extraction rules: TopMetal2 fringe onto Metal1, and sidewall coupling c / (space + offset), per um
TM2_M1_FRINGE = 32.318e-18
TM2_SIDEWALL = (227.323e-18, 1.893)

EXTRACT = """crashbackups stop
drc off
gds read {gds}
load rf_route
select top cell
expand
extract do local
extract all
ext2spice cthresh 0
ext2spice -o capacitance.spice
quit -noprompt
"""


# The sizing's rppd unit at tt, which the bench removes at each port
TERMINATION = passive.unit_ohms("tt", {"rppd"})["rppd"]
PORTS = passive.ROUTE_PORTS


def write_admittance(folder, admittance, frequency=FREQUENCY, drive=1.0, stray=0.0):
    """Write the four runs of the bench for a port admittance matrix; `stray` drives a second port as well."""
    admittance = np.asarray(admittance, dtype=complex)
    for column, driven in enumerate(PORTS):
        voltages = np.zeros(len(PORTS), dtype=complex)
        voltages[column] = drive
        voltages[(column + 1) % len(PORTS)] = stray
        currents = admittance @ voltages
        vectors = {"frequency": np.array([frequency + 0j])}
        vectors |= {f"v({port})": np.array([voltages[index]]) for index, port in enumerate(PORTS)}
        vectors |= {f"i(v{port})": np.array([-currents[index]]) for index, port in enumerate(PORTS)}
        write_raw(folder / f"route_{driven}.raw", "AC Analysis", vectors)
    return folder


def admittance_for(waves, series=TERMINATION):
    """Port admittance of a route of scattering matrix `waves` at 50 ohm inside `series` ohm terminations."""
    identity = np.eye(len(waves))
    inner = PORT * (identity + waves) @ np.linalg.inv(identity - waves)
    return np.linalg.inv(inner + series * identity)


def target(through=0.95, near=1e-3, far=2e-3):
    """A symmetric scattering matrix with the given through ratio and coupling into both ends of the route."""
    waves = np.zeros((4, 4), dtype=complex)
    for first, second, value in ((0, 1, through), (2, 3, through), (0, 2, near), (1, 2, far), (1, 3, near),
                                 (0, 3, far)):
        waves[first, second] = waves[second, first] = value
    return waves


def figures(capsys):
    text = capsys.readouterr().out
    with capsys.disabled():
        print(text, end="", flush=True)
    values = {}
    for name in ("il_db", "xtalk_db", "series_ohm", "shunt_ff"):
        lines = [line for line in text.splitlines() if line.startswith(name + " = ")]
        assert len(lines) == 1
        values[name] = float(lines[0].split("=")[1])
    return values


def test_route_figures_by_hand(tmp_path, capsys):
    # A 10 ohm series line between 50 ohm ports gives S21 = 100 / 110, whatever resistors sit outside it
    line = 1 / (2 * TERMINATION + 10.0)
    aggressor = 1 / (2 * TERMINATION + 20.0)
    coupling = 1e-10
    admittance = np.array([[line + coupling, -line, -coupling, 0], [-line, line, 0, 0],
                           [-coupling, 0, aggressor + coupling, -aggressor], [0, 0, -aggressor, aggressor]])
    write_admittance(tmp_path, admittance)
    passive.route(tmp_path, corner="tt")
    found = figures(capsys)
    print(f"route: 10 ohm in series is {found['il_db']:.6g} dB and {found['series_ohm']:.6g} ohm", flush=True)
    assert found["il_db"] == pytest.approx(20 * math.log10(1.1), rel=1e-6)
    assert found["series_ohm"] == pytest.approx(10.0, rel=1e-6)
    assert found["shunt_ff"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("near, far", [(1.2e-2, 1e-3), (1e-3, 1.2e-2)])
def test_route_takes_the_worse_end(tmp_path, capsys, near, far):
    write_admittance(tmp_path, admittance_for(target(near=near, far=far)))
    passive.route(tmp_path, corner="tt")
    isolation = figures(capsys)["xtalk_db"]
    print(f"route: near {near}, far {far} gives {isolation:.6g} dB", flush=True)
    assert isolation == pytest.approx(-20 * math.log10(1.2e-2), rel=1e-6)


@pytest.mark.parametrize("through, near, loss_past, isolation_past", [
    # Just past 0.5 dB of loss and just short of 40 dB of isolation
    (10 ** (-0.501 / 20), 10 ** (-39.99 / 20), True, True),
    (10 ** (-0.499 / 20), 10 ** (-40.01 / 20), False, False),
])
def test_route_figures_at_the_limits(tmp_path, capsys, through, near, loss_past, isolation_past):
    write_admittance(tmp_path, admittance_for(target(through=through, near=near, far=near / 2)))
    passive.route(tmp_path, corner="tt")
    found = figures(capsys)
    print(f"route: {found['il_db']:.6g} dB of loss and {found['xtalk_db']:.6g} dB of isolation", flush=True)
    assert (found["il_db"] > LOSS_MAX_DB) == loss_past
    assert (found["xtalk_db"] < ISOLATION_MIN_DB) == isolation_past


@pytest.mark.parametrize("case", ["missing run", "garbled", "both driven", "undriven", "gain", "no coupling",
                                  "zero hertz", "missing vector", "two frequencies", "no corner", "unknown corner",
                                  "garbled devices"])
def test_route_refuses(tmp_path, case):
    waves = target(through=1.01) if case == "gain" else target(near=0.0, far=0.0) if case == "no coupling" else target()
    options = {"both driven": {"stray": 0.01}, "undriven": {"drive": 0.0}, "zero hertz": {"frequency": 0.0}}
    write_admittance(tmp_path, admittance_for(waves), **options.get(case, {}))
    arguments = {"corner": "tt"}
    if case == "missing run":
        (tmp_path / "route_agg_out.raw").unlink()
    elif case == "garbled":
        path = tmp_path / "route_out.raw"
        path.write_text(path.read_text()[:-40])
    elif case == "missing vector":
        path = tmp_path / "route_in.raw"
        path.write_text(path.read_text().replace("i(vout)", "i(vout2)"))
    elif case == "two frequencies":
        other = tmp_path / "other"
        other.mkdir()
        write_admittance(other, admittance_for(waves), frequency=2.0e9)
        (other / "route_agg_in.raw").replace(tmp_path / "route_agg_in.raw")
    elif case == "no corner":
        arguments = {"corner": None}
    elif case == "unknown corner":
        arguments = {"corner": "nokit_corner"}
    elif case == "garbled devices":
        devices = tmp_path / "devices.toml"
        devices.write_text("[corner.tt]\nrppd_unit = \"fifty\"\n")
        arguments["devices_path"] = devices
    with pytest.raises((passive.RawError, ValueError)) as error:
        passive.route(tmp_path, **arguments)
    print(f"route, {case}: {error.value}", flush=True)


def test_route_command_fails_on_a_missing_run(tmp_path):
    print("python -m bitrfcells.passive route on an empty folder must fail", flush=True)
    assert passive.main(["route", "--dir", str(tmp_path), "--corner", "tt"]) == 1


# Network of the stand-in route

def lines_netlist(signal, aggressor, ground, ground_aggressor, coupling, termination=TERMINATION):
    """The route and the aggressor as pi sections of their resistance and ground capacitance, coupled by half the
    coupling at each end, each line between two resistors of `termination` ohm."""
    return "\n".join([
        "* Stand-in rf_route of pi sections between terminations",
        ".subckt rf_route in out agg_in agg_out vss",
        f"RTERM_IN in line_in {termination}",
        f"RTERM_OUT line_out out {termination}",
        f"RTERM_AGG_IN agg_in agg_line_in {termination}",
        f"RTERM_AGG_OUT agg_line_out agg_out {termination}",
        f"RSIGNAL line_in line_out {signal}",
        f"CIN line_in vss {ground / 2}",
        f"COUT line_out vss {ground / 2}",
        f"RAGGRESSOR agg_line_in agg_line_out {aggressor}",
        f"CAGG_IN agg_line_in vss {ground_aggressor / 2}",
        f"CAGG_OUT agg_line_out vss {ground_aggressor / 2}",
        *([f"CNEAR line_in agg_line_in {coupling / 2}", f"CFAR line_out agg_line_out {coupling / 2}"]
          if coupling else []),
        ".ends", ""])


def solve(signal, aggressor, ground, ground_aggressor, coupling, driven):
    """Node voltages (in, out, agg_in, agg_out) of the lines alone for a 1 V incident wave into port `driven`,
    by nodal analysis."""
    omega = 2 * math.pi * FREQUENCY
    admittance = np.zeros((4, 4), dtype=complex)

    def join(a, b, value):
        admittance[a, a] += value
        admittance[b, b] += value
        admittance[a, b] -= value
        admittance[b, a] -= value

    join(0, 1, 1 / signal)
    join(2, 3, 1 / aggressor)
    join(0, 2, 1j * omega * coupling / 2)
    join(1, 3, 1j * omega * coupling / 2)
    for node, capacitance in ((0, ground), (1, ground), (2, ground_aggressor), (3, ground_aggressor)):
        admittance[node, node] += 1j * omega * capacitance / 2 + 1 / PORT
    current = np.zeros(4, dtype=complex)
    current[driven] = 2 / PORT
    return np.linalg.solve(admittance, current)


def simulate(folder, netlist):
    """Run the route bench on a stand-in netlist, as signoff runs it on the extracted one."""
    (folder / "route_cells.spice").write_text(netlist)
    run_deck(folder, "route.sp", [".include route_cells.spice"])


def test_bench_against_nodal_analysis(tmp_path, capsys):
    # Unequal values, so that a swapped port or line shows
    values = dict(signal=3.5, aggressor=2.0, ground=200e-15, ground_aggressor=140e-15, coupling=20e-15)
    simulate(tmp_path, lines_netlist(**values))
    passive.route(tmp_path, corner="tt")
    found = figures(capsys)
    through = solve(**values, driven=0)
    coupled = solve(**values, driven=2)
    hand_loss = -20 * math.log10(abs(through[1]))
    hand_isolation = -20 * math.log10(max(abs(coupled[0]), abs(coupled[1])))
    print(f"route: ngspice {found['il_db']:.6g} dB and {found['xtalk_db']:.6g} dB, nodal analysis {hand_loss:.6g} dB "
          f"and {hand_isolation:.6g} dB, {found['series_ohm']:.6g} ohm and {found['shunt_ff']:.6g} fF", flush=True)
    assert found["il_db"] == pytest.approx(hand_loss, abs=1e-3)
    assert found["xtalk_db"] == pytest.approx(hand_isolation, abs=1e-2)
    assert found["series_ohm"] == pytest.approx(values["signal"], rel=1e-3)
    assert found["shunt_ff"] == pytest.approx((values["ground"] + values["coupling"]) * 1e15, rel=1e-3)


def test_bench_keeps_what_the_terminations_add(tmp_path, capsys):
    # One ohm more in each termination than the sizing's unit stays in the route's figures
    values = dict(signal=3.5, aggressor=2.0, ground=200e-15, ground_aggressor=140e-15, coupling=20e-15)
    simulate(tmp_path, lines_netlist(**values, termination=TERMINATION + 1.0))
    passive.route(tmp_path, corner="tt")
    found = figures(capsys)
    print(f"route: terminations 1 ohm high give {found['series_ohm']:.6g} ohm", flush=True)
    assert found["series_ohm"] == pytest.approx(values["signal"] + 2.0, rel=1e-3)


# Magic's capacitance of the drawn route

def magic_capacitance(folder, gds):
    """Capacitors of Magic's extraction of `gds` without resistance, as {(net, net): farads}."""
    shutil.copy(gds, folder / "route.gds")
    (folder / "extract.tcl").write_text(EXTRACT.format(gds="route.gds"))
    print(f"route: extracting {gds} with Magic in {folder}", flush=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    print(result.stdout[-1500:], result.stderr[-1500:], flush=True)
    netlist = folder / "capacitance.spice"
    assert result.returncode == 0 and netlist.is_file(), "Magic wrote no netlist"
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    found = {}
    for first, second, value, unit in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([fpn])", netlist.read_text(), re.M):
        key = tuple(sorted((first, second)))
        found[key] = found.get(key, 0.0) + float(value) * scales[unit]
    assert found, "Magic's netlist holds no capacitor"
    print(f"route: Magic's capacitors {found}", flush=True)
    return found


def cuts_in(layout, cell, layer, box):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return (region & db.Region(box.to_itype(layout.dbu))).count()


def hand_resistance(found, layout, cell):
    """Resistance from pad to pad: the TopMetal2 sheet between the pad centres and the via stack in each pad."""
    length = sizes.route_length(found)["length"]
    resistance = TM2_SHEET * length / (found.width + TM2_WIDTH_DELTA)
    pad = db.DBox(-found.width / 2, -found.width / 2, found.width / 2, found.width / 2)
    for via, each in CUT_RESISTANCE.items():
        count = cuts_in(layout, cell, via, pad)
        if count:
            resistance += 2 * each / count
    return resistance


def hand_capacitance(found):
    """Signal to shield: area onto the Metal1 plane, fringe onto it from both edges, and sidewall to both walls."""
    length = sizes.route_length(found)["length"]
    permittivity = TM2_TM1_AREA * TM2_TM1_GAP
    area = permittivity / STACK_HEIGHT * found.width * length
    fringe = 2 * TM2_M1_FRINGE * length
    sidewall = 2 * TM2_SIDEWALL[0] / (found.gap + TM2_SIDEWALL[1]) * length
    return area + fringe + sidewall


def bare_route(folder, found):
    """The test cell's two lines without their terminations, the pins on the pads, as a GDS file."""
    layout = db.Layout()
    layout.dbu = build.DATABASE_UNIT
    rf_route.draw(layout, found)
    gds = folder / "bare.gds"
    layout.write(str(gds))
    return layout, gds


def test_shield_against_the_hand_values(tmp_path, capsys):
    found = sizes.route("rf_route")
    layout, gds = bare_route(tmp_path, found)
    capacitors = magic_capacitance(tmp_path, gds)

    # Compare the signal's capacitance to the shield with the hand value
    ground = capacitors.get(("IN", "VSS"), 0.0)
    hand = hand_capacitance(found)
    print(f"route: signal to shield {ground * 1e15:.4g} fF by Magic, {hand * 1e15:.4g} fF by hand", flush=True)
    assert ground == pytest.approx(hand, rel=0.10, abs=0)

    # Find no coupling from the aggressor through the walls
    coupling = capacitors.get(("AGG_IN", "IN"), 0.0)
    print(f"route: aggressor to signal {coupling * 1e15:.4g} fF by Magic", flush=True)
    assert coupling == 0.0

    # Run the bench on Magic's capacitance and the hand resistance between terminations, and read its loss alone,
    # since there is no coupling to read
    resistance = hand_resistance(found, layout, layout.top_cell())
    aggressor = capacitors[("AGG_IN", "VSS")]
    simulate(tmp_path, lines_netlist(resistance, resistance, ground, aggressor, 0.0))
    waves = passive.deembedded(passive.port_admittance(tmp_path)[0], TERMINATION)
    loss = passive.loss_db(waves[1, 0])
    hand_loss = -20 * math.log10(abs(solve(resistance, resistance, hand, aggressor, 0.0, driven=0)[1]))
    print(f"route: {resistance:.4g} ohm by hand, {loss:.4g} dB by the bench on Magic's capacitance, "
          f"{hand_loss:.4g} dB on the hand capacitance", flush=True)
    assert loss == pytest.approx(hand_loss, abs=0.01)
    assert loss <= LOSS_MAX_DB


def test_isolation_falls_without_the_shield(tmp_path, capsys):
    found = sizes.route("rf_route")
    layout = db.Layout()
    layout.dbu = build.DATABASE_UNIT
    route_cases.unshielded(layout, found)
    gds = tmp_path / "unshielded.gds"
    layout.write(str(gds))
    capacitors = magic_capacitance(tmp_path, gds)
    coupling = capacitors.get(("AGG_IN", "IN"), 0.0)
    print(f"route: aggressor to signal {coupling * 1e15:.4g} fF by Magic without the shield", flush=True)

    # Compare with the sidewall coupling of the two lines by hand
    length = sizes.route_length(found)["length"]
    space = found.gap + found.wall + found.margin + found.space
    hand = TM2_SIDEWALL[0] / (space + TM2_SIDEWALL[1]) * length
    print(f"route: {hand * 1e15:.4g} fF by hand at {space:g} um", flush=True)
    assert coupling == pytest.approx(hand, rel=0.10, abs=0)

    # Run the bench on it
    grounds = [value for key, value in capacitors.items() if "IN" in key and key != ("AGG_IN", "IN")]
    ground = sum(grounds)
    resistance = hand_resistance(found, layout, layout.top_cell())
    simulate(tmp_path, lines_netlist(resistance, resistance, ground, ground, coupling))
    passive.route(tmp_path, corner="tt")
    isolation = figures(capsys)["xtalk_db"]
    print(f"route: {isolation:.4g} dB of isolation without the shield", flush=True)
    assert isolation < ISOLATION_MIN_DB


# Route drawn by a block

def test_route_takes_the_table_and_changes_by_name():
    print("route: a block's route takes the [rf_route] table, a width of 8 um by name, and refuses a 1 um gap",
          flush=True)
    layout = db.Layout()
    layout.dbu = build.DATABASE_UNIT
    cell = layout.create_cell("block")
    drawing = Drawing(layout, cell)
    found = rf_route.route(drawing, [(0.0, 0.0), (200.0, 0.0), (200.0, 150.0)])
    assert found.pads[0].width() == pytest.approx(sizes.route("rf_route").width)
    wide = rf_route.route(drawing, [(0.0, 300.0), (200.0, 300.0)], width=4.0, gap=3.0)
    assert wide.pads[0].width() == pytest.approx(4.0)
    with pytest.raises(ValueError, match="gap"):
        rf_route.route(drawing, [(0.0, 500.0), (200.0, 500.0)], gap=1.0)
