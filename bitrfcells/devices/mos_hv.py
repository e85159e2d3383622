# sg13_hv MOS strip

from dataclasses import dataclass

import klayout.db as db

from bitrfcells.drawing import device, moved, token
from bitrfcells.tech import rule, snap

KINDS = ("nmos", "pmos")
METAL_COLUMN_WIDTH = 0.26
GATE_BUS_HEIGHT = 0.30
RAIL_HEIGHT = 0.60
RAIL_GAP = 0.60
RAIL_OFFSET = 1.00
VIA1_ROW_LENGTH = 1.00
VIA1_SIDE_ENCLOSURE = 0.01

# Finger limits of the kit's sg13_hv devices, um
WIDTH_MIN = 0.30
WIDTH_MAX = 10.0
LENGTH_MAX = 10.0


@dataclass
class Strip:
    """One diffusion strip: contact columns between gate fingers, in um."""
    active: db.DBox
    columns: list
    gates: list
    oxide: db.DBox
    outer: db.DBox


def column_pitch(length):
    return snap(length + 2 * rule("cont_space_gate") + rule("cont_width"))


def check_size(width, length, gates):
    """Refuse a finger that the kit's sg13_hv models or rules do not allow."""
    if not WIDTH_MIN <= width <= WIDTH_MAX:
        raise ValueError(f"finger width {width} um is outside {WIDTH_MIN} to {WIDTH_MAX} um")
    if not rule("gate_length_hv") <= length <= LENGTH_MAX:
        raise ValueError(f"gate length {length} um is outside {rule('gate_length_hv')} to {LENGTH_MAX} um")
    if snap(width) != width or snap(length) != length:
        raise ValueError(f"finger {width} x {length} um is off the {rule('grid')} um grid")
    if not isinstance(gates, int) or gates < 1:
        raise ValueError(f"gate count {gates!r} is not a whole number of at least 1")


def strip(drawing, x, y, width, length, gates, kind="nmos"):
    """Draw `gates` fingers of `width` x `length` um in one strip, lower left corner of Activ at (x, y)."""
    check_size(width, length, gates)
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    cont = rule("cont_width")
    enclosure = rule("activ_enclosure_cont")
    pitch = column_pitch(length)

    # Draw diffusion
    right = x + 2 * enclosure + cont + gates * pitch
    active = drawing.box("Activ", x, y, right, y + width)

    # Draw contact columns with their Metal1
    columns = [snap(x + enclosure + cont / 2 + index * pitch) for index in range(gates + 1)]
    endcap = rule("metal1_endcap_cont")
    for centre in columns:
        drawing.cuts("Cont", db.DBox(centre - cont / 2, y + enclosure, centre + cont / 2, y + width - enclosure))
        drawing.box("Metal1", centre - METAL_COLUMN_WIDTH / 2, y + enclosure - endcap,
                    centre + METAL_COLUMN_WIDTH / 2, y + width - enclosure + endcap)

    # Draw gate fingers
    endcap = rule("poly_endcap")
    fingers = []
    for centre in columns[:-1]:
        left = centre + cont / 2 + rule("cont_space_gate")
        fingers.append(drawing.box("GatPoly", left, y - endcap, left + length, y + width + endcap))

    # Cover with thick oxide, and for pmos with pSD and NWell
    reach = endcap + rule("oxide_enclosure_gate")
    oxide = drawing.box("ThickGateOx", x - rule("oxide_enclosure_activ"), y - reach,
                        right + rule("oxide_enclosure_activ"), y + width + reach)
    outer = oxide
    if kind == "pmos":
        implant = active.enlarged(rule("psd_enclosure_pmos"), rule("psd_enclosure_gate_hv"))
        drawing.box("pSD", implant.left, implant.bottom, implant.right, implant.top)
        well = active.enlarged(rule("nwell_enclosure_pmos_hv"), rule("nwell_enclosure_pmos_hv")) + oxide
        outer = drawing.box("NWell", well.left, well.bottom, well.right, well.top)
    return Strip(active=active, columns=columns, gates=fingers, oxide=oxide, outer=outer)


