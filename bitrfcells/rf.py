# RF bench figures

import argparse
import inspect
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN
from scipy.interpolate import CubicSpline

from bitrfcells import sizes

CURRENT_PER_FINGER = 1e-3
INSTANCES_PER_PAIR = 4

# The sum of the four terminal currents must equal the emitter source within this fraction.
FINGER_CURRENT_TOLERANCE = 0.01

# Local slope window that counts as the -20 dB/decade region of |h21|
SLOPE_DB_PER_DECADE = -20.0
SLOPE_TOLERANCE = 1.0
MINIMUM_SEGMENTS = 3


class RawError(Exception):
    pass


@dataclass
class Plot:
    path: Path
    name: str
    vectors: dict = field(default_factory=dict)

    def vector(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"{self.path}: plot '{self.name}' has no vector {name} "
                           f"(it has: {', '.join(self.vectors) or 'none'})") from None


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    text = path.read_text(errors="replace")
    blocks = []
    for line in text.splitlines(keepends=True):
        if line.startswith("Title:"):
            blocks.append([])
        if not blocks:
            raise RawError(f"{path}: does not begin with 'Title:', so it is no ngspice raw file")
        blocks[-1].append(line)
    if not blocks:
        raise RawError(f"{path}: the file is empty")
    return [_read_plot(path, "".join(block)) for block in blocks]


def _read_plot(path, text):
    header, separator, body = text.partition("\nValues:\n")
    if not separator:
        if "\nBinary:\n" in text:
            raise RawError(f"{path}: a binary raw file; write it with 'set filetype=ascii'")
        raise RawError(f"{path}: a plot has no 'Values:' section")

    # Read the header
    fields, names = {}, []
    lines = header.split("\n")
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split() for entry in lines[number + 1:]]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: unreadable header line '{line}'")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header lacks a readable 'No. Variables' or 'No. Points'") from None
    if len(names) != count or any(len(entry) < 3 or entry[0] != str(index) for index, entry in enumerate(names)):
        raise RawError(f"{path}: the header lists {len(names)} variables in place of {count}")
    is_complex = "complex" in fields.get("Flags", "")

    # Read the values, one index and one entry per variable for each point
    words = body.split()
    if len(words) != points * (count + 1):
        raise RawError(f"{path}: {len(words)} words of values where {points} points of {count} variables "
                       f"need {points * (count + 1)}; the file is truncated or garbled")
    if points == 0:
        raise RawError(f"{path}: a plot holds no points")
    table = np.reshape(np.array(words, dtype=object), (points, count + 1))
    if [str(index) for index in range(points)] != list(table[:, 0]):
        raise RawError(f"{path}: the point numbers are out of order, so the values are garbled")
    vectors = {}
    for column, entry in enumerate(names, start=1):
        try:
            values = [_number(word, is_complex) for word in table[:, column]]
        except ValueError:
            raise RawError(f"{path}: vector {entry[1]} holds a value that is no number") from None
        vectors[entry[1].lower()] = np.array(values, dtype=complex if is_complex else float)
    return Plot(path, fields.get("Plotname", ""), vectors)


def _number(word, is_complex):
    parts = word.split(",")
    if len(parts) != (2 if is_complex else 1):
        raise ValueError(word)
    values = [float(part) for part in parts]
    if not all(map(math.isfinite, values)):
        raise ValueError(word)
    return complex(*values) if is_complex else values[0]


def read_plot(path, name):
    plots = [plot for plot in read_raw(path) if plot.name.lower() == name.lower()]
    if not plots:
        raise RawError(f"{path}: no plot named '{name}'")
    return plots[-1]


def ic_mismatch_pct(ic_a, ic_b):
    currents = [float(ic_a), float(ic_b)]
    if not all(math.isfinite(current) and current > 0 for current in currents):
        raise ValueError(f"collector currents {currents[0]:.6g} A and {currents[1]:.6g} A: both must be positive")
    return abs(currents[0] - currents[1]) / (sum(currents) / 2) * 100


