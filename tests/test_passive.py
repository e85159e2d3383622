# Tests of the passive bench figures

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bitrfcells import passive, sizes
from test_rf import write_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

RSIL_SIZES = """[rsil_array]
kind = "rsil"
pattern = "{pattern}"
join = "{join}"
width = 2.0
length = 10.0
bends = 0
"""
CMIM_SIZES = """[cmim_array]
pattern = {pattern}
unit = 20.0
"""

# SG13G2 Process Specification, section 2.7: rsil sheet resistance, line width delta, metal-to-body resistance
RSIL_SHEET = 7.0
RSIL_WIDTH_DELTA = 0.01
RSIL_END = 4.5

# SG13G2 Process Specification, section 2.8: the same for rppd
RPPD_SHEET = 260.0
RPPD_WIDTH_DELTA = 0.006
RPPD_END = 35.0

# SG13G2 Process Specification, section 2.12: MIM area and perimeter capacitance
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18

FREQUENCY = 10e6


def write_sizes(folder, text):
    path = folder / "sizes.toml"
    path.write_text(text)
    return path


def write_rsil(folder, resistances, drive=0.1):
    """Write rsil_op.raw as the bench would, one group a letter."""
    vectors = {}
    for letter, resistance in zip("abcdefgh", resistances):
        vectors[f"v({letter}1)"] = drive
        vectors[f"v({letter}2)"] = 0.0
        vectors[f"i(vsense_{letter})"] = drive / resistance
    return write_raw(folder / "rsil_op.raw", "Operating Point", vectors)


def write_cmim(folder, capacitances, drive=1.0):
    """Write one cmim_LETTER.raw for each group as the bench would, its top plate alone driven."""
    letters = "abcdefgh"[:len(capacitances)]
    for letter, capacitance in zip(letters, capacitances):
        vectors = {"frequency": np.array([FREQUENCY + 0j])}
        for other in letters:
            vectors[f"v({other}1)"] = np.array([drive + 0j if other == letter else 0j])
            vectors[f"v({other}2)"] = np.array([0j])
        for other, value in zip(letters, capacitances):
            current = 2j * math.pi * FREQUENCY * value * drive if other == letter else 0j
            vectors[f"i(vsense_{other})"] = np.array([current])
        write_raw(folder / f"cmim_{letter}.raw", "AC Analysis", vectors)
    return folder


def figure(capsys, name):
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith(name + " = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_spread_by_hand():
    # 99 and 101 ohm average 100 ohm, so each is 1 % off
    assert passive.spread_pct([99.0, 101.0]) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("values", [[100.0, 100.0, 100.0, 102.0], [102.0, 100.0, 100.0, 100.0]])
def test_spread_finds_the_outlier_in_any_place(values):
    # The mean is 100.5 ohm, and 102 ohm is 1.493 % above it
    assert passive.spread_pct(values) == pytest.approx(100 * (102 / 100.5 - 1), rel=1e-9)


def test_spread_of_values_below_one():
    # 0.5 and 0.6 average 0.55, so each is 1/11 off
    spread = passive.spread_pct([0.5, 0.6])
    print(f"spread_pct([0.5, 0.6]) = {spread:.6g}", flush=True)
    assert spread == pytest.approx(100 / 11, rel=1e-9)


@pytest.mark.parametrize("values, counts, expected", [
    ([1.0, 2.0], [1, 2], 0.0),
    ([2.0, 1.0], [2, 1], 0.0),
    ([1.0, 1.0], [1, 2], 100 * (1 / (2 / 3) - 1)),
    ([1.0, 1.0], [2, 1], 100 * (1 / (2 / 3) - 1)),
])
def test_share_error_against_the_drawn_ratio(values, counts, expected):
    assert passive.share_error_pct(values, counts) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("function, arguments", [
    (passive.spread_pct, ([100.0],)),
    (passive.spread_pct, ([100.0, 0.0],)),
    (passive.spread_pct, ([100.0, float("nan")],)),
    (passive.share_error_pct, ([1.0, 1.0], [1])),
    (passive.share_error_pct, ([1.0, -1.0], [1, 1])),
    (passive.share_error_pct, ([1.0, 1.0], [1, 0])),
])
def test_reductions_refuse_bad_values(function, arguments):
    with pytest.raises(ValueError):
        function(*arguments)


# One of four units high by this fraction lies 0.51 % above their mean
HIGH = 4 * 0.0051 / (3 - 0.0051)


@pytest.mark.parametrize("resistances", [[40.0, 40.0, 40.0, 40.0 * (1 + HIGH)],
                                         [40.0 * (1 + HIGH), 40.0, 40.0, 40.0]])
def test_rsil_just_past_the_limit(tmp_path, capsys, resistances):
    write_rsil(tmp_path, resistances)
    passive.rsil(tmp_path, write_sizes(tmp_path, RSIL_SIZES.format(pattern="A B C D", join="series")))
    value = figure(capsys, "ratio_err_pct")
    print(f"rsil: one unit high gives ratio_err_pct {value}", flush=True)
    assert value == pytest.approx(0.51, rel=1e-6)


@pytest.mark.parametrize("join, group_a", [("series", 80.0), ("parallel", 20.0)])
def test_rsil_scales_a_joined_group_to_one_unit(tmp_path, capsys, join, group_a):
    # Group A of two 40 ohm units against B and C of one each
    write_rsil(tmp_path, [group_a, 40.0, 40.0])
    passive.rsil(tmp_path, write_sizes(tmp_path, RSIL_SIZES.format(pattern="A B A C", join=join)))
    assert figure(capsys, "ratio_err_pct") == pytest.approx(0.0, abs=1e-9)


def test_cmim_just_past_the_limit(tmp_path, capsys):
    # Group B of two units high by x leaves the one unit of group A 0.51 % below its share
    excess = 0.0051 * 600 / (400 * (1 - 0.0051))
    write_cmim(tmp_path, [600e-15, 1200e-15 * (1 + excess)])
    passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]')))
    value = figure(capsys, "ratio_err_pct")
    print(f"cmim: group B high gives ratio_err_pct {value}", flush=True)
    assert value == pytest.approx(0.51, rel=1e-6)


