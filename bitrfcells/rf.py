# RF bench figures

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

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


def bench_main(prog, description, benches, argv=None):
    """Run the post script of one bench, named on the command line; `benches` maps names to (function, help)."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in benches.items():
        bench = commands.add_parser(name, help=text)
        bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
        bench.add_argument("--sizes", default=sizes.SIZES, type=Path, help="sizes table (default: the package's)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    try:
        benches[arguments.command][0](arguments.dir, arguments.sizes)
    except (RawError, sizes.SizeError, ValueError) as error:
        print(f"{arguments.command}: failed: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return bench_main("python -m bitrfcells.rf", "Figures of the RF benches from their raw files.",
                      {"pair": (pair, "fT and collector-current mismatch of hbt_pair")}, argv)


if __name__ == "__main__":
    sys.exit(main())
