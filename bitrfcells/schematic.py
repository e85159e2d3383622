# Resistor array schematics

import argparse
import sys
from pathlib import Path

from bitrfcells import sizes
from bitrfcells.primitives import rsil_array

HEADER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""
COLUMN_PITCH = 200
ROW_PITCH = 120
PIN_REACH = 30


def chain(letter, count, join):
    """Pin 1 and pin 2 net of each unit of one group."""
    if join == "parallel":
        return [(letter + "1", letter + "2")] * count
    nets = [letter + "1"] + [f"{letter}_{step}" for step in range(1, count)] + [letter + "2"]
    return list(zip(nets, nets[1:]))


def text(cell, path=sizes.SIZES):
    """An xschem schematic of the array in `cell` of the sizes table, sized through its Tcl variables."""
    found = sizes.READERS[cell](cell, path)
    lines = [HEADER.rstrip("\n")]

    # Place the ports
    for index, port in enumerate(rsil_array.ports(found.pattern)):
        lines.append(f"C {{iopin.sym}} -400 {-300 + 30 * index} 0 0 {{name=p{index} lab={port}}}")

    # Place each group's units in a column, the dummies left out
    symbol = f"sg13g2_pr/{found.kind}.sym"
    sizing = (f'w="tcleval([set {cell}_width]u)" l="tcleval([set {cell}_length]u)" '
              f"model={found.kind} body=VSS spiceprefix=X b=0 m=1")
    for column, (letter, places) in enumerate(rsil_array.groups(found.pattern).items()):
        x = column * COLUMN_PITCH
        for row, (first, second) in enumerate(chain(letter, len(places), found.join)):
            y = row * ROW_PITCH
            name = f"R{letter}{row + 1}"
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {sizing}}}")
            lines.append(f"C {{lab_pin.sym}} {x} {y - PIN_REACH} 0 0 {{name=l{name}_1 lab={first}}}")
            lines.append(f"C {{lab_pin.sym}} {x} {y + PIN_REACH} 0 0 {{name=l{name}_2 lab={second}}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitrfcells.schematic",
                                     description="Write the xschem schematic of a resistor array.")
    parser.add_argument("--sizes", type=Path, default=sizes.SIZES)
    parser.add_argument("cell", choices=["rsil_array", "rppd_array"])
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        schematic = text(arguments.cell, arguments.sizes)
    except sizes.SizeError as error:
        print(f"schematic: failed: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(schematic)
    print(f"schematic: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