def transit_frequency(freq, h21):
    """fT in Hz, extrapolated along -20 dB/decade from where |h21| falls at that rate.

    Each pair of neighbouring points whose slope lies within SLOPE_TOLERANCE of -20 dB/decade, with |h21| above 1
    at both, gives fT = f |h21| at their geometric middle. The median of those products is returned. The crossing of
    |h21| = 1 is not used, because base-collector feed-forward flattens |h21| there and moves the crossing up.
    """
    freq, magnitude = np.asarray(freq, dtype=float), np.abs(np.asarray(h21))
    if freq.ndim != 1 or freq.shape != magnitude.shape or len(freq) < MINIMUM_SEGMENTS + 1:
        raise ValueError(f"need at least {MINIMUM_SEGMENTS + 1} points of frequency and h21 of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise ValueError("frequency or h21 holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(magnitude <= 0):
        raise ValueError("frequencies must be positive and rising, and |h21| positive")

    # Find the segments that fall at -20 dB/decade
    gain_db = 20 * np.log10(magnitude)
    slopes = np.diff(gain_db) / np.diff(np.log10(freq))
    chosen = (np.abs(slopes - SLOPE_DB_PER_DECADE) <= SLOPE_TOLERANCE) & (magnitude[:-1] > 1) & (magnitude[1:] > 1)
    if np.count_nonzero(chosen) < MINIMUM_SEGMENTS:
        raise ValueError(f"|h21| falls at -20 dB/decade (within {SLOPE_TOLERANCE:g} dB) above unity on "
                         f"{np.count_nonzero(chosen)} segments, fewer than {MINIMUM_SEGMENTS}; slopes seen run from "
                         f"{slopes.min():.3g} to {slopes.max():.3g} dB/decade, so extend or refine the sweep")

    # Extrapolate each to unity gain
    middle = np.sqrt(freq[:-1] * freq[1:]) * np.sqrt(magnitude[:-1] * magnitude[1:])
    return float(np.median(middle[chosen]))


def pair(folder, sizes_path=sizes.SIZES):
    folder = Path(folder)
    nx = sizes.emitters("hbt_pair", sizes_path)
    fingers = INSTANCES_PER_PAIR * nx
    print(f"pair: {fingers} emitter fingers from {sizes_path} (nx {nx})", flush=True)

    # Check the bias against the finger count
    operating = read_plot(folder / "pair_op.raw", "Operating Point")
    collector_a, collector_b = operating.vector("i(vca)")[0], operating.vector("i(vcb)")[0]
    base_a, base_b = -operating.vector("i(vba)")[0], -operating.vector("i(vbb)")[0]
    emitter = collector_a + collector_b + base_a + base_b
    expected = fingers * CURRENT_PER_FINGER
    if abs(emitter / expected - 1) > FINGER_CURRENT_TOLERANCE:
        raise RawError(f"{folder}: the bench drew {emitter * 1e3:.4g} mA from the emitter, not the {expected * 1e3:.4g} mA "
                       f"of {fingers} fingers at 1 mA, so its finger count differs from {sizes_path}")
    print(f"pair: collector currents {collector_a * 1e3:.6g} mA and {collector_b * 1e3:.6g} mA", flush=True)

    # Take h21 of half A
    ac = read_plot(folder / "pair_ac.raw", "AC Analysis")
    freq = ac.vector("frequency").real
    h21 = ac.vector("i(vca)") / -ac.vector("i(vba)")
    ft = transit_frequency(freq, h21)

    print(f"ft_ghz = {ft / 1e9:.6g}")
    print(f"ic_mismatch_pct = {ic_mismatch_pct(collector_a, collector_b):.6g}")


# Block benches: 50 ohm ports, the band and the test frequencies
Z0 = 50.0
T0 = 290.0
BAND = (1.5e9, 2.7e9)
STABILITY_BAND = (0.1e9, 20e9)
COMPRESSION_FREQUENCY = 2e9
TONES = (1.995e9, 2.005e9)

# Largest frequency of which both tones and both third-order products are multiples
TWO_TONE_RESOLUTION = 5e6
NOISE_FREQUENCY = 2e9

# Sweeps may start or end this fraction away from the named edge
EDGE_TOLERANCE = 1e-6

# Figures of the sp bench: name, output port, input port (0 based)
TRANSMISSION = {"s21": (1, 0), "s32": (2, 1)}
ISOLATION = {"iso31": (2, 0), "iso12": (0, 1), "iso23": (1, 2), "iso13": (0, 2)}
RETURN_LOSS = {"rl11": (0, 0), "rl22": (1, 1), "rl33": (2, 2)}

# Through paths for the stability factor: input port, output port
THROUGH_PATHS = ((0, 1), (1, 2))

# Compression sweep: gain change between the two lowest powers that still counts as small-signal
SMALL_SIGNAL_TOLERANCE_DB = 0.2
MINIMUM_PERIODS = 4
SAMPLES_PER_PERIOD = 64


def magnitude_db(values):
    """20 log10 |values|, -inf where a value is exactly zero."""
    magnitude = np.abs(np.asarray(values))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


def dbm(watts):
    """Power in dBm, -inf for none."""
    return 10 * math.log10(watts * 1e3) if watts > 0 else -math.inf


def check_sweep(freq, band, what):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{what}: the frequencies must rise, at two points or more")
    low, high = band
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(f"{what}: the sweep runs from {freq[0] / 1e9:.6g} to {freq[-1] / 1e9:.6g} GHz and does not "
                         f"cover {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    return freq


def read_sparameters(path, band):
    """Frequencies and S-matrices (points x 3 x 3) within `band` from the plot of an ngspice sp analysis."""
    plot = read_plot(path, "SP Analysis")
    freq = check_sweep(plot.vector("frequency").real, band, path)
    matrix = np.empty((len(freq), 3, 3), dtype=complex)
    for row in range(3):
        for column in range(3):
            matrix[:, row, column] = plot.vector(f"s_{row + 1}_{column + 1}")

    # Drop the points that a log sweep takes past the band's edge
    low, high = band
    inside = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    return freq[inside], matrix[inside]


def sparameter_figures(matrix):
    """The sp bench's figures in dB, each the worst over the points of `matrix` (points x 3 x 3)."""
    matrix = np.asarray(matrix)
    if matrix.ndim != 3 or matrix.shape[1:] != (3, 3) or len(matrix) == 0:
        raise ValueError(f"S-matrices of shape {matrix.shape}, not points x 3 x 3")
    figures = {}
    for name, (output, source) in TRANSMISSION.items():
        gain = magnitude_db(matrix[:, output, source])
        figures[f"{name}_min_db"] = float(gain.min())
        figures[f"{name}_max_db"] = float(gain.max())
    for name, (output, source) in {**ISOLATION, **RETURN_LOSS}.items():
        figures[f"{name}_db"] = float(-magnitude_db(matrix[:, output, source]).max())
    return figures


def print_figures(figures, bench):
    """Print each figure as 'name = number'; a figure that is not finite stops the bench."""
    unbounded = [name for name, value in figures.items() if not math.isfinite(value)]
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value + 0.0:.6g}")
    if unbounded:
        raise ValueError(f"{bench}: {', '.join(unbounded)} came out infinite, from a signal of exactly zero, "
                         "which no circuit with parasitics gives; the block is open or the deck wrong")


def write_touchstone(folder, name, freq, matrix):
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=matrix, z0=Z0, name=name)
    network.write_touchstone(str(Path(folder) / name))


