# HBT guard ring check

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bitrfcells.drawing import METALS, stack_nets
from bitrfcells.tech import LAYERS

# Farthest any part of an HBT may lie from the inner edge of its ring, um.
# The pair's farthest devices reach 7.18 um at every emitter count, so its ring may move out by 0.82 um and no more.
MAX_RING_DISTANCE = 8.0

GROUND = "VSS"
DEVICE_NAMES = ("npn13G2", "npn13G2L", "npn13G2V")


class CannotCheck(Exception):
    pass


@dataclass
class Device:
    name: str
    shape: db.Region
    centre: db.DPoint
    reason: str = ""
    distance: float = None

    @property
    def position(self):
        return f"({self.centre.x:.3f}, {self.centre.y:.3f}) um"


def load(path, name):
    """Read the layout and flatten the named cell."""
    path = Path(path)
    if not path.is_file():
        raise CannotCheck(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"{path} is not a readable layout ({str(error).strip()})") from None
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CannotCheck(f"no cell {name} in {path} (top cells: {tops})")
    cell.flatten(-1, True)
    return layout, cell


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def devices(layout, cell):
    """Each HBT as one merged TRANS shape, named by the kit's label inside it."""
    # Take TRANS, not EmWind: TRANS is one box per device at any emitter count, while EmWind has one window per finger.
    labels = db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS["TEXT"])))
    found = []
    for polygon in region(layout, cell, "TRANS").each():
        shape = db.Region(polygon)
        names = [text.string for text in labels.interacting(shape).each() if text.string in DEVICE_NAMES]
        centre = polygon.bbox().center().to_dtype(layout.dbu)
        found.append(Device(names[0] if names else "HBT", shape, centre))

    # Flag emitter windows that no TRANS marks, which would otherwise go unseen
    windows = region(layout, cell, "EmWind").not_interacting(region(layout, cell, "TRANS"))
    for polygon in windows.each():
        centre = polygon.bbox().center().to_dtype(layout.dbu)
        found.append(Device("HBT", db.Region(polygon), centre, reason="unmarked (an emitter window outside every TRANS shape)"))
    return sorted(found, key=lambda device: (-device.centre.y, device.centre.x))


def rings(layout, cell):
    """Contacted p+ tap under Metal1, one polygon for each connected piece."""
    tap = (region(layout, cell, "Activ") & region(layout, cell, "pSD")) - region(layout, cell, "NWell")
    covered = tap & region(layout, cell, "Metal1")
    return list(covered.merged().overlapping(region(layout, cell, "Cont")).each())


def ground_labels(layout, cell):
    count = 0
    for metal in METALS:
        for kind in (".pin", ".text"):
            texts = db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[metal + kind])))
            count += sum(1 for text in texts.each() if text.string == GROUND)
    return count


def ground_metal(layout, cell):
    """Metal1 of every net labelled VSS, following vias up to Metal5."""
    netlister, conductors = stack_nets(layout, cell, METALS)

    # Nets joined by a short carry every label, comma separated
    metal = db.Region()
    for net in netlister.netlist().circuit_by_name(cell.name).each_net():
        if GROUND in (net.name or "").split(","):
            metal += netlister.shapes_of_net(net, conductors["Metal1"], True)
    return metal.merged()


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def reach(hole, shape):
    """Farthest distance in database units from any point of `shape` to the edge of `hole`."""
    # Search for the smallest inward shift of the hole that leaves nothing of the shape.
    low, high = 0, max(hole.bbox().width(), hole.bbox().height())
    while low < high:
        middle = (low + high) // 2
        if (shape & hole.sized(-middle)).is_empty():
            high = middle
        else:
            low = middle + 1
    return low


def judge(device, found, ground, limit, dbu):
    """Set the device's reason, empty if a closed ring on VSS lies within reach."""
    holding = [(ring, hole) for ring in found for hole in holes(ring) if (device.shape - hole).is_empty()]
    if not holding:
        around = any(device.shape.bbox().inside(ring.bbox()) for ring in found)
        device.reason = ("ring open (its contacted p+ tap does not close around it)" if around
                         else "no ring (no contacted p+ tap encloses it)")
        return
    grounded = [reach(hole, device.shape) for ring, hole in holding if not db.Region(ring).overlapping(ground).is_empty()]
    if not grounded:
        device.reason = f"ring not on {GROUND} (no closed ring around it has Metal1 on the {GROUND} net)"
        return
    device.distance = min(grounded) * dbu
    if min(grounded) > round(limit / dbu):
        device.reason = f"too far ({device.distance:.3f} um from its ring, limit {limit:.3f} um)"


def check(path, name, limit=MAX_RING_DISTANCE):
    """Print a line for each HBT; return the HBTs and what is wrong with the ground net, if anything."""
    print(f"guard: reading {name} from {path}", flush=True)
    layout, cell = load(path, name)
    found_devices = devices(layout, cell)
    if not found_devices:
        raise CannotCheck(f"no npn13G2 in {name} (no TRANS shape)")
    found_rings = rings(layout, cell)
    print(f"guard: {len(found_devices)} HBTs, {len(found_rings)} contacted p+ tap shapes", flush=True)

    # Find the ground net
    labels = ground_labels(layout, cell)
    ground = ground_metal(layout, cell)
    problem = ""
    if labels == 0:
        problem = f"no {GROUND} label on any metal pin or text layer"
    elif ground.is_empty():
        problem = f"none of the {labels} {GROUND} labels sits on metal"
    if problem:
        print(f"guard: FAIL {problem}", flush=True)
    else:
        print(f"guard: {GROUND} net found from {labels} labels", flush=True)

    # Judge each device
    for device in found_devices:
        if not device.reason:
            judge(device, found_rings, ground, limit, layout.dbu)
        if device.reason:
            print(f"guard: FAIL unguarded {device.name} at {device.position}: {device.reason}", flush=True)
        else:
            print(f"guard: ok {device.name} at {device.position}: ring on {GROUND}, "
                  f"{device.distance:.3f} um from its inner edge", flush=True)
    return found_devices, problem


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitrfcells.checks.guard",
                                     description="Check that every HBT sits in a closed p+ ring on VSS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        found, problem = check(arguments.gds, arguments.cell)
    except CannotCheck as error:
        print(f"guard: FAIL {arguments.cell}: {error}", flush=True)
        return 1
    unguarded = sum(1 for device in found if device.reason)
    if unguarded or problem:
        detail = f", {problem}" if problem else ""
        print(f"guard: FAIL {arguments.cell}: {unguarded} of {len(found)} HBTs unguarded{detail}", flush=True)
        return 1
    print(f"guard: PASS {arguments.cell}: {len(found)} of {len(found)} HBTs within {MAX_RING_DISTANCE:.3f} um "
          f"of a closed p+ ring on {GROUND}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
