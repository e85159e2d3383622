# Series-parallel resistor grid

from dataclasses import dataclass

import klayout.db as db

from bitrfcells.devices import resistor
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import guard_ring
from bitrfcells.tech import snap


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


# Gaps between units and the wiring beyond the end heads, um
COLUMN_GAP = 1.00
ROW_GAP = 0.50
BUS_HEIGHT = 4.00
HEAD_SETBACK = 0.50
RING_CLEARANCE = 0.60
PIN_LENGTH = 1.20
VIA_ENCLOSURE = 0.05
GRID_GAP = 3.00

# Width of a lead through the ring, and of a narrow grid's Via1 field: at least a short pad, short of slotting
LEAD_WIDTH_MIN = 10.0
LEAD_WIDTH_MAX = 20.0


@dataclass
class End:
    """One end of a grid: the heads' Metal1 row, the Via1 field and its cut count, the Metal2 lead and the pin."""
    row: db.DBox
    field: db.DBox
    vias: int
    lead: db.DBox
    pin: db.DBox


@dataclass
class Drawn:
    """A grid as drawn: its cell, its ring and both ends, in the cell's own um."""
    cell: object
    ring: object
    ends: tuple

    @property
    def pins(self):
        return tuple(end.pin for end in self.ends)


def cell_name(grid):
    return resistor.cell_name(grid.kind, grid.width, grid.length) + f"_s{grid.series}_p{grid.parallel}"


def draw_grid(layout, grid):
    """One grid in a cell of its own: P columns of S units, a dummy column at each end, a substrate ring."""
    check(grid)
    name = cell_name(grid)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    frame = resistor.frame(grid.kind, grid.width, grid.length)
    pitch_x = snap(frame.outline.width() + COLUMN_GAP)
    pitch_y = snap(frame.outline.height() + ROW_GAP)

    # Place the units, column 0 and the last column dummies
    columns = []
    for column in range(grid.parallel + 2):
        columns.append([resistor.place(drawing, grid.kind, column * pitch_x, row * pitch_y, grid.width, grid.length)
                        for row in range(grid.series)])
    strings = columns[1:-1]

    # Join each string's units head to head on Metal1
    for units in strings:
        for lower, upper in zip(units, units[1:]):
            top, bottom = lower.heads[1].metal, upper.heads[0].metal
            drawing.box("Metal1", top.left, top.bottom, top.right, bottom.top)

    # Join the first heads on a bus below and the last heads on a bus above, with Via1 over the bus
    buses = []
    for side in (0, 1):
        heads = [units[0 if side == 0 else -1].heads[side] for units in strings]
        left, right = heads[0].metal.left, heads[-1].metal.right
        if side == 0:
            plate = db.DBox(left, heads[0].poly.bottom - BUS_HEIGHT, right, heads[0].poly.bottom)
            drawing.box("Metal1", left, plate.bottom, right, heads[0].metal.top)
        else:
            plate = db.DBox(left, heads[0].poly.top, right, heads[0].poly.top + BUS_HEIGHT)
            drawing.box("Metal1", left, heads[0].metal.bottom, right, plate.top)

        # Widen a narrow bus clear of the dummies' heads, so that more vias carry it
        middle = plate.center().x
        if plate.width() < LEAD_WIDTH_MIN:
            if side == 0:
                low, high = plate.bottom, plate.top - HEAD_SETBACK
            else:
                low, high = plate.bottom + HEAD_SETBACK, plate.top
            plate = drawing.box("Metal1", middle - LEAD_WIDTH_MIN / 2, low, middle + LEAD_WIDTH_MIN / 2, high)
        vias = drawing.cuts("Via1", plate, VIA_ENCLOSURE)
        row = db.DBox(left, heads[0].metal.bottom, right, heads[0].metal.top)
        buses.append((plate, row, vias))

    # Enclose units and buses in the substrate ring
    extent = db.DBox()
    for units in columns:
        for unit in units:
            extent += unit.outline
    for bus, _, _ in buses:
        extent += bus
    ring = guard_ring.draw(layout, cell, extent.enlarged(RING_CLEARANCE, RING_CLEARANCE))

    # Tie both heads of every dummy outward to the ring on Metal1
    for units, outward in ((columns[0], -1), (columns[-1], +1)):
        for unit in units:
            for head in unit.heads:
                if outward < 0:
                    drawing.box("Metal1", ring.tap.left, head.metal.bottom, head.metal.right, head.metal.top)
                else:
                    drawing.box("Metal1", head.metal.left, head.metal.bottom, ring.tap.right, head.metal.top)

    # Lead each bus out through the ring on a wide Metal2 plate
    ends = []
    for side, (bus, row, vias) in enumerate(buses):
        width = min(max(bus.width(), LEAD_WIDTH_MIN), LEAD_WIDTH_MAX)
        middle = bus.center().x
        if side == 0:
            end = ring.outer.bottom - PIN_LENGTH
            lead = drawing.box("Metal2", middle - width / 2, end, middle + width / 2, bus.top)
            pin = db.DBox(lead.left, end, lead.right, end + PIN_LENGTH)
        else:
            end = ring.outer.top + PIN_LENGTH
            lead = drawing.box("Metal2", middle - width / 2, bus.bottom, middle + width / 2, end)
            pin = db.DBox(lead.left, end - PIN_LENGTH, lead.right, end)
        drawing.box("Metal2", bus.left, bus.bottom, bus.right, bus.top)
        ends.append(End(row=row, field=bus, vias=vias, lead=lead, pin=pin))
    return Drawn(cell=cell, ring=ring, ends=tuple(ends))


