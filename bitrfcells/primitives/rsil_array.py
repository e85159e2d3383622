# Matched poly resistor array

from dataclasses import dataclass

import klayout.db as db

from bitrfcells.devices import resistor
from bitrfcells.drawing import Drawing
from bitrfcells.primitives import guard_ring
from bitrfcells.tech import rule, snap

JOINS = ("series", "parallel")
DUMMY = "dummy"

# Unit spacing and the wiring beyond each head, um
UNIT_GAP = 1.00
LANDING_LENGTH = 0.60
LEAD_LENGTH = 1.00
TRACK_GAP = 0.50
TRACK_WIDTH = 1.00
RING_CLEARANCE = 0.60
PIN_LENGTH = 1.20
VIA_ENCLOSURE = 0.05

# Inset the landings so that the leads of two heads one poly space apart keep the wide Metal2 space (Mn.e)
LANDING_INSET = 0.03


@dataclass(frozen=True)
class Sizes:
    kind: str
    pattern: str
    join: str
    width: float
    length: float
    bends: int


@dataclass(frozen=True)
class Terminal:
    unit: int
    side: int
    node: str


def letters(pattern):
    """Group letter of each unit, left to right."""
    if not isinstance(pattern, str):
        raise ValueError(f"pattern {pattern!r} is not a string of letters")
    units = pattern.split()
    if not units:
        raise ValueError("pattern has no units")
    for letter in units:
        if len(letter) != 1 or not ("A" <= letter <= "Z"):
            raise ValueError(f"pattern unit {letter!r} is not one capital letter")
    return units


def groups(pattern):
    """Unit positions of each group, in alphabetical order of the letters."""
    units = letters(pattern)
    return {letter: [index for index, unit in enumerate(units) if unit == letter] for letter in sorted(set(units))}


def ports(pattern):
    return [letter + pin for letter in groups(pattern) for pin in "12"] + ["VSS"]


def terminals(sizes):
    """Node of each unit head, heads on side -1 (below) and +1 (above); the row has a dummy at each end."""
    if sizes.join not in JOINS:
        raise ValueError(f"join {sizes.join!r} is not one of {', '.join(JOINS)}")
    found = []
    for letter, places in groups(sizes.pattern).items():
        units = [place + 1 for place in places]
        if sizes.join == "parallel":
            for unit in units:
                found += [Terminal(unit, -1, letter + "1"), Terminal(unit, +1, letter + "2")]
            continue

        # Chain the units head to head, turning at alternate ends
        found.append(Terminal(units[0], -1, letter + "1"))
        for step, (first, second) in enumerate(zip(units, units[1:])):
            side = +1 if step % 2 == 0 else -1
            node = f"{letter}_{step + 1}"
            found += [Terminal(first, side, node), Terminal(second, side, node)]
        last_side = +1 if len(units) % 2 == 1 else -1
        found.append(Terminal(units[-1], last_side, letter + "2"))
    count = len(letters(sizes.pattern)) + 2
    for unit in (0, count - 1):
        found += [Terminal(unit, -1, DUMMY), Terminal(unit, +1, DUMMY)]
    return sorted(found, key=lambda terminal: (terminal.side, terminal.unit))


def check(sizes):
    resistor.check_size(sizes.kind, sizes.width, sizes.length, sizes.bends)

    # Refuse an even number of bends, because Magic gives a bent dummy whose heads are shorted at opposite
    # ends a garbled width and LVS cannot run
    if sizes.bends % 2 == 0 and sizes.bends > 0:
        raise ValueError(f"{sizes.kind} array with {sizes.bends} bends: only an odd number of bends, "
                         "or none, can be extracted with shorted dummies")
    terminals(sizes)