def sp(folder):
    folder = Path(folder)
    freq, matrix = read_sparameters(folder / "sp.raw", BAND)
    write_touchstone(folder, "qcirc", freq, matrix)
    print(f"sp: {len(freq)} points from {freq[0] / 1e9:.6g} to {freq[-1] / 1e9:.6g} GHz, "
          f"written to {folder / 'qcirc.s3p'}", flush=True)
    figures = sparameter_figures(matrix)
    print_figures(figures, "sp")
    return figures


def balance_figures(node2, noded, s22):
    """Balance error e = 1 + v(noded) / v(node2) and eps = e / (1 + S22), with the worst of each over the band.

    The amplitude and phase errors are those of -v(noded) against v(node2), each the one of largest magnitude,
    with its sign.
    """
    node2, noded, s22 = (np.asarray(values, dtype=complex) for values in (node2, noded, s22))
    if not node2.shape == noded.shape == s22.shape or node2.ndim != 1 or len(node2) == 0:
        raise ValueError("node 2, node d and S22 must hold one value at each of the same points")
    if np.any(node2 == 0):
        raise ValueError("node 2 carries no signal at some point, so the balance is undefined")
    if np.any(1 + s22 == 0):
        raise ValueError("1 + S22 is zero at some point (port 2 shorted), so eps is undefined")
    ratio = -noded / node2
    error = 1 - ratio
    amplitude = magnitude_db(ratio)
    phase = np.degrees(np.angle(ratio))
    return {
        "e_max": float(np.abs(error).max()),
        "amplitude_error_db": float(amplitude[np.argmax(np.abs(amplitude))]),
        "phase_error_deg": float(phase[np.argmax(np.abs(phase))]),
        "eps_max": float(np.abs(error / (1 + s22)).max()),
    }


