# sg13_hv nmos and pmos test cell

from dataclasses import dataclass

import klayout.db as db

from bitrfcells.devices import mos_hv
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import guard_ring
from bitrfcells.tech import rule

CLEARANCE = 0.50
DEVICE_GAP = 2.00
PIN_LENGTH = 1.20


@dataclass(frozen=True)
class Sizes:
    finger_width: float
    length: float
    fingers: int


def _device(drawing, x, sizes, kind, prefix):
    """One strip with alternating source and drain columns, its gate bus and two rails."""
    strip = mos_hv.place(drawing, x, 0.0, sizes.finger_width, sizes.length, sizes.fingers, kind)
    nets = [prefix + ("S" if index % 2 == 0 else "D") for index in range(sizes.fingers + 1)]
    _, gate_metal = mos_hv.gate_bus(drawing, strip.gates, strip.active.top)
    rails = mos_hv.column_rails(drawing, strip, nets, (prefix + "D", prefix + "S"))
    return strip, gate_metal, rails


def _lead_out(drawing, rail, end, net):
    """Run a rail out to x = `end` and label it there."""
    left, right = (end, rail.left) if end < rail.left else (rail.right, end)
    drawing.box("Metal2", min(left, rail.left), rail.bottom, max(right, rail.right), rail.top)
    pin_left = end if end < rail.left else end - PIN_LENGTH
    drawing.label("Metal2", net, db.DBox(pin_left, rail.bottom, pin_left + PIN_LENGTH, rail.top))


def draw(layout, sizes, name="hv_devices"):
    """An sg13_hv nmos and an sg13_hv pmos in its own tapped well, inside one substrate ring."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)

    # Draw the nmos
    nmos, nmos_gate, nmos_rails = _device(drawing, 0.0, sizes, "nmos", "N")
    nmos_extent = nmos.oxide + nmos_gate + nmos_rails["NS"]

    # Draw the pmos in a well ring to the right
    reach = rule("nwell_enclosure_pmos_hv") + CLEARANCE + guard_ring.NWELL_TAP_WIDTH + rule("nwell_enclosure_ntap")
    pmos_x = nmos_extent.right + DEVICE_GAP + reach
    pmos, pmos_gate, pmos_rails = _device(drawing, pmos_x, sizes, "pmos", "P")
    pmos_extent = pmos.outer + pmos_gate + pmos_rails["PS"]
    well = guard_ring.well_tap(layout, cell, pmos_extent.enlarged(CLEARANCE, CLEARANCE))

    # Enclose both in the substrate ring
    ring = guard_ring.draw(layout, cell, (nmos_extent + well.outer).enlarged(CLEARANCE, CLEARANCE))

    # Lead the nmos out to the left and the pmos to the right
    left, right = ring.outer.left - PIN_LENGTH, ring.outer.right + PIN_LENGTH
    for net, rail in nmos_rails.items():
        _lead_out(drawing, rail, left, net)
    for net, rail in pmos_rails.items():
        _lead_out(drawing, rail, right, net)
    gate_pin = mos_hv.gate_lead(drawing, nmos_gate, left)
    drawing.label("Metal2", "NG", db.DBox(left, gate_pin.bottom, left + PIN_LENGTH, gate_pin.top))
    gate_pin = mos_hv.gate_lead(drawing, pmos_gate, right)
    drawing.label("Metal2", "PG", db.DBox(right - PIN_LENGTH, gate_pin.bottom, right, gate_pin.top))

    # Label the well and the substrate
    middle = well.inner.center().y
    drawing.label("Metal1", "PB", db.DBox(well.inner.right, middle - 0.25, well.tap.right, middle + 0.25))
    middle = ring.inner.center().y
    drawing.label("Metal1", "VSS", db.DBox(ring.tap.left, middle - 0.25, ring.inner.left, middle + 0.25))
    return cell
