# Quasi-circulator operating point against the sizing

import argparse
import copy
import json
import sys
from pathlib import Path

from bitrfcells.blocks.qcirc import characterise, sizing

ROOT = Path(__file__).resolve().parents[3]
SIZES = ROOT / "build" / "qcirc" / "sizes.json"
NETLIST = ROOT / "build" / "netlist" / "qcirc.spice"
CORNERS = ("slow_cold", "fast_cold")
TOLERANCE = 0.020
REFERENCE_CURRENT = 100e-6
PORT = 50.0

# Stack nodes of the sizing, and the ngspice vector of each in the deck below
NODES = {
    "iref": "v(iref)",
    "pref": "v(xdut.pbias)",
    "gate_bias": "v(xdut.cbias)",
    "cb_base": "v(xdut.xbalun.cb_base)",
    "cb_emitter": "v(xdut.xbalun.cb_emitter)",
    "cb_collector": "v(xdut.xbalun.cb_collector)",
    "ce_base": "v(xdut.xbalun.ce_base)",
    "ce_emitter": "v(xdut.xbalun.ce_emitter)",
    "ce_collector": "v(xdut.xbalun.ce_collector)",
    "port_follower_base": "v(xdut.xbalun.port_base)",
    "port_follower_emitter": "v(xdut.port_emitter)",
    "dummy_follower_base": "v(xdut.xbalun.dummy_base)",
    "dummy_follower_emitter": "v(xdut.dummy_emitter)",
    "g1_base": "v(xdut.xg1.base)",
    "g1_emitter": "v(xdut.g1_emitter)",
    "g1_fold": "v(xdut.xg1.fold)",
    "g2_base": "v(xdut.xg2.base)",
    "g2_emitter": "v(xdut.g2_emitter)",
    "g2_fold": "v(xdut.xg2.fold)",
    "combiner": "v(xdut.combiner)",
    "output_base": "v(xdut.xoutput.base)",
    "output_emitter": "v(xdut.xoutput.emitter)",
}


class OperatingError(Exception):
    pass


def report(text):
    print(text, flush=True)


# Prediction

def without_rail_drops(targets):
    """The targets with every rail drop at 0, as the schematic has no rail resistance."""
    table = copy.deepcopy(targets.table)
    for section in table.values():
        if isinstance(section, dict):
            for key in ("rail_drop_vdd", "rail_drop_vss"):
                if key in section:
                    section[key] = 0.0
    return sizing.Targets(targets.path, table)


def predicted(design, targets, corner):
    """The sizing's DC stack at `corner`, rails without drops."""
    return sizing.operating_point(design, without_rail_drops(targets), corner)


# Simulation

def block_lines(setting, netlist, models, title):
    """A deck's title, the corner's models, and the block fed from VDD and IREF as the benches feed it."""
    lines = [f"* qcirc {title} at corner {setting['name']}"]
    lines += characterise.library_lines(setting, models)
    lines += [f".param {key}={characterise.number(value)}" for key, value in setting.get("params", {}).items()]
    return lines + [
        f".temp {characterise.number(setting['temp'])}",
        f".include {netlist}",
        "",
        "XDUT p1 p2 p3 vdd 0 iref qcirc",
        f"VDD vdd 0 dc {characterise.number(setting['vdd'])}",
        f"IREF vdd iref dc {characterise.number(REFERENCE_CURRENT)}",
    ]


def deck_text(setting, netlist, models):
    lines = block_lines(setting, netlist, models, "operating point")
    lines += [
        f"RP1 p1 0 {PORT:g}",
        f"RP2 p2 0 {PORT:g}",
        f"RP3 p3 0 {PORT:g}",
        "",
    ]
    control = characterise.Control()
    control.run("op")
    names = {node: f"node_{index}" for index, node in enumerate(NODES)}
    control.record(**{names[node]: vector for node, vector in NODES.items()}, idd="-i(vdd)")
    lines += [".control"] + control.lines + [".endc", ".end"]
    return "\n".join(lines) + "\n", control.expected, names


def simulate(setting, netlist):
    """Node voltages and supply current of the netlist's qcirc at one corner, by ngspice."""
    models = characterise.models_folder()
    if not (models / ".spiceinit").exists():
        raise OperatingError(f"no .spiceinit in {models}")
    netlist = Path(netlist).resolve()
    if not netlist.exists():
        raise OperatingError(f"no netlist {netlist}")
    deck, expected, names = deck_text(setting, netlist, models)
    try:
        values = characterise.run_deck(f"qcirc_op_{setting['name']}", deck, expected, models)
    except characterise.Failure as failure:
        raise OperatingError(str(failure)) from None
    return {node: values[names[node]][0] for node in NODES}, values["idd"][0]


# Comparison

def compare(expected, measured, tolerance=TOLERANCE):
    """(node, predicted, simulated, difference) of every stack node, and the nodes past `tolerance`."""
    rows, misses = [], []
    for node in NODES:
        if node not in expected:
            raise OperatingError(f"the sizing gives no voltage at {node}")
        if node not in measured:
            raise OperatingError(f"the simulation gives no voltage at {node}")
        difference = measured[node] - expected[node]
        rows.append((node, expected[node], measured[node], difference))
        if abs(difference) > tolerance:
            misses.append(node)
    return rows, misses


def table(corner, rows, idd_predicted, idd_simulated):
    lines = [f"| Node at {corner}, V | Sizing | ngspice | Difference, mV |", "|---|---|---|---|"]
    lines += [f"| {node} | {first:.4f} | {second:.4f} | {1e3 * difference:+.1f} |"
              for node, first, second, difference in rows]
    lines.append(f"| Idd, mA | {1e3 * idd_predicted:.2f} | {1e3 * idd_simulated:.2f} | |")
    return lines


def settings():
    """The locked corners by name, with their model sections."""
    targets = sizing.load_targets()
    corners = characterise.read_corners(characterise.LIMITS, targets.table, str(characterise.TARGETS))
    return {setting["name"]: setting for setting in corners}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitrfcells.blocks.qcirc.operating",
                                     description="Compare the sizing's DC stacks with an ngspice operating point.")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corner", action="append", help=f"default: {' and '.join(CORNERS)}")
    arguments = parser.parse_args(argv)
    try:
        try:
            design = sizing.design_from(json.loads(arguments.sizes.read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise OperatingError(f"{arguments.sizes}: unreadable sizes ({error})") from None
        targets = sizing.load_targets()
        corners = {corner.name: corner for corner in sizing.load_corners(targets=targets)}
        found = settings()
        missed = 0
        for name in arguments.corner or CORNERS:
            if name not in corners or name not in found:
                raise OperatingError(f"no corner {name}")
            report(f"operating: {name}")
            stack = predicted(design, targets, corners[name])
            measured, idd = simulate(found[name], arguments.netlist)
            rows, misses = compare(stack.nodes, measured)
            report("\n".join(table(name, rows, stack.idd, idd)))
            for node in misses:
                report(f"operating: {node} at {name} differs by more than {1e3 * TOLERANCE:g} mV")
            missed += len(misses)
    except (OperatingError, sizing.SizingError, characterise.Failure) as error:
        print(f"operating: failed: {error}", file=sys.stderr)
        return 1
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
