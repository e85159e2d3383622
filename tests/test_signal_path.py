# Signal path measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from bitrfcells.blocks.qcirc import signal_path
from bitrfcells.blocks.qcirc.signal_path import SignalPathError

HERE = Path(__file__).resolve().parent
STANDIN = HERE / "cases" / "qcirc_signal_path.spice"


def report(text):
    print(f"signal path: {text}", flush=True)


# Probe copy

def test_probe_copy_holds_the_three_sensors():
    text = signal_path.probe_netlist(STANDIN.read_text())
    copy = text[text.index(".subckt qcirc_transconductor_probe"):]
    assert "XMCASCODE drain gate fold fold standin_cascode" in copy
    assert "XRreg_1 emitter_degeneration VSS standin_degeneration" in copy
    assert "XRr2_1 emitter_cross CROSS standin_cross" in copy
    assert "xg2 node2 combiner g2_emitter g1_emitter VDD VSS IREF pbias cbias qcirc_transconductor_probe" in text
    assert "xg1 noded combiner g1_emitter g2_emitter VDD VSS IREF pbias cbias qcirc_transconductor_probe" in text
    report("the probe copy senses the drain, the degeneration and the cross resistor of G1 and G2")


@pytest.mark.parametrize("change, reason", [
    (("XRr2_1 EMITTER CROSS", "XRcross_1 EMITTER CROSS"), "instances named XRr2_1"),
    (("XMCASCODE OUT gate", "XMCASCODE gate OUT"), "where OUT was expected"),
    (("xg2 node2", "xg3 node2"), "places 0 instances xg2"),
    (("qcirc_transconductor IN OUT", "qcirc_gm IN OUT"), "no subcircuit qcirc_transconductor"),
])
def test_probe_copy_refuses_a_garbled_netlist(change, reason):
    text = STANDIN.read_text()
    assert change[0] in text
    with pytest.raises(SignalPathError, match=reason):
        signal_path.probe_netlist(text.replace(change[0], change[1], 1))
    report(f"refused a netlist with {change[1]!r}: {reason}")


def test_probe_copy_refuses_a_second_degeneration_unit():
    text = STANDIN.read_text().replace("XRreg_1 EMITTER VSS standin_degeneration",
                                       "XRreg_1 EMITTER VSS standin_degeneration\nXRreg_1 EMITTER VSS standin_degeneration")
    with pytest.raises(SignalPathError, match="2 instances named XRreg_1"):
        signal_path.probe_netlist(text)


# Figures

def test_gain_margin_just_past_each_limit():
    for gains, margin in (([-3.01, -1.0], -0.01), ([1.0, 3.01], -0.01), ([-2.99, 2.0], 0.01), ([-1.0, 2.99], 0.01)):
        low, high, found = signal_path.gain_figures(10 ** (np.array(gains) / 20))
        assert (low, high) == pytest.approx((min(gains), max(gains)), abs=1e-9)
        assert found == pytest.approx(margin, abs=1e-9)
    report("the gain margin turns negative 0.01 dB past either limit")


def test_gain_figures_pick_the_extremes_in_either_order():
    gains = 10 ** (np.array([-2.5, 0.5, 1.5]) / 20)
    for values in (gains, gains[::-1]):
        low, high, _ = signal_path.gain_figures(values)
        assert (low, high) == pytest.approx((-2.5, 1.5))


def test_gain_without_signal_is_refused():
    with pytest.raises(SignalPathError, match="no signal"):
        signal_path.gain_figures(np.array([0.5, 0.0]))
    with pytest.raises(SignalPathError, match="no points"):
        signal_path.gain_figures(np.array([]))


def test_error_figures_pick_the_largest_in_either_order():
    errors = np.array([0.02 + 0.01j, -0.05 + 0.03j, 0.01j])
    for values, index in ((errors, 1), (errors[::-1], 1)):
        largest, amplitude, phase, found = signal_path.error_figures(values)
        assert found == index
        assert largest == pytest.approx(abs(-0.05 + 0.03j))
        ratio = 1 - (-0.05 + 0.03j)
        assert amplitude == pytest.approx(20 * math.log10(abs(ratio)))
        assert phase == pytest.approx(math.degrees(np.angle(ratio)))


