# Passive bench figures

import math
import os
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np

from bitrfcells import sizes
from bitrfcells.rf import RawError, bench_main, read_plot

SENSE_PREFIX = "i(vsense_"
DEVICES = Path(__file__).resolve().parent / "blocks" / "qcirc" / "devices.toml"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# A source or group counts as undriven while it moves less than this fraction of the drive.
UNDRIVEN_FRACTION = 1e-6

# Ports of the route's test cell, in the order of its admittance matrix, and their reference impedance
ROUTE_PORTS = ("in", "out", "agg_in", "agg_out")
PORT_OHMS = 50.0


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


def between_pins(operating, folder, name, what):
    """Resistance, drop and current from pin NAME1 to pin NAME2, driven at pin 1, returned through VSENSE_NAME."""
    drop = operating.vector(f"v({name}1)")[0] - operating.vector(f"v({name}2)")[0]
    current = operating.vector(f"{SENSE_PREFIX}{name})")[0]
    if drop <= 0 or current <= 0:
        raise RawError(f"{folder}: {what} drops {drop:.4g} V and returns {current:.4g} A; "
                       "both must be positive, so a pin is swapped or open")
    return drop / current, drop, current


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
        resistance, _, _ = between_pins(operating, folder, letter.lower(), f"group {letter}")

        # Scale to one unit
        unit = resistance / count if found.join == "series" else resistance * count
        units.append(unit)
        print(f"rsil: group {letter} {resistance:.6g} ohm, {count} unit(s) of {unit:.6g} ohm", flush=True)

    print(f"ratio_err_pct = {spread_pct(units):.6g}")
    return units


def driven_capacitance(ac, sense, plus, minus, others, what):
    """Capacitance from `plus` to `minus`, returned through VSENSE_`sense`, while the nodes of `others` stay undriven.

    `others` maps a description of each undriven part to its node, and `what` describes the driven one.
    """
    frequency = ac.vector("frequency")[0].real
    drive = ac.vector(f"v({plus})")[0] - ac.vector(f"v({minus})")[0]
    if frequency <= 0 or abs(drive) == 0:
        raise RawError(f"{ac.path}: frequency {frequency:.4g} Hz and drive {abs(drive):.4g} V must be positive")
    for other, node in others.items():
        if abs(ac.vector(f"v({node})")[0]) > UNDRIVEN_FRACTION * abs(drive):
            raise RawError(f"{ac.path}: {other} is driven as well as {what}")
    admittance = ac.vector(f"{SENSE_PREFIX}{sense})")[0] / drive
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise RawError(f"{ac.path}: {what} returns {admittance:.4g} S, not a capacitive current; "
                       "an ammeter is reversed or a plate open")
    return capacitance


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
        others = {f"group {other}": f"{other.lower()}1" for other in counts if other != letter}
        capacitance = driven_capacitance(ac, name, f"{name}1", f"{name}2", others, f"group {letter}")
        capacitances.append(capacitance)
        print(f"cmim: group {letter} {capacitance * 1e15:.6g} fF in {counts[letter]} unit(s)", flush=True)

    print(f"ratio_err_pct = {share_error_pct(capacitances, counts.values()):.6g}")
    return capacitances


def corner_table(corner, devices_path=DEVICES):
    """The entries of `corner` in the sizing's device table."""
    if not corner:
        raise ValueError("no corner: set SIGNOFF_CORNER or give --corner")
    try:
        with open(devices_path, "rb") as stream:
            corners = tomllib.load(stream)["corner"]
    except (OSError, ValueError, KeyError) as error:
        raise ValueError(f"{devices_path}: unreadable device table ({error!r})") from None
    if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
        known = ", ".join(corners) if isinstance(corners, dict) else "none"
        raise ValueError(f"{devices_path}: no corner {corner} (it has: {known})")
    return corners[corner]


