# Ground-shielded RF route

import dataclasses
import math
from dataclasses import dataclass

import klayout.db as db

from bitrfcells.devices import resistor
from bitrfcells.drawing import (CUTS, STACK, TOP_VIA_ENCLOSURE, VIA_ABOVE, VIA_ENCLOSURE, Drawing, token,
                                via_stack)
from bitrfcells.tech import rule, snap

# Signal metals, each with its width and space rules, and the line width above which a wider space applies
SIGNAL_METALS = {
    "TopMetal1": ("topmetal1_width", "topmetal1_space"),
    "TopMetal2": ("topmetal2_width", "topmetal2_space"),
}
WIDE_LINES = {"TopMetal2": ("topmetal2_wide_line", "topmetal2_space_wide")}

# Substrate tap under each wall, um
TAP_WIDTH = 1.0
TAP_IMPLANT_MARGIN = 0.10

# Termination at a line end: the Metal1 tab's space from the shield plane and its length under the lead, um
TAB_SPACE = 1.0
TAB_LENGTH = 2.0

# Quarter turns of a termination cell, drawn pointing up, for each outward direction of a line end
ROTATIONS = {(0, 1): 0, (-1, 0): 1, (0, -1): 2, (1, 0): 3}


@dataclass(frozen=True)
class Sizes:
    layer: str
    width: float
    gap: float
    wall: float
    margin: float
    pitch: float
    end: str
    space: float
    points: tuple


@dataclass
class Line:
    """A drawn signal line: its centre line and the pad at each end, on the metal it drops to."""
    points: list
    pads: tuple
    end: str


def _direction(start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = math.hypot(dx, dy)
    return dx / length, dy / length


def check_points(points):
    """Refuse a centre line that is not a chain of horizontal and vertical segments turning by 90 degrees."""
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise ValueError(f"points {points!r} is not a list of two or more points")
    for point in points:
        if (not isinstance(point, (list, tuple)) or len(point) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in point)):
            raise ValueError(f"point {point!r} is not a pair of numbers in um")
    for start, end in zip(points, points[1:]):
        if (start[0] != end[0]) == (start[1] != end[1]):
            raise ValueError(f"segment {list(start)} to {list(end)} is not horizontal or vertical, or has no length")
    for first, second in zip(zip(points, points[1:]), zip(points[1:], points[2:])):
        if abs(sum(a * b for a, b in zip(_direction(*first), _direction(*second)))) > 1e-9:
            raise ValueError(f"the route runs straight on or turns back at {list(first[1])}; "
                             "give only the corners, each a turn of 90 degrees")


def half_width(sizes):
    """Distance from the centre line to the outer edge of the shield plane."""
    return sizes.width / 2 + sizes.gap + sizes.wall + sizes.margin


def check(sizes):
    """Refuse sizes that break a layout rule of the signal, the walls or the fence."""
    if sizes.layer not in SIGNAL_METALS:
        raise ValueError(f"layer {sizes.layer!r} is not one of {', '.join(SIGNAL_METALS)}")
    lowest = STACK.index("Metal2")
    if sizes.end not in STACK[lowest:STACK.index(sizes.layer)]:
        raise ValueError(f"end {sizes.end!r} is not a metal from Metal2 up to below {sizes.layer}, "
                         "since the shield plane is Metal1")
    width_rule, space_rule = SIGNAL_METALS[sizes.layer]
    if sizes.width < rule(width_rule):
        raise ValueError(f"width {sizes.width} um is under the {sizes.layer} minimum of {rule(width_rule)} um")
    space = rule(space_rule)
    if sizes.layer in WIDE_LINES and sizes.width > rule(WIDE_LINES[sizes.layer][0]):
        space = rule(WIDE_LINES[sizes.layer][1])
    if sizes.gap < space:
        raise ValueError(f"gap {sizes.gap} um is under the {space} um that a {sizes.width} um {sizes.layer} line needs")
    if sizes.space < space:
        raise ValueError(f"space {sizes.space} um is under the {space} um that a {sizes.width} um {sizes.layer} "
                         "line needs")
    fence = _fence_vias(sizes.layer)
    widest = max(rule(CUTS[via][0]) + 2 * TOP_VIA_ENCLOSURE.get(via, VIA_ENCLOSURE) for via in fence)
    if sizes.wall < max(widest, rule(width_rule)):
        raise ValueError(f"wall {sizes.wall} um is under the {max(widest, rule(width_rule))} um that its vias need")
    pitch = max(rule(CUTS[via][0]) + rule(CUTS[via][1]) for via in fence)
    if sizes.pitch < pitch:
        raise ValueError(f"pitch {sizes.pitch} um is under the {pitch} um that the fence's largest via needs")
    if sizes.margin < 0:
        raise ValueError(f"margin {sizes.margin} um is negative")
    if 2 * half_width(sizes) > rule("metal_width_unslotted"):
        raise ValueError(f"the Metal1 plane of {2 * half_width(sizes)} um is wider than the "
                         f"{rule('metal_width_unslotted')} um that needs no slit")
    check_points(sizes.points)
    shortest = min(math.dist(start, end) for start, end in zip(sizes.points, sizes.points[1:]))
    if len(sizes.points) > 2 and shortest < 2 * half_width(sizes):
        raise ValueError(f"a segment of {shortest} um is shorter than the shield's width of "
                         f"{2 * half_width(sizes)} um, so the walls of its bends would meet")


