# Tests of the block benches on stand-ins whose answers are known

import math
import re
import shutil

import numpy as np
import pytest
import skrf
from scipy.integrate import quad
from scipy.optimize import brentq

from bitrfcells import rf
from nodal import Network, sparameters_from_admittance
from test_passive import CASES, MODELS, run_deck

BAND = np.linspace(1.5e9, 2.7e9, 49)
STABILITY_SWEEP = 0.1e9 * 10 ** (np.arange(117) / 50)

# Temperature of the noise runs, so that every resistor sits at T0 = 290 K
T0_CELSIUS = 290 - 273.15

# Tolerances: every dB figure to 0.05 dB, phase to 0.1 degree
DB_TOLERANCE = 0.05
PHASE_TOLERANCE = 0.1


def run_bench(folder, name, standin, capsys, temp=27, header=()):
    """Run the block's deck `name` on a stand-in at tt, then its post script; return the printed figures."""
    shutil.copy(CASES / standin, folder / "standin.spice")
    run_deck(folder, f"qcirc/{name}.sp", [".param vdd = 1.5", f".temp {temp}", *header, ".include standin.spice"])
    status = rf.main([name, "--dir", str(folder)])
    output = capsys.readouterr().out
    print(output, flush=True)
    assert status == 0
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def compare(found, expected, tolerance, unit="dB"):
    """Print each figure beside its expected value, then compare them all."""
    for name, value in expected.items():
        print(f"{name}: bench {found[name]:.5g}, known {value:.5g} {unit}", flush=True)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=tolerance), name


def known_figures(matrix):
    """The sp figures of an S-matrix sweep, written out here apart from the package's reduction."""
    def db(output, source):
        return 20 * np.log10(np.abs(matrix[:, output, source]))

    return {
        "s21_min_db": db(1, 0).min(), "s21_max_db": db(1, 0).max(),
        "s32_min_db": db(2, 1).min(), "s32_max_db": db(2, 1).max(),
        "iso31_db": -db(2, 0).max(), "iso12_db": -db(0, 1).max(),
        "iso23_db": -db(1, 2).max(), "iso13_db": -db(0, 2).max(),
        "rl11_db": -db(0, 0).max(), "rl22_db": -db(1, 1).max(), "rl33_db": -db(2, 2).max(),
    }


def test_sp_on_the_ideal_three_port(tmp_path, capsys):
    shutil.copy(CASES / "qcirc_ideal.spice", tmp_path / "standin.spice")
    run_deck(tmp_path, "qcirc/sp.sp", [".param vdd = 1.5", ".temp 27", ".include standin.spice"])
    freq, matrix = rf.read_sparameters(tmp_path / "sp.raw", rf.BAND)
    expected = sparameters_from_admittance(np.array([[0, 1, -1], [-1, 0, 1], [1, -1, 0]]) / 50)
    print(f"sp: ngspice S at {freq[0] / 1e9:g} GHz\n{np.round(matrix[0], 6)}\nnumpy\n{np.round(expected, 6)}", flush=True)
    assert np.allclose(matrix, expected, atol=1e-9)

    # Compare the figures with a transfer of one; the zero ones are unbounded
    figures = rf.sparameter_figures(matrix)
    compare(figures, {name: 0.0 for name in ("s21_min_db", "s21_max_db", "s32_min_db", "s32_max_db", "iso13_db")},
            DB_TOLERANCE)
    for name in ("iso31_db", "iso12_db", "iso23_db", "rl11_db", "rl22_db", "rl33_db"):
        assert figures[name] > 200, name


def test_sp_on_the_known_three_port(tmp_path, capsys):
    found = run_bench(tmp_path, "sp", "qcirc_known.spice", capsys)
    expected = Network(CASES / "qcirc_known.spice").sparameters(BAND)
    magnitudes = sorted(np.abs(expected).min(axis=0).ravel())
    print(f"sp: least magnitude of each S-parameter, sorted: {np.round(magnitudes, 3)}", flush=True)
    compare(found, known_figures(expected), DB_TOLERANCE)

    # Check the Touchstone file against the nodal analysis
    network = skrf.Network(str(tmp_path / "qcirc.s3p"))
    assert np.allclose(network.f, BAND)
    assert np.allclose(network.s, expected, atol=1e-4)


def test_known_three_port_is_unequal():
    # Nine magnitudes between 0.03 and 0.9, no two within 0.02 of each other
    magnitudes = np.sort(np.abs(Network(CASES / "qcirc_known.spice").sparameters(BAND)).mean(axis=0).ravel())
    print(f"sp: mean magnitudes of the known three-port {np.round(magnitudes, 3)}", flush=True)
    assert magnitudes[0] > 0.03 and magnitudes[-1] < 0.9
    assert np.all(np.diff(magnitudes) > 0.02)


