# Common-centroid cap_cmim array

import string
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from bitrfcells.devices import cmim
from bitrfcells.drawing import Drawing, via_stack
from bitrfcells.primitives import guard_ring
from bitrfcells.tech import rule, snap

DUMMY = "D"
COLUMN_GAP = 2.0
CHANNEL_MARGIN = 1.0
STUB_WIDTH = 2.0
STUB_GAP = 2.0
TRUNK_GAP = 2.0
BRIDGE_WIDTH = 2.0
TIE_WIDTH = 2.0
RING_CLEARANCE = 1.0
PIN_LENGTH = 2.0


@dataclass(frozen=True)
class Sizes:
    pattern: tuple
    unit: float


def groups(pattern):
    return sorted(set("".join(pattern)))


def ports(pattern):
    return [group + plate for group in groups(pattern) for plate in "12"] + ["VSS"]


def centroid(pattern, group):
    """Mean (row, column) of a group's units, as exact fractions."""
    places = [(row, column) for row, line in enumerate(pattern) for column, letter in enumerate(line) if letter == group]
    return (Fraction(sum(row for row, _ in places), len(places)),
            Fraction(sum(column for _, column in places), len(places)))


def check_pattern(pattern):
    """Refuse a pattern that is not a rectangle of group letters sharing one centroid."""
    if not isinstance(pattern, (list, tuple)) or not pattern:
        raise ValueError(f"pattern {pattern!r} is not a list of at least one row")
    if not all(isinstance(line, str) and line for line in pattern):
        raise ValueError(f"pattern {pattern!r} has a row that is not a string of letters")
    if len({len(line) for line in pattern}) != 1:
        raise ValueError(f"pattern {pattern!r} has rows of different lengths")
    letters = set("".join(pattern))
    if not letters <= set(string.ascii_uppercase) or DUMMY in letters:
        raise ValueError(f"pattern {pattern!r} holds a group that is not a capital letter other than {DUMMY}")
    middle = (Fraction(len(pattern) - 1, 2), Fraction(len(pattern[0]) - 1, 2))
    for group in sorted(letters):
        if centroid(pattern, group) != middle:
            raise ValueError(f"pattern {pattern!r}: group {group} is not centred on the array")


def sites(pattern):
    """Every site of the array with the dummy ring, as (row, column, letter), top row first."""
    width = len(pattern[0]) + 2
    padded = [DUMMY * width] + [DUMMY + line + DUMMY for line in pattern] + [DUMMY * width]
    return [(row, column, letter) for row, line in enumerate(padded) for column, letter in enumerate(line)]


@dataclass
class Plan:
    """Pitches and channel contents of one array, in um, centred on the origin."""
    sizes: Sizes

    def __post_init__(self):
        self.groups = groups(self.sizes.pattern)
        self.rows = len(self.sizes.pattern) + 2
        self.columns = len(self.sizes.pattern[0]) + 2
        self.plate = snap(self.sizes.unit + 2 * rule("metal5_enclosure_mim"))
        self.top_plate = snap(self.sizes.unit - 2 * cmim.plate_inset())
        self.track = rule("topmetal2_width")
        self.track_pitch = self.track + rule("topmetal2_space")
        self.channel = 2 * CHANNEL_MARGIN + len(self.groups) * self.track_pitch - rule("topmetal2_space")
        self.pitch_x = snap(self.plate + COLUMN_GAP)
        self.pitch_y = snap(self.plate + self.channel)
        self.offset = (STUB_WIDTH + STUB_GAP) / 2

    def x(self, column):
        return snap((column - (self.columns - 1) / 2) * self.pitch_x)

    def y(self, row):
        return snap(((self.rows - 1) / 2 - row) * self.pitch_y)

    def channel_edges(self, channel):
        """Bottom and top of the channel under site row `channel`."""
        return self.y(channel + 1) + self.plate / 2, self.y(channel) - self.plate / 2

    def track_edges(self, channel, group):
        top = self.channel_edges(channel)[1] - CHANNEL_MARGIN - self.groups.index(group) * self.track_pitch
        return top - self.track, top

    def top_channels(self):
        """Channels of the top plates' TopMetal2 tracks; the others hold the bottom plates' Metal4 tracks.

        The two kinds alternate so that no top-plate wire crosses a bottom-plate wire, because such an
        overlap would add to its group's capacitance.
        """
        return list(range(0, self.rows - 1, 2))

    def bottom_channels(self):
        return list(range(1, self.rows - 1, 2))

    def stub_channels(self, row):
        """Channels that the top and the bottom stubs of site row `row` run into."""
        above, below = row - 1, row
        return (above, below) if above in self.top_channels() else (below, above)


