# Tests of the RF bench figures

import math

import numpy as np
import pytest

from bitrfcells import rf, sizes

# Hybrid-pi model of one half: fT = gm / (2 pi (C_pi + C_mu)) by the hand formula
GM = 0.3
BETA = 500
FT = 250e9
C_TOTAL = GM / (2 * math.pi * FT)
C_MU = C_TOTAL / 10

# The bench sweep, ac dec 20 1e9 1e12
SWEEP = np.logspace(9, 12, 61)

SIZES_TEXT = "[hbt_pair]\nnx = 4\n"


def hybrid_pi(freq):
    """Base and collector AC currents of the model for 1 V of base-emitter drive."""
    omega = 2 * math.pi * freq
    return GM / BETA + 1j * omega * C_TOTAL, GM - 1j * omega * C_MU


def write_raw(path, plotname, vectors):
    """Write `vectors` (name: values) as one plot of an ngspice ASCII raw file."""
    columns = [np.atleast_1d(values) for values in vectors.values()]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    lines = ["Title: * tests/test_rf.py", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(columns)}",
             f"No. Points: {len(columns[0])}", "Variables:"]
    for index, name in enumerate(vectors):
        kind = "frequency" if name == "frequency" else "current"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(len(columns[0])):
        for index, column in enumerate(columns):
            value = column[point]
            word = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
            lines.append(f" {point}\t{word}" if index == 0 else f"\t{word}")
    path.write_text("\n".join(lines) + "\n\n")
    return path


def write_bench(folder, fingers=16, mismatch=0.0051):
    """Write pair_op.raw and pair_ac.raw as the bench would at 1 mA per finger."""
    mean = fingers * 1e-3 / 2 * BETA / (BETA + 1)
    collector_a, collector_b, base = mean * (1 + mismatch / 2), mean * (1 - mismatch / 2), mean / BETA
    write_raw(folder / "pair_op.raw", "Operating Point",
              {"i(vba)": -base, "i(vbb)": -base, "i(vca)": collector_a, "i(vcb)": collector_b})
    base_ac, collector_ac = hybrid_pi(SWEEP)
    write_raw(folder / "pair_ac.raw", "AC Analysis",
              {"frequency": SWEEP + 0j, "i(vba)": -base_ac, "i(vca)": collector_ac})
    return folder


def write_sizes(tmp_path, text=SIZES_TEXT):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_transit_frequency_of_hybrid_pi():
    base, collector = hybrid_pi(SWEEP)
    ft = rf.transit_frequency(SWEEP, collector / base)
    print(f"transit_frequency: {ft / 1e9:.4g} GHz, hand value {FT / 1e9:.4g} GHz", flush=True)
    assert ft == pytest.approx(FT, rel=0.03)


def test_transit_frequency_refuses_sparse_sweep():
    # One point a decade leaves two segments on the -20 dB/decade slope, below the three needed
    freq = np.logspace(9, 12, 4)
    base, collector = hybrid_pi(freq)
    with pytest.raises(ValueError, match="fewer than 3") as error:
        rf.transit_frequency(freq, collector / base)
    print(f"transit_frequency, one point a decade: {error.value}", flush=True)


def test_transit_frequency_refuses_a_repeated_frequency():
    freq = np.insert(SWEEP, 30, SWEEP[30])
    base, collector = hybrid_pi(freq)
    with pytest.raises(ValueError, match="rising") as error:
        rf.transit_frequency(freq, collector / base)
    print(f"transit_frequency, {freq[30]:.4g} Hz twice: {error.value}", flush=True)


@pytest.mark.parametrize("ic_a, ic_b, percent", [
    (8.1e-3, 7.9e-3, 2.5), (7.9e-3, 8.1e-3, 2.5),
    # Just past the 0.5 % limit of the specification
    (1.00255e-3, 0.99745e-3, 0.51), (0.99745e-3, 1.00255e-3, 0.51)])
def test_ic_mismatch_hand_value(ic_a, ic_b, percent):
    mismatch = rf.ic_mismatch_pct(ic_a, ic_b)
    print(f"ic_mismatch_pct({ic_a:g}, {ic_b:g}) = {mismatch:.6g}, hand value {percent}", flush=True)
    assert mismatch == pytest.approx(percent, rel=1e-6)


