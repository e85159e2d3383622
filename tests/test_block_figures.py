# Tests of the block reductions on synthetic raw files

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import Boltzmann

from bitrfcells import rf
from test_rf import write_raw

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "qcirc.limits.toml"
PRINTED = {"sp.s21_min_db", "sp.s21_max_db", "sp.s32_min_db", "sp.s32_max_db", "sp.iso31_db", "sp.iso12_db",
           "sp.iso23_db", "sp.iso13_db", "sp.rl11_db", "sp.rl22_db", "sp.rl33_db", "dc.idd_ma", "dc.vce_max_v",
           "p1db.p1db_in_dbm", "twotone.iip3_dbm", "noise.nf21_db", "noise.nf32_db", "stab.mu_min"}

# Distance past each limit, and how closely the printed figure must land on it
PAST = 0.01
TOLERANCE = 1e-3

# The sweeps of sp.sp and stab.sp
BAND = np.linspace(1.5e9, 2.7e9, 49)
STABILITY_SWEEP = 0.1e9 * 10 ** (np.arange(117) / 50)
LAST_STABLE_POINT = int(np.nonzero(STABILITY_SWEEP <= 20e9)[0][-1])

# Each sp figure: its element (output, input), whether it is a loss, whether the worst point is the least
SP_FIGURES = {
    "s21_min_db": ((1, 0), False, True), "s21_max_db": ((1, 0), False, False),
    "s32_min_db": ((2, 1), False, True), "s32_max_db": ((2, 1), False, False),
    "iso31_db": ((2, 0), True, True), "iso12_db": ((0, 1), True, True),
    "iso23_db": ((1, 2), True, True), "iso13_db": ((0, 2), True, True),
    "rl11_db": ((0, 0), True, True), "rl22_db": ((1, 1), True, True), "rl33_db": ((2, 2), True, True),
}

# The p1db sweep up to -7 dBm and its small-signal gain
POWERS = np.arange(-25.0, -6.0, 3.0)
GAIN = 8.0

# Two-tone levels: input a tone, fundamentals and the smaller product at port 2
TONE_INPUT = -25.0
TONE_OUTPUT = -20.0
PRODUCT_GAP = 5.0


def run(bench, folder, capsys):
    """Run a post script through the command line; return its status, printed figures and error text."""
    status = rf.main([bench, "--dir", str(folder)])
    captured = capsys.readouterr()
    figures = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", captured.out, re.MULTILINE)}
    print(f"{bench}: returned {status}\n{captured.out.strip()}\n{captured.err.strip()}", flush=True)
    return status, figures, captured.err


def ramp(count, worst, spread=1.0):
    """Zero at point `worst`, rising evenly to `spread` at the far end of the sweep."""
    return spread * np.abs(np.arange(count) - worst % count) / (count - 1)


def uneven_time(start, stop, steps):
    """Times from start to stop whose steps stray up to 40 % from the mean, as a solver's do."""
    index = np.arange(steps + 1.0)
    jitter = 0.2 * np.sin(1.7 * index)
    jitter[[0, -1]] = 0
    return start + (index + jitter) * (stop - start) / steps


def load_amplitude(dbm):
    return math.sqrt(0.1 * 10 ** (dbm / 10))


def source_amplitude(dbm):
    return math.sqrt(0.4 * 10 ** (dbm / 10))


def concatenate(path, plots):
    """Write several plots, each (plotname, vectors), into one raw file as appendwrite does."""
    text = "".join(write_raw(path, name, vectors).read_text() for name, vectors in plots)
    path.write_text(text)
    return path


# Writers of each bench's raw files

def sp_matrix(freq, name=None, value=None, worst=0):
    """A three-port that meets the specification, with sp figure `name` at `value`, worst at point `worst`."""
    levels = {(1, 0): 0.0, (2, 1): 0.0, (2, 0): -30.0, (0, 1): -30.0, (1, 2): -30.0, (0, 2): -30.0,
              (0, 0): -15.0, (1, 1): -15.0, (2, 2): -15.0}
    matrix = np.empty((len(freq), 3, 3), dtype=complex)
    for (row, column), level in levels.items():
        matrix[:, row, column] = 10 ** (level / 20) * np.exp(-2j * np.pi * freq * 0.1e-9 * (1 + row + 3 * column))
    if name is not None:
        (row, column), is_loss, is_least = SP_FIGURES[name]
        profile = value + (1 if is_least else -1) * ramp(len(freq), worst)
        magnitude = 10 ** ((-profile if is_loss else profile) / 20)
        matrix[:, row, column] = magnitude * np.exp(1j * np.angle(matrix[:, row, column]))
    return matrix


