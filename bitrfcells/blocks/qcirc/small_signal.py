# Quasi-circulator small-signal model

import cmath
import math
from dataclasses import dataclass

import numpy as np

PORT = 50.0

# The block's ports, each ended in 50 ohm
PORTS = ("p1", "p2", "p3")


class ModelError(Exception):
    pass


class Network:
    """Nodal admittance matrix; AC ground is named 0."""

    def __init__(self):
        self.nodes = {}
        self.entries = []
        self.injected = {}

    def _index(self, node):
        if node == "0":
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def admittance(self, first, second, value):
        self.stamp(first, first, value)
        self.stamp(second, second, value)
        self.stamp(first, second, -value)
        self.stamp(second, first, -value)

    def stamp(self, row, column, value):
        """Add `value` to the current leaving `row` per volt at `column`."""
        self.entries.append((self._index(row), self._index(column), value))

    def resistor(self, first, second, ohm):
        self.admittance(first, second, 1 / ohm)

    def capacitor(self, first, second, farad, omega):
        self.admittance(first, second, 1j * omega * farad)

    def two_port(self, first, second, y11, y12, y21, y22):
        """A two-port between `first` and `second` and AC ground, by its admittances."""
        for row, column, value in ((first, first, y11), (first, second, y12), (second, first, y21),
                                   (second, second, y22)):
            self.stamp(row, column, value)

    def device(self, drain, gate, source, ydd, ydg, ygd, ygg):
        """A three-terminal device by its admittances against its source."""
        for row, row_admittances in ((drain, (ydd, ydg)), (gate, (ygd, ygg))):
            for column, value in zip((drain, gate), row_admittances):
                self.stamp(row, column, value)
                self.stamp(row, source, -value)
                self.stamp(source, column, -value)
                self.stamp(source, source, value)

    def inject(self, node, current):
        if node != "0":
            self._index(node)
            self.injected[node] = self.injected.get(node, 0) + current

    def source(self, node, voltage, impedance):
        """A voltage source behind `impedance`, as its Norton equivalent."""
        self.admittance(node, "0", 1 / impedance)
        self.inject(node, voltage / impedance)

    def matrix(self):
        size = len(self.nodes)
        matrix = np.zeros((size, size), complex)
        for row, column, value in self.entries:
            if row is not None and column is not None:
                matrix[row, column] += value
        return matrix

    def solve(self):
        return self.solve_for([self.injected])[0]

    def solve_for(self, drives):
        """Node voltages for each of `drives`, a current into each named node."""
        vectors = np.zeros((len(self.nodes), len(drives)), complex)
        for column, drive in enumerate(drives):
            for node, current in drive.items():
                if node not in self.nodes:
                    raise ModelError(f"no node {node} to drive")
                vectors[self.nodes[node], column] += current
        try:
            solution = np.linalg.solve(self.matrix(), vectors)
        except np.linalg.LinAlgError:
            raise ModelError("the network is singular (a node without a path to AC ground)") from None
        return [{node: solution[index, column] for node, index in self.nodes.items()} for column in range(len(drives))]


# Resistor arrays

def _from_chain(a, b, d):
    """Two-port admittances of a reciprocal chain matrix [[a, b], [c, d]]."""
    return d / b, -1 / b, -1 / b, a / b


def chain_admittances(ohm, series, parallel, unit_capacitance, omega):
    """`series` groups of `parallel` equal units, `ohm` in all, each unit's capacitance half at either end."""
    end = 1j * omega * unit_capacitance * parallel / 2
    shunt = np.array([[1, 0], [end, 1]], complex)
    section = shunt @ np.array([[1, ohm / series], [0, 1]], complex) @ shunt
    (a, b), (_, d) = np.linalg.matrix_power(section, series)
    return _from_chain(a, b, d)


def line_admittances(ohm, capacitance, omega):
    """A uniform RC line of `ohm` and `capacitance` in all, the limit of many equal sections."""
    gamma = cmath.sqrt(ohm * 1j * omega * capacitance)
    return _from_chain(cmath.cosh(gamma), ohm / gamma * cmath.sinh(gamma), cmath.cosh(gamma))


# Elements of the block

