# Quasi-circulator schematic

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from bitrfcells.blocks.qcirc import characterise, operating, schematic, signal_path, sizing, small_signal

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = ("npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim")
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The sizing, its schematics and their netlist, written apart from the project's build."""
    folder = tmp_path_factory.mktemp("qcirc")
    say("sizing the quasi-circulator")
    design, targets, stacks, responses, found = sizing.run()
    assert all(check.margin >= 0 for check in found)
    sizing.write(folder / "sizes", design, targets, stacks, responses)

    say("writing the schematics")
    written = schematic.files(schematic.load(folder / "sizes" / "sizes.json"))
    (folder / "xschem").mkdir()
    for name, text in written.items():
        (folder / "xschem" / name).write_text(text)

    say("netlisting with xschem")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
         f"set top_is_subckt 1; set undo_type memory; source {folder / 'sizes' / 'sizes.tcl'}; "
         f"append XSCHEM_LIBRARY_PATH :{folder / 'xschem'}",
         "-o", str(folder), "-N", "qcirc.spice", str(folder / "xschem" / "qcirc.sch")],
        env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)
    netlist = folder / "qcirc.spice"
    assert result.returncode == 0 and netlist.exists(), result.stderr
    return {"design": design, "targets": targets, "responses": responses, "written": written, "netlist": netlist,
            "sizes": json.loads((folder / "sizes" / "sizes.json").read_text()), "plates": folder / "sizes" / "plates"}


def subcircuits(netlist):
    """Lines of each subcircuit of the netlist, by name."""
    cells, current = {}, None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            cells[current] = []
        elif words[:1] == [".ends"]:
            current = None
        elif current and words and not line.startswith("*"):
            cells[current].append(line)
    return cells


# Schematics

def test_committed_schematics_are_current(built):
    for name, text in built["written"].items():
        say(f"comparing xschem/{name}")
        assert (ROOT / "xschem" / name).read_text() == text, f"xschem/{name} is stale: run make qcirc-schematics"


def test_netlist_holds_only_kit_devices_and_own_cells(built):
    cells = subcircuits(built["netlist"])
    say(f"cells {sorted(cells)}")
    assert set(cells) == set(schematic.CELLS)
    for cell, lines in cells.items():
        for line in lines:
            words = line.split()
            if words[-1] in schematic.CELLS:
                assert not any(word.startswith("m=") for word in words), f"{cell}: m= on an own cell: {line}"
            else:
                assert words[0].startswith("X") and any(model in words for model in KIT_MODELS), \
                    f"{cell}: not a kit device: {line}"


def test_netlist_counts_follow_the_sizes(built):
    cells, sizes = subcircuits(built["netlist"]), built["sizes"]["sizes"]
    devices = [line.split() for lines in cells.values() for line in lines]

    # Count series units and their parallel count
    for name, kind in (("rup", "rppd"), ("reg", "rppd"), ("rd", "rsil"), ("rin", "rppd")):
        units = [words for words in devices if re.fullmatch(rf"XR{name}(cb|ce|port|dummy)?_\d+", words[0])]
        say(f"{name}: {len(units)} in series")
        assert len(units) == sizes[f"{name}_series"]
        assert all(kind in words and f"m={sizes[f'{name}_parallel']}" in words for words in units)

    # Count the follower instances and the sink fingers
    followers = [words for words in devices if re.fullmatch(r"XQ(PORT|DUMMY)\d+", words[0])]
    assert len(followers) == 2 * sizes["follower_instances"]
    assert all(f"Nx={sizes['follower_nx']}" in words for words in followers)
    sink = next(words for words in devices if words[0] == "XMPORTSINK")
    assert f"ng={sizes['nmos_fingers']}" in sink and f"m={sizes['sink_follower_units']}" in sink


