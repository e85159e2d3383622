# Guard ring check cases

import random
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bitrfcells.checks.guard import MAX_RING_DISTANCE
from bitrfcells.devices import npn13g2
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import guard_ring
from bitrfcells.tech import LAYERS, rule

CELL = "guard_case"
GRID = rule("grid")

# Ring clearance around TRANS, as in the project's test cell (device frame 0.90 plus 0.50), um
CLEARANCE = 1.40
NESTED_STEP = 1.50
GROUP_OFFSET = 40.0


@dataclass
class Case:
    path: Path
    cell: str = CELL
    unguarded: list = field(default_factory=list)


def position(box):
    centre = box.center()
    return f"({centre.x:.3f}, {centre.y:.3f}) um"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(CELL)


def device_trans(layout):
    """TRANS box of the one-emitter npn13G2 cell, before placement."""
    return npn13g2.draw(layout, 1).dbbox_per_layer(layout.layer(*LAYERS["TRANS"]))


def place(layout, cell, x, y=0.0):
    """Place a one-emitter npn13G2 at (x, y) and return its TRANS box."""
    Drawing(layout, cell).instance(npn13g2.draw(layout, 1), x, y)
    return device_trans(layout).moved(db.DVector(x, y))


def ring(layout, cell, inner, ground=True):
    """Draw a guard ring around `inner`, with a VSS label on its left side if `ground`."""
    drawn = guard_ring.draw(layout, cell, inner)
    if ground:
        middle = drawn.inner.center().y
        Drawing(layout, cell).label("Metal1", "VSS", db.DBox(drawn.tap.left, middle - 0.25, drawn.inner.left, middle + 0.25))
    return drawn