def _stub(plan, row, column, channel, start):
    """Stub box from `start` um off the site's centre line into the channel, across every track."""
    bottom, top = plan.channel_edges(channel)
    centre = plan.x(column)
    if channel == row - 1:
        left = centre + plan.offset - STUB_WIDTH / 2
        return db.DBox(left, plan.y(row) + start, left + STUB_WIDTH, top - CHANNEL_MARGIN)
    left = centre - plan.offset - STUB_WIDTH / 2
    return db.DBox(left, bottom + CHANNEL_MARGIN, left + STUB_WIDTH, plan.y(row) - start)


def _landing(box, low, high):
    return db.DBox(box.left, low, box.right, high)


def _tie_dummies(drawing, plan):
    """Join the dummies' plates around the ring and short each top plate to its bottom plate.

    LVS drops a shorted capacitor, so the schematic holds no dummies.
    """
    reach = plan.top_plate / 2
    half = BRIDGE_WIDTH / 2
    last_row, last_column = plan.rows - 1, plan.columns - 1

    # Bridge the gaps along the top and bottom rows
    for row in (0, last_row):
        y = plan.y(row)
        for column in range(last_column):
            gap = db.DBox(plan.x(column) + plan.plate / 2, y - half, plan.x(column + 1) - plan.plate / 2, y + half)
            drawing.box("Metal5", gap.left, gap.bottom, gap.right, gap.top)
            drawing.box("TopMetal1", plan.x(column) + reach, gap.bottom, plan.x(column + 1) - reach, gap.top)
            drawing.cuts("TopVia1", gap, rule("topmetal1_enclosure_topvia1"))

    # Bridge the channels along the left and right columns
    for column in (0, last_column):
        x = plan.x(column)
        for channel in range(last_row):
            bottom, top = plan.channel_edges(channel)
            gap = db.DBox(x - half, bottom, x + half, top)
            drawing.box("Metal5", gap.left, gap.bottom, gap.right, gap.top)
            drawing.box("TopMetal1", gap.left, plan.y(channel + 1) + reach, gap.right, plan.y(channel) - reach)
            drawing.cuts("TopVia1", gap, rule("topmetal1_enclosure_topvia1"))


