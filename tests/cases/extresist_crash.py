# Magic extresist crash case

import klayout.db as db

from bitrfcells.tech import LAYERS

# Two port names on one net are enough for Magic 8.3.629 to end "extresist all" in a segmentation fault. The
# extractor keeps one of the names as the node and folds the other into it with an equiv line, so the other port
# is left with no location and extresist starts its search from outside the plane. No cut or via stack is needed.
NAMES = ("IN", "OUT")


def draw(layout, names=NAMES):
    """A 1 um Metal2 square in a cell named flat, with a text of each name on it.

    With the default IN and OUT, Magic crashes. With a single name, as in draw(layout, ("IN",)), it finishes.
    """
    cell = layout.create_cell("flat")
    unit = round(1 / layout.dbu)
    metal = layout.layer(*LAYERS["Metal2"])
    text = layout.layer(*LAYERS["Metal2.text"])
    cell.shapes(metal).insert(db.Box(0, 0, unit, unit))

    # Spread the texts over the square
    for index, name in enumerate(names):
        x = round(unit * (index + 1) / (len(names) + 1))
        cell.shapes(text).insert(db.Text(name, db.Trans(db.Vector(x, unit // 2))))
    return cell