def cell_name(kind, width, length, gates):
    """The strip's device cell, for example sg13_hv_nmos_w10_l3_ng22; its columns' nets split it into devices."""
    return f"sg13_hv_{kind}_w{token(width)}_l{token(length)}_ng{gates}"


def place(drawing, x, y, width, length, gates, kind="nmos"):
    """Place the strip's device cell with the lower left corner of its Activ at (x, y)."""
    check_size(width, length, gates)
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    found = device(drawing, cell_name(kind, width, length, gates),
                   lambda inside: strip(inside, 0.0, 0.0, width, length, gates, kind), x, y)
    return Strip(active=moved(found.active, x, y), columns=[snap(column + snap(x)) for column in found.columns],
                 gates=[moved(gate, x, y) for gate in found.gates], oxide=moved(found.oxide, x, y),
                 outer=moved(found.outer, x, y))


def gate_bus(drawing, gates, top):
    """Join gate fingers with a contacted poly bus above the strip whose Activ ends at `top`."""
    endcap = rule("poly_endcap")
    bottom = top + endcap
    bus = drawing.box("GatPoly", gates[0].left, bottom, gates[-1].right, bottom + GATE_BUS_HEIGHT)
    for finger in gates:
        drawing.box("GatPoly", finger.left, finger.top, finger.right, bottom)
    contacts = bus.enlarged(-rule("poly_enclosure_cont"), -rule("poly_enclosure_cont"))
    drawing.cuts("Cont", contacts)
    landing = contacts.enlarged(rule("metal1_endcap_cont"), rule("metal1_endcap_cont"))
    return bus, drawing.box("Metal1", landing.left, landing.bottom, landing.right, landing.top)


def gate_pad(drawing, finger, bottom):
    """Contact one finger below the strip whose Activ starts at `bottom`; return the pad's Metal1."""
    endcap = rule("poly_endcap")
    width = max(finger.width(), rule("cont_width") + 2 * rule("poly_enclosure_cont"))
    centre = finger.center().x
    pad = drawing.box("GatPoly", centre - width / 2, bottom - endcap - GATE_BUS_HEIGHT,
                      centre + width / 2, bottom - endcap)
    contacts = pad.enlarged(-rule("poly_enclosure_cont"), -rule("poly_enclosure_cont"))
    drawing.cuts("Cont", contacts)
    landing = contacts.enlarged(rule("metal1_endcap_cont"), rule("metal1_endcap_cont"))
    return drawing.box("Metal1", landing.left, landing.bottom, landing.right, landing.top)


def column_rails(drawing, strip, nets, order):
    """Take each column whose net is in `order` down to its own Metal2 rail below the strip, nearest rail first."""
    half = METAL_COLUMN_WIDTH / 2
    size = rule("via1_width")
    rails = {}
    top = strip.active.bottom - RAIL_OFFSET
    for net in order:
        rails[net] = drawing.box("Metal2", strip.active.left, top - RAIL_HEIGHT, strip.active.right, top)
        top -= RAIL_HEIGHT + RAIL_GAP
    bottom = rails[order[-1]].bottom
    for x, net in zip(strip.columns, nets):
        if net not in rails:
            continue
        drawing.box("Metal1", x - half, bottom, x + half, strip.active.bottom + half)
        middle = rails[net].center().y
        drawing.box("Via1", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2)
    return rails


def gate_lead(drawing, gate_metal, end):
    """Lift the gate line to Metal2 at the end nearer to x = `end` and run it out to there; return the lead."""
    inner = gate_metal.enlarged(-rule("metal1_endcap_via1"), -VIA1_SIDE_ENCLOSURE)
    length = min(VIA1_ROW_LENGTH, inner.width())
    if end < gate_metal.left:
        via = db.DBox(inner.left, inner.bottom, inner.left + length, inner.top)
        lead = (end, via.right + rule("metal_endcap_via"))
    else:
        via = db.DBox(inner.right - length, inner.bottom, inner.right, inner.top)
        lead = (via.left - rule("metal_endcap_via"), end)
    drawing.cuts("Via1", via)
    return drawing.box("Metal2", lead[0], gate_metal.bottom, lead[1], gate_metal.top)
