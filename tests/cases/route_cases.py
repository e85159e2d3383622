# Route cases for the shield comparison

import klayout.db as db

from bitrfcells.drawing import Drawing
from bitrfcells.primitives import rf_route


def unshielded(layout, sizes, name="rf_route"):
    """The test cell's two lines where the test cell has them, without the plane, the walls and their taps."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    points = [tuple(point) for point in sizes.points]
    victim = rf_route.line(drawing, points, sizes.layer, sizes.width, sizes.end)
    distance = rf_route.half_width(sizes) + sizes.space + sizes.width / 2
    aggressor = rf_route.line(drawing, rf_route.offset(points, distance), sizes.layer, sizes.width, sizes.end)
    for line, names in ((victim, ("IN", "OUT")), (aggressor, ("AGG_IN", "AGG_OUT"))):
        for pad, text in zip(line.pads, names):
            drawing.label(sizes.end, text, db.DBox(pad.left, pad.bottom, pad.right, pad.top))
    return cell
