# DC-block arrays, the kit's unit and the bench figures

import json
import math
import shutil
import tomllib

import numpy as np
import pytest

from bitrfcells import passive
from test_passive import CASES, MODELS, run_deck
from test_rf import write_raw

FREQUENCY = 10e6
UNITS = {"cb2": 8, "cbd": 8, "cb3": 6}
SIDE = 40.0

# The kit's unit at tt, 1.5 fF/um2 over 40 x 40 um and 40 aF/um around it
TT_UNIT = 1.5e-15 * 1600 + 40e-18 * 160

# Two corners whose caps and temperatures differ, so the post must pick the named one, as the package's table has them
DEVICES = """[corner.tt]
cap = "typ"
temp = 27

[corner.slow_hot]
cap = "wcs"
temp = 85
"""


def write_sizes(folder):
    sizing = folder / "sizes.json"
    capacitors = {"cb2": {"units": UNITS["cb2"]}, "cb3": {"units": UNITS["cb3"]}}
    sizing.write_text(json.dumps({"capacitors": capacitors, "sizes": {"cmim_side": SIDE}}))
    path = folder / "sizes.toml"
    path.write_text(f'[cmim_blocks]\npair = "cb2"\nmirror = "cbd"\nsingle = ["cb3"]\nsizing = "{sizing}"\n')
    return path


def write_devices(folder, text=DEVICES):
    path = folder / "devices.toml"
    path.write_text(text)
    return path


def expected(name, corner="tt"):
    return UNITS[name] * passive.cmim_unit_farad(SIDE, corner)


def write_blocks(folder, capacitances, drive=1.0):
    """Write one cmim_blocks_NAME.raw for each array as the bench would, its top plate alone driven."""
    for name in capacitances:
        vectors = {"frequency": np.array([FREQUENCY + 0j])}
        for other in capacitances:
            vectors[f"v({other}p)"] = np.array([drive + 0j if other == name else 0j])
            vectors[f"v({other}m)"] = np.array([0j])
        for other, value in capacitances.items():
            current = 2j * math.pi * FREQUENCY * value * drive if other == name else 0j
            vectors[f"i(vsense_{other})"] = np.array([current])
        write_raw(folder / f"cmim_blocks_{name}.raw", "AC Analysis", vectors)
    return folder


def run_post(folder, corner="tt", models=MODELS / "models"):
    return passive.cmim_blocks(folder, write_sizes(folder), corner, write_devices(folder), models)


