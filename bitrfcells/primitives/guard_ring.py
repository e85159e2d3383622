# Substrate guard ring

import math
from dataclasses import dataclass

import klayout.db as db

from bitrfcells.devices import npn13g2
from bitrfcells.drawing import Drawing, ring_region
from bitrfcells.tech import rule, snap

# Ring widths and gaps, um
TAP_WIDTH = 0.50
PSD_MARGIN = 0.10
NWELL_GAP = 0.40
NWELL_TAP_WIDTH = 0.42


@dataclass
class Ring:
    inner: db.DBox
    tap: db.DBox
    implant: db.DBox
    outer: db.DBox
    well_tap: db.DBox = None


def _contacts_along(drawing, inner, width):
    """Place one row of contacts on the centre line of a rectangular ring."""
    size = rule("cont_width")
    pitch = size + rule("cont_space")
    centre = inner.enlarged(width / 2, width / 2)
    corners = [db.DPoint(centre.left, centre.bottom), db.DPoint(centre.right, centre.bottom),
               db.DPoint(centre.right, centre.top), db.DPoint(centre.left, centre.top)]
    points = list(corners)

    # Spread contacts evenly between each pair of corners
    for start, end in zip(corners, corners[1:] + corners[:1]):
        length = start.distance(end)
        count = max(math.floor(length / pitch) - 1, 0)
        for index in range(1, count + 1):
            fraction = index / (count + 1)
            points.append(start + (end - start) * fraction)

    for point in points:
        x = snap(point.x - size / 2)
        y = snap(point.y - size / 2)
        drawing.shapes("Cont").insert(db.DBox(x, y, x + size, y + size))
    return len(points)


def draw(layout, cell, inner, nwell=False):
    """Draw a p+ tap ring with Metal1 around `inner`, and an n-well ring outside it if asked."""
    drawing = Drawing(layout, cell)
    inner = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))

    # Draw p+ tap ring
    tap = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    implant_inner = inner.enlarged(-PSD_MARGIN, -PSD_MARGIN)
    implant = tap.enlarged(PSD_MARGIN, PSD_MARGIN)
    drawing.region("Activ", ring_region(tap, inner))
    drawing.region("pSD", ring_region(implant, implant_inner))
    drawing.region("Metal1", ring_region(tap, inner))
    _contacts_along(drawing, inner, TAP_WIDTH)
    ring = Ring(inner=inner, tap=tap, implant=implant, outer=implant)

    # Draw n-well ring with its n+ tap
    if nwell:
        enclosure = rule("nwell_enclosure_ntap")
        well_inner = tap.enlarged(NWELL_GAP, NWELL_GAP)
        tap_inner = well_inner.enlarged(enclosure, enclosure)
        well_tap = tap_inner.enlarged(NWELL_TAP_WIDTH, NWELL_TAP_WIDTH)
        well_outer = well_tap.enlarged(enclosure, enclosure)
        drawing.region("NWell", ring_region(well_outer, well_inner))
        drawing.region("Activ", ring_region(well_tap, tap_inner))
        drawing.region("Metal1", ring_region(well_tap, tap_inner))
        _contacts_along(drawing, tap_inner, NWELL_TAP_WIDTH)
        ring.outer = well_outer
        ring.well_tap = well_tap
    return ring


def well_tap(layout, cell, inner):
    """Draw an n+ tap ring with Metal1 around `inner`, in one NWell over the ring and all that it encloses."""
    drawing = Drawing(layout, cell)
    inner = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
    tap = inner.enlarged(NWELL_TAP_WIDTH, NWELL_TAP_WIDTH)
    well = tap.enlarged(rule("nwell_enclosure_ntap"), rule("nwell_enclosure_ntap"))
    drawing.box("NWell", well.left, well.bottom, well.right, well.top)
    drawing.region("Activ", ring_region(tap, inner))
    drawing.region("Metal1", ring_region(tap, inner))
    _contacts_along(drawing, inner, NWELL_TAP_WIDTH)
    return Ring(inner=inner, tap=tap, implant=tap, outer=well, well_tap=tap)


# Test cell clearance around the device and its straps, um
TEST_CLEARANCE = 0.50
TEST_PIN_REACH = 1.20


def test_cell(layout, emitters, name="guard_ring"):
    """One npn13G2 inside a guard ring, with ports C, B, E and VSS."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    drawing.instance(npn13g2.strapped(layout, emitters), 0, 0)

    # Enclose device and straps
    collector, base = npn13g2.strap_landings(emitters)
    frame = npn13g2.frame(emitters).moved(db.DVector(-npn13g2.span(emitters) / 2, 0))
    inner = frame + collector + base
    ring = draw(layout, cell, inner.enlarged(TEST_CLEARANCE, TEST_CLEARANCE))

    # Lead terminals out over the ring
    top = ring.outer.top + TEST_PIN_REACH
    bottom = ring.outer.bottom - TEST_PIN_REACH
    drawing.box("Metal2", collector.left, collector.bottom, collector.right, top)
    drawing.box("Metal2", base.left, bottom, base.right, base.top)
    bar = npn13g2.emitter_bar(emitters).moved(db.DVector(-npn13g2.span(emitters) / 2, 0))
    emitter_pin = drawing.box("Metal2", ring.outer.right, bar.bottom, ring.outer.right + TEST_PIN_REACH, bar.top)
    drawing.box("Metal2", bar.right, bar.bottom, ring.outer.right, bar.top)

    # Label ports
    drawing.label("Metal2", "C", db.DBox(collector.left, top - 0.4, collector.right, top))
    drawing.label("Metal2", "B", db.DBox(base.left, bottom, base.right, bottom + 0.4))
    drawing.label("Metal2", "E", emitter_pin)
    middle = ring.inner.center().y
    drawing.label("Metal1", "VSS", db.DBox(ring.tap.left, middle - 0.25, ring.inner.left, middle + 0.25))
    return cell