# Netlist instance of each MOS device that the model draws
MOS_INSTANCES = {
    "reference diode": ("qcirc_bias", "XMIREF"), "pmos reference": ("qcirc_bias", "XMPREF"),
    "pmos_reference sink": ("qcirc_bias", "XMPSINK"), "cascode gate replica": ("qcirc_bias", "XMREPLICA"),
    "port_follower sink": ("qcirc_balun", "XMPORTSINK"), "dummy_follower sink": ("qcirc_balun", "XMDUMMYSINK"),
    **{f"{side} {role}": ("qcirc_transconductor", instance) for side in ("g1", "g2")
       for role, instance in (("sink", "XMSINK"), ("fold", "XMFOLD"), ("cascode", "XMCASCODE"))},
}


def test_model_mos_units_follow_the_netlist(built):
    cells = subcircuits(built["netlist"])
    instances = {(cell, line.split()[0]): line.split() for cell, lines in cells.items() for line in lines
                 if any(model in line.split() for model in characterise.MODELS.values())}
    assert set(instances) == set(MOS_INSTANCES.values())

    # Draw the model at tt and compare every MOS device with its instance
    tt = next(corner for corner in sizing.load_corners(targets=built["targets"]) if corner.name == "tt")
    stack = operating.predicted(built["design"], built["targets"], tt)
    block = small_signal.Block(built["design"], stack, sizing.CENTRE)
    assert sorted(device for device, _, _ in block.mos_units) == sorted(MOS_INSTANCES)
    for device, kind, units in block.mos_units:
        cell, instance = MOS_INSTANCES[device]
        words = instances[(cell, instance)]
        say(f"{device}: model {kind} m={units}, netlist {cell} {instance} {' '.join(words[5:])}")
        assert characterise.MODELS[kind] in words and f"m={units}" in words, device


def test_top_names_the_sense_nodes(built):
    top = subcircuits(built["netlist"])["qcirc"]
    sense = next(line.split() for line in top if line.startswith("xsense"))
    say(f"sense: {' '.join(sense)}")
    assert sense[4:6] == ["node2", "noded"]
    assert next(line for line in top if line.startswith("xg1")).split()[1] == "noded"
    assert next(line for line in top if line.startswith("xg2")).split()[1] == "node2"


@pytest.mark.parametrize("text, word", [(None, "unreadable"), ("{", "unreadable"), ('{"other": 1}', "no sizes")])
def test_schematic_refuses_a_report(tmp_path, text, word):
    path = tmp_path / "sizes.json"
    if text is not None:
        path.write_text(text)
    say(f"refusing {text!r}")
    with pytest.raises(schematic.SchematicError, match=word):
        schematic.files(schematic.load(path))


@pytest.mark.parametrize("value", [0, "27", 2.5, True, None])
def test_schematic_refuses_a_count(built, tmp_path, value):
    report = json.loads(json.dumps(built["sizes"]))
    report["sizes"]["rup_series"] = value
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(report))
    say(f"refusing rup_series = {value!r}")
    with pytest.raises(schematic.SchematicError, match="rup_series"):
        schematic.files(schematic.load(path))


# Design read back from the sizes report

def test_design_from_report_round_trip(built):
    again = sizing.design_from(built["sizes"])
    assert sizing.parameters(again, built["targets"]) == sizing.parameters(built["design"], built["targets"])


@pytest.mark.parametrize("change, word", [(lambda report: report["sizes"].pop("cb_nx"), "cb_nx"),
                                          (lambda report: report["resistors"]["rup"].update(series=0), "rup series"),
                                          (lambda report: report["capacitors"]["cb2"].update(units=1.5), "cb2 units")])
def test_design_from_refuses(built, change, word):
    report = json.loads(json.dumps(built["sizes"]))
    change(report)
    with pytest.raises(sizing.SizingError, match=word):
        sizing.design_from(report)


# Operating point against the sizing

@pytest.mark.parametrize("corner", operating.CORNERS)
def test_operating_point_matches_the_sizing(built, corner):
    targets = built["targets"]
    corners = {found.name: found for found in sizing.load_corners(targets=targets)}
    stack = operating.predicted(built["design"], targets, corners[corner])
    measured, idd = operating.simulate(operating.settings()[corner], built["netlist"])
    rows, misses = operating.compare(stack.nodes, measured)
    say("\n".join(operating.table(corner, rows, stack.idd, idd)))
    assert not misses, f"past {operating.TOLERANCE * 1e3:g} mV at {corner}: {misses}"