def test_balance_on_the_known_three_port(tmp_path, capsys):
    found = run_bench(tmp_path, "balance", "qcirc_known.spice", capsys)
    network = Network(CASES / "qcirc_known.spice")
    voltages = [network.voltages(freq, "p1") for freq in BAND]
    ratio = np.array([-nodes["noded"] / nodes["node2"] for nodes in voltages])
    error = 1 - ratio
    s22 = network.sparameters(BAND)[:, 1, 1]
    amplitude, phase = 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))

    # Compare e and eps in dB, the amplitude error in dB and the phase error in degrees
    for name, value in {"e_max": np.abs(error).max(), "eps_max": np.abs(error / (1 + s22)).max()}.items():
        print(f"{name}: bench {found[name]:.5g}, known {value:.5g}", flush=True)
        assert 20 * math.log10(found[name]) == pytest.approx(20 * math.log10(value), abs=DB_TOLERANCE), name
    compare(found, {"amplitude_error_db": amplitude[np.argmax(np.abs(amplitude))]}, DB_TOLERANCE)
    compare(found, {"phase_error_deg": phase[np.argmax(np.abs(phase))]}, PHASE_TOLERANCE, "degrees")


@pytest.mark.parametrize("emitters", [(0.3, 0.5), (0.5, 0.3)])
def test_dc_on_two_held_hbts(tmp_path, capsys, emitters):
    header = [f".lib {MODELS}/models/cornerHBT.lib hbt_typ", f".param emitter1 = {emitters[0]} emitter2 = {emitters[1]}"]
    found = run_bench(tmp_path, "dc", "qcirc_dc.spice", capsys, header=header)

    # Add the 150 ohm load and the reference current; the held HBTs draw below a microampere
    expected_idd = 1e3 * (1.5 / 150 + 100e-6)
    compare(found, {"idd_ma": expected_idd}, 0.01, "mA")
    compare(found, {"vce_max_v": 1.5 - min(emitters)}, 0.005, "V")


def test_p1db_on_the_tanh_limiter(tmp_path, capsys):
    found = run_bench(tmp_path, "p1db", "qcirc_limiter.spice", capsys)

    # Solve the describing function of 1.5 x 0.12 V tanh(v / 0.12 V) for 1 dB of compression
    gain, limit = 1.5, 0.12

    def fundamental(amplitude):
        return 2 / math.pi * quad(lambda angle: gain * limit * math.tanh(amplitude * math.sin(angle) / limit)
                                  * math.sin(angle), 0, math.pi)[0]

    amplitude = brentq(lambda amplitude: fundamental(amplitude) / (gain * amplitude) - 10 ** (-1 / 20), 1e-4, 1.0)
    expected = 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    compare(found, {"p1db_in_dbm": expected, "gain_db": 20 * math.log10(gain)}, 0.1, "dBm or dB")


def test_twotone_on_the_cubic(tmp_path, capsys):
    found = run_bench(tmp_path, "twotone", "qcirc_cubic.spice", capsys)

    # Take the tone amplitude at which 3/4 a3 A^3 equals a1 A
    first, third = 1.2, 8.0
    amplitude_squared = 4 / 3 * first / third
    compare(found, {"iip3_dbm": 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)}, 0.05, "dBm")


def test_noise_on_the_matched_attenuator(tmp_path, capsys):
    found = run_bench(tmp_path, "noise", "qcirc_attenuator.spice", capsys, temp=T0_CELSIUS)

    # A matched passive network at T0 has a noise figure equal to its loss, here 6.02 dB on both paths
    loss = 20 * math.log10(2)
    compare(found, {"nf21_db": loss, "nf32_db": loss}, 0.01)


def test_noise_of_the_attenuator_at_tt(tmp_path, capsys):
    found = run_bench(tmp_path, "noise", "qcirc_attenuator.spice", capsys)

    # Add the loss less one, scaled from T0 to 300.15 K, to a noise factor of one
    loss = 4.0
    expected = 10 * math.log10(1 + (loss - 1) * (27 + 273.15) / 290)
    compare(found, {"nf21_db": expected, "nf32_db": expected}, 0.01)


def test_noise_on_the_unequal_network(tmp_path, capsys):
    found = run_bench(tmp_path, "noise", "qcirc_lossy.spice", capsys, temp=T0_CELSIUS)

    # Take the inverse of each path's available gain, the third port in 50 ohm
    matrix = Network(CASES / "qcirc_lossy.spice").sparameters(2e9)[0]
    expected = {}
    for name, (source, output) in {"nf21_db": (0, 1), "nf32_db": (1, 2)}.items():
        available = abs(matrix[output, source]) ** 2 / (1 - abs(matrix[output, output]) ** 2)
        expected[name] = -10 * math.log10(available)
    assert abs(expected["nf21_db"] - expected["nf32_db"]) > 1
    compare(found, expected, 0.01)


def test_stab_on_the_unstable_two_port(tmp_path, capsys):
    found = run_bench(tmp_path, "stab", "qcirc_unstable.spice", capsys)
    matrix = Network(CASES / "qcirc_unstable.spice").sparameters(STABILITY_SWEEP)

    def mu(source, output):
        s11, s12 = matrix[:, source, source], matrix[:, source, output]
        s21, s22 = matrix[:, output, source], matrix[:, output, output]
        delta = s11 * s22 - s12 * s21
        return ((1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conj()) + abs(s12 * s21))).min()

    # Take mu of both through paths, and of the first path reversed to show that a swapped sense would differ
    least = min(mu(0, 1), mu(1, 2))
    source_side = mu(1, 0)
    print(f"stab: known mu {least:.5g}, mu of the reversed path {source_side:.5g}", flush=True)
    assert least < 1 and abs(source_side - least) > 0.03
    compare(found, {"mu_min": least}, 0.005, "")