def balance(folder):
    folder = Path(folder)

    # Read both sense nodes with port 1 driven
    driven1 = read_plot(folder / "balance_p1.raw", "AC Analysis")
    freq = check_sweep(driven1.vector("frequency").real, BAND, driven1.path)
    node2, noded = driven1.vector("v(xdut.node2)"), driven1.vector("v(xdut.noded)")

    # Take S22 with port 2 driven, its incident wave half the source voltage
    driven2 = read_plot(folder / "balance_p2.raw", "AC Analysis")
    if not np.array_equal(driven2.vector("frequency").real, freq):
        raise RawError(f"{folder}: the two balance runs are not at the same frequencies")
    incident = driven2.vector("v(s2)") / 2
    if np.any(incident == 0):
        raise RawError(f"{folder}: port 2 is not driven in balance_p2.raw")
    s22 = driven2.vector("v(p2)") / incident - 1

    figures = balance_figures(node2, noded, s22)
    worst = int(np.argmax(np.abs(1 + noded / node2)))
    print(f"balance: largest e at {freq[worst] / 1e9:.6g} GHz, S22 there {abs(s22[worst]):.4g} at "
          f"{math.degrees(np.angle(s22[worst])):.4g} degrees", flush=True)
    print_figures(figures, "balance")
    return figures