@pytest.mark.parametrize("ic_a, ic_b", [(0, 8e-3), (8e-3, 0), (-8e-3, 8e-3), (8e-3, -8e-3),
                                        (math.nan, 8e-3), (8e-3, math.inf)])
def test_ic_mismatch_refuses(ic_a, ic_b):
    with pytest.raises(ValueError) as error:
        rf.ic_mismatch_pct(ic_a, ic_b)
    print(f"ic_mismatch_pct({ic_a}, {ic_b}): {error.value}", flush=True)


@pytest.mark.parametrize("case", ["missing file", "empty file", "binary file", "truncated", "not a number",
                                  "not finite", "missing plot", "missing vector", "no points",
                                  "variable count"])
def test_read_plot_refuses(tmp_path, case):
    path = write_raw(tmp_path / "pair_op.raw", "Operating Point", {"i(vca)": 8e-3, "i(vcb)": 7.9e-3})
    text = path.read_text()
    last = text.rstrip("\n").rpartition("\n")[0]  # all but the value of i(vcb)
    plotname, vector = "Operating Point", "i(vcb)"
    if case == "missing file":
        path.unlink()
    elif case == "empty file":
        path.write_text("")
    elif case == "binary file":
        header = text.partition("Values:\n")[0]
        path.write_bytes(header.encode() + b"Binary:\n" + np.array([8e-3, 7.9e-3]).tobytes())
    elif case == "truncated":
        path.write_text(last + "\n")
    elif case == "not a number":
        path.write_text(last + "\n\t7.9mA\n")
    elif case == "not finite":
        path.write_text(last + "\n\tnan\n")
    elif case == "missing plot":
        plotname = "AC Analysis"
    elif case == "missing vector":
        vector = "i(vba)"
    elif case == "no points":
        path.write_text(text.partition("Values:")[0].replace("No. Points: 1", "No. Points: 0") + "Values:\n")
    elif case == "variable count":
        # Drop i(vcb) from the list alone, so the values still fit the count of two and only the list is short
        path.write_text(text.replace("\t1\ti(vcb)\tcurrent\n", ""))
        vector = "i(vca)"
    with pytest.raises(rf.RawError) as error:
        rf.read_plot(path, plotname).vector(vector)
    print(f"read_plot, {case}: {error.value}", flush=True)


def test_pair_prints_figures(tmp_path, capsys):
    rf.pair(write_bench(tmp_path), write_sizes(tmp_path))
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    with capsys.disabled():
        print(f"pair: ft_ghz {figures['ft_ghz']}, ic_mismatch_pct {figures['ic_mismatch_pct']}", flush=True)
    assert float(figures["ft_ghz"]) == pytest.approx(FT / 1e9, rel=0.03)
    assert float(figures["ic_mismatch_pct"]) == pytest.approx(0.51, rel=1e-5)


@pytest.mark.parametrize("nx", [3, 5])
def test_pair_refuses_other_finger_count(tmp_path, nx):
    with pytest.raises(rf.RawError, match="finger count") as error:
        rf.pair(write_bench(tmp_path, fingers=4 * nx), write_sizes(tmp_path))
    print(f"pair, bench at nx {nx} against sizes nx 4: {error.value}", flush=True)


@pytest.mark.parametrize("text", [None, "[hbt_pair]\nnx = \n", "[hbt_pair]\nny = 4\n", "hbt_pair = 4\n"],
                         ids=["missing", "garbled", "no nx", "not a table"])
def test_pair_refuses_bad_sizes(tmp_path, text):
    path = tmp_path / "sizes.toml" if text is None else write_sizes(tmp_path, text)
    with pytest.raises(sizes.SizeError) as error:
        rf.pair(write_bench(tmp_path), path)
    print(f"pair, sizes {text!r}: {error.value}", flush=True)


def test_main_fails_without_raw_files(tmp_path, capsys):
    code = rf.main(["pair", "--dir", str(tmp_path)])
    err = capsys.readouterr().err
    with capsys.disabled():
        print(f"main on an empty folder: returned {code}, {err.strip()}", flush=True)
    assert code == 1
    assert "pair: failed" in err and "no such raw file" in err
