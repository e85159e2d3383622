# Quasi-circulator sizing

import argparse
import cmath
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bitrfcells import tech
from bitrfcells.blocks.qcirc import characterise, schematic, small_signal

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
TARGETS = HERE / "targets.toml"
DEVICES = HERE / "devices.toml"
LIMITS = ROOT / "signoff" / "qcirc.limits.toml"

# Rules
SINK_FLOOR = 0.4
FOLLOWER_FLOOR = 0.3
FOLLOWER_SHARE = 0.95
FOLLOWER_CORNER = "slow_cold"
FORWARD_BIAS_MAX = 0.3
COLLECTOR_EMITTER_MAX = 1.4
SUPPLY_CURRENT_MAX = 40e-3
CASCODE_CURRENT_MIN = 0.5e-3

# Voltage and current ratings of the kit's devices
# The sg13_lv models warn past 1.6 V on every terminal pair and the sg13_hv models past 1.6 V from drain or source to
# body, below the SG13G2 Process Specification's gate limits of 1.65 V (section 2.2) and 3.3 V (sections 2.4, 2.5).
MOS_PAIR_MAX = 1.6
# npn13G2 BVCBO and BVEBO minimums (section 3.1), cap_cmim BVMIM minimum (section 2.12), rppd IMRPPD (section 2.8)
COLLECTOR_BASE_MAX = 3.8
EMITTER_BASE_MAX = 1.0
MIM_VOLTAGE_MAX = 15.0
RPPD_DENSITY_MAX = 1.2e-3

# Device kind of the cascodes and their gate replica, and of each pmos role
CASCODE = "lv_pmos"
PMOS_KINDS = {"fold": "pmos", "cascode": CASCODE, "replica": CASCODE}

# Ports, band and the allowances of the balun, transconductors and layout added to eps
PORT = small_signal.PORT
BAND = characterise.ADMITTANCE_FREQUENCIES
CENTRE = 2.1e9
OTHER_STAGES = 0.020

# Search limits of the unit counts
SERIES_MAX = 64
PARALLEL_MAX = 16

# Rounding of a resistor to whole units, relative
RESOLUTION = 0.02

# Resistors whose rounding the later steps follow, so they take few units, with their tolerance
COARSE = {"rs2": 0.08, "rin": 0.06, "rreturn": 0.06, "rsink": 0.04, "r5": 0.06, "reg": 0.05}

# Span of the divider trim around its settled value, relative
TRIM = 0.03

# Share of the predicted leak that the trim gives up for fewer units
TRIM_SLACK = 0.02


class SizingError(Exception):
    pass


# Inputs

def _load(path, what):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: unreadable {what} ({error})") from None


def _number(table, key, where, positive=True):
    try:
        value = table[key]
    except (KeyError, TypeError):
        raise SizingError(f"{where}: no {key}") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} is {value!r}, not a number")
    if positive and value <= 0:
        raise SizingError(f"{where}: {key} is {value}, not above 0")
    return float(value)


def _count(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise SizingError(f"{where}: {key} is {value!r}, not a whole number of at least 1")
    return value


@dataclass
class Stage:
    """Targets of one stage: its numbers and its rail drops."""
    name: str
    values: dict

    def number(self, key, positive=True):
        return _number(self.values, key, f"targets [{self.name}]", positive)

    def count(self, key):
        return _count(self.values, key, f"targets [{self.name}]")

    @property
    def drop_vdd(self):
        return self._drop("rail_drop_vdd")

    @property
    def drop_vss(self):
        return self._drop("rail_drop_vss")

    def _drop(self, key):
        value = self.number(key, positive=False)
        if value < 0:
            raise SizingError(f"targets [{self.name}]: {key} is {value}, below 0")
        return value


STAGES = ("signal", "gain", "balun", "followers", "transconductors", "output", "bias")


@dataclass
class Targets:
    path: Path
    table: dict

    def stage(self, name):
        section = self.table.get(name)
        if not isinstance(section, dict):
            raise SizingError(f"{self.path}: no [{name}]")
        return Stage(name, section)

    def number(self, key):
        return _number(self.table, key, str(self.path))


def load_targets(path=TARGETS):
    targets = Targets(Path(path), _load(path, "targets table"))
    for name in STAGES:
        targets.stage(name)
    targets.number("reference_current")
    targets.number("pmos_reference_current")
    return targets


@dataclass
class Corner:
    """One corner's supply and temperature, and its single-device table."""
    name: str
    vdd: float
    temp: float
    table: dict
    curves: dict = field(default_factory=dict, repr=False, compare=False)

    def _curve(self, x_key, y_key):
        if (x_key, y_key) not in self.curves:
            self.curves[x_key, y_key] = self._read_curve(x_key, y_key)
        return self.curves[x_key, y_key]

    def _read_curve(self, x_key, y_key):
        try:
            x, y = np.asarray(self.table[x_key], float), np.asarray(self.table[y_key], float)
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"device table [corner.{self.name}]: no {x_key} or {y_key}") from None
        if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or not np.all(np.isfinite(y)) or np.any(np.diff(x) <= 0):
            raise SizingError(f"device table [corner.{self.name}]: {x_key} and {y_key} are not one rising curve")
        return x, y

    def _at(self, x_key, y_key, x, what, log=False):
        grid, values = self._curve(x_key, y_key)
        if not grid[0] <= x <= grid[-1]:
            raise SizingError(f"{self.name}: {what} of {x:.4g} is outside the device table ({grid[0]:.4g} to {grid[-1]:.4g})")
        if log:
            return float(np.interp(math.log(x), np.log(grid), values))
        return float(np.interp(x, grid, values))

    def value(self, key):
        return _number(self.table, key, f"device table [corner.{self.name}]")

    # npn13G2 of `emitters` emitters carrying `current` in all
    def vbe(self, current, emitters):
        return self._at("npn_current", "npn_vbe", current / emitters, "npn13G2 current per emitter", log=True)

    def beta(self, current, emitters):
        return self._at("npn_current", "npn_beta", current / emitters, "npn13G2 current per emitter", log=True)

    def emitter_resistance(self, current, emitters):
        per_emitter = current / emitters
        return self._at("npn_current", "npn_emitter_resistance", per_emitter, "npn13G2 current per emitter",
                        log=True) / emitters

    def input_capacitances(self, current, emitters):
        """Base-emitter and base-collector capacitance."""
        per_emitter = current / emitters
        total = self._at("npn_current", "npn_base_capacitance", per_emitter, "npn13G2 current per emitter", log=True)
        collector = self._at("npn_current", "npn_collector_capacitance", per_emitter, "npn13G2 current per emitter",
                             log=True)
        return emitters * (total - collector), emitters * collector

    def substrate_capacitance(self, current, emitters):
        return emitters * self._at("npn_current", "npn_substrate_capacitance", current / emitters,
                                   "npn13G2 current per emitter", log=True)

    def _band(self, kind, pairs, axis, at, what, frequency, log=False, drain=None):
        """Admittances y_<pair> of one unit of `kind` at `at` on `axis`, at `frequency` within the table's band.

        Between the table's frequencies the conductances and the susceptances over frequency go linearly."""
        frequencies = characterise.ADMITTANCE_FREQUENCIES
        if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
            raise SizingError(f"{self.name}: {frequency / 1e9:g} GHz is outside the admittance table "
                              f"({frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz)")
        low, high, weight = _between(frequencies, frequency)

        def value(pair, part, grid_frequency):
            key = characterise.admittance_key(kind, pair, part, grid_frequency, drain)
            return self._at(axis, key, at, what, log=log)

        found = []
        for pair in pairs:
            real = (1 - weight) * value(pair, "real", low) + weight * value(pair, "real", high)
            susceptance = ((1 - weight) * value(pair, "imaginary", low) / low
                           + weight * value(pair, "imaginary", high) / high) * frequency
            found.append(complex(real, susceptance))
        return found

    def npn_admittances(self, current, emitters, frequency):
        """(ycc, ycb, ybc, ybb) of an npn13G2 of `emitters` emitters against its emitter, collector-substrate apart."""
        return tuple(emitters * value for value in self._band("npn", ("cc", "cb", "bc", "bb"), "npn_current",
                                                              current / emitters, "npn13G2 current per emitter",
                                                              frequency, log=True))

    def admittances(self, kind, units, at, frequency, drain=None):
        """(ydd, ydg, ygd, ygg) of `units` units of `kind` against the source, bulk on source.

        `at` is the drain-source voltage of an sg13_hv unit at its mirror's gate, or the source-gate voltage of an
        sg13_lv_pmos unit, whose source-drain voltage `drain` goes linearly between the table's."""
        pairs = ("dd", "dg", "gd", "gg")
        if kind != CASCODE:
            return tuple(units * value for value in self._band(kind, pairs, f"{kind}_admittance_drain", at,
                                                               f"{kind} drain voltage", frequency))
        drains = characterise.LV_ADMITTANCE_DRAINS
        if drain is None or not drains[0] <= drain <= drains[-1]:
            raise SizingError(f"{self.name}: {kind} source-drain voltage of {drain} is outside the admittance table "
                              f"({drains[0]:g} to {drains[-1]:g} V)")
        low, high, weight = _between(drains, drain)
        lower, upper = (self._band(kind, pairs, "lv_pmos_admittance_gate", at, f"{kind} source-gate voltage", frequency,
                                   drain=grid_drain) for grid_drain in (low, high))
        return tuple(units * ((1 - weight) * first + weight * second) for first, second in zip(lower, upper))

    # sg13_hv units
    def sink(self, units, drain):
        return units * self._at("nmos_drain", "nmos_current", drain, "sink drain voltage")

    def source(self, units, drain):
        return units * self._at("pmos_drain", "pmos_current", drain, "pmos source drain voltage")

    def source_gate(self, units, current, kind="pmos"):
        """Source-gate voltage of a `kind` device of `units` units carrying `current`, drain 0.5 V below its source."""
        gate, flowing = self._curve(f"{kind}_source_gate", f"{kind}_source_current")
        per_unit = current / units
        if not flowing[0] <= per_unit <= flowing[-1] or np.any(np.diff(flowing) <= 0):
            raise SizingError(f"{self.name}: {kind} current per unit of {per_unit:.4g} A is outside the device table")
        return float(np.interp(per_unit, flowing, gate))

    def source_current(self, units, gate, kind="pmos"):
        """Current of a `kind` device of `units` units at source-gate voltage `gate`, none below the table."""
        grid, _ = self._curve(f"{kind}_source_gate", f"{kind}_source_current")
        if gate < grid[0]:
            return 0.0
        return units * self._at(f"{kind}_source_gate", f"{kind}_source_current", gate, f"{kind} source-gate voltage")