def test_ratio_and_share_refuse_missing_signals():
    with pytest.raises(SignalPathError, match="exactly zero"):
        signal_path.ratio_error(np.array([1.0, 1.0]), np.array([-1.0, 0.0]))
    with pytest.raises(SignalPathError, match="same points"):
        signal_path.ratio_error(np.array([1.0, 1.0]), np.array([-1.0]))
    with pytest.raises(SignalPathError, match="no signal current"):
        signal_path.current_share(np.array([1.0]), np.array([0.5]), np.array([-0.25]), np.array([0.25]))


# Runs

def test_known_signal_path_against_hand_values():
    found = signal_path.measure(STANDIN, ["tt"], workers=1)["tt"]

    # Work the stand-in out by hand
    s21, s32 = 1.6 / 2, 2.2 / 2
    balun = 1 - 0.9 * (1 + 2j * math.pi * 2.7e9 * 100 * 0.2e-12)
    share_low = abs(4e-3 / (5e-3 + 2j * math.pi * 2.7e9 * 0.5e-12))
    share_high = abs(4e-3 / (5e-3 + 2j * math.pi * 1.5e9 * 0.5e-12))
    phase_low = math.degrees(np.angle(4e-3 / (5e-3 + 2j * math.pi * 2.7e9 * 0.5e-12)))
    phase_high = math.degrees(np.angle(4e-3 / (5e-3 + 2j * math.pi * 1.5e9 * 0.5e-12)))
    expected = {
        "s21_min_db": 20 * math.log10(s21), "s21_max_db": 20 * math.log10(s21),
        "s32_min_db": 20 * math.log10(s32), "s32_max_db": 20 * math.log10(s32),
        "s32_margin_db": 3 - 20 * math.log10(s32),
        "iso31_db": -20 * math.log10(s21 * s32),
        "e_max": 0.1, "e_amplitude_db": 20 * math.log10(1.1), "e_phase_deg": 0.0, "eps_max": 0.1,
        "balun_e_max": abs(balun), "balun_amplitude_db": 20 * math.log10(abs(1 - balun)),
        "balun_phase_deg": math.degrees(np.angle(1 - balun)), "balun_ghz": 2.7,
        "share_min_db": 20 * math.log10(share_low), "share_max_db": 20 * math.log10(share_high),
        "share_min_deg": phase_low, "share_max_deg": phase_high,
    }
    for key, value in expected.items():
        report(f"{key} {found[key]:.5g} by ngspice, {value:.5g} by hand")
        assert found[key] == pytest.approx(value, abs=2e-3), key


def test_missing_netlist_and_unknown_corner_fail(tmp_path):
    with pytest.raises(SignalPathError, match="no netlist"):
        signal_path.measure(tmp_path / "none.spice", ["tt"])
    with pytest.raises(SignalPathError, match="no locked corner nokit_corner"):
        signal_path.measure(STANDIN, ["nokit_corner"])


def test_broken_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace("fold fold standin_cascode", "fold fold nokit_cascode"))
    with pytest.raises(SignalPathError):
        signal_path.measure(broken, ["tt"], workers=1)
    report("a netlist that ngspice cannot read fails the measurement")


def test_tables_name_a_missing_prediction():
    row = {key: 0.0 for key in ("s21_min_db", "s21_max_db", "s21_margin_db", "s32_min_db", "s32_max_db",
                                "s32_margin_db", "iso31_db", "iso31_ghz", "e_max", "e_amplitude_db", "e_phase_deg",
                                "eps_max", "balun_e_max", "balun_amplitude_db", "balun_phase_deg", "balun_ghz",
                                "share_min_db", "share_max_db", "share_min_deg", "share_max_deg")}
    text = signal_path.tables({"tt": row}, {})
    assert "| tt | 0.0000 | 0.000 | 0.00 | 0.0000 | none |" in text
    assert text.startswith(f"<!-- {signal_path.HEADER} -->")


# Model tracking

def corner_of(s11=0.1, s21=0.8, s32=1.1, s22=0.2, s33=0.05, e=0.05):
    frequency = np.array([1.5e9, 2.1e9, 2.7e9])
    ones = np.ones(3, complex)
    return signal_path.Corner("tt", frequency, s11 * ones, s21 * ones, s32 * ones, 0 * ones, s22 * ones, s33 * ones,
                              ones, (e - 1) * ones, ones, -ones, ones, ones, ones, ones)


