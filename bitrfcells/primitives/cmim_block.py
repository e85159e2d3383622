# DC-block arrays of large cap_cmim units

import math
from dataclasses import dataclass

import klayout.db as db

from bitrfcells.devices import cmim
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import guard_ring
from bitrfcells.tech import rule, snap

# Grid and wiring, um
ROWS = 2
PLATE_GAP = 2.0
BRIDGE_WIDTH = 6.0
LEAD_WIDTH = 10.0
PIN_LENGTH = 2.0
PIN_REACH = 3.0
AXIS_GAP = 4.0
BLOCK_GAP = 6.0
RING_CLEARANCE = 2.0


@dataclass(frozen=True)
class Block:
    """One capacitor of the sizing: `units` square cap_cmim units of `side` um, all in parallel."""
    name: str
    units: int
    side: float


@dataclass(frozen=True)
class Blocks:
    """The test cell's arrays: a pair drawn once and placed again as its mirror image, and arrays of their own."""
    pair: Block
    mirror: Block
    singles: tuple

    @property
    def arrays(self):
        return (self.pair, self.mirror) + tuple(self.singles)


def check(block):
    """Refuse a block without units or with a unit that the kit does not allow."""
    if not isinstance(block.name, str) or not block.name.isidentifier() or not block.name.islower():
        raise ValueError(f"capacitor name {block.name!r} is not a lower-case word")
    if not isinstance(block.units, int) or isinstance(block.units, bool) or block.units < 1:
        raise ValueError(f"{block.name} units is {block.units!r}, not a whole number of at least 1")
    cmim.check_size(block.side)


def check_blocks(blocks):
    """Refuse a set of arrays with a name used twice, or a mirror that differs from its pair."""
    for block in blocks.arrays:
        check(block)
    names = [block.name for block in blocks.arrays]
    if len(set(names)) != len(names):
        raise ValueError(f"capacitor names {names} name one twice")
    if (blocks.mirror.units, blocks.mirror.side) != (blocks.pair.units, blocks.pair.side):
        raise ValueError(f"{blocks.mirror.name} has {blocks.mirror.units} units of {blocks.mirror.side} um, "
                         f"not those of {blocks.pair.name}, whose mirror image it is")


def ports(blocks):
    """Top and bottom plate of every array, then VSS: CB2P CB2M CBDP CBDM ... VSS."""
    return [block.name.upper() + plate for block in blocks.arrays for plate in "PM"] + ["VSS"]


@dataclass
class Plan:
    """Sites of one array in its cell: centred on x = 0, the first row's Metal5 plates on y = 0."""
    block: Block

    def __post_init__(self):
        self.rows = min(ROWS, self.block.units)
        self.columns = math.ceil(self.block.units / self.rows)
        self.reach = rule("metal5_enclosure_mim")
        self.plate = snap(self.block.side + 2 * self.reach)
        self.pitch = snap(self.plate + PLATE_GAP)
        self.width = snap(self.columns * self.pitch - PLATE_GAP)
        self.height = snap(self.rows * self.pitch - PLATE_GAP)

    def places(self):
        """(row, column) of every unit, filling the first row first."""
        return [divmod(index, self.columns) for index in range(self.block.units)]

    def corner(self, row, column):
        """Lower left corner of a unit's dielectric."""
        return snap(-self.width / 2 + column * self.pitch + self.reach), snap(row * self.pitch + self.reach)


@dataclass
class Drawn:
    """An array as drawn in its own cell: every unit, the plates' extent and the P and M pins."""
    cell: object
    units: list
    extent: db.DBox
    pins: dict


def lead_width(side):
    return snap(min(LEAD_WIDTH, side / 4))