def printed(capsys):
    lines = [line.partition(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, equals, value in lines if equals and name.isidentifier()}


def test_unit_by_hand_at_tt():
    unit = passive.cmim_unit_farad(SIDE, "tt")
    print(f"test: tt unit {unit * 1e12:.6g} pF by the kit's formula, {TT_UNIT * 1e12:.6g} pF by hand")
    assert unit == pytest.approx(TT_UNIT, rel=1e-12)


def test_unit_against_the_device_table_at_every_corner():
    # 2e-5 is the device table's rounding with room to spare, yet a tenth of the 2.2e-4 that 27 C and 85 C part tt
    with open(passive.DEVICES, "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    for corner, table in corners.items():
        unit = passive.cmim_unit_farad(SIDE, corner)
        print(f"test: {corner} (cap {table['cap']}, {table['temp']} C) formula {unit * 1e12:.6g} pF, "
              f"simulated {table['cmim_unit'] * 1e12:.6g} pF")
        assert unit == pytest.approx(table["cmim_unit"], rel=2e-5)


@pytest.mark.parametrize("error_pct", [0.99, 1.01])
def test_error_either_side_of_the_limit(tmp_path, capsys, error_pct):
    # cb2 and cbd are high and cb3 low by the same fraction
    fraction = error_pct / 100
    write_blocks(tmp_path, {"cb2": expected("cb2") * (1 + fraction), "cbd": expected("cbd") * (1 + fraction),
                            "cb3": expected("cb3") * (1 - fraction)})
    run_post(tmp_path)
    figures = printed(capsys)
    print(f"test: arrays {error_pct} % off give {figures}")
    for name in UNITS:
        assert figures[f"{name}_error_pct"] == pytest.approx(error_pct, rel=1e-5)
        assert (figures[f"{name}_error_pct"] <= 1) == (error_pct < 1)
    assert figures["pair_ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cb2_pf"] == pytest.approx(8 * TT_UNIT * 1e12 * (1 + fraction), rel=1e-5)


@pytest.mark.parametrize("ratio_pct", [0.49, 0.51])
@pytest.mark.parametrize("larger", ["cb2", "cbd"])
def test_pair_ratio_either_side_of_the_limit(tmp_path, capsys, ratio_pct, larger):
    # The smaller of the pair is short by the fraction, so that C(cb2) / C(cbd) is that far from 1
    fraction = ratio_pct / 100
    capacitances = {name: expected(name) for name in UNITS}
    if larger == "cb2":
        capacitances["cb2"] = capacitances["cbd"] * (1 + fraction)
    else:
        capacitances["cb2"] = capacitances["cbd"] * (1 - fraction)
    write_blocks(tmp_path, capacitances)
    figures = run_post(tmp_path)
    shown = printed(capsys)["pair_ratio_error_pct"]
    print(f"test: {larger} larger by {ratio_pct} % gives pair_ratio_error_pct {shown}")
    assert figures["pair_ratio_error_pct"] == pytest.approx(ratio_pct, rel=1e-9)
    assert shown == pytest.approx(ratio_pct, rel=1e-5)
    assert (shown < 0.5) == (ratio_pct < 0.5)


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_unit_taken_from_the_corner(tmp_path, corner):
    # Give every array its slow_hot value, which lies 10 % and a little over above tt
    write_blocks(tmp_path, {name: expected(name, "slow_hot") for name in UNITS})
    figures = run_post(tmp_path, corner)
    drift = 100 * abs(expected("cb2", "slow_hot") / expected("cb2", corner) - 1)
    print(f"test: at {corner} cb2 reads {figures['cb2_error_pct']:.4g} % off, {drift:.4g} % by hand")
    assert figures["cb2_expected_pf"] == pytest.approx(expected("cb2", corner) * 1e12, rel=1e-12)
    assert figures["cb2_error_pct"] == pytest.approx(drift, rel=1e-6, abs=1e-9)


def test_refuses_a_missing_raw_file(tmp_path):
    write_blocks(tmp_path, {name: expected(name) for name in UNITS})
    (tmp_path / "cmim_blocks_cb3.raw").unlink()
    with pytest.raises(passive.RawError, match="no such raw file") as error:
        run_post(tmp_path)
    print(f"test: {error.value}")


@pytest.mark.parametrize("text", ["", "not a raw file\n", "Title: * x\nPlotname: AC Analysis\nValues:\n 0 1\n"])
def test_refuses_a_garbled_raw_file(tmp_path, text):
    write_blocks(tmp_path, {name: expected(name) for name in UNITS})
    (tmp_path / "cmim_blocks_cbd.raw").write_text(text)
    with pytest.raises(passive.RawError) as error:
        run_post(tmp_path)
    print(f"test: {error.value}")


def test_refuses_a_second_array_driven(tmp_path):
    write_blocks(tmp_path, {name: expected(name) for name in UNITS})
    write_raw(tmp_path / "cmim_blocks_cb2.raw", "AC Analysis",
              {"frequency": np.array([FREQUENCY + 0j]), "v(cb2p)": np.array([1 + 0j]), "v(cb2m)": np.array([0j]),
               "v(cbdp)": np.array([1 + 0j]), "v(cbdm)": np.array([0j]), "v(cb3p)": np.array([0j]),
               "v(cb3m)": np.array([0j]), "i(vsense_cb2)": np.array([1e-4j]), "i(vsense_cbd)": np.array([1e-4j]),
               "i(vsense_cb3)": np.array([0j])})
    with pytest.raises(passive.RawError, match="cbd is driven as well as cb2"):
        run_post(tmp_path)


@pytest.mark.parametrize("corner, message", [(None, "no corner: set SIGNOFF_CORNER"), ("", "no corner"),
                                             ("fast_cold", "no corner fast_cold")])
def test_refuses_a_missing_corner(tmp_path, corner, message):
    write_blocks(tmp_path, {name: expected(name) for name in UNITS})
    with pytest.raises(ValueError, match=message) as error:
        run_post(tmp_path, corner)
    print(f"test: corner {corner!r}: {error.value}")


@pytest.mark.parametrize("text", ['[corner.tt]\ntemp = 27\n', '[corner.tt]\ncap = "typ"\n',
                                  '[corner.tt]\ncap = "typ"\ntemp = "hot"\n', '[corner.tt]\ncap = 3\ntemp = 27\n',
                                  '[corner.tt]\ncap = "nokit"\ntemp = 27\n', '[corner.tt\ncap = "typ"\n'])
def test_refuses_a_garbled_device_table(tmp_path, text):
    write_blocks(tmp_path, {name: expected(name) for name in UNITS})
    with pytest.raises(ValueError) as error:
        passive.cmim_blocks(tmp_path, write_sizes(tmp_path), "tt", write_devices(tmp_path, text))
    print(f"test: garbled device table: {error.value}")


@pytest.mark.parametrize("name, old, new", [
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = one"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = -1.5E-15"),
    ("cornerCAP.lib", ".LIB cap_typ\n", ".LIB cap_typical\n"),
    ("capacitors_mod.lib", "CJ=cap_carea", "CJ=1.5E-15"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=forty"),
    ("capacitors_mod.lib", "TC2=2E-9 ", ""),
    ("capacitors_mod.lib", ".model cmim_core", ".model cmim_other"),
    ("capacitors_mod.lib", None, None),
])
def test_refuses_a_garbled_kit_file(tmp_path, name, old, new):
    models = tmp_path / "models"
    models.mkdir()
    for kit_file in ("cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(MODELS / "models" / kit_file, models / kit_file)
    if old is None:
        (models / name).unlink()
    else:
        text = (models / name).read_text()
        assert old in text
        (models / name).write_text(text.replace(old, new, 1))
    write_blocks(tmp_path, {name: expected(name) for name in UNITS})
    with pytest.raises(ValueError) as error:
        run_post(tmp_path, models=models)
    print(f"test: {name} with {old!r} as {new!r}: {error.value}")


def test_command_takes_the_corner_from_signoff(tmp_path, monkeypatch, capsys):
    write_blocks(tmp_path, {name: expected(name) for name in UNITS})
    command = ["cmim_blocks", "--dir", str(tmp_path), "--sizes", str(write_sizes(tmp_path))]
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert passive.main(command) == 1
    assert "no corner" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert passive.main(command) == 0
    figures = printed(capsys)
    print(f"test: cb2_expected_pf {figures['cb2_expected_pf']} at tt from the package's table")
    assert figures["cb2_expected_pf"] == pytest.approx(8 * TT_UNIT * 1e12, rel=1e-5)


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_bench_on_kit_units_against_the_formula(tmp_path, capsys, corner):
    with open(passive.DEVICES, "rb") as stream:
        table = tomllib.load(stream)["corner"][corner]

    # Run the bench on kit units, as signoff runs it on the extracted arrays
    shutil.copy(CASES / "cmim_blocks_cells.spice", tmp_path / "cmim_blocks_cells.spice")
    run_deck(tmp_path, "cmim_blocks.sp", [f".lib {MODELS}/models/cornerCAP.lib cap_{table['cap']}",
                                          f".temp {table['temp']}", ".include cmim_blocks_cells.spice"])
    figures = passive.cmim_blocks(tmp_path, write_sizes(tmp_path), corner)
    unit = passive.cmim_unit_farad(SIDE, corner)
    for name, units in UNITS.items():
        print(f"test: {corner} {name} {figures[f'{name}_pf']:.6g} pF by ngspice, "
              f"{units * unit * 1e12:.6g} pF by the formula")
        assert figures[f"{name}_pf"] == pytest.approx(units * unit * 1e12, rel=1e-5)
    assert printed(capsys)["pair_ratio_error_pct"] == pytest.approx(0.0, abs=1e-6)
