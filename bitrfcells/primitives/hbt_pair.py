# Common-centroid npn13G2 pair

import klayout.db as db

from bitrfcells.devices import npn13g2
from bitrfcells.drawing import Drawing, via_stack
from bitrfcells.primitives import guard_ring

# Row and route placement, um
ROW_OFFSET = 5.40
LINE_WIDTH = 0.80
BASE_LINE = 0.60
BASE_JOG = 1.00
COLLECTOR_LINES = (5.30, 6.50)
COLLECTOR_DROP_END = 7.10
COLLECTOR_RISE = 5.00
SPINE_WIDTH = 1.00
RING_CLEARANCE = 0.50
PIN_LENGTH = 1.00

# Cross-quad order: halves A and B, dummies D at the row ends
ROWS = ("DABD", "DBAD")


def placements(emitters):
    """Centre, mirroring and role of each device, top row first."""
    pitch = npn13g2.frame(emitters).width()
    result = []
    for row, order in enumerate(ROWS):
        y = ROW_OFFSET if row == 0 else -ROW_OFFSET
        for column, role in enumerate(order):
            x = (column - 1.5) * pitch
            result.append((role, x, y, column >= 2, row == 1))
    return result


def _transform(x, y, flip_x, flip_y):
    rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
    return db.DTrans(rotation, db.DVector(x, y))


def _column_box(x, width, bottom, top):
    return db.DBox(x - width / 2, min(bottom, top), x + width / 2, max(bottom, top))


def draw(layout, emitters, name="hbt_pair"):
    """Halves A (CA, BA) and B (CB, BB) in a cross-quad with common emitter E, inside a guard ring."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    places = placements(emitters)
    active = {}

    # Place devices and dummies
    for role, x, y, flip_x, flip_y in places:
        child = npn13g2.dummy(layout, emitters) if role == "D" else npn13g2.strapped(layout, emitters)
        placed = _transform(x, y, flip_x and role == "D", flip_y)
        drawing.cell.insert(db.DCellInstArray(child.cell_index(), placed))
        if role != "D":
            active[("top" if y > 0 else "bottom", "left" if x < 0 else "right")] = (role, x, y)

    # Enclose everything in the guard ring
    collector, base = npn13g2.strap_landings(emitters)
    half_width = 2 * npn13g2.frame(emitters).width()
    half_height = ROW_OFFSET + collector.top
    inner = db.DBox(-half_width, -half_height, half_width, half_height).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = guard_ring.draw(layout, cell, inner)

    # Tie dummies to the ring
    for role, x, y, flip_x, flip_y in places:
        if role != "D":
            continue
        tie = _transform(x, y, flip_x, flip_y) * npn13g2.dummy_tie(emitters)
        middle = tie.center().y
        if flip_x:
            drawing.box("Metal1", tie.left, middle - 0.5, ring.inner.right, middle + 0.5)
        else:
            drawing.box("Metal1", ring.inner.left, middle - 0.5, tie.right, middle + 0.5)

    # Join emitters through a Metal4 spine
    bar = npn13g2.emitter_bar(emitters)
    reach = abs(places[1][1]) - bar.width() / 2
    for y in (ROW_OFFSET, -ROW_OFFSET):
        low, high = (bar.bottom, bar.top) if y > 0 else (-bar.top, -bar.bottom)
        drawing.box("Metal2", -reach, y + low, reach, y + high)
        via_stack(drawing, _column_box(0, SPINE_WIDTH, y - 0.5, y + 0.5), "Metal2", "Metal4")
    spine = drawing.box("Metal4", -SPINE_WIDTH / 2, -ROW_OFFSET - 0.5, SPINE_WIDTH / 2, ROW_OFFSET + 0.5)

    # Cross bases on two Metal3 lines in the channel, each drop jogged aside so that the right column's drops can pass
    edge = abs(places[1][1]) + BASE_JOG + LINE_WIDTH / 2
    base_lines = {"A": BASE_LINE, "B": -BASE_LINE}
    for (row, side), (role, x, y) in active.items():
        line = base_lines[role]
        column = x + (BASE_JOG if (row == "top") == (side == "right") else -BASE_JOG)
        landing = _transform(x, y, False, row == "bottom") * base
        start = landing.top if row == "top" else landing.bottom
        far = line - LINE_WIDTH / 2 if start > line else line + LINE_WIDTH / 2
        drawing.box("Metal2", min(landing.left, column - LINE_WIDTH / 2), landing.bottom,
                    max(landing.right, column + LINE_WIDTH / 2), landing.top)
        drawing.box("Metal2", column - LINE_WIDTH / 2, min(start, far), column + LINE_WIDTH / 2, max(start, far))
        via_stack(drawing, _column_box(column, LINE_WIDTH, line - LINE_WIDTH / 2, line + LINE_WIDTH / 2),
                  "Metal2", "Metal3")
    for role, line in base_lines.items():
        drawing.box("Metal3", -edge, line - LINE_WIDTH / 2, edge, line + LINE_WIDTH / 2)

    # Bring top collectors down on Metal4, bottom ones on Metal2, to two Metal3 lines below
    collector_lines = {"A": -(ROW_OFFSET + COLLECTOR_LINES[0]), "B": -(ROW_OFFSET + COLLECTOR_LINES[1])}
    bottom_end = -(ROW_OFFSET + COLLECTOR_DROP_END)
    for (row, side), (role, x, y) in active.items():
        line = collector_lines[role]
        pad = _column_box(x, LINE_WIDTH, line - LINE_WIDTH / 2, line + LINE_WIDTH / 2)
        if row == "top":
            rise = _column_box(x, LINE_WIDTH, y + collector.bottom, y + COLLECTOR_RISE)
            drawing.box("Metal2", rise.left, rise.bottom, rise.right, rise.top)
            via_stack(drawing, _column_box(x, LINE_WIDTH, y + COLLECTOR_RISE - LINE_WIDTH, y + COLLECTOR_RISE),
                      "Metal2", "Metal4")
            drawing.box("Metal4", rise.left, bottom_end, rise.right, y + COLLECTOR_RISE)
            via_stack(drawing, pad, "Metal3", "Metal4")
        else:
            drawing.box("Metal2", x - LINE_WIDTH / 2, bottom_end, x + LINE_WIDTH / 2, y - collector.bottom)
            via_stack(drawing, pad, "Metal2", "Metal3")
    for role, line in collector_lines.items():
        drawing.box("Metal3", -edge - PIN_LENGTH, line - LINE_WIDTH / 2, edge, line + LINE_WIDTH / 2)

    # Label ports
    for role, line in base_lines.items():
        drawing.label("Metal3", "B" + role, db.DBox(-edge, line - LINE_WIDTH / 2, -edge + PIN_LENGTH, line + LINE_WIDTH / 2))
    for role, line in collector_lines.items():
        drawing.label("Metal3", "C" + role, db.DBox(-edge - PIN_LENGTH, line - LINE_WIDTH / 2, -edge, line + LINE_WIDTH / 2))
    drawing.label("Metal4", "E", db.DBox(spine.left, -0.5, spine.right, 0.5))
    middle = ring.inner.center().y
    drawing.label("Metal1", "VSS", db.DBox(ring.tap.left, middle - 0.25, ring.inner.left, middle + 0.25))
    return cell
