# Layout build

import argparse
import sys
from pathlib import Path

import klayout.db as db

from bitrfcells import sizes
from bitrfcells.primitives import (cmim_array, cmim_block, guard_ring, hbt_pair, hv_devices, hv_mirror, resistor_grid,
                                  rf_route, rsil_array)

DATABASE_UNIT = 0.001


def route_cell(layout, found, name):
    return rf_route.draw(layout, found, name, sizes.route_termination(name))


# Test cells and their drawing functions
CELLS = {
    "guard_ring": guard_ring.test_cell,
    "hbt_pair": hbt_pair.draw,
    "hv_mirror": hv_mirror.draw,
    "hv_devices": hv_devices.draw,
    "rsil_array": rsil_array.draw,
    "rppd_array": rsil_array.draw,
    "cmim_array": cmim_array.draw,
    "rf_route": route_cell,
    "resistor_grids": resistor_grid.draw,
    "cmim_blocks": cmim_block.draw,
}


def build(name, folder, sizes_path=sizes.SIZES):
    layout = db.Layout()
    layout.dbu = DATABASE_UNIT
    CELLS[name](layout, sizes.READERS[name](name, sizes_path), name)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitrfcells.build", description="Write the GDS of test cells.")
    parser.add_argument("--output", type=Path, default=Path("build/gds"))
    parser.add_argument("--sizes", type=Path, default=sizes.SIZES)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        if name not in CELLS:
            print(f"build: failed: no cell {name}; cells are {', '.join(CELLS)}", file=sys.stderr)
            return 1
        try:
            path = build(name, arguments.output, arguments.sizes)
        except sizes.SizeError as error:
            print(f"build: failed: {error}", file=sys.stderr)
            return 1
        print(f"build: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