def _between(grid, value):
    """The two grid points around `value` and its weight towards the upper one."""
    upper = min(max(1, int(np.searchsorted(grid, value))), len(grid) - 1)
    low, high = grid[upper - 1], grid[upper]
    return low, high, min(max((value - low) / (high - low), 0.0), 1.0)


def load_corners(devices=DEVICES, limits=LIMITS, targets=None):
    """The locked corners and the crossings, each with its device table, in order."""
    locked = _load(limits, "specification").get("corner", [])
    crossings = targets.table.get("crossing", []) if targets else []
    table = _load(devices, "device table").get("corner")
    if not isinstance(table, dict):
        raise SizingError(f"{devices}: no [corner.*] tables")
    corners = []
    for source, entry in [(limits, entry) for entry in locked] + [(targets.path, entry) for entry in crossings]:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise SizingError(f"{source}: a corner or crossing without a name")
        if name not in table:
            raise SizingError(f"{devices}: no [corner.{name}]")
        corners.append(Corner(name, _number(entry, "vdd", f"corner {name}"),
                              _number(entry, "temp", f"corner {name}", positive=False), table[name]))
    if not corners:
        raise SizingError(f"{limits}: no corners")
    return corners


# Unit counts

@dataclass(frozen=True)
class Resistor:
    """A resistor of `series` groups of `parallel` units of one kind."""
    kind: str
    series: int
    parallel: int

    @property
    def units(self):
        return self.series * self.parallel

    def value(self, corner):
        return corner.value(f"{self.kind}_unit") * self.series / self.parallel

    def strings(self):
        return self.series, self.parallel


def resistor(kind, target, corner, tolerance=None, name=None):
    """The fewest units in series and parallel within `tolerance` of `target` ohm at `corner`, else the closest.

    A resistor with a `name` stops the sizing where no count within the search limits comes within `tolerance`."""
    unit = corner.value(f"{kind}_unit")
    choices = []
    for parallel in range(1, PARALLEL_MAX + 1):
        series = max(1, min(SERIES_MAX, round(target * parallel / unit)))
        choices.append((abs(math.log(unit * series / parallel / target)), Resistor(kind, series, parallel)))
    limit = RESOLUTION if tolerance is None else tolerance
    within = [choice for choice in choices if choice[0] <= limit]
    if within:
        return min(within, key=lambda choice: (choice[1].units, choice[0]))[1]
    if name is not None:
        raise SizingError(f"{corner.name}: resistor {name} of {target:.6g} ohm needs more than {PARALLEL_MAX} strings "
                          f"or {SERIES_MAX} units in a string of {kind}")
    return min(choices, key=lambda choice: (choice[0], choice[1].units))[1]


# Metal5 to substrate in the kit's Magic extraction rules (typical style), F/um2 and F/um
PLATE_AREA = 7.136e-18
PLATE_PERIMETER = 27.527e-18


def plate_capacitance(side):
    """Bottom plate of one cap_cmim unit of `side` um to the substrate.

    The kit's model holds no such capacitance. The Metal5 plate reaches past the MIM by the MIM.c enclosure."""
    plate = side + 2 * tech.rule("metal5_enclosure_mim")
    return plate * plate * PLATE_AREA + 4 * plate * PLATE_PERIMETER


@dataclass(frozen=True)
class Capacitor:
    """A cap_cmim array of `units` square units of `side` um."""
    units: int
    side: float

    def value(self, corner):
        return corner.value("cmim_unit") * self.units

    @property
    def plate(self):
        return self.units * plate_capacitance(self.side)


def db(value):
    return 20 * math.log10(abs(value))


# Sizes