def draw(layout, sizes, name="rsil_array"):
    """A row of resistor units with a dummy at each end, their leads and joins, inside a substrate ring."""
    check(sizes)
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    heads = terminals(sizes)
    count = len(letters(sizes.pattern)) + 2
    span = sizes.width + sizes.bends * (sizes.width + resistor.bend_space(sizes.kind))
    pitch = snap(span + UNIT_GAP)

    # Draw the units in one row
    units = [resistor.place(drawing, sizes.kind, index * pitch, 0.0, sizes.width, sizes.length, sizes.bends)
             for index in range(count)]

    # Find where each head points, since both heads of a unit with odd bends point down
    def head(terminal):
        return units[terminal.unit].heads[0 if terminal.side < 0 else 1]

    def side(terminal):
        return head(terminal).side

    # Land every head on Metal2 with the same vias
    landings = {}
    for terminal in heads:
        poly, metal = head(terminal).poly, head(terminal).metal
        left, right = poly.left + LANDING_INSET, poly.right - LANDING_INSET
        if side(terminal) < 0:
            landing = db.DBox(left, poly.bottom - LANDING_LENGTH, right, poly.bottom)
        else:
            landing = db.DBox(left, poly.top, right, poly.top + LANDING_LENGTH)
        drawing.box("Metal1", left, min(metal.bottom, landing.bottom), right, max(metal.top, landing.top))
        if terminal.node != DUMMY:
            drawing.cuts("Via1", landing, VIA_ENCLOSURE)
        landings[terminal] = landing

    # Give each node that joins heads on one side its own Metal3 track
    tracks = {}
    for place in (-1, +1):
        on_side = [terminal for terminal in heads if side(terminal) == place and terminal.node != DUMMY]
        joined = []
        for terminal in on_side:
            if terminal.node not in joined and sum(other.node == terminal.node for other in on_side) > 1:
                joined.append(terminal.node)
        tracks[place] = joined
    slots = max(len(tracks[-1]), len(tracks[+1]))

    # Bound the ring by the units and the track slots
    outline = db.DBox()
    for unit in units:
        outline += unit.outline
    reach = LEAD_LENGTH + slots * (TRACK_GAP + TRACK_WIDTH)
    bottom = min(min(landing.bottom for landing in landings.values()) - reach, outline.bottom)
    top = max(max(landing.top for landing in landings.values()) + reach, outline.top)
    inner = db.DBox(outline.left, bottom, outline.right, top).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = guard_ring.draw(layout, cell, inner)

    # Draw the tracks
    track_boxes = {}
    for place in (-1, +1):
        edge = bottom + reach if place < 0 else top - reach
        for slot, node in enumerate(tracks[place]):
            near = edge + place * (LEAD_LENGTH + slot * (TRACK_GAP + TRACK_WIDTH) + TRACK_GAP)
            far = near + place * TRACK_WIDTH
            xs = [landings[terminal] for terminal in heads if side(terminal) == place and terminal.node == node]
            track_boxes[(place, node)] = drawing.box("Metal3", min(box.left for box in xs), min(near, far),
                                                     max(box.right for box in xs), max(near, far))

    # Run each head's Metal2 lead out to its track, or through the ring as a port
    exits = {}
    port_names = ports(sizes.pattern)
    for terminal in heads:
        landing = landings[terminal]
        if terminal.node == DUMMY:
            continue
        end = landing.bottom if side(terminal) < 0 else landing.top
        track = track_boxes.get((side(terminal), terminal.node))
        if track is not None:
            end = track.bottom if side(terminal) < 0 else track.top
            drawing.cuts("Via2", db.DBox(landing.left, track.bottom, landing.right, track.top), VIA_ENCLOSURE)
        if terminal.node in port_names and terminal.node not in exits:
            end = ring.outer.bottom - PIN_LENGTH if side(terminal) < 0 else ring.outer.top + PIN_LENGTH
            exits[terminal.node] = terminal
        lead = db.DBox(landing.left, min(landing.bottom, end), landing.right, max(landing.top, end))
        drawing.box("Metal2", lead.left, lead.bottom, lead.right, lead.top)
        if exits.get(terminal.node) == terminal:
            pin_bottom = lead.bottom if side(terminal) < 0 else lead.top - PIN_LENGTH
            drawing.label("Metal2", terminal.node, db.DBox(lead.left, pin_bottom, lead.right, pin_bottom + PIN_LENGTH))

    # Tie both heads of each dummy to the ring on Metal1
    for terminal in heads:
        if terminal.node != DUMMY:
            continue
        landing = landings[terminal]
        if side(terminal) < 0:
            middle = (ring.tap.bottom + ring.inner.bottom) / 2
        else:
            middle = (ring.tap.top + ring.inner.top) / 2
        drawing.box("Metal1", landing.left, min(landing.bottom, middle), landing.right, max(landing.top, middle))

    # Label the substrate
    middle = ring.inner.center().y
    drawing.label("Metal1", "VSS", db.DBox(ring.tap.left, middle - 0.25, ring.inner.left, middle + 0.25))
    return cell
