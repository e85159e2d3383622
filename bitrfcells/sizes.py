# Primitive sizes

import argparse
import dataclasses
import json
import math
import sys
import tomllib
from pathlib import Path

from bitrfcells.devices import cmim, mos_hv, resistor
from bitrfcells.primitives import cmim_array, cmim_block, hv_devices, hv_mirror, resistor_grid, rf_route, rsil_array
from bitrfcells.tech import EMITTER_COUNT_MAX

SIZES = Path(__file__).resolve().parent / "primitives" / "sizes.toml"
ROOT = Path(__file__).resolve().parents[1]


class SizeError(Exception):
    pass


def load(path=SIZES):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{path}: unreadable sizes table ({error})") from None


def emitters(cell, path=SIZES):
    """Emitter fingers of each npn13G2 instance in `cell`."""
    try:
        nx = load(path)[cell]["nx"]
    except (KeyError, TypeError):
        raise SizeError(f"{path}: no [{cell}] nx") from None
    if not isinstance(nx, int) or isinstance(nx, bool) or not 1 <= nx <= EMITTER_COUNT_MAX:
        raise SizeError(f"{path}: [{cell}] nx is {nx!r}, not a whole number from 1 to {EMITTER_COUNT_MAX}")
    return nx


def _check(cell, path, check, *arguments):
    """Run a cell's own size check and report its refusal against the table."""
    try:
        check(*arguments)
    except ValueError as error:
        raise SizeError(f"{path}: [{cell}] {error}") from None