def offset(points, distance):
    """The centre line moved `distance` um to its left, with mitred corners."""
    normals = []
    for start, end in zip(points, points[1:]):
        dx, dy = _direction(start, end)
        normals.append((-dy, dx))
    moved = []
    for index, point in enumerate(points):
        before = normals[max(index - 1, 0)]
        after = normals[min(index, len(normals) - 1)]
        scale = distance / (1 + before[0] * after[0] + before[1] * after[1])
        moved.append((point[0] + scale * (before[0] + after[0]), point[1] + scale * (before[1] + after[1])))
    return moved


def extended(points, length):
    """The centre line lengthened by `length` um at both ends."""
    points = [tuple(point) for point in points]
    dx, dy = _direction(points[1], points[0])
    first = (points[0][0] + dx * length, points[0][1] + dy * length)
    dx, dy = _direction(points[-2], points[-1])
    last = (points[-1][0] + dx * length, points[-1][1] + dy * length)
    return [first] + points[1:-1] + [last]


def path_region(points, width, ends=0.0, dbu=0.001):
    path = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in points], width, ends, ends)
    return db.Region(path.polygon().to_itype(dbu))


def line(drawing, points, layer, width, end):
    """A signal line on `layer` along `points`, dropping to `end` metal in a square pad at each end."""
    check_points(points)
    drawing.region(layer, path_region(points, width, width / 2))
    pads = []
    for point in (points[0], points[-1]):
        pad = db.DBox(snap(point[0] - width / 2), snap(point[1] - width / 2),
                      snap(point[0] + width / 2), snap(point[1] + width / 2))
        via_stack(drawing, pad, end, layer)
        pads.append(pad)
    return Line([tuple(point) for point in points], tuple(pads), end)


def _fence_vias(layer):
    return [VIA_ABOVE[metal] for metal in STACK[:STACK.index(layer)]]


def _along(points, pitch, inset, between=False):
    """Cut centres along a centre line, `pitch` apart, centred on each segment and at least `inset` from its ends.

    With `between`, each segment holds one cut fewer, so the cuts fall halfway between those without it.
    """
    centres = []
    for start, end in zip(points, points[1:]):
        length = math.dist(start, end)
        count = math.floor((length - 2 * inset) / pitch + 1e-9) + 1 - between
        if count < 1:
            continue
        first = (length - (count - 1) * pitch) / 2
        dx, dy = _direction(start, end)
        centres += [(start[0] + dx * (first + step * pitch), start[1] + dy * (first + step * pitch))
                    for step in range(count)]
    return centres


def _square(drawing, layer, centre, size):
    half = size / 2
    left, bottom = snap(centre[0] - half), snap(centre[1] - half)
    drawing.box(layer, left, bottom, left + size, bottom + size)


def shield(drawing, points, sizes):
    """The Metal1 plane under a route and a via-fenced wall on each side, on substrate taps."""
    ends = sizes.width / 2
    outer = half_width(sizes) - sizes.margin
    inner = outer - sizes.wall
    drawing.region("Metal1", path_region(points, 2 * half_width(sizes), ends))

    # Draw the walls on every metal up to the signal's
    walls = path_region(points, 2 * outer, ends) - path_region(points, 2 * inner, ends)
    for metal in STACK[1:STACK.index(sizes.layer) + 1]:
        drawing.region(metal, walls)

    # Tap the substrate under each wall
    centre = (outer + inner) / 2
    for side in (1, -1):
        wall_line = extended(offset(points, side * centre), ends)
        drawing.region("Activ", path_region(wall_line, TAP_WIDTH))
        drawing.region("pSD", path_region(wall_line, TAP_WIDTH + 2 * TAP_IMPLANT_MARGIN, TAP_IMPLANT_MARGIN))

        # Stagger the fence's cuts by half a pitch from one via layer to the next, and keep the cuts on the two
        # legs of a corner one cut pitch apart
        vias = ["Cont"] + _fence_vias(sizes.layer)
        inset = max(rule(CUTS[via][0]) + rule(CUTS[via][1]) for via in vias)
        for index, via in enumerate(vias):
            for point in _along(wall_line, sizes.pitch, inset, between=index % 2 == 1):
                _square(drawing, via, point, rule(CUTS[via][0]))
    return walls


