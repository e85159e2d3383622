# rsil and rppd poly resistors

from dataclasses import dataclass

import klayout.db as db

from bitrfcells.drawing import Drawing, device, moved, token
from bitrfcells.tech import rule, snap

KINDS = ("rsil", "rppd")

# Limits of the kit's rsil and rppd models: length of one segment in um, and bends
LENGTH_MAX = 1000.0
BENDS_MAX = 100


@dataclass
class Head:
    """A contacted end: its GatPoly, its Metal1 and the side it points to (-1 below, +1 above)."""
    poly: db.DBox
    metal: db.DBox
    side: int


@dataclass
class Unit:
    """One resistor: the extent of its body, its two heads and the extent of its implants and blocks."""
    kind: str
    body: db.DBox
    heads: tuple
    outline: db.DBox


def width_min(kind):
    return rule(kind + "_width")


def length_min(kind):
    return rule("rsil_length") if kind == "rsil" else rule("rppd_salblock_length")


def bend_space(kind):
    """Space between the segments of a bent unit."""
    # Draw at the models' default ps, because the kit's symbols pass no ps to the netlist
    return rule("poly_space")


def check_size(kind, width, length, bends=0):
    """Refuse a body that the kit's rules or models do not allow."""
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if not width_min(kind) <= width <= LENGTH_MAX:
        raise ValueError(f"{kind} width {width} um is outside {width_min(kind)} to {LENGTH_MAX} um")
    if not length_min(kind) <= length <= LENGTH_MAX:
        raise ValueError(f"{kind} length {length} um is outside {length_min(kind)} to {LENGTH_MAX} um")
    if snap(width) != width or snap(length) != length:
        raise ValueError(f"{kind} body {width} x {length} um is off the {rule('grid')} um grid")
    if not isinstance(bends, int) or isinstance(bends, bool) or not 0 <= bends <= BENDS_MAX:
        raise ValueError(f"{kind} bends {bends!r} is not a whole number from 0 to {BENDS_MAX}")
    push = head_push(kind, width, bends)
    if bends and length - 2 * push / (bends + 1) < length_min(kind):
        raise ValueError(f"{kind} length {length} um is too short for {bends} bends of a {width} um body")


def contact_gap(kind):
    """Space from the body's end to the head's contact row."""
    return rule("rsil_res_space_cont") if kind == "rsil" else rule("rppd_salblock_space_cont")


def head_length(kind):
    return snap(contact_gap(kind) + rule("cont_width") + rule("poly_enclosure_cont"))