def draw(layout, grids, name="resistor_grids"):
    """Every grid side by side, bottoms of their rings in line, the rings joined on Metal1."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    x = 0.0
    placed = []
    for grid in grids:
        drawn = draw_grid(layout, grid)
        offset = db.DVector(snap(x - drawn.ring.outer.left), snap(-drawn.ring.outer.bottom))
        drawing.instance(drawn.cell, offset.x, offset.y)
        placed.append((grid, drawn.ring.tap.moved(offset), [pin.moved(offset) for pin in drawn.pins]))
        x = snap(x + drawn.ring.outer.width() + GRID_GAP)

    # Join neighbouring rings along their bottom taps
    for (_, left, _), (_, right, _) in zip(placed, placed[1:]):
        drawing.box("Metal1", left.right - guard_ring.TAP_WIDTH, left.bottom, right.left + guard_ring.TAP_WIDTH,
                    left.bottom + guard_ring.TAP_WIDTH)

    # Label both ends of every grid and the substrate
    for grid, tap, pins in placed:
        for end, pin in zip("12", pins):
            drawing.label("Metal2", grid.name.upper() + end, pin)
    tap = placed[0][1]
    middle = tap.center().y
    drawing.label("Metal1", "VSS", db.DBox(tap.left, middle - 0.25, tap.left + guard_ring.TAP_WIDTH, middle + 0.25))
    return cell


# The kit's typical ITF file: Metal1 and Metal2 sheet resistance in ohm, and one Via1 cut
METAL1_SHEET = 0.110
METAL2_SHEET = 0.088
VIA1_RESISTANCE = 9.0


def end_resistance(end):
    """Hand value of one end's wiring, from the heads' Metal1 row to the pin's centre.

    Metal1 runs at the row's width from the row to the Via1 field and Metal2 at the lead's width from the field
    to the pin; a third of the field's height is counted on each metal at the field's width, as for a contact
    spread evenly along a line.
    """
    if end.vias < 1 or end.row.width() <= 0 or end.lead.width() <= 0:
        raise ValueError(f"an end of {end.vias} vias, a row {end.row.width():g} um "
                         f"and a lead {end.lead.width():g} um wide")
    span = end.field.height() / 3
    near = min(abs(end.row.center().y - end.field.top), abs(end.row.center().y - end.field.bottom))
    far = min(abs(end.pin.center().y - end.field.top), abs(end.pin.center().y - end.field.bottom))
    metal1 = METAL1_SHEET * (near / end.row.width() + span / end.field.width())
    metal2 = METAL2_SHEET * (far / end.lead.width() + span / end.field.width())
    return metal1 + VIA1_RESISTANCE / end.vias + metal2
