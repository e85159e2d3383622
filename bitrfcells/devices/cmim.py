# cap_cmim unit

import math
from dataclasses import dataclass

import klayout.db as db

from bitrfcells.drawing import device, moved, token
from bitrfcells.tech import rule, snap

# Side limits of a square unit, um. 7 um is the smallest side that the kit gives its MIM models for,
# and MIM.g caps one MIM at 5625 um2, which is 75 um square.
SIDE_MIN = 7.0
SIDE_GRID = 0.01


@dataclass
class Unit:
    """One capacitor: the dielectric, the Metal5 bottom plate (MINUS) and the TopMetal1 top plate (PLUS)."""
    mim: db.DBox
    bottom: db.DBox
    top: db.DBox
    vias: int


def side_max():
    return round(math.floor(math.sqrt(rule("mim_area_max")) / SIDE_GRID + 1e-9) * SIDE_GRID, 4)


def check_size(side):
    """Refuse a side that the cap_cmim model or the MIM rules do not allow."""
    if not isinstance(side, (int, float)) or isinstance(side, bool):
        raise ValueError(f"side {side!r} is not a number of um")
    low = max(SIDE_MIN, rule("mim_width"), math.sqrt(rule("mim_area_min")))
    if not low <= side <= side_max():
        raise ValueError(f"side {side} um is outside {low} to {side_max()} um")
    if abs(round(side / SIDE_GRID) * SIDE_GRID - side) > 1e-9:
        raise ValueError(f"side {side} um is off the {SIDE_GRID} um grid, which keeps a unit's centre on the layout grid")


def plate_inset():
    """Distance from the MIM edge to the top plate's edge."""
    return rule("mim_enclosure_topvia1")


def draw(drawing, x, y, side):
    """Draw one square unit of `side` um with its dielectric's lower left corner at (x, y)."""
    check_size(side)
    x, y = snap(x), snap(y)

    # Draw dielectric and bottom plate
    mim = drawing.box("MIM", x, y, x + side, y + side)
    reach = rule("metal5_enclosure_mim")
    bottom = drawing.box("Metal5", x - reach, y - reach, x + side + reach, y + side + reach)

    # Draw top plate with its Vmim field
    inset = plate_inset()
    top = drawing.box("TopMetal1", x + inset, y + inset, x + side - inset, y + side - inset)
    vias = drawing.cuts("Vmim", top, rule("topmetal1_enclosure_topvia1"))
    return Unit(mim=mim, bottom=bottom, top=top, vias=vias)


def cell_name(side):
    return f"cap_cmim_w{token(side)}_l{token(side)}"


def place(drawing, x, y, side):
    """Place the unit's device cell with its dielectric's lower left corner at (x, y)."""
    check_size(side)
    unit = device(drawing, cell_name(side), lambda inside: draw(inside, 0.0, 0.0, side), x, y)
    return Unit(mim=moved(unit.mim, x, y), bottom=moved(unit.bottom, x, y), top=moved(unit.top, x, y),
                vias=unit.vias)
