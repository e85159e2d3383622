# Nodal analysis of the linear stand-ins

import re
from pathlib import Path

import numpy as np

G0 = 1 / 50
PORTS = ("p1", "p2", "p3")

# Nodes at AC ground: the supply is an ideal source
GROUNDS = {"0", "vss", "vdd"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise ValueError(f"unreadable value '{word}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


class Network:
    """The R, C, L and G elements of one subcircuit, with its pins in the order of the block."""

    def __init__(self, path, name="qcirc"):
        self.elements, self.pins = [], None
        inside = False
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt" and words[1].lower() == name:
                self.pins, inside = [word.lower() for word in words[2:]], True
            elif head == ".ends":
                inside = False
            elif inside:
                self._add(words)
        if self.pins is None:
            raise ValueError(f"{path}: no subcircuit {name}")
        self.nodes = sorted({node for element in self.elements for node in element[1] if node not in GROUNDS})

    def _add(self, words):
        kind = words[0][0].lower()
        values = [word for word in words[1:] if "=" not in word]
        if kind in "rcl":
            self.elements.append((kind, [node.lower() for node in values[:2]], number(values[2])))
        elif kind == "g":
            self.elements.append((kind, [node.lower() for node in values[:4]], number(values[4])))
        else:
            raise ValueError(f"element {words[0]} is not R, C, L or G")

    def admittance(self, freq):
        """Nodal admittance matrix of the network alone at `freq`."""
        index = {node: position for position, node in enumerate(self.nodes)}
        matrix = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)
        omega = 2j * np.pi * freq

        def stamp(row, column, value):
            if row in index and column in index:
                matrix[index[row], index[column]] += value

        for kind, nodes, value in self.elements:
            if kind == "g":
                plus, minus, control_plus, control_minus = nodes
                for node, sign in ((plus, 1), (minus, -1)):
                    stamp(node, control_plus, sign * value)
                    stamp(node, control_minus, -sign * value)
                continue
            admittance = {"r": 1 / value, "c": omega * value, "l": 1 / (omega * value)}[kind]
            first, second = nodes
            stamp(first, first, admittance)
            stamp(second, second, admittance)
            stamp(first, second, -admittance)
            stamp(second, first, -admittance)
        return matrix

    def voltages(self, freq, driven, terminated=PORTS):
        """Node voltages for a 1 V incident wave into port `driven`, every port in `terminated` in 50 ohm."""
        matrix = self.admittance(freq)
        current = np.zeros(len(self.nodes), dtype=complex)
        for port in terminated:
            matrix[self.nodes.index(port), self.nodes.index(port)] += G0
        current[self.nodes.index(driven)] = 2 * G0
        return dict(zip(self.nodes, np.linalg.solve(matrix, current)))

    def sparameters(self, freqs):
        """S-matrices of ports p1 to p3, one for each frequency."""
        result = []
        for freq in np.atleast_1d(freqs):
            matrix = np.zeros((3, 3), dtype=complex)
            for column, port in enumerate(PORTS):
                found = self.voltages(freq, port)
                for row, other in enumerate(PORTS):
                    matrix[row, column] = found[other] - (1 if row == column else 0)
            result.append(matrix)
        return np.array(result)


def sparameters_from_admittance(admittance):
    """S = (I + Y/G0)^-1 (I - Y/G0) for 50 ohm ports."""
    identity = np.eye(len(admittance))
    return np.linalg.solve(identity + admittance / G0, identity - admittance / G0)
