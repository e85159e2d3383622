# Quasi-circulator small-signal model

import cmath
import math

import numpy as np
import pytest

from bitrfcells.blocks.qcirc import characterise, small_signal
from bitrfcells.blocks.qcirc.sizing import Corner, SizingError
from bitrfcells.blocks.qcirc.small_signal import ModelError, Network

OMEGA = 2 * math.pi * 2.1e9


def say(text):
    print(text, flush=True)


def close(found, expected, relative=1e-9):
    return abs(found - expected) <= relative * abs(expected)


# Resistor arrays

def test_one_section_by_hand():
    found = small_signal.chain_admittances(50.0, 1, 1, 2e-15, OMEGA)
    hand = (1 / 50.0 + 1j * OMEGA * 1e-15, -1 / 50.0, -1 / 50.0, 1 / 50.0 + 1j * OMEGA * 1e-15)
    say(f"one unit: y11 {found[0]:.6g} by the chain, {hand[0]:.6g} by hand")
    assert all(close(value, expected) for value, expected in zip(found, hand))


@pytest.mark.parametrize("series, parallel", [(27, 7), (1, 2), (9, 4)])
def test_chain_against_its_inner_nodes(series, parallel):
    ohm, unit = 185.0, 1.34e-15
    found = small_signal.chain_admittances(ohm, series, parallel, unit, OMEGA)

    # Solve the same chain with every inner node kept, the far end grounded, then the near end grounded
    columns = []
    for driven, grounded in (("first", "second"), ("second", "first")):
        network = Network()
        nodes = ["first"] + [f"inner_{step}" for step in range(1, series)] + ["second"]
        nodes = ["0" if node == grounded else node for node in nodes]
        for top, bottom in zip(nodes, nodes[1:]):
            network.resistor(top, bottom, ohm / series)
            for node in (top, bottom):
                network.capacitor(node, "0", unit * parallel / 2, OMEGA)
        network.admittance(driven, "0", 0.0)
        voltages = network.solve_for([{driven: 1.0}])[0]
        columns.append(1 / voltages[driven])
    say(f"{series} x {parallel}: y11 {found[0]:.9g} by the chain, {columns[0]:.9g} with the inner nodes")
    assert close(found[0], columns[0], 1e-9) and close(found[3], columns[1], 1e-9)


def test_line_is_the_limit_of_many_sections():
    ohm, capacitance = 200.0, 250e-15
    line = small_signal.line_admittances(ohm, capacitance, OMEGA)
    chains = {count: small_signal.chain_admittances(ohm, count, 1, capacitance / count, OMEGA) for count in (3, 400)}
    for count, chain in chains.items():
        say(f"{count} sections: y11 {chain[0]:.6g}, line {line[0]:.6g}")
    assert all(close(value, expected, 1e-4) for value, expected in zip(chains[400], line))
    assert not close(chains[3][1], line[1], 1e-3)


# Devices

def test_degenerated_stage_by_hand():
    # A transconductance gm from gate to drain against a source resistor, and its load
    transconductance, load, degeneration = 20e-3, 200.0, 40.0
    network = Network()
    network.source("gate", 1.0, 1e-3)
    network.device("drain", "gate", "source", 0, transconductance, 0, 0)
    network.resistor("drain", "0", load)
    network.resistor("source", "0", degeneration)
    found = network.solve()["drain"]
    hand = -transconductance * load / (1 + transconductance * degeneration)
    say(f"degenerated gain {found.real:.9f} by the network, {hand:.9f} by hand")
    assert close(found, hand, 1e-6)


def test_three_terminal_device_keeps_its_currents():
    # Every admittance at once: the source takes what the drain and gate give
    network = Network()
    admittances = (1e-3 + 2e-4j, 5e-3 - 1e-4j, -3e-5j, 2e-4 + 4e-4j)
    network.device("drain", "gate", "source", *admittances)
    for node in ("drain", "gate", "source"):
        network.resistor(node, "0", 100.0)
    voltages = network.solve_for([{"gate": 1e-3}])[0]
    ydd, ydg, ygd, ygg = admittances
    vd, vg, vs = (voltages[node] for node in ("drain", "gate", "source"))
    drain, gate = ydd * (vd - vs) + ydg * (vg - vs), ygd * (vd - vs) + ygg * (vg - vs)
    say(f"drain {drain:.6g}, gate {gate:.6g}, source {vs / 100:.6g} A")
    assert abs(drain + vd / 100) < 1e-15
    assert abs(gate + vg / 100 - 1e-3) < 1e-15
    assert abs(vs / 100 - (drain + gate)) < 1e-15


def test_a_floating_node_fails():
    network = Network()
    network.device("drain", "gate", "0", 0, 1e-3, 0, 0)
    network.resistor("drain", "0", 100.0)
    with pytest.raises(ModelError, match="singular"):
        network.solve_for([{"drain": 1.0}])


def test_an_unknown_node_fails():
    network = Network()
    network.resistor("one", "0", 100.0)
    with pytest.raises(ModelError, match="no node two"):
        network.solve_for([{"two": 1.0}])


# Device tables

def synthetic_corner(capacitance=10e-15, conductance=1e-3):
    """An nmos unit that is a conductance and a capacitance from drain to source at every drain voltage."""
    table = {"nmos_admittance_drain": [0.1, 1.6]}
    for frequency in characterise.ADMITTANCE_FREQUENCIES:
        for pair in characterise.MOS_ADMITTANCES:
            real, imaginary = (conductance, 2 * math.pi * frequency * capacitance) if pair == "dd" else (0.0, 0.0)
            table[characterise.admittance_key("nmos", pair, "real", frequency)] = [real, real]
            table[characterise.admittance_key("nmos", pair, "imaginary", frequency)] = [imaginary, imaginary]
    return Corner("tt", 1.5, 27.0, table)


@pytest.mark.parametrize("frequency", [1.5e9, 1.8e9, 2.1e9, 2.6e9, 2.7e9])
def test_admittance_between_the_table_frequencies(frequency):
    found = synthetic_corner().admittances("nmos", 3, 0.5, frequency)[0]
    hand = 3 * (1e-3 + 2j * math.pi * frequency * 10e-15)
    say(f"{frequency / 1e9:g} GHz: ydd {found:.6g}, by hand {hand:.6g}")
    assert close(found, hand, 1e-12)


@pytest.mark.parametrize("frequency", [1.49e9, 2.71e9])
def test_admittance_outside_the_band_fails(frequency):
    with pytest.raises(SizingError, match="outside the admittance table"):
        synthetic_corner().admittances("nmos", 1, 0.5, frequency)


def test_admittance_outside_the_drain_grid_fails():
    with pytest.raises(SizingError, match="outside the device table"):
        synthetic_corner().admittances("nmos", 1, 1.7, 2.1e9)


@pytest.mark.parametrize("drain", [None, 0.29, 0.91])
def test_lv_pmos_outside_its_drain_voltages_fails(drain):
    with pytest.raises(SizingError, match="source-drain voltage"):
        synthetic_corner().admittances("lv_pmos", 1, 0.5, 2.1e9, drain)


def test_a_missing_admittance_fails():
    corner = synthetic_corner()
    del corner.table[characterise.admittance_key("nmos", "gg", "imaginary", 2.1e9)]
    with pytest.raises(SizingError, match="no nmos_admittance_drain or nmos_y_gg_imaginary_2p1"):
        corner.admittances("nmos", 1, 0.5, 2.1e9)