# Designators of the resistors and capacitors, with what each is
RESISTORS = {
    "rin": "CB emitter series resistor from port 1, behind cine",
    "rdeg": "CE emitter degeneration, behind cdeg; a copy of rin",
    "rbase": "CE base series resistor from port 1, behind cin; a copy of rin",
    "rreturn": "CB base return, behind cbase; rbase and the return trim",
    "rsink": "CB and CE emitter sink to VSS, each",
    "rc": "balun collector load, CB and CE",
    "rbb": "CB and CE base bias from VDD, each; a copy of rsink",
    "rbf": "follower base bias from VDD",
    "rs2": "port 2 source resistor; rsd is its replica",
    "rd": "dummy load, rsil",
    "rup": "sense divider, upper leg",
    "rlo": "sense divider, lower leg, behind clo",
    "rbo": "build-out from node 2 to G2's input",
    "rbg": "transconductor base bias from VDD",
    "reg": "transconductor emitter degeneration, behind ceg",
    "r2": "cross resistor between the transconductor emitters; r3 is its mirror",
    "r4": "combiner load",
    "rgu": "cascode gate bias, upper leg from VDD",
    "rgl": "cascode gate bias, lower leg to VSS",
    "rff": "cascode gate feed from the gate bias, each",
    "rbo3": "output follower base bias from VDD",
    "re3": "output follower emitter resistor",
    "r5": "port 3 series resistor",
}
CAPACITORS = {
    "cin": "port 1 to the CE base",
    "cine": "port 1 to the CB emitter; a copy of cdeg",
    "cbase": "CB base return; a copy of cin",
    "cdeg": "CE degeneration return",
    "cc": "balun collector to follower base, each side",
    "cb2": "port 2 DC block; cbd is its mirror image",
    "clo": "sense divider, lower leg",
    "cg": "transconductor input coupling, each",
    "ceg": "transconductor degeneration return, each",
    "cff": "feedforward from the transconductor emitter to its cascode gate, each",
    "cc3": "combiner to output follower base",
    "cb3": "port 3 DC block",
}


# Resistors, capacitors and devices drawn more than once: a copy on each side, or one in each transconductor
COPIES = {"follower": 2, "transconductor": 2, "rbb": 2, "rsink": 2, "rbf": 2, "rbg": 2, "rc": 2, "rs2": 2, "reg": 2, "r2": 2, "cc": 2, "cb2": 2, "cg": 2, "ceg": 2, "rff": 2, "cff": 2,
          "sink_follower": 2, "sink_transconductor": 2, "pmos_fold": 2, "pmos_cascode": 2}


@dataclass
class Transistor:
    nx: int
    instances: int

    @property
    def emitters(self):
        return self.nx * self.instances


@dataclass
class Design:
    transistors: dict
    sinks: dict
    pmos: dict
    resistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)

    def r(self, name, corner):
        return self.resistors[name].value(corner)

    def c(self, name, corner):
        return self.capacitors[name].value(corner)

    def plate(self, name):
        return self.capacitors[name].plate


@dataclass
class Sink:
    """An sg13_hv sink: its node, drain-source voltage, current and units."""
    name: str
    node: str
    drain: float
    current: float
    units: int
    low_compliance: bool = False


@dataclass
class Junction:
    """An npn13G2's base-collector, collector-emitter and base-emitter voltages."""
    transistor: str
    collector: str
    base_collector: float
    collector_emitter: float
    base_emitter: float


@dataclass
class Mos:
    """A MOS device's terminal voltages."""
    name: str
    drain: float
    gate: float
    source: float
    bulk: float

    def largest_pair(self):
        terminals = (self.drain, self.gate, self.source, self.bulk)
        return max(terminals) - min(terminals)


@dataclass
class Cascode:
    """A transconductor's cascode: its gate and drain voltages and its current."""
    name: str
    gate: float
    drain: float
    current: float


@dataclass
class Stack:
    """Operating point of every stage at one corner."""
    corner: Corner
    nodes: dict
    currents: dict
    sinks: list
    junctions: list
    idd: float
    devices: list = field(default_factory=list)
    cascodes: list = field(default_factory=list)
    densities: dict = field(default_factory=dict)


def _settle(update, start, what, corner):
    """Iterate `update` from `start` until it settles."""
    value = start
    for _ in range(200):
        new = update(value)
        if abs(new - value) < 1e-12:
            return new
        value = new
    raise SizingError(f"{corner.name}: {what} does not settle")