def read_listing(path):
    """Each HBT of an expanded ngspice listing: name, collector node, emitter node."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such listing")
    models, devices = {}, []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\d+\s*:\s*(.*)$", line)
        if not match:
            if line.strip() and not line.lstrip().startswith("*"):
                raise RawError(f"{path}: unreadable listing line '{line.strip()}'")
            continue
        words = match.group(1).split()
        if not words:
            raise RawError(f"{path}: an empty numbered listing line")
        if words[0].lower() == ".model":
            if len(words) < 3:
                raise RawError(f"{path}: a model line without a type: '{line.strip()}'")
            models[words[1].lower()] = words[2].lower()
        elif words[0].lower().startswith("q"):
            devices.append([word.lower() for word in words])
    if not devices:
        raise RawError(f"{path}: the listing holds no bipolar transistor")

    # Find each device's model after its three to five nodes
    hbts = []
    for words in devices:
        model = next((word for word in words[4:7] if word in models), None)
        if model is None:
            raise RawError(f"{path}: no model line for {words[0]}")
        if models[model] != "npn":
            raise RawError(f"{path}: {words[0]} is of type {models[model]}, not npn")
        hbts.append((words[0], words[1], words[3]))
    return hbts


def node_voltage(plot, node):
    if node in ("0", "gnd"):
        return 0.0
    return float(plot.vector(f"v({node})")[0])


def dc(folder):
    folder = Path(folder)
    operating = read_plot(folder / "dc.raw", "Operating Point")

    # Take the supply current, which flows out of the source's plus terminal
    idd = -float(operating.vector("i(vdd)")[0])
    if idd <= 0:
        raise RawError(f"{folder}: the supply delivers {idd * 1e3:.4g} mA, so the block is not connected to it")

    # Take each HBT's collector-emitter voltage at its terminals
    voltages = {name: node_voltage(operating, collector) - node_voltage(operating, emitter)
                for name, collector, emitter in read_listing(folder / "dc_listing.txt")}
    worst = max(voltages, key=voltages.get)
    print(f"dc: {len(voltages)} HBTs, largest collector-emitter voltage at {worst}", flush=True)

    figures = {"idd_ma": idd * 1e3, "vce_max_v": voltages[worst]}
    print_figures(figures, "dc")
    return figures


def spectrum(time, values, resolution, highest):
    """Complex peak amplitude of each multiple of `resolution` in Hz, over the last whole periods of the run.

    The window is resampled at SAMPLES_PER_PERIOD points a period of `highest`, the top frequency of interest.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise ValueError("a transient needs rising times and one value at each")
    period = 1 / resolution
    periods = math.floor((time[-1] - time[0]) / period * (1 + 1e-9))
    if periods < 1:
        raise ValueError(f"the transient keeps {(time[-1] - time[0]) * 1e9:.4g} ns, less than one period of "
                         f"{period * 1e9:.4g} ns")

    # Resample the window uniformly, then take the FFT
    count = periods * math.ceil(highest / resolution) * SAMPLES_PER_PERIOD
    start = time[-1] - periods * period
    uniform = start + np.arange(count) * (periods * period / count)
    resampled = CubicSpline(time, values)(uniform)
    return np.fft.rfft(resampled) * 2 / count, periods


def tone(amplitudes, periods, resolution, frequency):
    """Amplitude of `frequency` from a spectrum of `periods` periods of `resolution`."""
    index = frequency / resolution * periods
    if abs(index - round(index)) > 1e-6:
        raise ValueError(f"{frequency / 1e9:.6g} GHz falls between the bins of the window")
    return amplitudes[int(round(index))]