def response_of(frequency, s11=0.1, s21=0.8, s32=1.1, s22=0.2, s33=0.05, e=0.05):
    from bitrfcells.blocks.qcirc.sizing import Response
    return Response(frequency, s11, s21, s22, s32, s33, e, 0j, {}, (0j, 0j))


@pytest.mark.parametrize("figure, shift, within", [
    ("s11", 1.001, False), ("s11", -0.999, True), ("s21", 1.001, False), ("s21", 0.999, True),
    ("s22", -1.001, False), ("s22", 0.999, True), ("s32", -1.001, False), ("s32", -0.999, True),
    ("s33", -1.001, False), ("s33", 0.999, True), ("eps", 0.0051, False), ("eps", -0.0049, True),
])
def test_tracking_just_past_and_inside_each_limit(figure, shift, within):
    model = {"s11": 0.1, "s21": 0.8, "s22": 0.2, "s32": 1.1, "s33": 0.05, "e": 0.05}
    if figure == "eps":
        model["e"] = 0.05 + shift * 1.2
    else:
        model[figure] *= 10 ** (shift / 20)
    rows = signal_path.tracking([response_of(2.1e9, **model)], corner_of())
    found = {row.figure: row for row in rows}
    report(f"{figure} shifted by {shift}: difference {found[figure].difference:.6g}, within {found[figure].within}")
    assert found[figure].within is within
    assert all(row.within for row in rows if row.figure != figure)


def test_tracking_takes_every_model_frequency_in_either_order():
    responses = [response_of(2.7e9, s21=0.8 * 10 ** (1.5 / 20)), response_of(1.5e9)]
    for ordered in (responses, responses[::-1]):
        rows = signal_path.tracking(ordered, corner_of())
        missed = [(row.figure, row.frequency) for row in rows if not row.within]
        assert missed == [("s21", 2.7e9)]


def test_tracking_refuses_a_frequency_off_the_grid_and_no_model():
    with pytest.raises(SignalPathError, match="no point at 2.2 GHz"):
        signal_path.tracking([response_of(2.2e9)], corner_of())
    with pytest.raises(SignalPathError, match="no model response"):
        signal_path.tracking([], corner_of())
    with pytest.raises(SignalPathError, match="carries no signal"):
        signal_path.tracking([response_of(2.1e9, s32=0.0)], corner_of())


@pytest.mark.parametrize("figure", sorted(signal_path.TRACKING))
def test_tracking_at_its_limit_is_within(figure):
    limit = signal_path.TRACKING[figure]
    at = signal_path.Tracking(figure, 2.1e9, 0j, 0j, limit, limit)
    past = signal_path.Tracking(figure, 2.1e9, 0j, 0j, math.nextafter(limit, math.inf), limit)
    report(f"{figure}: a difference of exactly {limit:g} is within {at.within}, the next float up {past.within}")
    assert at.within and not past.within


def test_tracking_refuses_an_s22_of_minus_one():
    with pytest.raises(SignalPathError, match=r"1 \+ S22 is zero at 2.1 GHz"):
        signal_path.tracking([response_of(2.1e9)], corner_of(s22=-1.0))

    # Take any other S22, even past -1
    rows = signal_path.tracking([response_of(2.1e9, s22=-2.0)], corner_of(s22=-2.0))
    found = {row.figure: row for row in rows}
    report(f"S22 of -2: eps {found['eps'].bench:.4g} on the bench, {found['eps'].model:.4g} by the model")
    assert set(found) == set(signal_path.TRACKING) and all(row.within for row in rows)
    assert found["eps"].bench == pytest.approx(-0.05)


def test_a_grid_of_other_points_is_refused():
    grid = np.array([1.5e9, 2.1e9, 2.7e9])
    signal_path._same_grid(grid, grid.copy(), "tt: port1.raw")
    for other in (np.array([1.5e9, 2.2e9, 2.7e9]), grid[:2]):
        report(f"refusing {other / 1e9} GHz against {grid / 1e9} GHz")
        with pytest.raises(SignalPathError, match="tt: port1.raw: not at the frequencies of the sp run"):
            signal_path._same_grid(grid, other, "tt: port1.raw")