def _bisect(function, low, high, what, corner):
    """Root of a function that falls from above 0 at `low` to below 0 at `high`."""
    if not function(low) > 0 > function(high):
        raise SizingError(f"{corner.name}: {what} has no operating point between {low:.3f} and {high:.3f} V")
    for _ in range(100):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def operating_point(design, targets, corner):
    """Node voltages, currents, sink drains and junction voltages at `corner`."""
    nodes, currents, sinks, junctions = {}, {}, [], []
    rails = {name: (corner.vdd - targets.stage(name).drop_vdd, targets.stage(name).drop_vss)
             for name in ("balun", "followers", "transconductors", "output", "bias")}
    resistance = {name: design.r(name, corner) for name in design.resistors}

    def on_sink(stage, name, transistor, units, base_drop, low_compliance=False):
        vdd, vss = rails[stage]
        emitters = design.transistors[transistor].emitters

        def emitter(current):
            beta = corner.beta(current, emitters)
            return vdd - base_drop * current / (beta + 1) - corner.vbe(current, emitters)

        current = _settle(lambda current: corner.sink(units, emitter(current) - vss), units * 1e-4,
                          f"the {name} sink current", corner)
        nodes[f"{name}_emitter"] = emitter(current)
        nodes[f"{name}_base"] = emitter(current) + corner.vbe(current, emitters)
        currents[name] = current
        sinks.append(Sink(name, f"{name}_emitter", emitter(current) - vss, current, units, low_compliance))
        return emitter(current), current

    # Bias tree
    vdd, vss = rails["bias"]
    nodes["iref"] = vss + corner.value("nmos_gate")
    # The pmos reference carries what its sink gives at the reference's own drain, so its gate moves off the
    # table's value, and every pmos source mirrors that current rather than the table's.
    table_current = targets.number("pmos_reference_current")

    def reference_gate(current):
        return corner.value("pmos_gate") + corner.source_gate(1, current) - corner.source_gate(1, table_current)

    reference = _settle(lambda current: corner.sink(design.sinks["pmos_reference"], vdd - reference_gate(current) - vss),
                        table_current, "the pmos reference current", corner)
    nodes["pref"] = vdd - reference_gate(reference)
    mirror = reference / table_current
    sinks.append(Sink("pmos_reference", "pref", nodes["pref"] - vss, reference, design.sinks["pmos_reference"]))
    replica = design.pmos["replica"]
    grid = corner._curve(f"{CASCODE}_source_gate", f"{CASCODE}_source_current")[0]
    replica_gate = _bisect(lambda gate: vdd - corner.source_current(replica, gate, CASCODE)
                           * (resistance["rgu"] + resistance["rgl"]) - gate - vss,
                           grid[0], grid[-1], "the cascode gate bias", corner)
    gate_current = corner.source_current(replica, replica_gate, CASCODE)
    nodes["gate_bias"] = vss + gate_current * resistance["rgl"]
    currents["gate_bias"] = gate_current

    # Balun, each emitter on its rppd sink and each base on rbb from VDD
    vdd, vss = rails["balun"]
    for name in ("cb", "ce"):
        emitters = design.transistors[name].emitters

        def balun_emitter(current, emitters=emitters):
            beta = corner.beta(current, emitters)
            return vdd - resistance["rbb"] * current / (beta + 1) - corner.vbe(current, emitters)

        current = _settle(lambda current: (balun_emitter(current) - vss) / resistance["rsink"], 3e-3,
                          f"the {name} sink current", corner)
        emitter = balun_emitter(current)
        nodes[f"{name}_emitter"], nodes[f"{name}_base"] = emitter, emitter + corner.vbe(current, emitters)
        currents[name] = current
        collector = vdd - resistance["rc"] * current * (1 - 1 / (corner.beta(current, emitters) + 1))
        nodes[f"{name}_collector"] = collector
        junctions.append(Junction(name, f"{name}_collector", nodes[f"{name}_base"] - collector, collector - emitter,
                                  nodes[f"{name}_base"] - emitter))

    # Followers, collectors on VDD
    vdd, vss = rails["followers"]
    for name in ("port_follower", "dummy_follower"):
        emitter, current = on_sink("followers", name, "follower", design.sinks["follower"], resistance["rbf"],
                                   low_compliance=True)
        junctions.append(Junction(name, "vdd", nodes[f"{name}_base"] - vdd, vdd - emitter, nodes[f"{name}_base"] - emitter))

    # Transconductors, folded into the cascodes
    vdd, vss = rails["transconductors"]
    emitters = design.transistors["transconductor"].emitters
    for name in ("g1", "g2"):
        emitter, current = on_sink("transconductors", name, "transconductor", design.sinks["transconductor"],
                                   resistance["rbg"])
        collected = current * (1 - 1 / (corner.beta(current, emitters) + 1))

        def surplus(fold):
            source = mirror * corner.source(design.pmos["fold"], vdd - fold)
            return source - collected - corner.source_current(design.pmos["cascode"], fold - nodes["gate_bias"], CASCODE)

        low = nodes["gate_bias"] + grid[0]
        fold = _bisect(surplus, low, vdd - 0.05, f"fold_{name}", corner)
        nodes[f"{name}_fold"] = fold
        currents[f"{name}_cascode"] = mirror * corner.source(design.pmos["fold"], vdd - fold) - collected
        junctions.append(Junction(name, f"{name}_fold", nodes[f"{name}_base"] - fold, fold - emitter,
                                  nodes[f"{name}_base"] - emitter))
    nodes["combiner"] = vss + resistance["r4"] * (currents["g1_cascode"] + currents["g2_cascode"])
    nodes["cascode_drop"] = min(nodes["g1_fold"], nodes["g2_fold"]) - nodes["combiner"]

    # Output follower on its emitter resistor
    vdd, vss = rails["output"]
    emitters = design.transistors["output"].emitters

    def output_emitter(current):
        beta = corner.beta(current, emitters)
        return vdd - resistance["rbo3"] * current / (beta + 1) - corner.vbe(current, emitters)

    current = _settle(lambda current: (output_emitter(current) - vss) / resistance["re3"], 1e-3,
                      "the output follower current", corner)
    nodes["output_emitter"] = output_emitter(current)
    nodes["output_base"] = output_emitter(current) + corner.vbe(current, emitters)
    currents["output"] = current
    junctions.append(Junction("output", "vdd", nodes["output_base"] - vdd, vdd - nodes["output_emitter"],
                              nodes["output_base"] - nodes["output_emitter"]))

    # Supply current: every branch ends on VSS
    idd = (targets.number("reference_current") + reference + gate_current + currents["cb"] + currents["ce"]
           + currents["port_follower"] + currents["dummy_follower"] + currents["g1"] + currents["g2"]
           + currents["g1_cascode"] + currents["g2_cascode"] + currents["output"])

    # Terminal voltages of every MOS device
    bias_vdd, bias_vss = rails["bias"]
    vdd = rails["transconductors"][0]
    replica_source = bias_vdd - gate_current * resistance["rgu"]
    devices = [Mos("reference diode", nodes["iref"], nodes["iref"], bias_vss, bias_vss),
               Mos("pmos reference", nodes["pref"], nodes["pref"], bias_vdd, bias_vdd),
               Mos("cascode gate replica", nodes["gate_bias"], nodes["gate_bias"], replica_source, replica_source)]
    for sink in sinks:
        ground = nodes[sink.node] - sink.drain
        devices.append(Mos(f"{sink.name} sink", nodes[sink.node], nodes["iref"], ground, ground))
    cascodes = []
    for name in ("g1", "g2"):
        fold = nodes[f"{name}_fold"]
        devices.append(Mos(f"{name} fold", fold, nodes["pref"], vdd, vdd))
        devices.append(Mos(f"{name} cascode", nodes["combiner"], nodes["gate_bias"], fold, fold))
        cascodes.append(Cascode(name, nodes["gate_bias"], nodes["combiner"], currents[f"{name}_cascode"]))

    # Bias current of each rppd string, per um of width
    def base_current(name, transistor):
        return currents[name] / (corner.beta(currents[name], design.transistors[transistor].emitters) + 1)

    flowing = {"r4": currents["g1_cascode"] + currents["g2_cascode"], "rc": max(currents["cb"], currents["ce"]),
               "rsink": max(currents["cb"], currents["ce"]),
               "re3": currents["output"], "rgu": gate_current, "rgl": gate_current,
               "rbb": max(base_current("cb", "cb"), base_current("ce", "ce")), "rbf": base_current("port_follower", "follower"),
               "rbg": base_current("g1", "transconductor"), "rbo3": base_current("output", "output")}
    width = _number(targets.table.get("units", {}).get("rppd"), "width", "targets [units.rppd]")
    densities = {name: current / (design.resistors[name].parallel * width) for name, current in flowing.items()
                 if isinstance(design.resistors.get(name), Resistor)}
    return Stack(corner, nodes, currents, sinks, junctions, idd, devices, cascodes, densities)


# Small-signal response

@dataclass
class Response:
    """Port figures and sense-node voltages at one corner and frequency, for a unit incident wave.

    e_nodes is 1 + v(noded) / v(node2) and e_input the same at the transconductor bases, both with port 1 driven;
    e_balun is 1 + v(cb_collector) / v(ce_collector)."""
    frequency: float
    s11: complex
    s21: complex
    s22: complex
    s32: complex
    s33: complex
    e_nodes: complex
    e_input: complex
    peaks: dict
    sense_impedances: tuple
    s31: complex = 0j
    e_balun: complex = 0j

    @property
    def eps(self):
        return self.e_nodes / (1 + self.s22)

    @property
    def iso31(self):
        return -20 * math.log10(abs(self.eps) + OTHER_STAGES) - db(self.s21) - db(self.s32)