class Block:
    """The block's small-signal network at one corner and frequency, each element as the schematic draws it."""

    def __init__(self, design, stack, frequency, inputs=True, plates=True):
        self.design, self.stack, self.corner = design, stack, stack.corner
        self.frequency, self.omega = frequency, 2 * math.pi * frequency
        self.plates = plates
        self.network = Network()
        self.devices = {device.name: device for device in stack.devices}
        self.mos_units = []
        self._draw(inputs)

    # Passive elements
    def resistor(self, name, first, second):
        """`name` as its series units, each with half of its substrate capacitance at either end.

        The chain of equal sections enters the network as the two-port it makes, its inner nodes taken out."""
        self.network.two_port(first, second, *self.resistor_admittances(name))

    def resistor_admittances(self, name):
        """(y11, y12, y21, y22) of resistor `name` between its first and second end."""
        found = self.design.resistors[name]
        ohm, unit = found.value(self.corner), self.corner.value(f"{found.kind}_capacitance")
        strings = found.strings()
        if strings is None:
            # Take a resistor not yet in whole units as a uniform RC line of its natural unit count
            return line_admittances(ohm, unit * found.units, self.omega)
        return chain_admittances(ohm, *strings, unit, self.omega)

    def capacitor(self, name, top, bottom):
        """A cap_cmim array from its top plate to its bottom plate, with the bottom plate's own capacitance."""
        self.network.capacitor(top, bottom, self.design.c(name, self.corner), self.omega)
        if self.plates:
            self.network.capacitor(bottom, "0", self.design.plate(name), self.omega)

    # Active devices
    def npn(self, current_name, transistor, collector, base, emitter):
        """An npn13G2 of all its emitters by its admittances over the band, its substrate at AC ground."""
        current, emitters = self.stack.currents[current_name], self.design.transistors[transistor].emitters
        self.network.device(collector, base, emitter, *self.corner.npn_admittances(current, emitters, self.frequency))
        self.network.capacitor(collector, "0", self.corner.substrate_capacitance(current, emitters), self.omega)

    def mos(self, kind, units, drain, gate, source, device):
        """A MOS device of whole units, its bulk on its source, at the stack's bias of `device`."""
        bias = self.devices[device]
        self.mos_units.append((device, kind, units))
        if kind == "lv_pmos":
            found = self.corner.admittances(kind, units, bias.source - bias.gate, self.frequency,
                                            bias.source - bias.drain)
        else:
            found = self.corner.admittances(kind, units, abs(bias.drain - bias.source), self.frequency)
        self.network.device(drain, gate, source, *found)

    # The block
    def _draw(self, inputs):
        design, r, c = self.design, self.resistor, self.capacitor
        for port in PORTS:
            self.network.resistor(port, "0", PORT)

        # Bias nodes: the IREF diode under every sink's gate, the pmos reference under every fold source's gate
        self.mos("nmos", 1, "nbias", "nbias", "0", "reference diode")
        self.mos("pmos", 1, "pbias", "pbias", "0", "pmos reference")
        self.mos("nmos", design.sinks["pmos_reference"], "pbias", "nbias", "0", "pmos_reference sink")

        # Balun: the CB stage fed at its emitter, the CE stage at its base, each on its rppd sink
        c("cine", "p1", "cb_input")
        r("rin", "cb_input", "cb_emitter")
        self.npn("cb", "cb", "cb_collector", "cb_base", "cb_emitter")
        r("rsink", "cb_emitter", "0")
        r("rbb", "0", "cb_base")
        r("rreturn", "cb_base", "cb_return")
        c("cbase", "cb_return", "0")
        r("rc", "0", "cb_collector")
        c("cin", "p1", "ce_input")
        r("rbase", "ce_input", "ce_base")
        self.npn("ce", "ce", "ce_collector", "ce_base", "ce_emitter")
        r("rbb", "0", "ce_base")
        r("rsink", "ce_emitter", "0")
        r("rdeg", "ce_emitter", "ce_degeneration")
        c("cdeg", "ce_degeneration", "0")
        r("rc", "0", "ce_collector")

        # Followers on their sinks
        for side, collector in (("port", "cb_collector"), ("dummy", "ce_collector")):
            c("cc", collector, f"{side}_base")
            r("rbf", "0", f"{side}_base")
            self.npn(f"{side}_follower", "follower", "0", f"{side}_base", f"{side}_emitter")
            self.mos("nmos", design.sinks["follower"], f"{side}_emitter", "nbias", "0", f"{side}_follower sink")

        # Port 2 branch, its replica, the dummy load and the sense divider
        r("rs2", "port_emitter", "port_junction")
        c("cb2", "port_junction", "p2")
        r("rs2", "dummy_emitter", "dummy_junction")
        c("cb2", "dummy_junction", "dummy_load")
        r("rd", "dummy_load", "0")
        r("rup", "dummy_emitter", "noded")
        c("clo", "noded", "divider_low")
        r("rlo", "divider_low", "0")
        r("rbo", "port_junction", "node2")

        # Cascode gate bias, shared by both cascodes
        r("rgu", "0", "replica_source")
        self.mos("lv_pmos", design.pmos["replica"], "cbias", "cbias", "replica_source", "cascode gate replica")
        r("rgl", "cbias", "0")

        # Transconductors, G1 on the tap and G2 on the build-out, each crossed to the other's emitter
        for name, sensed, other in (("g1", "noded", "g2"), ("g2", "node2", "g1")):
            base, emitter, fold, gate = f"{name}_base", f"{name}_emitter", f"{name}_fold", f"{name}_gate"
            if inputs:
                c("cg", sensed, base)
            r("rbg", "0", base)
            self.npn(name, "transconductor", fold, base, emitter)
            self.mos("nmos", design.sinks["transconductor"], emitter, "nbias", "0", f"{name} sink")
            r("reg", emitter, f"{name}_degeneration")
            c("ceg", f"{name}_degeneration", "0")
            r("r2", emitter, f"{other}_emitter")
            self.mos("pmos", design.pmos["fold"], fold, "pbias", "0", f"{name} fold")
            self.mos("lv_pmos", design.pmos["cascode"], "combiner", gate, fold, f"{name} cascode")
            r("rff", "cbias", gate)
            c("cff", emitter, gate)

        # Combiner and port 3 follower
        r("r4", "combiner", "0")
        c("cc3", "combiner", "output_base")
        r("rbo3", "0", "output_base")
        self.npn("output", "output", "0", "output_base", "output_emitter")
        r("re3", "output_emitter", "0")
        r("r5", "output_emitter", "output_junction")
        c("cb3", "output_junction", "p3")