@pytest.mark.parametrize("capacitances", [[600e-15, 1212e-15], [606e-15, 1200e-15]])
def test_cmim_finds_either_group_off(tmp_path, capsys, capacitances):
    write_cmim(tmp_path, capacitances)
    passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]')))
    expected = passive.share_error_pct(capacitances, [1, 2])
    assert figure(capsys, "ratio_err_pct") == pytest.approx(expected, rel=1e-6)
    assert expected > 0.3


def test_rsil_refuses_a_missing_raw_file(tmp_path):
    with pytest.raises(passive.RawError, match="no such raw file"):
        passive.rsil(tmp_path, write_sizes(tmp_path, RSIL_SIZES.format(pattern="A B C D", join="series")))


def test_rsil_refuses_a_garbled_raw_file(tmp_path):
    path = write_rsil(tmp_path, [40.0] * 4)
    path.write_text(path.read_text().replace("Values:", "Values:\n 7 garbled"))
    with pytest.raises(passive.RawError):
        passive.rsil(tmp_path, write_sizes(tmp_path, RSIL_SIZES.format(pattern="A B C D", join="series")))


def test_rsil_refuses_a_reversed_ammeter(tmp_path):
    write_rsil(tmp_path, [40.0, 40.0, -40.0, 40.0])
    with pytest.raises(passive.RawError, match="swapped or open"):
        passive.rsil(tmp_path, write_sizes(tmp_path, RSIL_SIZES.format(pattern="A B C D", join="series")))


def test_rsil_refuses_a_stale_bench(tmp_path):
    write_rsil(tmp_path, [40.0] * 4)
    with pytest.raises(passive.RawError, match="stale"):
        passive.rsil(tmp_path, write_sizes(tmp_path, RSIL_SIZES.format(pattern="A B C", join="series")))


def test_rsil_refuses_a_missing_sizes_table(tmp_path):
    write_rsil(tmp_path, [40.0] * 4)
    with pytest.raises(sizes.SizeError):
        passive.rsil(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["AB"]')))


def test_cmim_refuses_a_missing_group_file(tmp_path):
    write_cmim(tmp_path, [600e-15, 1200e-15])
    (tmp_path / "cmim_b.raw").unlink()
    with pytest.raises(passive.RawError, match="no such raw file"):
        passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]')))


def test_cmim_refuses_an_inductive_current(tmp_path):
    write_cmim(tmp_path, [600e-15, -1200e-15])
    with pytest.raises(passive.RawError, match="capacitive"):
        passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]')))


def set_value(path, row, word):
    """Replace line `row` after 'Values:' in a raw file with `word`."""
    lines = path.read_text().splitlines()
    lines[lines.index("Values:") + row] = word
    path.write_text("\n".join(lines) + "\n")


def move_group_b_in_file_a(folder, volts):
    """Set v(b1), the fourth variable, in group A's file to `volts`."""
    set_value(folder / "cmim_a.raw", 4, f"\t{volts:.15e},0.000000000000000e+00")


def test_cmim_refuses_two_groups_driven(tmp_path):
    write_cmim(tmp_path, [600e-15, 1200e-15])
    move_group_b_in_file_a(tmp_path, 1.0)
    with pytest.raises(passive.RawError, match="driven as well"):
        passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]')))


def test_cmim_accepts_a_group_just_below_the_undriven_limit(tmp_path, capsys):
    # Give the volts as numbers, not from UNDRIVEN_FRACTION, so that a change of the limit is caught
    write_cmim(tmp_path, [600e-15, 1200e-15])
    move_group_b_in_file_a(tmp_path, 0.99e-6)
    passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]')))
    value = figure(capsys, "ratio_err_pct")
    print(f"cmim: group B at 0.99 uV in file A gives ratio_err_pct {value}", flush=True)
    assert value == pytest.approx(0.0, abs=1e-9)