def write_sp(path, freq, matrix):
    vectors = {"frequency": freq + 0j}
    for row in range(3):
        for column in range(3):
            vectors[f"s_{row + 1}_{column + 1}"] = matrix[:, row, column]
    return write_raw(path, "SP Analysis", vectors)


def stab_matrix(freq, mu12, mu23):
    """S-matrices whose paths 1-2 and 2-3 have the stability factors `mu12` and `mu23`.

    With real positive entries every term of mu adds, so mu = (1 - a^2) / (b (1 - a^2) + cd (1 + a)) for
    S11 = a, S22 = b, S12 S21 = cd, and cd = (1 - a) (1 / mu - b).
    """
    matrix = np.full((len(freq), 3, 3), 0.01, dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 1], matrix[:, 2, 2] = 0.5, 0.3, 0.1
    matrix[:, 0, 1] = matrix[:, 1, 2] = 0.1
    matrix[:, 1, 0] = (1 - 0.5) * (1 / np.asarray(mu12) - 0.3) / 0.1
    matrix[:, 2, 1] = (1 - 0.3) * (1 / np.asarray(mu23) - 0.1) / 0.1
    return matrix


def write_balance(folder, ratio, s22, node2=None):
    """Both balance runs, with -v(noded) / v(node2) = `ratio` and port 2 reflecting `s22`."""
    if node2 is None:
        node2 = 0.4 * np.exp(-2j * np.pi * BAND * 0.3e-9)
    write_raw(folder / "balance_p1.raw", "AC Analysis",
              {"frequency": BAND + 0j, "v(xdut.node2)": node2, "v(xdut.noded)": -ratio * node2})
    write_raw(folder / "balance_p2.raw", "AC Analysis",
              {"frequency": BAND + 0j, "v(s2)": np.full(len(BAND), 2 + 0j), "v(p2)": 1 + s22 + 0j})


def write_dc(folder, idd_ma, vce, model="npn"):
    """dc.raw and dc_listing.txt of HBTs with collector-emitter voltages `vce`, in listing order.

    The first HBT hangs from vdd and the last sits on ground, so both of those node lookups are used.
    """
    nodes = {"vdd": 1.5}
    lines = ["\t* qcirc: supply current and hbt collector-emitter voltages without signal", ""]
    for number, voltage in enumerate(vce, start=1):
        collector, emitter = f"xdut.collector{number}", f"xdut.emitter{number}"
        if number == 1:
            collector = "vdd"
            nodes[emitter] = 1.5 - voltage
        elif number == len(vce):
            emitter = "0"
            nodes[collector] = voltage
        else:
            nodes[collector], nodes[emitter] = 0.3 + voltage, 0.3
        device = f"xdut.xq{number}"
        lines += [f"{75 + 3 * number:6d} : q.{device}.qnpn13g2 {collector} xdut.base{number} {emitter} {device}.s1 "
                  f"{device}.t {device}:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1",
                  f"{76 + 3 * number:6d} : .model {device}:npn13g2_nx_vbic {model} level=9 vbe_max=1.6 tnom=27",
                  f"{77 + 3 * number:6d} : r.{device}.rsub {device}.s1 0 r=   4.000000000000000e+02   "]
    lines += ["   213 : vdd vdd 0 dc    1.500000000000000e+00   ", "   207 : .end", ""]
    vectors = {"i(vdd)": -idd_ma * 1e-3, **{f"v({node})": voltage for node, voltage in nodes.items()}}
    write_raw(folder / "dc.raw", "Operating Point", vectors)
    (folder / "dc_listing.txt").write_text("\n".join(lines))


def compressing_gains(powers, point):
    """Gains in dB of a cubic stage, which loses gain in proportion to input power, 1 dB at `point` dBm."""
    return GAIN - 10 ** ((np.asarray(powers) - point) / 10)