def _table(cell, path, kind, numbers=(), words=(), counts=()):
    """Read a table into the dataclass `kind` and check that each field is a number, a word or a count."""
    names = list(kind.__dataclass_fields__)
    try:
        table = load(path)[cell]
        found = kind(**{name: table[name] for name in names})
    except (KeyError, TypeError):
        raise SizeError(f"{path}: no [{cell}] with {', '.join(names)}") from None
    for key in numbers:
        value = getattr(found, key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SizeError(f"{path}: [{cell}] {key} is {value!r}, not a number of um")
    for key in words:
        if not isinstance(getattr(found, key), str):
            raise SizeError(f"{path}: [{cell}] {key} is {getattr(found, key)!r}, not a string")
    for key in counts:
        value = getattr(found, key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise SizeError(f"{path}: [{cell}] {key} is {value!r}, not a whole number of 0 or more")
    return found


def _fingers(cell, path, kind):
    """Read a MOS cell's sizes into `kind` and check its fingers."""
    found = _table(cell, path, kind, numbers=("finger_width", "length"))
    _check(cell, path, mos_hv.check_size, found.finger_width, found.length, found.fingers)
    return found


def mirror(cell, path=SIZES):
    """Ratio and unit finger sizes of an sg13_hv mirror."""
    found = _fingers(cell, path, hv_mirror.Sizes)
    _check(cell, path, hv_mirror.roles, found)
    return found


def devices(cell, path=SIZES):
    """Finger sizes of the sg13_hv device test cell."""
    return _fingers(cell, path, hv_devices.Sizes)


def resistors(cell, path=SIZES):
    """Kind, pattern, join, unit body and bends of a poly resistor array."""
    found = _table(cell, path, rsil_array.Sizes, numbers=("width", "length"), words=("kind", "pattern", "join"),
                   counts=("bends",))
    _check(cell, path, rsil_array.check, found)
    return found


def capacitors(cell, path=SIZES):
    """Pattern of unit groups and the side of one square cap_cmim unit."""
    try:
        table = load(path)[cell]
        pattern, unit = table["pattern"], table["unit"]
    except (KeyError, TypeError):
        raise SizeError(f"{path}: no [{cell}] with pattern, unit") from None
    _check(cell, path, cmim_array.check_pattern, pattern)
    _check(cell, path, cmim.check_size, unit)
    return cmim_array.Sizes(pattern=tuple(pattern), unit=unit)


def _names(cell, path, key, value):
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        raise SizeError(f"{path}: [{cell}] {key} is {value!r}, not a list of names")
    return value


def _sizing(cell, path, keys):
    """The table's keys and the sizing's sizes.json that its `sizing` names."""
    try:
        table = load(path)[cell]
        found, sizing = [table[key] for key in keys], ROOT / table["sizing"]
    except (KeyError, TypeError):
        raise SizeError(f"{path}: no [{cell}] with {', '.join(list(keys) + ['sizing'])}") from None
    try:
        return found, json.loads(sizing.read_text()), sizing
    except (OSError, ValueError) as error:
        raise SizeError(f"{sizing}: unreadable sizing ({error}); make qcirc-sizes writes it") from None


def grids(cell, path=SIZES):
    """Kind, series and parallel count and unit of each named resistor, from the sizing's sizes.json."""
    (names,), found, sizing = _sizing(cell, path, ["resistors"])
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise SizeError(f"{path}: [{cell}] resistors is {names!r}, not a list of names")
    if len(set(names)) != len(names):
        raise SizeError(f"{path}: [{cell}] resistors {names} names one twice")
    result = []
    for name in names:
        try:
            entry = found["resistors"][name]
            kind = entry["kind"]
            grid = resistor_grid.Grid(name=name, kind=kind, series=entry["series"], parallel=entry["parallel"],
                                      width=found["sizes"][f"{kind}_width"], length=found["sizes"][f"{kind}_length"])
        except (KeyError, TypeError):
            raise SizeError(f"{sizing}: no resistor {name} with kind, series, parallel and its unit's sizes") from None
        _check(cell, path, resistor_grid.check, grid)
        result.append(grid)
    return tuple(result)


def blocks(cell, path=SIZES):
    """Units and side of the cap_cmim pair, its mirror image and the single arrays, from the sizing's sizes.json."""
    (pair, mirror, singles), found, sizing = _sizing(cell, path, ["pair", "mirror", "single"])
    names = _names(cell, path, "pair and mirror", [pair, mirror]) + _names(cell, path, "single", singles)

    # Take every array's units, the mirror's from its pair
    try:
        side = found["sizes"]["cmim_side"]
        units = {name: found["capacitors"][pair if name == mirror else name]["units"] for name in names}
    except (KeyError, TypeError):
        raise SizeError(f"{sizing}: no cmim_side, or no units for one of {', '.join(names)}") from None

    # Refuse a mirror that the sizing gives units of its own
    own = found["capacitors"].get(mirror)
    if isinstance(own, dict) and own.get("units") != units[pair]:
        raise SizeError(f"{sizing}: {mirror} has {own.get('units')!r} units, but it is the mirror image of "
                        f"{pair}, which has {units[pair]!r}")
    result = cmim_block.Blocks(pair=cmim_block.Block(pair, units[pair], side),
                               mirror=cmim_block.Block(mirror, units[mirror], side),
                               singles=tuple(cmim_block.Block(name, units[name], side) for name in singles))
    _check(cell, path, cmim_block.check_blocks, result)
    return result


def route(cell, path=SIZES):
    """Signal metal, width, wall gap and width, plane margin, fence pitch, end metal, aggressor space and points."""
    found = _table(cell, path, rf_route.Sizes, numbers=("width", "gap", "wall", "margin", "pitch", "space"),
                   words=("layer", "end"))
    _check(cell, path, rf_route.check_points, found.points)
    found = dataclasses.replace(found, points=tuple(tuple(point) for point in found.points))
    _check(cell, path, rf_route.check, found)
    return found


def route_termination(cell, path=SIZES):
    """The resistor unit at each end of the route's test cell: the sizing's unit of the table's kind."""
    (kind,), found, sizing = _sizing(cell, path, ["termination"])
    if kind not in resistor.KINDS:
        raise SizeError(f"{path}: [{cell}] termination is {kind!r}, not one of {', '.join(resistor.KINDS)}")
    try:
        width, length = found["sizes"][f"{kind}_width"], found["sizes"][f"{kind}_length"]
    except (KeyError, TypeError):
        raise SizeError(f"{sizing}: no {kind}_width and {kind}_length in its sizes") from None
    _check(cell, path, resistor.check_size, kind, width, length)
    return rf_route.Termination(kind=kind, width=width, length=length)


def route_length(sizes):
    """Length of the route's centre line, for the benches."""
    return {"length": sum(math.dist(start, end) for start, end in zip(sizes.points, sizes.points[1:]))}


def group_units(sizes):
    """Units in each group of a capacitor array, for the schematic and the benches."""
    counts = "".join(sizes.pattern)
    return {f"units_{group}": counts.count(group) for group in cmim_array.groups(sizes.pattern)}


# Readers of each cell's sizes
READERS = {"guard_ring": emitters, "hbt_pair": emitters, "hv_mirror": mirror, "hv_devices": devices,
           "rsil_array": resistors, "rppd_array": resistors, "cmim_array": capacitors, "rf_route": route,
           "resistor_grids": grids, "cmim_blocks": blocks}

# Values derived from a cell's sizes, written beside them
DERIVED = {"cmim_array": group_units, "rf_route": route_length}


def values(path=SIZES):
    """Every number of the table, and every derived value, as (CELL_KEY, value)."""
    for cell, table in load(path).items():
        if cell not in READERS:
            raise SizeError(f"{path}: [{cell}] is no cell of {', '.join(READERS)}")
        found = READERS[cell](cell, path)

        # Skip lists, which neither Tcl nor SPICE reads as one value
        for key, value in table.items():
            if not isinstance(value, list):
                yield f"{cell}_{key}", value
        for key, value in DERIVED.get(cell, lambda found: {})(found).items():
            yield f"{cell}_{key}", value


def tcl(path=SIZES):
    """Tcl variables for the schematics' tcleval attributes."""
    lines = [f"# Generated by python -m bitrfcells.sizes from {Path(path).name}; do not edit"]
    lines += [f"set {name} {{{value}}}" if isinstance(value, str) else f"set {name} {value}"
              for name, value in values(path)]
    return "\n".join(lines) + "\n"


def spice(path=SIZES):
    """SPICE parameters for the benches; words such as a kind or a pattern are left out."""
    lines = [f"* Generated by python -m bitrfcells.sizes from {Path(path).name}; do not edit"]
    lines += [f".param {name}={value}" for name, value in values(path) if not isinstance(value, str)]
    return "\n".join(lines) + "\n"


WRITERS = {".tcl": tcl, ".spice": spice}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitrfcells.sizes", description="Write the sizes table for xschem.")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("output", type=Path, help="file to write, .tcl or .spice")
    arguments = parser.parse_args(argv)
    if arguments.output.suffix not in WRITERS:
        parser.error(f"{arguments.output}: write a .tcl or a .spice file")
    try:
        text = WRITERS[arguments.output.suffix](arguments.sizes)
    except SizeError as error:
        print(f"sizes: failed: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"sizes: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