def _parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def response(design, stack, frequency, plates=True):
    """Small-signal figures at `frequency` from the operating point `stack`, by the block's nodal model.

    With `plates` the bottom plate of every cap_cmim is carried, as the layout will hold it."""
    try:
        found = small_signal.solve(design, stack, frequency, plates)
    except small_signal.ModelError as error:
        raise SizingError(f"{stack.corner.name}: {error}") from None
    return Response(frequency, found.s11, found.s21, found.s22, found.s32, found.s33, found.e_nodes, found.e_input,
                    found.peaks, found.sense_impedances, found.s31, found.e_balun)


# Sizing at tt

@dataclass(frozen=True)
class Ideal:
    """A resistor of any value while the sizes settle; it follows its kind's unit over the corners."""
    kind: str
    ohm: float
    reference: float

    def value(self, corner):
        return self.ohm * corner.value(f"{self.kind}_unit") / self.reference

    def strings(self):
        """None: the resistor is not whole units yet."""
        return None

    @property
    def units(self):
        """Units of its natural drawing, one string or strings of one unit, for its substrate capacitance."""
        return max(self.ohm / self.reference, self.reference / self.ohm)


def _log_bisect(function, low, high, what):
    """Value between `low` and `high` (ohm) at which `function` crosses 0, by bisection in log scale.

    The resistor's substrate capacitance makes the gains curve, so a secant can step out of range."""
    rising = function(low) < 0
    if (function(high) < 0) == rising:
        raise SizingError(f"tt: {what} is out of reach between {low:g} and {high:g} ohm")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if (function(middle) < 0) == rising:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def _golden(function, low, high):
    """Minimum of `function` between `low` and `high`."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if function(first) < function(second):
            high = second
        else:
            low = first
    return (low + high) / 2


def size(targets, corners):
    """Every size of the block, from the targets at tt."""
    try:
        tt = next(corner for corner in corners if corner.name == "tt")
    except StopIteration:
        raise SizingError("no tt corner") from None
    gain, balun, followers = targets.stage("gain"), targets.stage("balun"), targets.stage("followers")
    transconductors, output = targets.stage("transconductors"), targets.stage("output")
    reference = targets.number("reference_current")
    transistors = {"cb": Transistor(balun.count("cb_nx"), balun.count("instances")),
                   "ce": Transistor(balun.count("ce_nx"), balun.count("instances"))}
    transistors.update({name: Transistor(stage.count("nx"), stage.count("instances"))
                        for name, stage in (("follower", followers), ("transconductor", transconductors),
                                            ("output", output))})
    for name, transistor in transistors.items():
        if transistor.nx > 10:
            raise SizingError(f"targets: {name} nx is {transistor.nx}, more than the 10 emitters of one npn13G2")
    sinks = {"follower": round(followers.number("current") / reference),
             "transconductor": round(transconductors.number("current") / reference),
             "pmos_reference": max(1, round(targets.number("pmos_reference_current") / reference))}
    fold_current, gate_current = transconductors.number("fold_current"), transconductors.number("gate_current")
    cascode = transconductors.count("cascode_units")
    pmos = {"fold": round((transconductors.number("current") + fold_current) / targets.number("pmos_reference_current")),
            "cascode": cascode, "replica": max(1, round(cascode * gate_current / fold_current))}
    design = Design(transistors, sinks, pmos)

    def ideal(kind, ohm):
        return Ideal(kind, ohm, tt.value(f"{kind}_unit"))

    def set_resistor(name, ohm, kind="rppd"):
        if not ohm > 0:
            raise SizingError(f"tt: {name} would need {ohm:.4g} ohm; a target is out of reach")
        if name in COARSE:
            design.resistors[name] = resistor(kind, ohm, tt, COARSE[name], name=name)
        else:
            design.resistors[name] = ideal(kind, ohm)

    # The CB and CE stages see equal networks: rbb copies rsink, rdeg and rbase copy rin, cine copies cdeg and cbase
    # copies cin. Only the CB base return holds a trim, for the CE stage's base-collector feedthrough.
    def set_balun_sinks(current):
        vdd, vss = tt.vdd - balun.drop_vdd, balun.drop_vss
        emitters = transistors["cb"].emitters
        for _ in range(3):
            base_drop = design.r("rbb", tt) * current / (tt.beta(current, emitters) + 1) if "rbb" in design.resistors else 0.0
            set_resistor("rsink", (vdd - base_drop - tt.vbe(current, emitters) - vss) / current)
            design.resistors["rbb"] = design.resistors["rsink"]

    def set_balun_inputs(ohm):
        set_resistor("rin", ohm)
        design.resistors["rdeg"] = design.resistors["rbase"] = design.resistors["rin"]
        set_resistor("rreturn", design.r("rin", tt) + balun.number("return_trim"))

    # Capacitors
    side = _number(targets.table.get("units", {}).get("cmim"), "side", "targets [units.cmim]")
    counts = {"cin": balun.count("input_units"), "cbase": balun.count("input_units"),
              "cdeg": balun.count("degeneration_units"), "cine": balun.count("degeneration_units"),
              "cc": balun.count("coupling_units"), "cb2": followers.count("block_units"),
              "clo": followers.count("divider_units"), "cg": transconductors.count("coupling_units"),
              "ceg": transconductors.count("degeneration_units"), "cff": transconductors.count("feedforward_units"),
              "cc3": output.count("coupling_units"), "cb3": output.count("port_units")}
    design.capacitors = {name: Capacitor(units, side) for name, units in counts.items()}

    # Bias resistors, dummy load, divider lower leg and the cascode gate bias
    set_balun_sinks(balun.number("current"))
    set_resistor("rbf", followers.number("base_resistance"))
    set_resistor("rbg", transconductors.number("base_resistance"))
    set_resistor("rbo3", output.number("base_resistance"))
    set_resistor("rff", transconductors.number("gate_feed_resistance"))
    set_resistor("rd", PORT, "rsil")
    set_resistor("rlo", PORT * followers.count("block_units") / followers.count("divider_units"))
    set_resistor("r4", transconductors.number("combiner_voltage") / (2 * fold_current))
    bias = targets.stage("bias")
    upper = transconductors.number("fold_headroom") / gate_current
    gate = tt.vdd - bias.drop_vdd - gate_current * upper - tt.source_gate(pmos["replica"], gate_current, CASCODE)
    set_resistor("rgu", upper)
    set_resistor("rgl", (gate - bias.drop_vss) / gate_current)

    # Starting values of the rest
    set_balun_inputs(balun.number("input_resistance"))
    for name, ohm in (("rc", 60.0), ("rs2", 25.0), ("rbo", 200.0), ("reg", 100.0),
                      ("re3", 120.0), ("r5", 40.0)):
        set_resistor(name, ohm)
    set_resistor("rup", 25.0 * design.r("rlo", tt) / PORT)
    set_resistor("r2", transconductors.number("cross_ratio") * 100.0)

    # Settle the sink and source counts on their own drain voltages
    def settle_counts():
        stack = operating_point(design, targets, tt)
        for name, stage, node in (("follower", followers, "port_follower_emitter"),
                                  ("transconductor", transconductors, "g1_emitter")):
            design.sinks[name] = max(1, round(stage.number("current") / tt.sink(1, stack.nodes[node] - stage.drop_vss)))
        collected = transconductors.number("current")
        vdd = tt.vdd - transconductors.drop_vdd
        reference = next(sink.current for sink in stack.sinks if sink.name == "pmos_reference")
        mirror = reference / targets.number("pmos_reference_current")
        design.pmos["fold"] = max(1, round((collected + fold_current) / (mirror * tt.source(1, vdd - stack.nodes["g1_fold"]))))
        return operating_point(design, targets, tt)

    def centre():
        return response(design, operating_point(design, targets, tt), CENTRE)

    for _ in range(3):
        stack = settle_counts()

        # Output follower current and port 3 match
        vdd, vss = tt.vdd - output.drop_vdd, output.drop_vss
        current = output.number("current")
        emitters = transistors["output"].emitters
        emitter = vdd - design.r("rbo3", tt) * current / (tt.beta(current, emitters) + 1) - tt.vbe(current, emitters)
        set_resistor("re3", (emitter - vss) / current)
        match = centre().s33
        set_resistor("r5", design.r("r5", tt) - (PORT * (1 + match) / (1 - match)).real + PORT)

        stack = operating_point(design, targets, tt)

        # Port 2 source resistance
        r_follower = tt.emitter_resistance(stack.currents["port_follower"], transistors["follower"].emitters)
        beta = tt.beta(stack.currents["port_follower"], transistors["follower"].emitters)
        behind = _parallel(design.r("rbf", tt), design.r("rc", tt) + 1 / (2j * math.pi * CENTRE * design.c("cc", tt)))
        set_resistor("rs2", gain.number("source_resistance") - r_follower - (behind / (beta + 1)).real)

        # Gains
        def s21_error(ohm):
            set_resistor("rc", ohm)
            return db(centre().s21) - gain.number("s21_db", positive=False)

        set_resistor("rc", _log_bisect(s21_error, 10.0, 1000.0, "the S21 target"))

        def s32_error(ohm):
            set_resistor("reg", ohm)
            set_resistor("r2", transconductors.number("cross_ratio") * ohm)
            return db(centre().s32) - gain.number("s32_db", positive=False)

        s32_error(_log_bisect(s32_error, 5.0, 2000.0, "the S32 target"))

        # Divider ratio and build-out
        for _ in range(2):
            node_2, node_d = centre().sense_impedances
            set_resistor("rbo", max(node_d.real - node_2.real, 1.0))

            stacks = [operating_point(design, targets, corner) for corner in corners]

            def balance_error(ohm):
                set_resistor("rup", ohm)
                return leak(design, stacks)

            start = design.r("rup", tt)
            set_resistor("rup", _golden(balance_error, 0.7 * start, 1.3 * start))

    return round_to_units(design, targets, corners)


def leak(design, stacks):
    """Largest predicted abs(S31) of the balance path, abs(eps S21 S32), over the corners and the band.

    The divider is trimmed on it rather than on e at tt, so that the corners of highest and lowest rppd and rsil
    share the floor."""
    largest = 0.0
    for stack in stacks:
        for frequency in BAND:
            found = response(design, stack, frequency)
            largest = max(largest, abs(found.eps * found.s21 * found.s32))
    return largest


def round_to_units(design, targets, corners):
    """Replace every resistor by whole units, then trim the divider's upper leg among its neighbours."""
    tt = next(corner for corner in corners if corner.name == "tt")
    for name, found in list(design.resistors.items()):
        if isinstance(found, Ideal):
            design.resistors[name] = resistor(found.kind, found.value(tt), tt, name=name)

    # Take the stacks once, because the divider carries no DC
    stacks = [operating_point(design, targets, corner) for corner in corners]

    def balance_error(candidate):
        design.resistors["rup"] = candidate
        return leak(design, stacks)

    target = design.resistors["rup"].value(tt)
    unit = tt.value("rppd_unit")
    neighbours = [Resistor("rppd", series, parallel) for parallel in range(1, PARALLEL_MAX + 1)
                  for series in range(1, SERIES_MAX + 1) if abs(unit * series / parallel / target - 1) <= TRIM]
    errors = [(balance_error(found), found) for found in neighbours]
    best = min(error for error, _ in errors)
    design.resistors["rup"] = min((found for error, found in errors if error <= best * (1 + TRIM_SLACK)),
                                  key=lambda found: (found.units, found.series))
    return design