def write_p1db(folder, powers, gains):
    """One transient a power, the last 9 periods of 2 GHz at 100 points a period."""
    plots = []
    for power, gain in zip(powers, gains):
        time = uneven_time(7.5e-9, 12e-9, 900)
        phase = 2 * np.pi * rf.COMPRESSION_FREQUENCY * time
        output = load_amplitude(power + gain)
        plots.append(("Transient Analysis", {
            "time": time, "v(s1)": source_amplitude(power) * np.sin(phase),
            "v(p2)": output * np.sin(phase - 1) + 0.05 * output * np.sin(3 * phase)}))
    concatenate(folder / "p1db.raw", plots)


def twotone_waves(time, products):
    """Source and port 2 voltages of two tones in, with the lower and upper products at `products` dBm."""
    low, high = rf.TONES
    source = source_amplitude(TONE_INPUT) * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    levels = {low: TONE_OUTPUT, high: TONE_OUTPUT, 2 * low - high: products[0], 2 * high - low: products[1]}
    output = sum(load_amplitude(level) * np.sin(2 * np.pi * frequency * time + index)
                 for index, (frequency, level) in enumerate(levels.items()))
    return source, output


def write_twotone(folder, products, points_per_period=50):
    """One 200 ns window of the tones and 1 ns of margin; 50 points a period of 2 GHz make 1.5 MB."""
    time = uneven_time(24e-9, 225e-9, round(201e-9 * 2e9 * points_per_period))
    source, output = twotone_waves(time, products)
    write_raw(folder / "twotone.raw", "Transient Analysis", {"time": time, "v(s1)": source, "v(p2)": output})


def products_for(iip3):
    """Lower and upper products for an intercept of `iip3` dBm, the lower one the larger."""
    larger = TONE_OUTPUT - 2 * (iip3 - TONE_INPUT)
    return larger, larger - PRODUCT_GAP


def noise_density(nf_db):
    """Input-referred noise density in V/sqrt(Hz) of noise figure `nf_db`."""
    return math.sqrt((10 ** (nf_db / 10) - 1) * 4 * Boltzmann * rf.T0 * rf.Z0)


def write_noise(folder, nf21, nf32, freq=(2e9,)):
    for name, figure in (("noise21.raw", nf21), ("noise32.raw", nf32)):
        density = np.full(len(freq), noise_density(figure))
        write_raw(folder / name, "Noise Spectral Density Curves",
                  {"frequency": np.array(freq), "inoise_spectrum": density, "onoise_spectrum": 0.7 * density})


def write_passing(folder, bench):
    """Raw files on which the bench's figures all meet the specification."""
    if bench == "sp":
        write_sp(folder / "sp.raw", BAND, sp_matrix(BAND))
    elif bench == "stab":
        write_sp(folder / "stab.raw", STABILITY_SWEEP, stab_matrix(STABILITY_SWEEP, 1.5, 2.0))
    elif bench == "balance":
        write_balance(folder, np.full(len(BAND), 1.01 * np.exp(0.02j)), np.full(len(BAND), 0.1))
    elif bench == "dc":
        write_dc(folder, 12.5, [1.1, 0.7, 0.9])
    elif bench == "p1db":
        write_p1db(folder, POWERS, compressing_gains(POWERS, -12.0))
    elif bench == "twotone":
        write_twotone(folder, products_for(5.0))
    elif bench == "noise":
        write_noise(folder, 6.0, 7.0)