def voltages(value=1.0):
    return {node: value for node in operating.NODES}


@pytest.mark.parametrize("shift, missed", [(0.019999, False), (0.020001, True), (-0.020001, True)])
def test_compare_at_its_limit(shift, missed):
    measured = voltages()
    measured["combiner"] += shift
    _, misses = operating.compare(voltages(), measured)
    say(f"shift {shift * 1e3:+.3f} mV: {misses}")
    assert (misses == ["combiner"]) is missed


def test_compare_refuses_a_missing_node():
    measured = voltages()
    del measured["g2_fold"]
    with pytest.raises(operating.OperatingError, match="simulation gives no voltage at g2_fold"):
        operating.compare(voltages(), measured)
    expected = voltages()
    del expected["iref"]
    with pytest.raises(operating.OperatingError, match="sizing gives no voltage at iref"):
        operating.compare(expected, voltages())


def test_rail_drops_are_taken_off():
    targets = sizing.load_targets()
    plain = operating.without_rail_drops(targets)
    assert targets.stage("balun").drop_vdd > 0
    for name in ("balun", "followers", "transconductors", "output", "bias"):
        assert plain.stage(name).drop_vdd == 0 and plain.stage(name).drop_vss == 0


def test_simulate_refuses_a_broken_netlist(tmp_path):
    setting = operating.settings()["slow_cold"]
    with pytest.raises(operating.OperatingError, match="no netlist"):
        operating.simulate(setting, tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt qcirc P1 P2 P3 VDD VSS IREF\nXQ1 VDD P1 P2 VSS nokit_npn\n.ends\n")
    say("simulating a netlist with an unknown device")
    with pytest.raises(operating.OperatingError):
        operating.simulate(setting, garbled)


# Sizing model against the schematic

MODEL_CORNERS = ("tt", "slow_hot")

# Comparisons that the model misses today, each a listed miss that does not fail CI; none since the model carries
# every element of the schematic with the kit's admittances
MODEL_MISSES = set()


@pytest.mark.parametrize("plates", (False, True), ids=("as drawn", "with the plate estimate"))
def test_sizing_model_tracks_the_schematic(built, plates):
    settings = {corner.name: corner for corner in sizing.load_corners(targets=built["targets"])}
    include = built["plates"] if plates else None
    say(f"simulating the schematic {'with' if plates else 'without'} the bottom-plate estimate")
    measured = signal_path.simulate(built["netlist"], list(MODEL_CORNERS), plates=include)
    failures = set()
    for name in MODEL_CORNERS:
        stack = operating.predicted(built["design"], built["targets"], settings[name])
        responses = [sizing.response(built["design"], stack, frequency, plates) for frequency in sizing.BAND]
        for row in signal_path.tracking(responses, measured[name]):
            say(f"{name} {row.figure} at {row.frequency / 1e9:g} GHz: model {row.model:.4g}, schematic {row.bench:.4g}, "
                f"difference {row.difference:.4g} against {row.limit:g}{'' if row.within else ', missed'}")
            if not row.within:
                failures.add((name, row.figure))
    for miss in sorted(MODEL_MISSES - failures):
        say(f"listed miss {miss} now holds; take it off the list")
    for miss in sorted(failures & MODEL_MISSES):
        say(f"listed miss {miss}")
    assert not failures - MODEL_MISSES, f"misses that are not listed: {sorted(failures - MODEL_MISSES)}"


def test_input_balance_follows_the_sense_nodes(built):
    # The transconductor inputs sit behind equal couplings from the sense nodes, so their balance is that of the nodes
    for corner, responses in built["responses"].items():
        worst = max(abs(response.e_input - response.e_nodes) for response in responses)
        say(f"{corner}: e at the inputs within {worst:.2g} of e at the sense nodes")
        assert worst <= 0.002, corner