def cut(layout, cell, names, box):
    """Remove `box` from the cell's own shapes on each named layer."""
    for name in names:
        shapes = cell.shapes(layout.layer(*LAYERS[name]))
        remaining = db.Region(shapes) - db.Region(box.to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(remaining)


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def closed_ring(folder):
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    ring(layout, cell, trans.enlarged(CLEARANCE, CLEARANCE))
    return Case(write(layout, folder, "closed_ring"))


def ring_with_gap(folder, names, width=GRID):
    """A gap of `width` across the ring's right side, on the named layers only."""
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    drawn = ring(layout, cell, trans.enlarged(CLEARANCE, CLEARANCE))
    middle = drawn.inner.center().y + 0.5
    cut(layout, cell, names, db.DBox(drawn.inner.right - 0.1, middle, drawn.implant.right + 0.1, middle + width))
    return Case(write(layout, folder, "ring_gap_" + "_".join(names)), unguarded=[position(trans)])


def ring_off_ground(folder):
    """A closed ring with no label, and VSS on a Metal1 strip to its right."""
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    drawn = ring(layout, cell, trans.enlarged(CLEARANCE, CLEARANCE), ground=False)
    drawing = Drawing(layout, cell)
    strip = drawing.box("Metal1", drawn.outer.right + 2.0, -1.0, drawn.outer.right + 3.0, 1.0)
    drawing.label("Metal1", "VSS", strip)
    return Case(write(layout, folder, "ring_off_ground"), unguarded=[position(trans)])


def hbt_outside_ring(folder):
    """A grounded ring, and the HBT one grid step beyond its outer tap edge."""
    layout, cell = new_layout()
    drawn = ring(layout, cell, db.DBox(-5.0, -5.0, 5.0, 5.0))
    trans = place(layout, cell, drawn.tap.right + GRID - device_trans(layout).left)
    return Case(write(layout, folder, "hbt_outside_ring"), unguarded=[position(trans)])


def hbt_without_trans(folder):
    """A guarded HBT, and beside it an unguarded one whose TRANS marker is removed."""
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    ring(layout, cell, trans.enlarged(CLEARANCE, CLEARANCE))
    bare = place(layout, cell, GROUP_OFFSET)
    cell.flatten(-1, True)
    cut(layout, cell, ["TRANS"], bare.enlarged(0.1, 0.1))
    windows = db.Region(cell.shapes(layout.layer(*LAYERS["EmWind"]))) & db.Region(bare.to_itype(layout.dbu))
    return Case(write(layout, folder, "hbt_without_trans"),
                unguarded=[position(window.bbox().to_dtype(layout.dbu)) for window in windows.each()])


def hbt_against_ring(folder):
    """The HBT inside its ring with TRANS touching the ring's inner edge."""
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    inner = db.DBox(trans.left - CLEARANCE, trans.bottom - CLEARANCE, trans.right, trans.top + CLEARANCE)
    ring(layout, cell, inner)
    return Case(write(layout, folder, "hbt_against_ring"))


def hbt_at_distance(folder, beyond=0.0):
    """The HBT centred in a ring whose farthest point from it lies at the limit plus `beyond`."""
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    gap = MAX_RING_DISTANCE + beyond - min(trans.width(), trans.height()) / 2
    ring(layout, cell, trans.enlarged(gap, gap))
    return Case(write(layout, folder, f"hbt_at_distance_{round(beyond / GRID)}"),
                unguarded=[position(trans)] if beyond > 0 else [])


def group(layout, cell, x, guarded):
    """Two abutting HBTs at `x`, in a grounded ring if `guarded`; returns their TRANS boxes."""
    pitch = npn13g2.frame(1).width()
    boxes = [place(layout, cell, x), place(layout, cell, x + pitch)]
    if guarded:
        ring(layout, cell, (boxes[0] + boxes[1]).enlarged(CLEARANCE, CLEARANCE))
    return boxes


def two_groups(folder, guarded_first):
    """A guarded and an unguarded group, the first drawn placed at the left."""
    layout, cell = new_layout()
    first = group(layout, cell, 0, guarded_first)
    second = group(layout, cell, GROUP_OFFSET, not guarded_first)
    unguarded = second if guarded_first else first
    name = "guarded_then_unguarded" if guarded_first else "unguarded_then_guarded"
    return Case(write(layout, folder, name), unguarded=[position(box) for box in unguarded])


def nested_rings(folder, grounded):
    """Two rings around one HBT, only the `grounded` one ("inner" or "outer") labelled VSS."""
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    ring(layout, cell, trans.enlarged(CLEARANCE, CLEARANCE), ground=grounded == "inner")
    outer = CLEARANCE + guard_ring.TAP_WIDTH + NESTED_STEP
    ring(layout, cell, trans.enlarged(outer, outer), ground=grounded == "outer")
    return Case(write(layout, folder, f"nested_rings_{grounded}_grounded"))


def no_ground_label(folder):
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    ring(layout, cell, trans.enlarged(CLEARANCE, CLEARANCE), ground=False)
    return Case(write(layout, folder, "no_ground_label"), unguarded=[position(trans)])


def ground_label_off_metal(folder):
    """A VSS text and pin on Metal1's label layers, with no Metal1 under them."""
    layout, cell = new_layout()
    trans = place(layout, cell, 0)
    drawn = ring(layout, cell, trans.enlarged(CLEARANCE, CLEARANCE), ground=False)
    Drawing(layout, cell).label("Metal1", "VSS", db.DBox(drawn.outer.right + 2.0, -1.0, drawn.outer.right + 3.0, 1.0))
    return Case(write(layout, folder, "ground_label_off_metal"), unguarded=[position(trans)])


def no_hbt(folder):
    layout, cell = new_layout()
    ring(layout, cell, db.DBox(-5.0, -5.0, 5.0, 5.0))
    return Case(write(layout, folder, "no_hbt"))


def missing_file(folder):
    return Case(Path(folder) / "missing.gds")


def random_bytes(folder):
    path = Path(folder) / "random_bytes.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    return Case(path)


def truncated_file(folder):
    whole = closed_ring(folder).path.read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return Case(path)


def missing_cell(folder):
    case = closed_ring(folder)
    case.cell = "no_such_cell"
    return case