def write_figure(folder, figure, value):
    """Raw files with `figure` at `value` and every other figure of its bench passing."""
    bench, name = figure.split(".")
    if bench == "sp":
        write_sp(folder / "sp.raw", BAND, sp_matrix(BAND, name, value, worst=len(BAND) // 2))
    elif bench == "dc" and name == "idd_ma":
        write_dc(folder, value, [1.1, 0.7, 0.9])
    elif bench == "dc":
        write_dc(folder, 12.5, [value - 0.4, value, value - 0.2])
    elif bench == "p1db":
        write_p1db(folder, POWERS, compressing_gains(POWERS, value))
    elif bench == "twotone":
        write_twotone(folder, products_for(value))
    elif bench == "noise":
        write_noise(folder, value if name == "nf21_db" else 6.0, value if name == "nf32_db" else 6.0)
    elif bench == "stab":
        mu12 = value + ramp(len(STABILITY_SWEEP), len(STABILITY_SWEEP) // 3)
        write_sp(folder / "stab.raw", STABILITY_SWEEP, stab_matrix(STABILITY_SWEEP, mu12, 1.5))


# Each row of the specification, just past each of its limits

def limit_cases():
    cases = []
    specification = tomllib.loads(LIMITS.read_text())
    for row in specification["spec"]:
        if row["figure"] not in PRINTED:
            continue
        for bound in ("min", "max"):
            if bound in row:
                cases.append(pytest.param(row["name"], row["figure"], bound, row[bound], id=f"{row['name']}-{bound}"))
    return cases


def test_every_printed_figure_has_a_row():
    covered = {case.values[1] for case in limit_cases()}
    print(f"limits: {len(limit_cases())} cases over {len(covered)} figures", flush=True)
    assert covered == PRINTED


@pytest.mark.parametrize("row, figure, bound, limit", limit_cases())
def test_just_past_the_limit(tmp_path, capsys, row, figure, bound, limit):
    target = limit - PAST if bound == "min" else limit + PAST
    write_figure(tmp_path, figure, target)
    bench, name = figure.split(".")
    status, figures, _ = run(bench, tmp_path, capsys)
    print(f"{row}: {bound} {limit:g}, aimed at {target:.6g}, printed {name} = {figures.get(name)}", flush=True)
    assert status == 0
    assert figures[name] == pytest.approx(target, abs=TOLERANCE)
    assert figures[name] < limit if bound == "min" else figures[name] > limit


# Worst point first and last

@pytest.mark.parametrize("worst", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("name", SP_FIGURES)
def test_sp_worst_point(tmp_path, capsys, name, worst):
    value = 25.5 if SP_FIGURES[name][1] else 1.25
    write_sp(tmp_path / "sp.raw", BAND, sp_matrix(BAND, name, value, worst))
    status, figures, _ = run("sp", tmp_path, capsys)
    assert status == 0
    assert figures[name] == pytest.approx(value, abs=TOLERANCE)


BALANCE_CASES = {
    # |e| falls from 0.05 at the worst point to 0.025 at the far end
    "e_max": ("e_max", 0.05, lambda spread: 1 - 0.05 * (1 - 0.5 * spread) * np.exp(0.3j), lambda spread: 0 * spread),
    # e is 0.05 throughout, and 1 + S22 is least, 0.8, at the worst point
    "eps_max": ("eps_max", 0.0625, lambda spread: 0.95 + 0 * spread, lambda spread: -0.2 + 0.4 * spread),
    "amplitude_high": ("amplitude_error_db", 0.4, lambda spread: 10 ** (0.4 * (1 - 1.5 * spread) / 20),
                       lambda spread: 0 * spread),
    "amplitude_low": ("amplitude_error_db", -0.4, lambda spread: 10 ** (-0.4 * (1 - 1.5 * spread) / 20),
                      lambda spread: 0 * spread),
    "phase_lead": ("phase_error_deg", 3.0, lambda spread: np.exp(1j * np.radians(3 * (1 - 1.5 * spread))),
                   lambda spread: 0 * spread),
    "phase_lag": ("phase_error_deg", -3.0, lambda spread: np.exp(-1j * np.radians(3 * (1 - 1.5 * spread))),
                  lambda spread: 0 * spread),
}


@pytest.mark.parametrize("worst", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("case", BALANCE_CASES)
def test_balance_worst_point(tmp_path, capsys, case, worst):
    name, expected, ratio, s22 = BALANCE_CASES[case]
    spread = ramp(len(BAND), worst)
    write_balance(tmp_path, ratio(spread), s22(spread))
    status, figures, _ = run("balance", tmp_path, capsys)
    assert status == 0
    assert figures[name] == pytest.approx(expected, abs=TOLERANCE)


@pytest.mark.parametrize("vce", [[1.1, 0.7, 0.9], [0.9, 0.7, 1.1]], ids=["first", "last"])
def test_dc_largest_hbt(tmp_path, capsys, vce):
    write_dc(tmp_path, 12.5, vce)
    status, figures, _ = run("dc", tmp_path, capsys)
    assert status == 0
    assert figures == pytest.approx({"idd_ma": 12.5, "vce_max_v": 1.1})


@pytest.mark.parametrize("worst", [0, LAST_STABLE_POINT], ids=["first", "last"])
@pytest.mark.parametrize("path", ["12", "23"])
def test_stab_least_mu(tmp_path, capsys, path, worst):
    count = len(STABILITY_SWEEP)
    opposite = LAST_STABLE_POINT - worst
    least, other = np.full(count, 1.6), np.full(count, 1.6)
    least[worst], least[opposite] = 1.1, 1.3
    other[opposite] = 1.2
    mu12, mu23 = (least, other) if path == "12" else (other, least)
    write_sp(tmp_path / "stab.raw", STABILITY_SWEEP, stab_matrix(STABILITY_SWEEP, mu12, mu23))
    status, figures, _ = run("stab", tmp_path, capsys)
    assert status == 0
    assert figures["mu_min"] == pytest.approx(1.1, abs=TOLERANCE)


def test_stab_leaves_out_the_point_past_20_ghz(tmp_path, capsys):
    # The deck's log sweep ends at 20.89 GHz, past the row's 20 GHz
    mu12 = np.full(len(STABILITY_SWEEP), 1.6)
    mu12[-1] = 0.9
    write_sp(tmp_path / "stab.raw", STABILITY_SWEEP, stab_matrix(STABILITY_SWEEP, mu12, 1.5))
    status, figures, _ = run("stab", tmp_path, capsys)
    print(f"stab: mu of 0.9 at {STABILITY_SWEEP[-1] / 1e9:.4g} GHz only gives mu_min {figures['mu_min']}", flush=True)
    assert status == 0
    assert figures["mu_min"] == pytest.approx(1.5, abs=TOLERANCE)


@pytest.mark.parametrize("larger", ["below", "above"])
def test_twotone_takes_the_larger_product(larger):
    low, high = rf.TONES
    products = (-70.0, -76.0) if larger == "below" else (-76.0, -70.0)
    time = uneven_time(20e-9, 225e-9, 41000)
    source, output = twotone_waves(time, products)

    # Take the tones and products as the twotone reduction does
    highest = 2 * high - low
    inputs, periods = rf.spectrum(time, source, rf.TWO_TONE_RESOLUTION, highest)
    outputs, _ = rf.spectrum(time, output, rf.TWO_TONE_RESOLUTION, highest)
    power = np.mean([rf.available_dbm(rf.tone(inputs, periods, rf.TWO_TONE_RESOLUTION, tone)) for tone in rf.TONES])
    fundamentals = [rf.delivered_dbm(rf.tone(outputs, periods, rf.TWO_TONE_RESOLUTION, tone)) for tone in rf.TONES]
    found = [rf.delivered_dbm(rf.tone(outputs, periods, rf.TWO_TONE_RESOLUTION, frequency))
             for frequency in (2 * low - high, highest)]
    iip3 = rf.intercept(power, fundamentals, found)
    print(f"twotone, larger product {larger}: {periods} period, {power:.4f} dBm in, products "
          f"{found[0]:.4f} and {found[1]:.4f} dBm, iip3 {iip3:.4f} dBm", flush=True)

    # Expect -25 + (-20 - -70) / 2 = 0 dBm from the larger product
    assert periods == 1
    assert power == pytest.approx(TONE_INPUT, abs=TOLERANCE)
    assert found == pytest.approx(products, abs=TOLERANCE)
    assert iip3 == pytest.approx(0.0, abs=TOLERANCE)


# Missing and garbled inputs

def drop_last_value(path):
    lines = path.read_text().rstrip("\n").split("\n")
    path.write_text("\n".join(lines[:-1]) + "\n")


def drop_vector(path, vector):
    plots = [(plot.name, {name: values for name, values in plot.vectors.items() if name != vector})
             for plot in rf.read_raw(path)]
    concatenate(path, plots)


def edit_listing(folder, old, new):
    path = folder / "dc_listing.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def refusal_cases():
    raw_files = {"sp": ["sp.raw"], "balance": ["balance_p1.raw", "balance_p2.raw"], "dc": ["dc.raw"],
                 "p1db": ["p1db.raw"], "twotone": ["twotone.raw"], "noise": ["noise21.raw", "noise32.raw"],
                 "stab": ["stab.raw"]}
    vectors = {"sp.raw": "s_2_1", "balance_p1.raw": "v(xdut.noded)", "balance_p2.raw": "v(p2)", "dc.raw": "i(vdd)",
               "p1db.raw": "v(p2)", "twotone.raw": "v(p2)", "noise21.raw": "inoise_spectrum",
               "noise32.raw": "inoise_spectrum", "stab.raw": "s_3_2"}
    for bench, files in raw_files.items():
        for file in files:
            yield bench, f"missing {file}", "no such raw file"
            yield bench, f"truncated {file}", "truncated or garbled"
            yield bench, f"no {vectors[file]} in {file}", f"no vector {vectors[file]}"
    yield "dc", "no v(xdut.emitter1) in dc.raw", "no vector v(xdut.emitter1)"
    yield "dc", "supply sinking", "not connected"
    yield "dc", "missing listing", "no such listing"
    yield "dc", "garbled line number", "unreadable listing line"
    yield "dc", "empty numbered line", "empty numbered listing line"
    yield "dc", "model without type", "model line without a type"
    yield "dc", "device cut short", "no model line for q.xdut.xq2.qnpn13g2"
    yield "dc", "no bipolar transistor", "no bipolar transistor"
    yield "dc", "pnp model", "of type pnp, not npn"
    yield "sp", "sweep 1.5 to 2.6 GHz", "does not cover"
    yield "sp", "sweep 1.6 to 2.7 GHz", "does not cover"
    yield "stab", "sweep 0.1 to 19.5 GHz", "does not cover"
    yield "stab", "sweep 0.2 to 20.9 GHz", "does not cover"
    yield "sp", "repeated frequency", "the frequencies must rise"
    yield "stab", "falling sweep", "the frequencies must rise"
    yield "p1db", "never compressing", "ends below the compression point"
    yield "p1db", "compressed at the lowest powers", "does not start in the small-signal range"
    yield "balance", "node 2 at zero", "node 2 carries no signal"
    yield "balance", "port 2 undriven", "port 2 is not driven"
    yield "noise", "two frequencies", "not at 2 GHz alone"


def damage(folder, bench, case):
    """Spoil the passing raw files of `bench` as `case` says."""
    match = re.fullmatch(r"(missing|truncated) (\w+\.raw)|no (\S+) in (\w+\.raw)", case)
    if match and match[1] == "missing":
        (folder / match[2]).unlink()
    elif match and match[1] == "truncated":
        drop_last_value(folder / match[2])
    elif match:
        drop_vector(folder / match[4], match[3])
    elif case == "supply sinking":
        write_dc(folder, -12.5, [1.1, 0.7, 0.9])
    elif case == "missing listing":
        (folder / "dc_listing.txt").unlink()
    elif case == "garbled line number":
        edit_listing(folder, "    79 : .model", "    7g : .model")
    elif case == "empty numbered line":
        edit_listing(folder, "   207 : .end", "   207 : ")
    elif case == "model without type":
        edit_listing(folder, "npn13g2_nx_vbic npn level=9 vbe_max=1.6 tnom=27", "npn13g2_nx_vbic")
    elif case == "device cut short":
        edit_listing(folder, " xdut.xq2:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1", "")
    elif case == "no bipolar transistor":
        path = folder / "dc_listing.txt"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if ": q." not in line))
    elif case == "pnp model":
        edit_listing(folder, "npn13g2_nx_vbic npn level", "npn13g2_nx_vbic pnp level")
    elif case.startswith("sweep"):
        low, high = (float(word) * 1e9 for word in case.split()[1:4:2])
        freq = np.linspace(low, high, 49) if bench == "sp" else np.geomspace(low, high, 117)
        matrix = sp_matrix(freq) if bench == "sp" else stab_matrix(freq, 1.5, 2.0)
        write_sp(folder / f"{bench}.raw", freq, matrix)
    elif case == "repeated frequency":
        freq = np.insert(BAND, len(BAND) // 2, BAND[len(BAND) // 2])
        write_sp(folder / "sp.raw", freq, sp_matrix(freq))
    elif case == "falling sweep":
        freq = STABILITY_SWEEP[::-1]
        write_sp(folder / "stab.raw", freq, stab_matrix(freq, 1.5, 2.0))
    elif case == "never compressing":
        write_p1db(folder, POWERS, compressing_gains(POWERS, 10.0))
    elif case == "compressed at the lowest powers":
        gains = compressing_gains(POWERS, -12.0)
        gains[0] += 0.3
        write_p1db(folder, POWERS, gains)
    elif case == "node 2 at zero":
        node2 = np.full(len(BAND), 0.4 + 0j)
        node2[len(BAND) // 2] = 0
        write_balance(folder, np.full(len(BAND), 1.01 + 0j), np.full(len(BAND), 0.1), node2)
    elif case == "port 2 undriven":
        silent = np.zeros(len(BAND), complex)
        write_raw(folder / "balance_p2.raw", "AC Analysis", {"frequency": BAND + 0j, "v(s2)": silent, "v(p2)": silent})
    elif case == "two frequencies":
        write_noise(folder, 6.0, 7.0, freq=(1.9e9, 2e9))


@pytest.fixture(scope="module")
def coarse_twotone(tmp_path_factory):
    """A two-tone file at 10 points a period, enough for the reduction to read it and small to spoil."""
    folder = tmp_path_factory.mktemp("twotone")
    write_twotone(folder, products_for(5.0), points_per_period=10)
    return folder / "twotone.raw"


@pytest.mark.parametrize("bench, case, message", [pytest.param(*case, id=f"{case[0]}-{case[1]}")
                                                  for case in refusal_cases()])
def test_refuses(tmp_path, capsys, coarse_twotone, bench, case, message):
    if bench == "twotone":
        (tmp_path / "twotone.raw").write_text(coarse_twotone.read_text())
    else:
        write_passing(tmp_path, bench)
    damage(tmp_path, bench, case)
    status, _, err = run(bench, tmp_path, capsys)
    print(f"{bench}, {case}: returned {status}", flush=True)
    assert status == 1
    assert f"{bench}: failed" in err and message in err


@pytest.mark.parametrize("bench", ["sp", "balance", "dc", "p1db", "twotone", "noise", "stab"])
def test_passing_files_are_read(tmp_path, capsys, bench):
    write_passing(tmp_path, bench)
    status, figures, _ = run(bench, tmp_path, capsys)
    assert status == 0 and figures


def test_sp_zero_transfer_prints_the_rest(tmp_path, capsys):
    matrix = sp_matrix(BAND)
    matrix[:, 2, 0] = 0
    write_sp(tmp_path / "sp.raw", BAND, matrix)
    status, figures, err = run("sp", tmp_path, capsys)
    assert status == 1
    assert "iso31_db came out infinite" in err
    assert set(figures) == set(SP_FIGURES) - {"iso31_db"}
    assert figures["s21_min_db"] == pytest.approx(0.0, abs=TOLERANCE)


# Sweep order and the noise frequency

MIDDLE = len(BAND) // 2

# Sweeps to refuse: frequencies that do not rise throughout, or not one row of two points or more
REFUSED_SWEEPS = {
    "falling": BAND[::-1],
    "one pair swapped": np.concatenate([BAND[:MIDDLE], BAND[[MIDDLE + 1, MIDDLE]], BAND[MIDDLE + 2:]]),
    "one point repeated": np.insert(BAND, MIDDLE, BAND[MIDDLE]),
    "one point": np.array([2e9]),
    "two rows": np.reshape(BAND, (7, 7)),
}


def test_check_sweep_takes_a_rising_sweep():
    freq = rf.check_sweep(BAND, rf.BAND, "sp")
    print(f"check_sweep: {len(freq)} rising points from {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz taken", flush=True)
    assert np.array_equal(freq, BAND)


@pytest.mark.parametrize("case", REFUSED_SWEEPS)
def test_check_sweep_refuses(case):
    with pytest.raises(ValueError, match="the frequencies must rise") as error:
        rf.check_sweep(REFUSED_SWEEPS[case], rf.BAND, "sp")
    print(f"check_sweep, {case}: {error.value}", flush=True)


# Offset of the noise run from 2 GHz, in Hz, and whether it is taken
NOISE_OFFSETS = [pytest.param(1.0, True, id="1 Hz above"), pytest.param(-1.0, True, id="1 Hz below"),
                 pytest.param(1.001, False, id="1.001 Hz above"), pytest.param(-1.001, False, id="1.001 Hz below")]


@pytest.mark.parametrize("offset, taken", NOISE_OFFSETS)
def test_noise_frequency_tolerance(tmp_path, capsys, offset, taken):
    write_noise(tmp_path, 6.0, 7.0, freq=(rf.NOISE_FREQUENCY + offset,))
    read = rf.read_plot(tmp_path / "noise21.raw", "Noise Spectral Density Curves").vector("frequency")[0].real
    status, figures, err = run("noise", tmp_path, capsys)
    print(f"noise run at 2 GHz {offset:+g} Hz, read back {read - rf.NOISE_FREQUENCY:+.6f} Hz off: returned {status}",
          flush=True)
    assert abs(read - rf.NOISE_FREQUENCY) == pytest.approx(abs(offset), abs=1e-5)
    if taken:
        assert status == 0
        assert figures == pytest.approx({"nf21_db": 6.0, "nf32_db": 7.0}, abs=TOLERANCE)
    else:
        assert status == 1
        assert "noise: failed" in err and "not at 2 GHz alone" in err


# Hand values

def test_sp_figures_by_hand():
    # |S21| = 0.5 is -6.0206 dB, |S31| = 0.01 is 40 dB of isolation, |S11| = 0.1 is 20 dB of return loss
    matrix = np.full((3, 3, 3), 0.02 + 0j)
    matrix[:, 1, 0], matrix[:, 2, 0], matrix[:, 0, 0] = 0.5, 0.01j, -0.1
    figures = rf.sparameter_figures(matrix)
    print(f"sparameter_figures: {figures}", flush=True)
    assert figures["s21_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["iso31_db"] == pytest.approx(40.0)
    assert figures["rl11_db"] == pytest.approx(20.0)


def test_balance_figures_by_hand():
    # v(noded) = -0.9 v(node2) gives e = 0.1, with S22 = 0.25 eps = 0.08, and -0.9151 dB of amplitude error
    figures = rf.balance_figures([0.4], [-0.36], [0.25])
    print(f"balance_figures: {figures}", flush=True)
    assert figures == pytest.approx({"e_max": 0.1, "eps_max": 0.08, "amplitude_error_db": 20 * math.log10(0.9),
                                     "phase_error_deg": 0.0})


def test_stability_factor_by_hand():
    # S11 = 0.5, S21 = 2, S12 = 0.1, S22 = 0.3: delta = 0.15 - 0.2 = -0.05,
    # |S22 - delta S11*| = 0.3 + 0.025 = 0.325, |S12 S21| = 0.2, mu = 0.75 / 0.525 = 10 / 7
    matrix = stab_matrix([2e9], 10 / 7, 2.0)
    assert matrix[0, 1, 0] == pytest.approx(2.0)
    mu = rf.stability_factor(matrix, 0, 1)[0]
    print(f"stability_factor: {mu:.6f}, hand value {10 / 7:.6f}", flush=True)
    assert mu == pytest.approx(10 / 7, rel=1e-12)


def test_tone_of_a_sine_on_an_uneven_grid():
    time = uneven_time(7.5e-9, 12e-9, 900)
    amplitudes, periods = rf.spectrum(time, 0.1 * np.sin(2 * np.pi * 2e9 * time + 0.4), 2e9, 2e9)
    amplitude = abs(rf.tone(amplitudes, periods, 2e9, 2e9))
    print(f"tone: {periods} periods, amplitude {amplitude:.7f} V", flush=True)
    assert periods == 9
    assert amplitude == pytest.approx(0.1, abs=1e-4)


def test_compression_point_by_hand():
    # The gain loses 1 dB at -10 dBm and in proportion to input power, so the line through the two lowest
    # powers meets zero power at the small-signal gain
    point, small_signal = rf.compression_point(POWERS, compressing_gains(POWERS, -10.0))
    print(f"compression_point: {point:.6f} dBm, small-signal gain {small_signal:.6f} dB", flush=True)
    assert point == pytest.approx(-10.0, abs=1e-9)
    assert small_signal == pytest.approx(GAIN, abs=1e-9)


@pytest.mark.parametrize("products", [(-70.0, -75.0), (-75.0, -70.0)])
def test_intercept_by_hand(products):
    # -25 dBm in, -20 dBm out, -70 dBm products: -25 + (-20 + 70) / 2 = 0 dBm
    iip3 = rf.intercept(-25.0, [-20.0, -20.0], products)
    print(f"intercept with products {products}: {iip3:.6g} dBm", flush=True)
    assert iip3 == pytest.approx(0.0)


def test_noise_figure_of_the_source_noise():
    # An input noise equal to the source's own doubles the noise power, 10 log10(2) = 3.0103 dB
    density = math.sqrt(4 * Boltzmann * 290 * 50)
    nf = rf.noise_figure_db(density)
    print(f"noise_figure_db({density:.4e} V/sqrt(Hz)) = {nf:.5f} dB", flush=True)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nf == pytest.approx(3.0103, abs=1e-4)