def test_cmim_refuses_a_group_just_above_the_undriven_limit(tmp_path):
    write_cmim(tmp_path, [600e-15, 1200e-15])
    move_group_b_in_file_a(tmp_path, 1.01e-6)
    with pytest.raises(passive.RawError, match="group B is driven as well as group A") as error:
        passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]')))
    print(f"cmim, group B at 1.01 uV in file A: {error.value}", flush=True)


@pytest.mark.parametrize("volts, refused", [(1.9e-6, False), (2.1e-6, True)])
def test_cmim_judges_an_undriven_group_against_the_drive(tmp_path, volts, refused):
    # A drive of 2 V lets an undriven plate move up to 2 uV
    write_cmim(tmp_path, [600e-15, 1200e-15], drive=2.0)
    move_group_b_in_file_a(tmp_path, volts)
    print(f"cmim: group B at {volts * 1e6:.2g} uV in file A against a 2 V drive", flush=True)
    sizes_path = write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]'))
    if refused:
        with pytest.raises(passive.RawError, match="driven as well"):
            passive.cmim(tmp_path, sizes_path)
    else:
        assert passive.cmim(tmp_path, sizes_path) == pytest.approx([600e-15, 1200e-15], rel=1e-9, abs=0)


def test_cmim_refuses_a_drive_at_zero_hertz(tmp_path):
    write_cmim(tmp_path, [600e-15, 1200e-15])

    # Set the frequency, the first variable, to 0 Hz
    set_value(tmp_path / "cmim_a.raw", 1, " 0\t0.000000000000000e+00,0.000000000000000e+00")
    with pytest.raises(passive.RawError, match="frequency 0 Hz") as error:
        passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB"]')))
    print(f"cmim, drive at 0 Hz: {error.value}", flush=True)


def run_deck(folder, bench, header):
    """Run a bench deck in `folder` with `header` lines after its title in place of its own includes."""
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    body = [line for line in (ROOT / "benches" / bench).read_text().splitlines()
            if not line.startswith(".include $ROOT")]
    (folder / "run.sp").write_text("\n".join([body[0], *header] + body[1:]) + "\n")
    print(f"running ngspice on {bench} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"}, timeout=120)
    print(result.stdout[-2000:], result.stderr[-2000:], flush=True)
    assert result.returncode == 0


def simulate(folder, bench, cells="passive_cells.spice"):
    """Run a bench deck at tt on stand-in arrays of kit devices, as signoff runs it on the extracted ones."""
    shutil.copy(CASES / cells, folder / "passive_cells.spice")
    run_deck(folder, bench, [f".lib {MODELS}/models/cornerRES.lib res_typ", f".lib {MODELS}/models/cornerCAP.lib cap_typ",
                             ".temp 27", ".include passive_cells.spice"])


def test_rsil_unit_against_the_hand_value(tmp_path, capsys):
    simulate(tmp_path, "rsil.sp")
    units = passive.rsil(tmp_path, write_sizes(tmp_path, RSIL_SIZES.format(pattern="A B C D", join="series")))

    # Add the sheet part and one metal-to-body resistance at each end
    width, length = 2.0, 10.0
    hand = RSIL_SHEET * length / (width + RSIL_WIDTH_DELTA) + 2 * RSIL_END / width
    print(f"passive: rsil unit {units[0]:.4f} ohm by ngspice, {hand:.4f} ohm by hand", flush=True)
    assert units == pytest.approx([hand] * 4, rel=0.02)
    assert figure(capsys, "ratio_err_pct") == pytest.approx(0.0, abs=1e-6)


def test_rppd_unit_against_the_hand_value(tmp_path, capsys):
    simulate(tmp_path, "rsil.sp", "passive_rppd_cells.spice")
    units = passive.rsil(tmp_path, write_sizes(tmp_path, RSIL_SIZES.format(pattern="A B C D", join="series")))

    # Add the sheet part and one metal-to-body resistance at each end
    width, length = 1.0, 4.0
    hand = RPPD_SHEET * length / (width + RPPD_WIDTH_DELTA) + 2 * RPPD_END / width
    print(f"passive: rppd unit {units[0]:.2f} ohm by ngspice, {hand:.2f} ohm by hand", flush=True)
    assert units == pytest.approx([hand] * 4, rel=0.02)


def test_cmim_groups_against_the_hand_value(tmp_path, capsys):
    simulate(tmp_path, "cmim.sp")
    found = passive.cmim(tmp_path, write_sizes(tmp_path, CMIM_SIZES.format(pattern='["BAB", "BAB"]')))

    # Add the area and perimeter parts of each 20 um unit
    side = 20.0
    unit = CMIM_AREA * side * side + CMIM_PERIMETER * 4 * side
    print(f"passive: cmim groups {found[0] * 1e15:.2f} and {found[1] * 1e15:.2f} fF by ngspice, "
          f"units of {unit * 1e15:.2f} fF by hand", flush=True)
    assert found == pytest.approx([2 * unit, 4 * unit], rel=0.02, abs=0)
    assert figure(capsys, "ratio_err_pct") == pytest.approx(0.0, abs=1e-6)
