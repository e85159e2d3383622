# Shape helpers

import math

import klayout.db as db

from bitrfcells.tech import LAYERS, rule, snap

# Cut sizes and spaces by layer
CUTS = {
    "Cont": ("cont_width", "cont_space"),
    "Via1": ("via1_width", "via1_space"),
    "Via2": ("via_width", "via_space"),
    "Via3": ("via_width", "via_space"),
    "Via4": ("via_width", "via4_space_array"),
    "TopVia1": ("topvia1_width", "topvia1_space"),
    "Vmim": ("topvia1_width", "topvia1_space"),
    "TopVia2": ("topvia2_width", "topvia2_space"),
}

# Wider space of a cut array of more than 3 rows and more than 3 columns (V1.b1, Vn.b1)
ARRAY_SPACES = {"Via1": "via1_space_array", "Via2": "via_space_array", "Via3": "via_space_array"}
ARRAY_LIMIT = 3


class Drawing:
    """Shapes of one cell, addressed by the kit's layer names, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def shapes(self, name):
        return self.cell.shapes(self.layout.layer(*LAYERS[name]))

    def box(self, name, left, bottom, right, top):
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.shapes(name).insert(box)
        return box

    def region(self, name, region):
        self.shapes(name).insert(region)

    def cuts(self, name, box, enclosure=0.0):
        """Fill a box with as many cuts as fit inside the enclosure, centred."""
        width_rule, space_rule = CUTS[name]
        size = rule(width_rule)
        inner = box.enlarged(-enclosure, -enclosure)

        # Widen the space of a large array
        for space in (rule(space_rule), rule(ARRAY_SPACES.get(name, space_rule))):
            pitch = size + space
            columns = math.floor((inner.width() - size) / pitch + 1e-9) + 1
            rows = math.floor((inner.height() - size) / pitch + 1e-9) + 1
            if columns <= ARRAY_LIMIT or rows <= ARRAY_LIMIT:
                break
        if columns < 1 or rows < 1:
            raise ValueError(f"no {name} fits in {box} with enclosure {enclosure}")
        left = inner.center().x - ((columns - 1) * pitch + size) / 2
        bottom = inner.center().y - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.shapes(name).insert(db.DBox(x, y, x + size, y + size))
        return columns * rows

    def label(self, metal, text, box):
        """Mark a port: a pin shape and a text on the metal's pin and text layers."""
        self.shapes(metal + ".pin").insert(box)
        self.shapes(metal + ".text").insert(db.DText(text, db.DTrans(box.center().to_v())))

    def instance(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def token(value):
    """A size as it reads in a cell name: 0.9 as 0p9, 6.0 as 6."""
    return f"{value:g}".replace(".", "p").replace("-", "m")


def device(drawing, name, draw, x, y):
    """Place the device cell `name` with its origin at (x, y), drawn at the origin by `draw(drawing)` once.

    Returns what `draw` returns for the cell at the origin; a cell already drawn is drawn again into a scratch
    layout for that, so every instance of one name has one set of shapes.
    """
    layout = drawing.layout
    if layout.has_cell(name):
        cell = layout.cell(name)
        scratch = db.Layout()
        scratch.dbu = layout.dbu
        found = draw(Drawing(scratch, scratch.create_cell(name)))
    else:
        cell = layout.create_cell(name)
        found = draw(Drawing(layout, cell))
    drawing.instance(cell, x, y)
    return found


def moved(box, x, y):
    return box.moved(db.DVector(snap(x), snap(y)))


def ring_region(outer, inner, dbu=0.001):
    return db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))


# Metals in stack order, with the cut layer above each
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
STACK = METALS + ["TopMetal1", "TopMetal2"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
             "TopMetal1": "TopVia2"}
VIA_ENCLOSURE = 0.05

# Pad enclosure of the top vias: TV1.d on TopMetal1 and TV2.c, TV2.d on both top metals
TOP_VIA_ENCLOSURE = {"TopVia1": rule("topmetal1_enclosure_topvia1"), "TopVia2": rule("topmetal2_enclosure_topvia2")}


def via_stack(drawing, box, lower, upper):
    """Join `lower` to `upper` metal inside `box` with a pad on every metal between."""
    low, high = STACK.index(lower), STACK.index(upper)
    if low >= high:
        raise ValueError(f"a via stack runs upward, not from {lower} to {upper}")
    for metal in STACK[low:high + 1]:
        drawing.box(metal, box.left, box.bottom, box.right, box.top)
    for metal in STACK[low:high]:
        via = VIA_ABOVE[metal]
        drawing.cuts(via, box, TOP_VIA_ENCLOSURE.get(via, VIA_ENCLOSURE))


def stack_nets(layout, cell, metals):
    """Extract the nets of `metals`, each joined to the next through its via and named by its labels.

    Returns the netlister and the layer of each metal and via.
    """
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    vias = [VIA_ABOVE[metal] for metal in metals[:-1]]
    layers = {name: netlister.make_layer(layout.layer(*LAYERS[name]), name) for name in metals + vias}
    for layer in layers.values():
        netlister.connect(layer)

    # Join each metal to the next
    for lower, via, upper in zip(metals, vias, metals[1:]):
        netlister.connect(layers[lower], layers[via])
        netlister.connect(layers[via], layers[upper])

    # Attach the pin and text labels
    for metal in metals:
        for kind in (".pin", ".text"):
            if metal + kind in LAYERS:
                texts = netlister.make_text_layer(layout.layer(*LAYERS[metal + kind]), metal + kind)
                netlister.connect(layers[metal], texts)
    netlister.extract_netlist()
    return netlister, layers