# Rules

@dataclass
class Check:
    """One rule at one node and corner; a negative margin breaks the rule."""
    rule: str
    node: str
    corner: str
    value: float
    limit: float
    margin: float

    def message(self):
        return (f"rule {self.rule} broken at node {self.node}, corner {self.corner}: "
                f"{self.value:.6g} against {self.limit:.6g}")


def amplitude(input_dbm):
    """Peak voltage of the incident wave of `input_dbm` available from a 50 ohm source."""
    return math.sqrt(2 * PORT * 1e-3 * 10 ** (input_dbm / 10))


def checks(targets, stacks, responses):
    """Every rule at every node and corner."""
    found = []
    peak_volts = amplitude(targets.stage("signal").number("input_dbm", positive=False))
    for stack in stacks:
        name = stack.corner.name
        peaks = {node: peak_volts * max(response.peaks[node] for response in responses[name])
                 for node in responses[name][0].peaks}
        for sink in stack.sinks:
            floor = FOLLOWER_FLOOR if sink.low_compliance else SINK_FLOOR
            rule = "follower_headroom" if sink.low_compliance else "sink_headroom"
            if sink.node not in peaks:
                raise SizingError(f"{name}: no signal peak for the sink at {sink.node}")
            value = sink.drain - peaks[sink.node]
            found.append(Check(rule, sink.node, name, value, floor, value - floor))
            if sink.low_compliance and name == FOLLOWER_CORNER:
                share = stack.corner.sink(sink.units, FOLLOWER_FLOOR) / stack.corner.sink(sink.units, sink.drain)
                found.append(Check("follower_compliance", sink.node, name, share, FOLLOWER_SHARE,
                                   share - FOLLOWER_SHARE))
        for junction in stack.junctions:
            found.append(Check("forward_bias", f"{junction.transistor} base to {junction.collector}", name,
                               junction.base_collector, FORWARD_BIAS_MAX, FORWARD_BIAS_MAX - junction.base_collector))
            found.append(Check("collector_emitter", f"{junction.transistor} collector to emitter", name,
                               junction.collector_emitter, COLLECTOR_EMITTER_MAX,
                               COLLECTOR_EMITTER_MAX - junction.collector_emitter))
            found.append(Check("collector_base", f"{junction.transistor} collector to base", name,
                               -junction.base_collector, COLLECTOR_BASE_MAX,
                               COLLECTOR_BASE_MAX + junction.base_collector))
            found.append(Check("emitter_base", f"{junction.transistor} emitter to base", name,
                               -junction.base_emitter, EMITTER_BASE_MAX, EMITTER_BASE_MAX + junction.base_emitter))
        found.append(Check("supply_current", "VDD", name, stack.idd, SUPPLY_CURRENT_MAX, SUPPLY_CURRENT_MAX - stack.idd))

        # Signal-path MOS and device ratings
        if not stack.devices or not stack.cascodes or not stack.densities:
            raise SizingError(f"{name}: the stack holds no MOS terminals, cascodes or resistor currents to check")
        for device in stack.devices:
            pair = device.largest_pair()
            found.append(Check("mos_rating", f"{device.name} terminals", name, pair, MOS_PAIR_MAX, MOS_PAIR_MAX - pair))
        for cascode in stack.cascodes:
            saturation = cascode.gate - cascode.drain
            found.append(Check("cascode_saturation", f"{cascode.name} cascode gate to drain", name, saturation, 0.0,
                               saturation))
            found.append(Check("cascode_current", f"{cascode.name} cascode", name, cascode.current,
                               CASCODE_CURRENT_MIN, cascode.current - CASCODE_CURRENT_MIN))
        for resistor_name, density in stack.densities.items():
            found.append(Check("resistor_current", f"{resistor_name} per um of width", name, density,
                               RPPD_DENSITY_MAX, RPPD_DENSITY_MAX - density))
        found.append(Check("mim_voltage", "every cap_cmim", name, stack.corner.vdd, MIM_VOLTAGE_MAX,
                           MIM_VOLTAGE_MAX - stack.corner.vdd))
    if FOLLOWER_CORNER not in {stack.corner.name for stack in stacks}:
        raise SizingError(f"no {FOLLOWER_CORNER} corner for the follower compliance rule")
    return found