def compression_point(powers_dbm, gains_db):
    """Input power at which the gain first falls 1 dB below its small-signal value.

    A cubic compression takes off gain in dB in proportion to the input power in watts. The small-signal gain is
    therefore extrapolated to zero power along the line through the two lowest powers, and the crossing is
    interpolated in linear power.
    """
    powers, gains = np.asarray(powers_dbm, dtype=float), np.asarray(gains_db, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape or len(powers) < 3:
        raise ValueError("the compression sweep needs three powers or more, each with a gain")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise ValueError("a power or gain of the compression sweep is not finite")
    if np.any(np.diff(powers) <= 0):
        raise ValueError("the input powers of the compression sweep must rise")
    if abs(gains[1] - gains[0]) > SMALL_SIGNAL_TOLERANCE_DB:
        raise ValueError(f"the gain moves {gains[1] - gains[0]:.3g} dB between the two lowest powers, so the sweep "
                         "does not start in the small-signal range")
    linear = 10 ** (powers / 10)
    small_signal = gains[0] - (gains[1] - gains[0]) * linear[0] / (linear[1] - linear[0])
    target = small_signal - 1
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise ValueError(f"the gain falls no more than {small_signal - gains.min():.3g} dB up to {powers[-1]:.4g} dBm, "
                         "so the sweep ends below the compression point")
    upper = below[0]
    if upper == 0:
        raise ValueError("the gain at the lowest power is already 1 dB below the small-signal gain")
    fraction = (target - gains[upper - 1]) / (gains[upper] - gains[upper - 1])
    return 10 * math.log10(linear[upper - 1] + fraction * (linear[upper] - linear[upper - 1])), small_signal


def available_dbm(source_amplitude):
    """Available power of a source of this open-circuit peak voltage behind 50 ohm."""
    return dbm(abs(source_amplitude) ** 2 / (8 * Z0))


def delivered_dbm(load_amplitude):
    """Power of this peak voltage in a 50 ohm load."""
    return dbm(abs(load_amplitude) ** 2 / (2 * Z0))


def p1db(folder):
    folder = Path(folder)
    plots = read_raw(folder / "p1db.raw")
    powers, gains = [], []
    for plot in plots:
        if plot.name.lower() != "transient analysis":
            raise RawError(f"{plot.path}: a plot '{plot.name}' in place of a transient")
        time = plot.vector("time").real
        results = []
        for node in ("v(s1)", "v(p2)"):
            amplitudes, periods = spectrum(time, plot.vector(node).real, COMPRESSION_FREQUENCY,
                                           COMPRESSION_FREQUENCY)
            if periods < MINIMUM_PERIODS:
                raise RawError(f"{plot.path}: {periods} periods kept, fewer than {MINIMUM_PERIODS}")
            results.append(tone(amplitudes, periods, COMPRESSION_FREQUENCY, COMPRESSION_FREQUENCY))
        if results[0] == 0 or results[1] == 0:
            raise RawError(f"{plot.path}: the source or port 2 carries nothing at 2 GHz")
        powers.append(available_dbm(results[0]))
        gains.append(delivered_dbm(results[1]) - powers[-1])
        print(f"p1db: {powers[-1]:8.3f} dBm in, gain {gains[-1]:.4f} dB", flush=True)

    point, small_signal = compression_point(powers, gains)
    figures = {"p1db_in_dbm": point, "gain_db": small_signal}
    print_figures(figures, "p1db")
    return figures


def intercept(input_dbm, fundamentals_dbm, products_dbm):
    """Input third-order intercept from one two-tone point: the mean fundamental against the larger product."""
    fundamental = float(np.mean(fundamentals_dbm))
    product = max(products_dbm)
    if not math.isfinite(product):
        raise ValueError("no third-order product at all, so the intercept is unbounded")
    return input_dbm + (fundamental - product) / 2


def twotone(folder):
    folder = Path(folder)
    plot = read_plot(folder / "twotone.raw", "Transient Analysis")
    time = plot.vector("time").real
    low, high = TONES

    # Take both tones at the source and both tones and products at port 2
    highest = 2 * high - low
    source, periods = spectrum(time, plot.vector("v(s1)").real, TWO_TONE_RESOLUTION, highest)
    output, _ = spectrum(time, plot.vector("v(p2)").real, TWO_TONE_RESOLUTION, highest)
    inputs = [available_dbm(tone(source, periods, TWO_TONE_RESOLUTION, frequency)) for frequency in TONES]
    if abs(inputs[0] - inputs[1]) > 0.1:
        raise RawError(f"{plot.path}: the tones enter at {inputs[0]:.3f} and {inputs[1]:.3f} dBm, not at one power")
    fundamentals = [delivered_dbm(tone(output, periods, TWO_TONE_RESOLUTION, frequency)) for frequency in TONES]
    products = [delivered_dbm(tone(output, periods, TWO_TONE_RESOLUTION, frequency))
                for frequency in (2 * low - high, highest)]
    print(f"twotone: {np.mean(inputs):.3f} dBm a tone in, {np.mean(fundamentals):.3f} dBm a tone out, "
          f"products at {products[0]:.3f} and {products[1]:.3f} dBm", flush=True)

    figures = {"iip3_dbm": intercept(float(np.mean(inputs)), fundamentals, products)}
    print_figures(figures, "twotone")
    return figures


def noise_figure_db(input_noise):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of a noiseless 50 ohm source at T0."""
    if not math.isfinite(input_noise) or input_noise < 0:
        raise ValueError(f"input noise {input_noise:.6g} V/sqrt(Hz) is not a density")
    return 10 * math.log10(1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * Z0))


def noise(folder):
    folder = Path(folder)
    figures = {}
    for name in ("nf21", "nf32"):
        plot = read_plot(folder / f"noise{name[2:]}.raw", "Noise Spectral Density Curves")
        freq = plot.vector("frequency").real
        if len(freq) != 1 or abs(freq[0] - NOISE_FREQUENCY) > 1:
            raise RawError(f"{plot.path}: the noise run is not at {NOISE_FREQUENCY / 1e9:.6g} GHz alone")
        figures[f"{name}_db"] = noise_figure_db(abs(plot.vector("inoise_spectrum")[0]))
    print_figures(figures, "noise")
    return figures


def stability_factor(matrix, source, output):
    """Edwards-Sinsky mu of the two-port from port `source` to port `output`, the third port in 50 ohm."""
    s11, s12 = matrix[:, source, source], matrix[:, source, output]
    s21, s22 = matrix[:, output, source], matrix[:, output, output]
    determinant = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - determinant * np.conj(s11)) + np.abs(s12 * s21))


def stab(folder):
    folder = Path(folder)
    freq, matrix = read_sparameters(folder / "stab.raw", STABILITY_BAND)
    write_touchstone(folder, "qcirc_stab", freq, matrix)
    least = {}
    for source, output in THROUGH_PATHS:
        factor = stability_factor(matrix, source, output)
        worst = int(np.argmin(factor))
        least[(source, output)] = factor[worst]
        print(f"stab: port {source + 1} to port {output + 1}, least mu {factor[worst]:.4g} at "
              f"{freq[worst] / 1e9:.4g} GHz", flush=True)
    figures = {"mu_min": float(min(least.values()))}
    print_figures(figures, "stab")
    return figures


def bench_main(prog, description, benches, argv=None):
    """Run the post script of one bench, named on the command line; `benches` maps names to (function, help).

    A function that takes a `sizes_path` gets the sizes table, and one that takes a `corner` gets the corner.
    """
    parser = argparse.ArgumentParser(prog=prog, description=description)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (function, text) in benches.items():
        bench = commands.add_parser(name, help=text)
        bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
        if "sizes_path" in inspect.signature(function).parameters:
            bench.add_argument("--sizes", default=sizes.SIZES, type=Path, help="sizes table (default: the package's)")
        if "corner" in inspect.signature(function).parameters:
            bench.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                               help="corner name (default: $SIGNOFF_CORNER)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    function = benches[arguments.command][0]
    options = {}
    if "sizes" in arguments:
        options["sizes_path"] = arguments.sizes
    if "corner" in arguments:
        options["corner"] = arguments.corner
    try:
        function(arguments.dir, **options)
    except (RawError, sizes.SizeError, ValueError) as error:
        print(f"{arguments.command}: failed in {arguments.dir}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return bench_main("python -m bitrfcells.rf", "Figures of the RF benches from their raw files.",
                      {"pair": (pair, "fT and collector-current mismatch of hbt_pair"),
                       "sp": (sp, "S-parameter figures of the block over the band"),
                       "balance": (balance, "balance error between node 2 and node d"),
                       "dc": (dc, "supply current and largest HBT collector-emitter voltage"),
                       "p1db": (p1db, "input 1 dB compression point from port 1 to port 2"),
                       "twotone": (twotone, "input third-order intercept from port 1 to port 2"),
                       "noise": (noise, "noise figures from port 1 to port 2 and from port 2 to port 3"),
                       "stab": (stab, "least stability factor of the through paths")}, argv)


if __name__ == "__main__":
    sys.exit(main())
