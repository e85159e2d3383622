# rsil and rppd poly resistors

from dataclasses import dataclass

import klayout.db as db

from bitrfcells.tech import rule, snap

KINDS = ("rsil", "rppd")

# Length limit of the kit's rsil and rppd models, um
LENGTH_MAX = 1000.0


@dataclass
class Unit:
    """One straight resistor: its body, the Metal1 of each head and the extent of its implants and blocks."""
    kind: str
    body: db.DBox
    heads: tuple
    outline: db.DBox


def width_min(kind):
    return rule(kind + "_width")


def length_min(kind):
    return rule("rsil_length") if kind == "rsil" else rule("rppd_salblock_length")


def check_size(kind, width, length):
    """Refuse a body that the kit's rules or models do not allow."""
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if not width_min(kind) <= width <= LENGTH_MAX:
        raise ValueError(f"{kind} width {width} um is outside {width_min(kind)} to {LENGTH_MAX} um")
    if not length_min(kind) <= length <= LENGTH_MAX:
        raise ValueError(f"{kind} length {length} um is outside {length_min(kind)} to {LENGTH_MAX} um")
    if snap(width) != width or snap(length) != length:
        raise ValueError(f"{kind} body {width} x {length} um is off the {rule('grid')} um grid")


def contact_gap(kind):
    """Space from the body's end to the head's contact row."""
    return rule("rsil_res_space_cont") if kind == "rsil" else rule("rppd_salblock_space_cont")


def head_length(kind):
    return snap(contact_gap(kind) + rule("cont_width") + rule("poly_enclosure_cont"))


def _head(drawing, kind, body, direction):
    """Draw one contacted head beyond the body's end; `direction` is -1 below and +1 above."""
    end = body.bottom if direction < 0 else body.top
    far = end + direction * head_length(kind)
    drawing.box("GatPoly", body.left, min(end, far), body.right, max(end, far))

    # Place one row of dot contacts, no contact bar
    near = end + direction * contact_gap(kind)
    outer = near + direction * rule("cont_width")
    side = rule("poly_enclosure_cont")
    row = db.DBox(body.left + side, min(near, outer), body.right - side, max(near, outer))
    drawing.cuts("Cont", row)

    endcap = rule("metal1_endcap_cont")
    inset = side - endcap
    return drawing.box("Metal1", body.left + inset, row.bottom - endcap, body.right - inset, row.top + endcap)


def draw(drawing, kind, x, y, width, length):
    """Draw a straight resistor whose body has its lower left corner at (x, y)."""
    check_size(kind, width, length)
    body = db.DBox(snap(x), snap(y), snap(x + width), snap(y + length))
    drawing.box("PolyRes", body.left, body.bottom, body.right, body.top)
    heads = (_head(drawing, kind, body, -1), _head(drawing, kind, body, +1))
    head = head_length(kind)
    poly = body.enlarged(0, head)

    # Mark the body for the kit's extraction
    if kind == "rsil":
        drawing.box("RES", body.left, body.bottom, body.right, body.top)
        reach = rule("rsil_extblock_enclosure")
        outline = drawing.box("EXTBlock", poly.left - reach, poly.bottom - reach, poly.right + reach, poly.top + reach)
    else:
        side = rule("salblock_extension_poly")
        drawing.box("SalBlock", body.left - side, body.bottom, body.right + side, body.top)
        implant = poly.enlarged(rule("rppd_psd_enclosure"), rule("rppd_psd_enclosure"))
        drawing.box("pSD", implant.left, implant.bottom, implant.right, implant.top)

        # Magic writes rppd without EXTBlock, so it is drawn here over heads and SalBlock alike
        reach = max(side, rule("rppd_extblock_enclosure"))
        outline = drawing.box("EXTBlock", poly.left - reach, implant.bottom, poly.right + reach, implant.top)
    return Unit(kind=kind, body=body, heads=heads, outline=outline)