def compared(name, value, expected, unit):
    """Print a figure, its expected value and the error between them in percent, and return all three."""
    figures = {f"{name}_{unit}": value, f"{name}_expected_{unit}": expected,
               f"{name}_error_pct": 100 * abs(value / expected - 1)}
    for key, figure in figures.items():
        print(f"{key} = {figure:.6g}")
    return figures


def unit_ohms(corner, kinds, devices_path=DEVICES):
    """Ohm of one unit of each resistor kind at `corner`, from the sizing's device table."""
    table = corner_table(corner, devices_path)
    units = {}
    for kind in sorted(kinds):
        value = table.get(f"{kind}_unit")
        is_number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not is_number or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{devices_path}: [corner.{corner}] {kind}_unit is {value!r}, "
                             "not a positive number of ohm")
        units[kind] = float(value)
    return units


def grids(folder, sizes_path=sizes.SIZES, corner=None, devices_path=DEVICES):
    folder = Path(folder)
    found = sizes.READERS["resistor_grids"]("resistor_grids", sizes_path)
    units = unit_ohms(corner, {grid.kind for grid in found}, devices_path)
    listed = ", ".join(f"{kind} {value:.6g} ohm" for kind, value in units.items())
    print(f"grids: {', '.join(grid.name for grid in found)} from {sizes_path}, units at {corner}: {listed}", flush=True)

    # Take each grid's resistance between its pins
    operating = read_plot(folder / "grids_op.raw", "Operating Point")
    _check_groups(operating, sorted(grid.name.upper() for grid in found), sizes_path)
    figures = {}
    for grid in found:
        name = grid.name
        resistance, drop, current = between_pins(operating, folder, name, f"grid {name}")
        expected = grid.series / grid.parallel * units[grid.kind]
        print(f"grids: {name} {grid.series} x {grid.parallel} {grid.kind} units of {grid.width:g} x {grid.length:g} "
              f"um, {drop:.6g} V over {current:.6g} A", flush=True)

        # Compare with the sizing's units
        figures.update(compared(name, resistance, expected, "ohm"))
    return figures


def _kit_number(text, where):
    """A number, or a product of numbers such as 0.9*1.5E-15, as the kit's model files write them."""
    try:
        value = math.prod(float(factor) for factor in text.split("*"))
    except ValueError:
        raise ValueError(f"{where} is {text!r}, not a number or a product of numbers") from None
    if not math.isfinite(value):
        raise ValueError(f"{where} is {text!r}, not a finite number")
    return value


def _kit_text(models, name):
    path = Path(models) / name
    try:
        return path, path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable kit model file ({error})") from None


