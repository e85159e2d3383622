# Series-parallel resistor grid

from dataclasses import dataclass

from bitrfcells.devices import resistor


@dataclass(frozen=True)
class Grid:
    """One resistor of the sizing: `parallel` strings of `series` equal units, each unit `width` x `length` um."""
    name: str
    kind: str
    series: int
    parallel: int
    width: float
    length: float


def check(grid):
    """Refuse a grid that has no unit or a unit that the kit does not allow."""
    if not grid.name.isidentifier() or not grid.name.islower():
        raise ValueError(f"resistor name {grid.name!r} is not a lower-case word")
    for key in ("series", "parallel"):
        value = getattr(grid, key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{grid.name} {key} is {value!r}, not a whole number of at least 1")
    resistor.check_size(grid.kind, grid.width, grid.length)


def ports(grids):
    """Both ends of every grid, then VSS: RUP1 RUP2 RIN1 RIN2 ... VSS."""
    return [grid.name.upper() + end for grid in grids for end in "12"] + ["VSS"]