def worst(found):
    """The check of least margin for each rule, the first one on a tie."""
    chosen = {}
    for check in found:
        if check.rule not in chosen or check.margin < chosen[check.rule].margin:
            chosen[check.rule] = check
    return chosen


# Predicted balance

def prediction(response_list):
    """The response of least iso31 over the band."""
    return min(response_list, key=lambda response: response.iso31)


def balance_table(responses):
    lines = ["| Corner | GHz | Amplitude error, dB | Phase error, deg | abs(e), node 2 against the tap | abs(e) at the inputs "
             "| S22, dB | S21, dB | S32, dB | abs(eps) | iso31, dB |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, response_list in responses.items():
        found = prediction(response_list)
        ratio = 1 - found.e_input
        lines.append(f"| {name} | {found.frequency / 1e9:.1f} | {db(ratio):.3f} | "
                     f"{math.degrees(cmath.phase(ratio)):.2f} | {abs(found.e_nodes):.4f} | {abs(found.e_input):.4f} | "
                     f"{db(found.s22):.2f} | {db(found.s21):.2f} | {db(found.s32):.2f} | {abs(found.eps):.4f} | "
                     f"{found.iso31:.2f} |")
    return lines


# Reports

NODES = ("iref", "pref", "gate_bias", "cb_base", "cb_emitter", "cb_collector", "ce_base", "ce_emitter", "ce_collector",
         "port_follower_base", "port_follower_emitter", "dummy_follower_base", "dummy_follower_emitter", "g1_base",
         "g1_emitter", "g1_fold", "g2_base", "g2_emitter", "g2_fold", "combiner", "output_base", "output_emitter")


def stack_table(stacks):
    lines = ["| Node, V | " + " | ".join(stack.corner.name for stack in stacks) + " |",
             "|---|" + "---|" * len(stacks)]
    for node in NODES:
        lines.append(f"| {node} | " + " | ".join(f"{stack.nodes[node]:.3f}" for stack in stacks) + " |")
    lines.append("| Idd, mA | " + " | ".join(f"{stack.idd * 1e3:.2f}" for stack in stacks) + " |")
    return lines


def rule_table(found):
    lines = ["| Rule | Worst node | Corner | Value | Limit | Margin |", "|---|---|---|---|---|---|"]
    for rule, check in worst(found).items():
        lines.append(f"| {rule} | {check.node} | {check.corner} | {check.value:.4g} | {check.limit:.4g} | "
                     f"{check.margin:.4g} |")
    return lines


def areas(design, targets):
    """Drawn area of each resistor and capacitor array with its copies, as its units at the unit pitch, in um2."""
    import klayout.db as klayout
    from bitrfcells.devices import resistor as resistor_device
    from bitrfcells.drawing import Drawing
    from bitrfcells.primitives import cmim_array, rsil_array

    units = targets.table.get("units", {})
    pitch = {}
    for kind in ("rppd", "rsil"):
        layout = klayout.Layout()
        layout.dbu = 0.001
        drawn = resistor_device.draw(Drawing(layout, layout.create_cell(kind)), kind, 0.0, 0.0,
                                     _number(units.get(kind), "width", f"targets [units.{kind}]"),
                                     _number(units.get(kind), "length", f"targets [units.{kind}]"))
        pitch[kind] = (drawn.outline.width() + rsil_array.UNIT_GAP) * drawn.outline.height()
    plan = cmim_array.Plan(cmim_array.Sizes(pattern=("A",), unit=_number(units.get("cmim"), "side", "targets [units.cmim]")))
    pitch["cmim"] = plan.pitch_x * plan.pitch_y
    found = {name: COPIES.get(name, 1) * found.units * pitch[found.kind] for name, found in design.resistors.items()}
    found.update({name: COPIES.get(name, 1) * found.units * pitch["cmim"] for name, found in design.capacitors.items()})
    return found


def parameters(design, targets):
    """Every size as (name, value), for SPICE, Tcl and JSON alike."""
    units = targets.table["units"]
    values = [(f"{name}_{key}", value) for name in ("nmos", "pmos", "lv_pmos", "rppd", "rsil", "cmim")
              for key, value in units[name].items()]
    for name, transistor in design.transistors.items():
        values += [(f"{name}_nx", transistor.nx), (f"{name}_instances", transistor.instances)]
    values += [(f"sink_{name}_units", units_count) for name, units_count in design.sinks.items()]
    values += [(f"pmos_{name}_units", units_count) for name, units_count in design.pmos.items()]
    for name, found in design.resistors.items():
        values += [(f"{name}_series", found.series), (f"{name}_parallel", found.parallel)]
    values += [(f"{name}_units", found.units) for name, found in design.capacitors.items()]
    return values


def design_from(report):
    """The design that `write` put into a sizes.json report."""
    try:
        values, resistors, capacitors = report["sizes"], report["resistors"], report["capacitors"]
        transistors = {name: Transistor(values[f"{name}_nx"], values[f"{name}_instances"])
                       for name in ("cb", "ce", "follower", "transconductor", "output")}
        sinks = {name: values[f"sink_{name}_units"] for name in ("follower", "transconductor", "pmos_reference")}
        pmos = {name: values[f"pmos_{name}_units"] for name in ("fold", "cascode", "replica")}
        design = Design(transistors, sinks, pmos,
                        {name: Resistor(found["kind"], found["series"], found["parallel"])
                         for name, found in resistors.items()},
                        {name: Capacitor(found["units"], values["cmim_side"]) for name, found in capacitors.items()})
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizes report: no {error}") from None
    counts = [(f"{name} nx", found.nx) for name, found in transistors.items()]
    counts += [(f"{name} instances", found.instances) for name, found in transistors.items()]
    counts += [(f"sink {name}", found) for name, found in sinks.items()]
    counts += [(f"pmos {name}", found) for name, found in pmos.items()]
    counts += [(f"{name} series", found.series) for name, found in design.resistors.items()]
    counts += [(f"{name} parallel", found.parallel) for name, found in design.resistors.items()]
    counts += [(f"{name} units", found.units) for name, found in design.capacitors.items()]
    for what, count in counts:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SizingError(f"sizes report: {what} is {count!r}, not a whole number of at least 1")
    return design


HEADER = "Generated by python -m bitrfcells.blocks.qcirc.sizing from targets.toml and devices.toml; do not edit"


def write(folder, design, targets, stacks, responses):
    folder.mkdir(parents=True, exist_ok=True)
    values = parameters(design, targets)
    (folder / "sizes.spice").write_text("\n".join([f"* {HEADER}"] + [f".param {name}={value}" for name, value in values])
                                        + "\n")
    (folder / "sizes.tcl").write_text("\n".join([f"# {HEADER}"] + [f"set {name} {value}" for name, value in values])
                                      + "\n")
    tt = _typical(stacks)
    report = {
        "generated": HEADER,
        "sizes": dict(values),
        "resistors": {name: {"kind": found.kind, "series": found.series, "parallel": found.parallel,
                             "ohm_tt": round(found.value(tt), 3), "about": RESISTORS[name]}
                      for name, found in design.resistors.items()},
        "capacitors": {name: {"units": found.units, "farad_tt": float(f"{found.value(tt):.4g}"),
                              "about": CAPACITORS[name]} for name, found in design.capacitors.items()},
        "nodes": {stack.corner.name: {node: round(stack.nodes[node], 4) for node in NODES} for stack in stacks},
        "idd": {stack.corner.name: round(stack.idd, 6) for stack in stacks},
        "prediction": {name: {"frequency": found.frequency, "e_input": abs(found.e_input), "e_nodes": abs(found.e_nodes),
                              "s22_db": round(db(found.s22), 3), "s21_db": round(db(found.s21), 3),
                              "s32_db": round(db(found.s32), 3), "eps": abs(found.eps), "iso31_db": round(found.iso31, 3)}
                       for name, found in ((name, prediction(found)) for name, found in responses.items())},
    }
    (folder / "sizes.json").write_text(json.dumps(report, indent=1) + "\n")

    # Write the bottom-plate estimate that the study's runs add to the schematic
    plates = folder / "plates"
    plates.mkdir(exist_ok=True)
    unit_plate = plate_capacitance(design.capacitors["cb2"].side)
    for name, text in schematic.plate_includes(schematic.Sizes(dict(values)), unit_plate).items():
        (plates / name).write_text(text)


def run(targets_path=TARGETS, devices_path=DEVICES, limits_path=LIMITS):
    """Size the block and judge it at every corner; returns the design, stacks, responses and checks."""
    targets = load_targets(targets_path)
    corners = load_corners(devices_path, limits_path, targets)
    design = size(targets, corners)
    stacks = [operating_point(design, targets, corner) for corner in corners]
    responses = {stack.corner.name: [response(design, stack, frequency) for frequency in BAND] for stack in stacks}
    return design, targets, stacks, responses, checks(targets, stacks, responses)


def _typical(stacks):
    try:
        return next(stack.corner for stack in stacks if stack.corner.name == "tt")
    except StopIteration:
        raise SizingError("no tt corner") from None


def report(design, targets, stacks, responses, found):
    """The sizes, areas, DC stacks, rules and predicted balance as Markdown tables."""
    tt = _typical(stacks)
    lines = ["## Resistors", "", "| Name | Kind | Series | Parallel | Units | Copies | Ohm at tt | Use |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {name} | {found_resistor.kind} | {found_resistor.series} | {found_resistor.parallel} | "
              f"{found_resistor.units} | {COPIES.get(name, 1)} | {found_resistor.value(tt):.2f} | {RESISTORS[name]} |"
              for name, found_resistor in design.resistors.items()]
    lines += ["", "## Capacitors", "", "| Name | cap_cmim units | Copies | pF at tt | Use |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {found_capacitor.units} | {COPIES.get(name, 1)} | {found_capacitor.value(tt) * 1e12:.3f} | "
              f"{CAPACITORS[name]} |" for name, found_capacitor in design.capacitors.items()]
    lines += ["", "## Transistors", "", "| Device | Role | Size | Copies |", "|---|---|---|---|"]
    lines += [f"| npn13G2 | {name} | {transistor.instances} x Nx = {transistor.nx} | "
              f"{COPIES.get(name, 1)} |" for name, transistor in design.transistors.items()]
    lines += [f"| sg13_hv_nmos | {name} sink | {units} units | {COPIES.get('sink_' + name, 1)} |"
              for name, units in design.sinks.items()]
    lines += [f"| {characterise.MODELS[PMOS_KINDS[name]]} | {name} | {units} units | {COPIES.get('pmos_' + name, 1)} |"
              for name, units in design.pmos.items()]
    drawn = areas(design, targets)
    lines += ["", "## Drawn area of the arrays", "",
              "Units at the unit pitch of the array primitives, without dummies, rings or wiring.", "",
              "| Array | um2 |", "|---|---|"]
    lines += [f"| {name} | {area:.0f} |" for name, area in drawn.items()]
    lines += [f"| total | {sum(drawn.values()):.0f} |"]
    lines += ["", "## DC stacks", ""] + stack_table(stacks)
    lines += ["", "## Rules, worst case of each", ""] + rule_table(found)
    lines += ["", "## Predicted balance, worst point of the band at each corner", ""] + balance_table(responses)
    typical = response(design, next(stack for stack in stacks if stack.corner is tt), CENTRE)
    lines += ["", f"## Predicted S-parameters at tt and {CENTRE / 1e9:g} GHz", "", "| S11 | S21 | S22 | S32 | S33 |",
              "|---|---|---|---|---|",
              "| " + " | ".join(f"{db(value):.2f} dB" for value in (typical.s11, typical.s21, typical.s22, typical.s32,
                                                                    typical.s33)) + " |"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitrfcells.blocks.qcirc.sizing",
                                     description="Size the quasi-circulator and check its DC stacks at every corner.")
    parser.add_argument("--targets", type=Path, default=TARGETS)
    parser.add_argument("--devices", type=Path, default=DEVICES)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--output", type=Path, help="folder for sizes.spice, sizes.tcl and sizes.json")
    parser.add_argument("--report", type=Path, help="Markdown file for the tables")
    arguments = parser.parse_args(argv)
    try:
        print(f"sizing: targets {arguments.targets}, devices {arguments.devices}", flush=True)
        design, targets, stacks, responses, found = run(arguments.targets, arguments.devices, arguments.limits)
        lines = report(design, targets, stacks, responses, found)
        print("\n".join(lines), flush=True)
        broken = [check for check in found if check.margin < 0]
        for check in broken:
            print(f"sizing: {check.message()}", file=sys.stderr)
        if broken:
            return 1
        if arguments.output:
            write(arguments.output, design, targets, stacks, responses)
            print(f"sizing: wrote sizes.spice, sizes.tcl and sizes.json in {arguments.output}")
        if arguments.report:
            command = f"python -m bitrfcells.blocks.qcirc.sizing --report {arguments.report}"
            arguments.report.write_text("\n".join([f"<!-- Generated by {command}; do not edit -->", "",
                                                   "# Quasi-circulator sizing tables", ""] + lines) + "\n")
            print(f"sizing: wrote {arguments.report}")
    except SizingError as error:
        print(f"sizing: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