def cap_area(cap, models=KIT_MODELS):
    """cap_carea of the kit's capacitor corner `cap` (typ, bcs or wcs), in F/um2, from cornerCAP.lib."""
    path, text = _kit_text(models, "cornerCAP.lib")
    pattern = rf"^\.LIB\s+cap_{re.escape(cap)}\s*$(.*?)^\.ENDL\b"
    section = re.search(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise ValueError(f"{path}: no section cap_{cap}")
    found = re.findall(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{path}: section cap_{cap} sets cap_carea {len(found)} times, not once")
    value = _kit_number(found[0], f"{path}: cap_{cap} cap_carea")
    if value <= 0:
        raise ValueError(f"{path}: cap_{cap} cap_carea is {value:g}, not positive")
    return value


def cmim_model(models=KIT_MODELS):
    """CJSW (F/um), TC1, TC2 and TNOM of the kit's cmim_core, whose CJ must be the corner's cap_carea."""
    path, text = _kit_text(models, "capacitors_mod.lib")
    found = re.findall(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} models cmim_core, not one")
    parameters = {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[0])}
    if parameters.get("CJ", "").lower() != "cap_carea":
        raise ValueError(f"{path}: cmim_core has CJ={parameters.get('CJ')}, not the corner's cap_carea")
    model = {}
    for key in ("CJSW", "TC1", "TC2", "TNOM"):
        if key not in parameters:
            raise ValueError(f"{path}: cmim_core has no {key}")
        model[key] = _kit_number(parameters[key], f"{path}: cmim_core {key}")
    if model["CJSW"] < 0:
        raise ValueError(f"{path}: cmim_core CJSW is {model['CJSW']:g}, below 0")
    return model


def cmim_unit_farad(side, corner, devices_path=DEVICES, models=KIT_MODELS):
    """One square cap_cmim of `side` um at `corner` by the kit's formula: the corner's cap and temp from the device
    table, area and perimeter terms and the temperature factor from the kit's model files."""
    table = corner_table(corner, devices_path)
    cap, temp = table.get("cap"), table.get("temp")
    if not isinstance(cap, str) or not cap.isidentifier():
        raise ValueError(f"{devices_path}: [corner.{corner}] cap is {cap!r}, not a corner name such as typ")
    if not isinstance(temp, (int, float)) or isinstance(temp, bool) or not math.isfinite(temp):
        raise ValueError(f"{devices_path}: [corner.{corner}] temp is {temp!r}, not a number of degrees C")
    model = cmim_model(models)

    # Area and perimeter in um, then the model's temperature factor
    core = cap_area(cap, models) * side * side + model["CJSW"] * 2 * (side + side)
    rise = temp - model["TNOM"]
    return core * (1 + model["TC1"] * rise + model["TC2"] * rise * rise)


def cmim_blocks(folder, sizes_path=sizes.SIZES, corner=None, devices_path=DEVICES, models=KIT_MODELS):
    folder = Path(folder)
    found = sizes.READERS["cmim_blocks"]("cmim_blocks", sizes_path)
    names = [block.name for block in found.arrays]
    unit = cmim_unit_farad(found.pair.side, corner, devices_path, models)
    listed = ", ".join(f"{block.name} {block.units}" for block in found.arrays)
    print(f"cmim_blocks: units {listed} of {found.pair.side:g} um from {sizes_path}, "
          f"{unit * 1e12:.6g} pF a unit at {corner}", flush=True)

    # Take each array's capacitance with only its top plate driven
    figures = {}
    capacitances = {}
    for block in found.arrays:
        name = block.name
        ac = read_plot(folder / f"cmim_blocks_{name}.raw", "AC Analysis")
        _check_groups(ac, sorted(other.upper() for other in names), sizes_path)
        others = {other: f"{other}p" for other in names if other != name}
        capacitance = driven_capacitance(ac, name, f"{name}p", f"{name}m", others, name)
        capacitances[name] = capacitance

        # Compare with the kit's units
        figures.update(compared(name, capacitance * 1e12, block.units * unit * 1e12, "pf"))

    ratio = 100 * abs(capacitances[found.pair.name] / capacitances[found.mirror.name] - 1)
    print(f"pair_ratio_error_pct = {ratio:.6g}")
    figures["pair_ratio_error_pct"] = ratio
    return figures


def loss_db(ratio):
    """Loss in dB of a transmission ratio, which a passive line keeps at 1 or below."""
    magnitude = abs(ratio)
    if not 0 < magnitude <= 1 + 1e-9:
        raise ValueError(f"a passive line gives a ratio of {magnitude:.6g}, not one above 0 and at most 1")
    return -20 * math.log10(min(magnitude, 1.0))


def port_admittance(folder, ports=ROUTE_PORTS):
    """Short-circuit admittance matrix of the ports and its frequency, one run for each driven port."""
    columns, frequencies = [], []
    for driven in ports:
        plot = read_plot(Path(folder) / f"route_{driven}.raw", "AC Analysis")
        frequency = plot.vector("frequency")[0].real
        drive = plot.vector(f"v({driven})")[0]
        if frequency <= 0 or abs(drive) == 0:
            raise RawError(f"{plot.path}: frequency {frequency:.4g} Hz and drive {abs(drive):.4g} V must be positive")
        for other in ports:
            if other != driven and abs(plot.vector(f"v({other})")[0]) > UNDRIVEN_FRACTION * abs(drive):
                raise RawError(f"{plot.path}: port {other} is driven as well as {driven}")

        # Take the current into each port, which flows out of its source
        columns.append([-plot.vector(f"i(v{port})")[0] / drive for port in ports])
        frequencies.append(frequency)
    if max(frequencies) - min(frequencies) > 1e-6 * max(frequencies):
        raise RawError(f"{folder}: the runs are at different frequencies {frequencies}")
    return np.array(columns).T, frequencies[0]


def deembedded(admittance, series, reference=PORT_OHMS):
    """Scattering matrix, at `reference` ohm, of the network inside a series resistor of `series` ohm at every port.

    The inner ports' voltages are the outer ones less the drop across the resistors, so the waves follow from the
    outer admittance alone. That needs no inverse of the admittance, which a network without a shunt path lacks.
    """
    admittance = np.asarray(admittance)
    identity = np.eye(len(admittance))
    reflected = identity - (float(series) + reference) * admittance
    incident = identity + (reference - float(series)) * admittance
    try:
        return reflected @ np.linalg.inv(incident)
    except np.linalg.LinAlgError:
        raise ValueError(f"the admittance {admittance.tolist()} has no scattering matrix at {reference:g} ohm "
                         f"inside {series:g} ohm terminations") from None


def route(folder, sizes_path=sizes.SIZES, corner=None, devices_path=DEVICES):
    folder = Path(folder)
    found = sizes.READERS["rf_route"]("rf_route", sizes_path)
    termination = sizes.route_termination("rf_route", sizes_path)
    length = sizes.route_length(found)["length"]
    series = unit_ohms(corner, {termination.kind}, devices_path)[termination.kind]
    print(f"route: {length:.6g} um of {found.width:g} um {found.layer} from {sizes_path}, between {termination.kind} "
          f"units of {series:.6g} ohm at {corner}", flush=True)

    # Take the four ports' admittance, and remove the terminations from it
    admittance, frequency = port_admittance(folder)
    if not np.all(np.isfinite(admittance)):
        raise RawError(f"{folder}: the admittance matrix holds a value that is not finite")
    waves = deembedded(admittance, series)
    signal, through_port, aggressor = (ROUTE_PORTS.index(port) for port in ("in", "out", "agg_in"))
    through = waves[through_port, signal]
    near, far = waves[signal, aggressor], waves[through_port, aggressor]
    print(f"route: at {frequency / 1e9:.6g} GHz S21 {20 * math.log10(max(abs(through), 1e-30)):.6g} dB, S11 "
          f"{20 * math.log10(max(abs(waves[signal, signal]), 1e-30)):.6g} dB, near end {abs(near):.6g} and far end "
          f"{abs(far):.6g} of the aggressor's wave", flush=True)

    # Read the line's series resistance and shunt capacitance off its own admittance, the other ports shorted
    identity = np.eye(len(waves))
    try:
        inner = (identity - waves) @ np.linalg.inv(identity + waves) / PORT_OHMS
    except np.linalg.LinAlgError:
        raise ValueError("the route's scattering matrix has no admittance matrix") from None
    resistance = (-1 / inner[signal, through_port]).real
    capacitance = inner[np.ix_((signal, through_port), (signal, through_port))].sum().imag / (2 * math.pi * frequency)
    print(f"series_ohm = {resistance:.6g}")
    print(f"shunt_ff = {capacitance * 1e15:.6g}")
    print(f"il_db = {loss_db(through):.6g}")
    print(f"xtalk_db = {loss_db(max(near, far, key=abs)):.6g}")
    return through, near, far


def main(argv=None):
    return bench_main("python -m bitrfcells.passive", "Figures of the passive benches from their raw files.",
                      {"rsil": (rsil, "unit spread of rsil_array"), "cmim": (cmim, "group ratio error of cmim_array"),
                       "route": (route, "insertion loss and isolation of rf_route"),
                       "grids": (grids, "resistance of each resistor grid against the sizing's units"),
                       "cmim_blocks": (cmim_blocks, "capacitance of each DC-block array against the kit's units")},
                      argv)


if __name__ == "__main__":
    sys.exit(main())