def head_push(kind, width, bends):
    """How far the end segments of a bent unit reach past its bends."""
    if kind != "rppd" or bends < 2:
        return 0.0

    # Move both rppd heads clear of the SalBlock over the bends, as the kit's PCell does. The push is a
    # multiple of (bends + 1) grid steps, so the inner segments stay on grid and the mean segment is the length.
    step = rule("grid") * (bends + 1)
    reach = width + rule("salblock_extension_poly")
    return snap(-(-round(reach / rule("grid")) // (bends + 1)) * step)


def _head(drawing, kind, segment, direction):
    """Draw one contacted head beyond a segment's end; `direction` is -1 below and +1 above."""
    end = segment.bottom if direction < 0 else segment.top
    far = end + direction * head_length(kind)
    poly = drawing.box("GatPoly", segment.left, min(end, far), segment.right, max(end, far))

    # Place one row of dot contacts, no contact bar
    near = end + direction * contact_gap(kind)
    outer = near + direction * rule("cont_width")
    side = rule("poly_enclosure_cont")
    row = db.DBox(segment.left + side, min(near, outer), segment.right - side, max(near, outer))
    drawing.cuts("Cont", row)

    endcap = rule("metal1_endcap_cont")
    inset = side - endcap
    metal = drawing.box("Metal1", segment.left + inset, row.bottom - endcap, segment.right - inset, row.top + endcap)
    return Head(poly=poly, metal=metal, side=direction)


def segments(kind, x, y, width, length, bends=0):
    """Straight segments and bends of a unit whose first segment starts at (x, y)."""
    push = head_push(kind, width, bends)
    inner = snap(length - 2 * push / (bends + 1))
    pitch = snap(width + bend_space(kind))
    bottom, top = snap(y + push), snap(y + push + inner)

    # Lengthen the two end segments by the push
    straight = []
    for index in range(bends + 1):
        left = snap(x + index * pitch)
        low = bottom - push if index == 0 or (index == bends and bends % 2 == 1) else bottom
        high = top + push if index == bends and bends % 2 == 0 and index > 0 else top
        straight.append(db.DBox(left, low, left + width, high))

    # Join neighbours above after even segments and below after odd ones
    turns = []
    for index in range(bends):
        left, right = straight[index].left, straight[index + 1].right
        if index % 2 == 0:
            turns.append(db.DBox(left, top, right, snap(top + width)))
        else:
            turns.append(db.DBox(left, snap(bottom - width), right, bottom))
    return straight, turns


def _merged(boxes, dbu):
    region = db.Region()
    for box in boxes:
        region.insert(box.to_itype(dbu))
    return region.merged()


def draw(drawing, kind, x, y, width, length, bends=0):
    """Draw a resistor of `bends` bends whose first segment has its lower left corner at (x, y)."""
    check_size(kind, width, length, bends)
    dbu = drawing.layout.dbu
    straight, turns = segments(kind, snap(x), snap(y), width, length, bends)
    body = _merged(straight + turns, dbu)
    drawing.region("PolyRes", body)
    last = straight[-1]
    heads = (_head(drawing, kind, straight[0], -1), _head(drawing, kind, last, +1 if bends % 2 == 0 else -1))
    poly = body.bbox().to_dtype(dbu)
    for head in heads:
        poly += head.poly

    # Mark the body for the kit's extraction
    if kind == "rsil":
        drawing.region("RES", body)
        reach = rule("rsil_extblock_enclosure")
        outline = drawing.box("EXTBlock", poly.left - reach, poly.bottom - reach, poly.right + reach, poly.top + reach)
    else:
        # Block silicide over the segments, the gaps between them and the bends, and stop it at the heads
        side = rule("salblock_extension_poly")
        span = db.DBox(straight[0].left - side, straight[0].bottom, last.right + side, straight[0].top)
        if head_push(kind, width, bends):
            span = db.DBox(span.left, heads[0].poly.top, span.right, max(segment.top for segment in straight))
        blocks = [span] + [turn.enlarged(side, side) for turn in turns]
        drawing.region("SalBlock", _merged(blocks, dbu))
        implant = poly.enlarged(rule("rppd_psd_enclosure"), rule("rppd_psd_enclosure"))
        drawing.box("pSD", implant.left, implant.bottom, implant.right, implant.top)

        # Magic writes rppd without EXTBlock, so it is drawn here over heads and SalBlock alike
        reach = max(side, rule("rppd_extblock_enclosure"))
        outline = drawing.box("EXTBlock", poly.left - reach, implant.bottom, poly.right + reach, implant.top)
    return Unit(kind=kind, body=body.bbox().to_dtype(dbu), heads=heads, outline=outline)


def frame(kind, width, length, bends=0):
    """The unit as drawn with its first segment's lower left corner at the origin, drawn into a scratch layout."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return draw(Drawing(scratch, scratch.create_cell("unit")), kind, 0.0, 0.0, width, length, bends)


def cell_name(kind, width, length, bends=0):
    """The device cell's name, for example rppd_w6_l0p9, with _b3 for three bends."""
    return f"{kind}_w{token(width)}_l{token(length)}" + (f"_b{bends}" if bends else "")


def place(drawing, kind, x, y, width, length, bends=0):
    """Place the unit's device cell with its first segment's lower left corner at (x, y)."""
    check_size(kind, width, length, bends)
    unit = device(drawing, cell_name(kind, width, length, bends),
                  lambda inside: draw(inside, kind, 0.0, 0.0, width, length, bends), x, y)
    heads = tuple(Head(poly=moved(head.poly, x, y), metal=moved(head.metal, x, y), side=head.side)
                  for head in unit.heads)
    return Unit(kind=kind, body=moved(unit.body, x, y), heads=heads, outline=moved(unit.outline, x, y))
