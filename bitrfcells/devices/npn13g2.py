# npn13G2 device

import klayout.db as db

from bitrfcells.drawing import Drawing
from bitrfcells.tech import EMITTER_COUNT_MAX, EMITTER_LENGTH, EMITTER_WIDTH, LAYERS

# Finger pitch and device frame, um
FINGER_PITCH = 1.85
TRANS_MARGIN_X = 2.45
TRANS_BOTTOM = -2.43
TRANS_TOP = 2.88
TIE_INNER_X = 2.65
TIE_OUTER_X = 3.15
TIE_INNER_BOTTOM = -2.63
TIE_INNER_TOP = 3.08
TIE_OUTER_BOTTOM = -3.13
TIE_OUTER_TOP = 3.58
TIE_PSD_X = 3.35
TIE_PSD_BOTTOM = -3.33
TIE_PSD_TOP = 3.78

# Terminal bars, um
EMITTER_BAR = (-0.785, 0.77)
BASE_BAR = (-1.26, -1.02)
BASE_BAR_OVERHANG = 0.975
COLLECTOR_BAR_SINGLE = (1.01, 1.25)
COLLECTOR_BAR = (1.02, 1.46)
COLLECTOR_BAR_OVERHANG = 0.925

VIA1_ROWS = ((-0.72, -0.53), (-0.31, -0.12), (0.10, 0.29), (0.51, 0.70))


def span(emitters):
    return FINGER_PITCH * (emitters - 1)


def cell_name(emitters):
    return f"npn13G2_nx{emitters}"


def frame(emitters):
    """Outer box of the device's own substrate tie (pSD), in um."""
    return db.DBox(-TIE_PSD_X, TIE_PSD_BOTTOM, span(emitters) + TIE_PSD_X, TIE_PSD_TOP)


def collector_bar(emitters):
    low, high = COLLECTOR_BAR_SINGLE if emitters == 1 else COLLECTOR_BAR
    return db.DBox(-COLLECTOR_BAR_OVERHANG, low, span(emitters) + COLLECTOR_BAR_OVERHANG, high)


def base_bar(emitters):
    return db.DBox(-BASE_BAR_OVERHANG, BASE_BAR[0], span(emitters) + BASE_BAR_OVERHANG, BASE_BAR[1])


def emitter_bar(emitters):
    return db.DBox(-0.925, EMITTER_BAR[0], span(emitters) + 0.925, EMITTER_BAR[1])


def _polygon(points):
    return db.DPolygon([db.DPoint(x, y) for x, y in points])


def _ring(outer, inner):
    return db.Region(outer.to_itype(0.001)) - db.Region(inner.to_itype(0.001))


def draw(layout, emitters):
    """Return the npn13G2 cell with `emitters` fingers, drawing it once per layout."""
    if not 1 <= emitters <= EMITTER_COUNT_MAX:
        raise ValueError(f"npn13G2 takes 1 to {EMITTER_COUNT_MAX} emitters, not {emitters}")
    name = cell_name(emitters)
    if layout.has_cell(name):
        return layout.cell(name)

    cell = layout.create_cell(name)
    layer = {key: layout.layer(*value) for key, value in LAYERS.items()}
    shapes = lambda key: cell.shapes(layer[key])
    right = span(emitters)

    # Draw each finger
    for index in range(emitters):
        x0 = FINGER_PITCH * index
        shapes("EmWind").insert(db.DBox(x0 - EMITTER_WIDTH / 2, -EMITTER_LENGTH / 2,
                                        x0 + EMITTER_WIDTH / 2, EMITTER_LENGTH / 2))
        shapes("HeatTrans").insert(db.DBox(x0 - 0.085, -0.5, x0 + 0.085, 0.5))
        shapes("Metal1").insert(db.DBox(x0 - 0.35, -0.785, x0 + 0.35, 0.77))
        for low, high in VIA1_ROWS:
            shapes("Via1").insert(db.DBox(x0 - 0.30, low, x0 - 0.11, high))
            shapes("Via1").insert(db.DBox(x0 + 0.11, low, x0 + 0.30, high))
        shapes("Cont").insert(db.DBox(x0 - 0.825, 1.05, x0 + 0.825, 1.21))
        shapes("Cont").insert(db.DBox(x0 - 0.76, -1.22, x0 + 0.76, -1.06))
        shapes("Activ.mask").insert(_polygon([
            (x0 - 0.235, -0.83), (x0 - 0.445, -0.62), (x0 - 0.925, -0.62), (x0 - 0.925, 0.98),
            (x0 + 0.925, 0.98), (x0 + 0.925, -0.62), (x0 + 0.445, -0.62), (x0 + 0.235, -0.83)]))
        shapes("Activ").insert(db.DBox(x0 - 0.925, 0.98, x0 + 0.925, 1.28))
        shapes("nSD.block").insert(_polygon([
            (x0 - 0.975, -2.43), (x0 - 0.975, -0.9), (x0 - 0.555, -0.48), (x0 - 0.555, 0.69),
            (x0 - 0.305, 0.94), (x0 + 0.305, 0.94), (x0 + 0.555, 0.69), (x0 + 0.555, -0.48),
            (x0 + 0.975, -0.9), (x0 + 0.975, -2.43)]))

    # Draw terminal bars
    shapes("Metal2").insert(emitter_bar(emitters))
    shapes("Metal1").insert(collector_bar(emitters))
    shapes("Metal1").insert(base_bar(emitters))

    # Draw device frame and its substrate tie
    trans = db.DBox(-TRANS_MARGIN_X, TRANS_BOTTOM, right + TRANS_MARGIN_X, TRANS_TOP)
    shapes("TRANS").insert(trans)
    tie_outer = db.DBox(-TIE_OUTER_X, TIE_OUTER_BOTTOM, right + TIE_OUTER_X, TIE_OUTER_TOP)
    tie_inner = db.DBox(-TIE_INNER_X, TIE_INNER_BOTTOM, right + TIE_INNER_X, TIE_INNER_TOP)
    shapes("Activ").insert(_ring(tie_outer, tie_inner))
    shapes("pSD").insert(_ring(frame(emitters), trans))

    # Label device for recognition
    for index in range(emitters):
        shapes("HeatTrans").insert(db.DText("npn13G2", db.DTrans(db.DVector(FINGER_PITCH * index, 0))))
    shapes("TEXT").insert(db.DText("npn13G2", db.DTrans(db.DVector(0.015, 2.31))))

    # Mark terminals as the kit's deck expects them
    shapes("Metal2.pin").insert(db.DBox(-0.745, EMITTER_BAR[0] + 0.005, right + 0.745, EMITTER_BAR[1]))
    shapes("Metal1.pin").insert(base_bar(emitters))
    shapes("Metal1.pin").insert(collector_bar(emitters))
    shapes("TEXT").insert(db.DText("E", db.DTrans(db.DVector(right / 2, -0.005))))
    shapes("TEXT").insert(db.DText("B", db.DTrans(db.DVector(right / 2, (BASE_BAR[0] + BASE_BAR[1]) / 2))))
    shapes("TEXT").insert(db.DText("C", db.DTrans(db.DVector(right / 2, collector_bar(emitters).center().y))))
    area = f"Ae={emitters}*1*{EMITTER_WIDTH:.2f}*{EMITTER_LENGTH:.2f}"
    shapes("TEXT").insert(db.DText(area, db.DTrans(db.DTrans.R90, db.DVector(-1.977, -2.546))))
    return cell


