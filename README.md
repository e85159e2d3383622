# bitrfcells

bitrfcells draws RF layout primitives for the IHP SG13G2 process with klayout.db, and the blocks built from them. The first block is an active quasi-circulator for 1.5 to 2.7 GHz in HBT form. Every layout is drawn by the library's own code. No PCell or GDS cell of the kit is used.

## Set-up

You need two commands:

```
make
make test
```

`make` sets up the virtual environment in `.venv`, draws every layout into `build/gds`, netlists every xschem schematic into `build/netlist` and runs `signoff run` on each configuration in `signoff/`. `make test` runs the pytest suite.

The project needs these tools, which come installed with the machine: ngspice 45, KLayout, Magic, netgen, xschem, OpenVAF, and `signoff`, the sign-off command (read `signoff help`). The kit is found under `$PDK_ROOT/ihp-sg13g2`. Every Python package named in `pyproject.toml` is installed from PyPI into `.venv`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A verdict of `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `guard_ring` | one npn13G2 inside a closed p+ substrate ring tied to VSS | C, B, E, VSS |
| `hbt_pair` | two matched npn13G2 halves, each of two instances, in a cross-quad (D A B D over D B A D) with dummies, common emitter, inside a guard ring | CA, CB, BA, BB, E, VSS |

The emitter fingers of each instance come from `bitrfcells/primitives/sizes.toml`. The layout generator and the schematics read the same table, so you change a size there and rebuild with `make`.

## Results

| Row | Limit | Worst of the six corners | Run |
|---|---|---|---|
| pair_ft | at least 150 GHz | 211.7 GHz at slow_hot | `signoff run signoff/primitives.toml`, Magic's extraction |
| pair_ic_match | at most 0.5 % | below 1e-11 % | the same run |

Magic's extraction gives the pair's wires no resistance, so the mismatch row sees no wiring asymmetry. The pair is drawn so that every emitter path has the same shape by mirror symmetry.

## Layout

| Folder | Contents |
|---|---|
| `bitrfcells/` | devices, primitives, the layout build and the bench post scripts |
| `xschem/` | schematics of the test cells |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, the locked specification copies and the pending list |
| `tests/` | pytest suite, with own inputs in `tests/cases/` |
| `doc/` | the design review table |