def draw(layout, sizes, name="cmim_array"):
    """Groups of cap_cmim units in a common-centroid pattern inside a ring of dummies and a substrate ring."""
    check_pattern(sizes.pattern)
    cmim.check_size(sizes.unit)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    plan = Plan(sizes)
    half = sizes.unit / 2
    track_space = rule("topmetal2_space")
    top_via = rule("topmetal1_enclosure_topvia2")
    low_via = rule("metal_endcap_via")

    # Draw every unit, dummies included
    for row, column, _ in sites(sizes.pattern):
        cmim.place(drawing, plan.x(column) - half, plan.y(row) - half, sizes.unit)
    _tie_dummies(drawing, plan)

    # Run each unit's stubs into its channels and drop onto its group's tracks
    for row, column, letter in sites(sizes.pattern):
        if letter == DUMMY:
            continue
        top_channel, bottom_channel = plan.stub_channels(row)
        stub = _stub(plan, row, column, top_channel, plan.top_plate / 2)
        drawing.box("TopMetal1", stub.left, stub.bottom, stub.right, stub.top)
        drawing.cuts("TopVia2", _landing(stub, *plan.track_edges(top_channel, letter)), top_via)
        stub = _stub(plan, row, column, bottom_channel, plan.plate / 2)
        drawing.box("Metal5", stub.left, stub.bottom, stub.right, stub.top)
        drawing.cuts("Via4", _landing(stub, *plan.track_edges(bottom_channel, letter)), low_via)

    # Place the top trunks right of the array and the bottom trunks left of it
    edge = plan.x(plan.columns - 1) + plan.plate / 2 + TRUNK_GAP
    top_trunks = {group: edge + index * plan.track_pitch for index, group in enumerate(plan.groups)}
    top_reach = edge + len(plan.groups) * plan.track_pitch - track_space
    edge = plan.x(0) - plan.plate / 2 - TRUNK_GAP
    bottom_trunks = {group: edge - index * plan.track_pitch - plan.track for index, group in enumerate(plan.groups)}
    bottom_reach = edge - len(plan.groups) * plan.track_pitch + track_space

    # Draw the tracks, each group's the same length in every channel
    top_start = plan.x(1) - plan.offset - STUB_WIDTH / 2
    bottom_end = plan.x(plan.columns - 2) + plan.offset + STUB_WIDTH / 2
    for group in plan.groups:
        for channel in plan.top_channels():
            low, high = plan.track_edges(channel, group)
            drawing.box("TopMetal2", top_start, low, top_reach, high)
            trunk = top_trunks[group]
            drawing.cuts("TopVia2", db.DBox(trunk, low, trunk + plan.track, high), top_via)
        for channel in plan.bottom_channels():
            low, high = plan.track_edges(channel, group)
            drawing.box("Metal4", bottom_reach, low, bottom_end, high)
            trunk = bottom_trunks[group]
            drawing.cuts("Via4", db.DBox(trunk, low, trunk + plan.track, high), low_via)

    # Enclose in the substrate ring
    outer_row = plan.y(0) + plan.plate / 2
    inner = db.DBox(bottom_reach, -outer_row, top_reach, outer_row).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = guard_ring.draw(layout, cell, inner)

    # Tie the dummy ring to the substrate ring above and below
    for sign in (1, -1):
        start = sign * plan.y(0)
        tap = db.DBox(-TIE_WIDTH / 2, sign * ring.inner.top, TIE_WIDTH / 2, sign * ring.tap.top)
        drawing.box("Metal5", -TIE_WIDTH / 2, min(start, tap.bottom), TIE_WIDTH / 2, max(start, tap.top))
        via_stack(drawing, tap, "Metal1", "Metal5")

    # Run the trunks down past the ring and label them there
    pin_bottom = ring.outer.bottom - PIN_LENGTH
    for group in plan.groups:
        top = plan.track_edges(plan.top_channels()[0], plan.groups[0])[1]
        trunk = drawing.box("TopMetal1", top_trunks[group], pin_bottom, top_trunks[group] + plan.track, top)
        drawing.label("TopMetal1", group + "1", db.DBox(trunk.left, pin_bottom, trunk.right, pin_bottom + PIN_LENGTH))
        top = plan.track_edges(plan.bottom_channels()[0], plan.groups[0])[1]
        trunk = drawing.box("Metal5", bottom_trunks[group], pin_bottom, bottom_trunks[group] + plan.track, top)
        drawing.label("Metal5", group + "2", db.DBox(trunk.left, pin_bottom, trunk.right, pin_bottom + PIN_LENGTH))

    # Label the substrate
    middle = ring.inner.center().y
    drawing.label("Metal1", "VSS", db.DBox(ring.tap.left, middle - 0.25, ring.inner.left, middle + 0.25))
    return cell