# Terminal straps, um
STRAP_WIDTH = 0.80
STRAP_TOP = 4.25
STRAP_BOTTOM = -3.80
VIA_LANDING = 0.29


def collector_strap(drawing, x, emitters):
    """Lead the collector of a device placed at `x` up out of its frame to a Metal2 landing."""
    half = STRAP_WIDTH / 2
    middle = x + span(emitters) / 2
    drawing.box("Metal1", middle - half, collector_bar(emitters).bottom, middle + half, STRAP_TOP)
    landing = drawing.box("Metal2", middle - half, STRAP_TOP - VIA_LANDING, middle + half, STRAP_TOP)
    drawing.cuts("Via1", landing, 0.05)
    return landing


def base_strap(drawing, x, emitters):
    """Lead the base of a device placed at `x` down out of its frame to a Metal2 landing."""
    half = STRAP_WIDTH / 2
    middle = x + span(emitters) / 2
    drawing.box("Metal1", middle - half, STRAP_BOTTOM, middle + half, base_bar(emitters).top)
    landing = drawing.box("Metal2", middle - half, STRAP_BOTTOM, middle + half, STRAP_BOTTOM + VIA_LANDING)
    drawing.cuts("Via1", landing, 0.05)
    return landing


# Dummy tie bar, um from finger 0
DUMMY_TIE = (-2.20, -1.50)


def _centred(layout, emitters, suffix):
    """A new cell holding the device centred on the origin, with the device's x offset."""
    cell = layout.create_cell(cell_name(emitters) + suffix)
    drawing = Drawing(layout, cell)
    x = -span(emitters) / 2
    drawing.instance(draw(layout, emitters), x, 0)
    return cell, drawing, x


def strapped(layout, emitters):
    """The device centred on the origin, with collector and base led out to Metal2 landings."""
    name = cell_name(emitters) + "_strapped"
    if layout.has_cell(name):
        return layout.cell(name)
    cell, drawing, x = _centred(layout, emitters, "_strapped")
    collector_strap(drawing, x, emitters)
    base_strap(drawing, x, emitters)
    return cell


def dummy(layout, emitters):
    """The device centred on the origin, collector, base and emitter joined on a Metal1 bar at its left."""
    name = cell_name(emitters) + "_dummy"
    if layout.has_cell(name):
        return layout.cell(name)
    cell, drawing, x = _centred(layout, emitters, "_dummy")
    tie = dummy_tie(emitters)
    edge = x + emitter_bar(emitters).left

    # Join collector, base and emitter
    collector, base = collector_bar(emitters), base_bar(emitters)
    drawing.box("Metal1", tie.left, collector.bottom, x + collector.left, collector.top)
    drawing.box("Metal1", tie.left, base.bottom, x + base.left, base.top)
    drawing.box("Metal1", tie.left, tie.bottom, tie.right, tie.top)
    emitter = drawing.box("Metal2", tie.left, EMITTER_BAR[0], edge, EMITTER_BAR[1])
    drawing.cuts("Via1", db.DBox(tie.left, emitter.bottom, tie.right, emitter.top), 0.05)
    return cell


def dummy_tie(emitters):
    """Box of the dummy's Metal1 tie bar, relative to the dummy's centre."""
    x = -span(emitters) / 2
    return db.DBox(x + DUMMY_TIE[0], BASE_BAR[0], x + DUMMY_TIE[1], collector_bar(emitters).top)


def strap_landings(emitters):
    """Collector and base landings on Metal2 of the strapped device, relative to its centre."""
    half = STRAP_WIDTH / 2
    return (db.DBox(-half, STRAP_TOP - VIA_LANDING, half, STRAP_TOP),
            db.DBox(-half, STRAP_BOTTOM, half, STRAP_BOTTOM + VIA_LANDING))