def route(drawing, points, sizes=None, **changes):
    """A signal line with its shield, along `points`.

    The sizes are the [rf_route] table's unless given, and any of them can be changed by name (width=8.0).
    """
    if sizes is None:
        # Import the table reader here, because it imports this module
        from bitrfcells import sizes as table
        sizes = table.route("rf_route")
    sizes = dataclasses.replace(sizes, points=tuple(tuple(point) for point in points), **changes)
    check(sizes)
    shield(drawing, sizes.points, sizes)
    return line(drawing, sizes.points, sizes.layer, sizes.width, sizes.end)


@dataclass(frozen=True)
class Termination:
    """A resistor unit in line with each end of a line, in place of a pin on the line itself."""
    kind: str
    width: float
    length: float


def termination_cell(layout, sizes, termination):
    """A cell of one termination pointing up from a line end at its origin, and the Metal1 of its outer head.

    A lead on the end metal runs from the end's pad to a via field on a Metal1 tab, which joins the unit's inner
    head. The tab keeps TAB_SPACE from the end of the shield plane, which reaches half a line width past the end.
    """
    name = (f"rf_route_end_{resistor.cell_name(termination.kind, termination.width, termination.length)}"
            f"_{sizes.end}_w{token(sizes.width)}")
    inner, outer = resistor.frame(termination.kind, termination.width, termination.length).heads
    tab_bottom = snap(sizes.width / 2 + TAB_SPACE)
    corner = db.DVector(-termination.width / 2, snap(tab_bottom + TAB_LENGTH - inner.metal.bottom))
    pin = outer.metal.moved(corner)
    if layout.has_cell(name):
        return layout.cell(name), pin
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)

    # Place the unit centred on the line
    resistor.place(drawing, termination.kind, corner.x, corner.y, termination.width, termination.length)
    head = inner.metal.moved(corner)

    # Draw the tab under the inner head and the lead from the pad's centre down onto it
    half = sizes.width / 2
    drawing.box("Metal1", min(head.left, -half), tab_bottom, max(head.right, half), head.top)
    field = db.DBox(-half, tab_bottom, half, snap(tab_bottom + TAB_LENGTH))
    via_stack(drawing, field, "Metal1", sizes.end)
    drawing.box(sizes.end, -half, 0.0, half, field.top)
    return cell, pin


def terminate(drawing, sizes, termination, line, names):
    """Place a termination at each end of a drawn line, and mark its outer head as the pin of that end."""
    cell, outer = termination_cell(drawing.layout, sizes, termination)
    for (end, before), text in zip(((line.points[0], line.points[1]), (line.points[-1], line.points[-2])), names):
        dx, dy = _direction(before, end)
        rotation = ROTATIONS[(round(dx), round(dy))]
        transform = db.DTrans(rotation, False, snap(end[0]), snap(end[1]))
        drawing.cell.insert(db.DCellInstArray(cell.cell_index(), transform))
        drawing.label("Metal1", text, transform * outer)


def draw(layout, sizes, name="rf_route", termination=None):
    """A shielded route from IN to OUT, and an unshielded aggressor line from AGG_IN to AGG_OUT beside it.

    With a termination, each line runs between two resistor units, whose outer heads carry the pins.
    """
    check(sizes)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    points = [tuple(point) for point in sizes.points]

    # Refuse a centre line whose turns would bring the aggressor within one space of the shield
    distance = half_width(sizes) + sizes.space + sizes.width / 2
    beside = offset(points, distance)
    plane = path_region(points, 2 * half_width(sizes), sizes.width / 2)
    reach = path_region(beside, sizes.width + 2 * sizes.space - 2 * rule("grid"), sizes.width / 2)
    if not (reach & plane).is_empty():
        raise ValueError(f"points {list(points)} turn so that the aggressor comes within {sizes.space} um of the shield")

    # Draw the route and the aggressor one space outside its shield
    victim = route(drawing, points, sizes)
    aggressor = line(drawing, beside, sizes.layer, sizes.width, sizes.end)

    # Label the ports, at the pads or at the terminations
    for drawn, names in ((victim, ("IN", "OUT")), (aggressor, ("AGG_IN", "AGG_OUT"))):
        if termination is not None:
            terminate(drawing, sizes, termination, drawn, names)
            continue
        for pad, text in zip(drawn.pads, names):
            drawing.label(drawn.end, text, pad)
    tap = offset(points, -(half_width(sizes) - sizes.margin - sizes.wall / 2))[0]
    drawing.label("Metal1", "VSS", db.DBox(tap[0] - 0.5, tap[1] - 0.5, tap[0] + 0.5, tap[1] + 0.5))
    return cell
