# Passive bench figures

import math
import sys
from collections import Counter
from pathlib import Path

from bitrfcells import sizes
from bitrfcells.rf import RawError, bench_main, read_plot

SENSE_PREFIX = "i(vsense_"

# A group counts as undriven while its top plate moves less than this fraction of the drive.
UNDRIVEN_FRACTION = 1e-6


def spread_pct(values):
    """Largest deviation of one value from the mean of all, in percent of the mean."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"need two or more positive values, got {values}")
    mean = sum(values) / len(values)
    return 100 * max(abs(value / mean - 1) for value in values)


def share_error_pct(values, counts):
    """Largest deviation of a group from its drawn share, `counts` units of each, in percent."""
    values, counts = [float(value) for value in values], list(counts)
    if len(values) < 2 or len(values) != len(counts):
        raise ValueError(f"need two or more groups with one unit count each, got {len(values)} and {len(counts)}")
    if not all(math.isfinite(value) and value > 0 for value in values) or not all(count > 0 for count in counts):
        raise ValueError(f"values {values} and unit counts {counts} must all be positive")
    per_unit = sum(values) / sum(counts)
    return 100 * max(abs(value / (count * per_unit) - 1) for value, count in zip(values, counts))


def group_counts(sizes_found):
    """Units of each group, in the order of the group letters."""
    counts = Counter(letter for letter in "".join(sizes_found.pattern) if not letter.isspace())
    return dict(sorted(counts.items()))


def _sensed_groups(plot):
    return sorted(name[len(SENSE_PREFIX):-1].upper() for name in plot.vectors if name.startswith(SENSE_PREFIX))


def _check_groups(plot, counts, sizes_path):
    found = _sensed_groups(plot)
    if found != list(counts):
        raise RawError(f"{plot.path}: the bench senses groups {', '.join(found) or 'none'}, but {sizes_path} "
                       f"draws {', '.join(counts)}; the bench is stale")


def rsil(folder, sizes_path=sizes.SIZES):
    folder = Path(folder)
    found = sizes.READERS["rsil_array"]("rsil_array", sizes_path)
    counts = group_counts(found)
    print(f"rsil: groups {dict(counts)} joined in {found.join} from {sizes_path}", flush=True)

    # Take each group's resistance between its pins
    operating = read_plot(folder / "rsil_op.raw", "Operating Point")
    _check_groups(operating, counts, sizes_path)
    units = []
    for letter, count in counts.items():
        name = letter.lower()
        drop = operating.vector(f"v({name}1)")[0] - operating.vector(f"v({name}2)")[0]
        current = operating.vector(f"{SENSE_PREFIX}{name})")[0]
        if drop <= 0 or current <= 0:
            raise RawError(f"{folder}: group {letter} drops {drop:.4g} V and returns {current:.4g} A; "
                           "both must be positive, so a pin is swapped or open")
        resistance = drop / current

        # Scale to one unit
        unit = resistance / count if found.join == "series" else resistance * count
        units.append(unit)
        print(f"rsil: group {letter} {resistance:.6g} ohm, {count} unit(s) of {unit:.6g} ohm", flush=True)

    print(f"ratio_err_pct = {spread_pct(units):.6g}")
    return units


def cmim(folder, sizes_path=sizes.SIZES):
    folder = Path(folder)
    found = sizes.READERS["cmim_array"]("cmim_array", sizes_path)
    counts = group_counts(found)
    print(f"cmim: groups {dict(counts)} from {sizes_path}", flush=True)

    # Take each group's capacitance with only its top plate driven
    capacitances = []
    for letter in counts:
        name = letter.lower()
        ac = read_plot(folder / f"cmim_{name}.raw", "AC Analysis")
        _check_groups(ac, counts, sizes_path)
        frequency = ac.vector("frequency")[0].real
        drive = ac.vector(f"v({name}1)")[0] - ac.vector(f"v({name}2)")[0]
        if frequency <= 0 or abs(drive) == 0:
            raise RawError(f"{ac.path}: frequency {frequency:.4g} Hz and drive {abs(drive):.4g} V must be positive")
        for other in counts:
            if other != letter and abs(ac.vector(f"v({other.lower()}1)")[0]) > UNDRIVEN_FRACTION * abs(drive):
                raise RawError(f"{ac.path}: group {other} is driven as well as group {letter}")
        admittance = ac.vector(f"{SENSE_PREFIX}{name})")[0] / drive
        capacitance = admittance.imag / (2 * math.pi * frequency)
        if capacitance <= 0:
            raise RawError(f"{ac.path}: group {letter} returns {admittance:.4g} S, not a capacitive current; "
                           "an ammeter is reversed or a plate open")
        capacitances.append(capacitance)
        print(f"cmim: group {letter} {capacitance * 1e15:.6g} fF in {counts[letter]} unit(s)", flush=True)

    print(f"ratio_err_pct = {share_error_pct(capacitances, counts.values()):.6g}")
    return capacitances


def main(argv=None):
    return bench_main("python -m bitrfcells.passive", "Figures of the passive benches from their raw files.",
                      {"rsil": (rsil, "unit spread of rsil_array"), "cmim": (cmim, "group ratio error of cmim_array")},
                      argv)


if __name__ == "__main__":
    sys.exit(main())
