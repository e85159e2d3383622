# sg13_hv nmos current mirror

from dataclasses import dataclass

import klayout.db as db

from bitrfcells.devices import mos_hv
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import guard_ring
from bitrfcells.tech import rule

RING_CLEARANCE = 0.50
PIN_LENGTH = 1.20


@dataclass(frozen=True)
class Sizes:
    ratio: int
    finger_width: float
    length: float
    fingers: int


def pattern(ratio):
    """Units along the strip, reference (R) in the middle of the outputs (O)."""
    if not isinstance(ratio, int) or ratio < 2 or ratio % 2:
        raise ValueError(f"ratio {ratio!r} is not an even whole number of at least 2")
    return "O" * (ratio // 2) + "R" + "O" * (ratio // 2)


def roles(sizes):
    """Net of each contact column and of each gate, left to right."""
    if not isinstance(sizes.fingers, int) or sizes.fingers < 2 or sizes.fingers % 2:
        raise ValueError(f"fingers {sizes.fingers!r} is not an even whole number of at least 2")
    columns = ["VSS", "VSS"]
    gates = ["DUMMY"]
    for unit in pattern(sizes.ratio):
        drain = "REF" if unit == "R" else "OUT"
        for finger in range(sizes.fingers):
            gates.append("REF")
            columns.append(drain if finger % 2 == 0 else "VSS")
    gates.append("DUMMY")
    columns.append("VSS")
    return columns, gates


def draw(layout, sizes, name="hv_mirror"):
    """A 1:ratio mirror in one strip with a dummy gate at each end, inside a substrate ring."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    columns, gates = roles(sizes)
    device = mos_hv.place(drawing, 0.0, 0.0, sizes.finger_width, sizes.length, len(gates))
    active = device.active
    half = mos_hv.METAL_COLUMN_WIDTH / 2

    # Join the mirror gates on a poly bus, with the dummies' gates on pads below
    _, gate_metal = mos_hv.gate_bus(drawing, device.gates[1:-1], active.top)
    for finger, sides in ((device.gates[0], device.columns[:2]), (device.gates[-1], device.columns[-2:])):
        pad = mos_hv.gate_pad(drawing, finger, active.bottom)
        drawing.box("Metal1", sides[0] - half, pad.bottom, sides[1] + half, pad.top)

    # Tie the reference drains to the gate line
    for x, net in zip(device.columns, columns):
        if net == "REF":
            drawing.box("Metal1", x - half, active.top - half, x + half, gate_metal.top)

    # Take sources and output drains down to two Metal2 rails
    rails = mos_hv.column_rails(drawing, device, columns, ("OUT", "VSS"))
    out_rail, vss_rail = rails["OUT"], rails["VSS"]

    # Enclose in the substrate ring
    inner = (device.oxide + vss_rail + gate_metal).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = guard_ring.draw(layout, cell, inner)

    # Run the source rail onto the ring at both ends
    drawing.box("Metal2", ring.tap.left, vss_rail.bottom, ring.tap.right, vss_rail.top)
    for left, right in ((ring.tap.left, ring.inner.left), (ring.inner.right, ring.tap.right)):
        drawing.cuts("Via1", db.DBox(left, vss_rail.bottom, right, vss_rail.top), rule("metal1_endcap_via1"))

    # Lead the output rail out to the right and the gate line out to the left
    out_pin = db.DBox(ring.outer.right, out_rail.bottom, ring.outer.right + PIN_LENGTH, out_rail.top)
    drawing.box("Metal2", out_rail.left, out_rail.bottom, out_pin.right, out_rail.top)
    reference_pin = db.DBox(ring.outer.left - PIN_LENGTH, gate_metal.bottom, ring.outer.left, gate_metal.top)
    mos_hv.gate_lead(drawing, gate_metal, reference_pin.left)

    # Label ports
    drawing.label("Metal2", "REF", reference_pin)
    drawing.label("Metal2", "OUT", out_pin)
    middle = ring.inner.center().y
    drawing.label("Metal1", "VSS", db.DBox(ring.tap.left, middle - 0.25, ring.inner.left, middle + 0.25))
    return cell