def draw_block(layout, block, reach):
    """One array in a cell of its own, its leads running `reach` um past the far row's Metal5 plates."""
    check(block)
    cell = layout.create_cell(f"cmim_block_{block.name}")
    drawing = Drawing(layout, cell)
    plan = Plan(block)
    side = block.side

    # Place the units
    units = {}
    for row, column in plan.places():
        units[row, column] = cmim.place(drawing, *plan.corner(row, column), side)

    # Bridge every pair of neighbours, bottom plates on Metal5 and top plates on TopMetal1
    half = BRIDGE_WIDTH / 2
    for (row, column), unit in units.items():
        right = units.get((row, column + 1))
        if right:
            middle = unit.mim.center().y
            drawing.box("Metal5", unit.bottom.right, middle - half, right.bottom.left, middle + half)
            drawing.box("TopMetal1", unit.top.right, middle - half, right.top.left, middle + half)
        above = units.get((row + 1, column))
        if above:
            middle = unit.mim.center().x
            drawing.box("Metal5", middle - half, unit.bottom.top, middle + half, above.bottom.bottom)
            drawing.box("TopMetal1", middle - half, unit.top.top, middle + half, above.top.bottom)

    # Lead both plates out past the far row, P over the first unit and M over the last
    width = lead_width(side)
    far = plan.rows - 1
    last = max(column for row, column in units if row == far)
    end = snap(plan.height + reach)
    first_unit, last_unit = units[far, 0], units[far, last]
    middle = first_unit.mim.left + side / 4
    top_lead = drawing.box("TopMetal1", middle - width / 2, first_unit.top.top, middle + width / 2, end)
    middle = last_unit.mim.left + 3 * side / 4
    bottom_lead = drawing.box("Metal5", middle - width / 2, last_unit.bottom.top, middle + width / 2, end)
    pins = {"P": db.DBox(top_lead.left, end - PIN_LENGTH, top_lead.right, end),
            "M": db.DBox(bottom_lead.left, end - PIN_LENGTH, bottom_lead.right, end)}

    extent = db.DBox(-plan.width / 2, 0, plan.width / 2, plan.height)
    return Drawn(cell=cell, units=list(units.values()), extent=extent, pins=pins)


def draw(layout, blocks, name="cmim_blocks"):
    """The pair above and its mirror image below the axis y = 0, the single arrays to their right, in one tap ring."""
    check_blocks(blocks)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    arrays = [blocks.pair] + list(blocks.singles)
    plans = [Plan(block) for block in arrays]
    base = AXIS_GAP / 2

    # Set the ring about the axis, so that both halves of the pair cross it alike
    top = snap(base + max(plan.height for plan in plans) + RING_CLEARANCE)
    left = snap(-plans[0].width / 2 - RING_CLEARANCE)
    right = snap(left + RING_CLEARANCE + sum(plan.width for plan in plans) + BLOCK_GAP * (len(plans) - 1)
                 + RING_CLEARANCE)
    ring = guard_ring.draw(layout, cell, db.DBox(left, -top, right, top))
    end = snap(ring.outer.top + PIN_REACH)

    # Place each array with its first row on the axis side, the pair's copy mirrored about the axis
    x = -plans[0].width / 2
    placed = []
    for block, plan in zip(arrays, plans):
        centre = snap(x + plan.width / 2)
        drawn = draw_block(layout, block, snap(end - base - plan.height))
        shift = db.DTrans(db.DVector(centre, base))
        drawing.cell.insert(db.DCellInstArray(drawn.cell.cell_index(), shift))
        placed.append((block, drawn, shift))
        if block is blocks.pair:
            flip = db.DTrans(db.DTrans.M0, db.DVector(centre, -base))
            drawing.cell.insert(db.DCellInstArray(drawn.cell.cell_index(), flip))
            placed.append((blocks.mirror, drawn, flip))
        x = snap(x + plan.width + BLOCK_GAP)

    # Label both plates of every array and the substrate
    for block, drawn, trans in placed:
        drawing.label("TopMetal1", block.name.upper() + "P", trans * drawn.pins["P"])
        drawing.label("Metal5", block.name.upper() + "M", trans * drawn.pins["M"])
    middle = ring.inner.center().y
    drawing.label("Metal1", "VSS", db.DBox(ring.tap.left, middle - 0.25, ring.inner.left, middle + 0.25))
    return cell