# Figures

# Sink nodes whose signal the headroom rules take, by the stack's names
PEAK_NODES = {"cb_emitter": "cb_emitter", "ce_emitter": "ce_emitter", "port_follower_emitter": "port_emitter",
              "dummy_follower_emitter": "dummy_emitter", "g1_emitter": "g1_emitter", "g2_emitter": "g2_emitter"}


@dataclass
class Solution:
    """Port figures and node voltages at one corner and frequency, each port driven by a unit incident wave."""
    frequency: float
    s11: complex
    s21: complex
    s31: complex
    s22: complex
    s32: complex
    s33: complex
    e_nodes: complex
    e_input: complex
    e_balun: complex
    peaks: dict
    sense_impedances: tuple


def solve(design, stack, frequency, plates=True):
    """The block's figures at `frequency` from the operating point `stack`, with or without the bottom plates."""
    block = Block(design, stack, frequency, plates=plates)
    drive = 2.0 / PORT
    first, second, third = block.network.solve_for([{port: drive} for port in PORTS])

    # Take the sense nodes' source impedances with the transconductor inputs off
    bare = Block(design, stack, frequency, inputs=False, plates=plates)
    node_2, node_d = bare.network.solve_for([{"port_junction": 1.0}, {"noded": 1.0}])

    peaks = {name: abs(first[node]) for name, node in PEAK_NODES.items()}
    peaks["pref"] = 0.0
    return Solution(frequency, first["p1"] - 1, first["p2"], first["p3"], second["p2"] - 1, second["p3"],
                    third["p3"] - 1, 1 + first["noded"] / first["node2"], 1 + first["g1_base"] / first["g2_base"],
                    1 + first["cb_collector"] / first["ce_collector"], peaks, (node_2["port_junction"], node_d["noded"]))
