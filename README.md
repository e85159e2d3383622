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
| `hv_mirror` | 1:4 sg13_hv_nmos current mirror in one strip, the reference unit in the middle of the output units, a dummy gate at each end, inside a substrate ring | REF, OUT, VSS |
| `hv_devices` | one sg13_hv_nmos and one sg13_hv_pmos of two fingers each, the pmos in its own tapped n-well, inside a substrate ring | ND, NG, NS, PD, PG, PS, PB, VSS |
| `rsil_array` | four 2 um x 10 um rsil units A to D in one row, each its own resistor, a dummy at each end tied to VSS, inside a substrate ring | A1, A2, B1, B2, C1, C2, D1, D2, VSS |
| `rppd_array` | four 1 um x 4 um rppd units in the order A B B A, each group of two in parallel, a dummy at each end, inside a substrate ring | A1, A2, B1, B2, VSS |
| `cmim_array` | two groups of four 20 um x 20 um cap_cmim units in a common-centroid pattern (A B B A over B A A B), inside a ring of dummies tied to VSS and a substrate ring | A1, A2, B1, B2, VSS |

The emitter fingers of each HBT instance, the ratio, finger width, gate length and fingers of each MOS unit, and the pattern and unit size of each passive array come from `bitrfcells/primitives/sizes.toml`. The layout generator, the schematics and the benches read the same table, so you change a size there and rebuild with `make`.

In a resistor array each letter of `pattern` is one unit, left to right, and the units of one letter form one resistor, joined as `join` says (series or parallel). A unit of `bends` bends is a meander of bends + 1 segments, each `length` long, 0.18 um apart. These are the kit's l and its model's default ps, since the schematic symbols pass no ps, and Magic's extraction gives back the same l, b and ps. An array takes no bends or an odd number, because Magic extracts a bent dummy whose heads point apart with a negative width, which LVS refuses. Pin 1 and pin 2 of group A are the ports A1 and A2. `make` writes `xschem/rsil_array.sch` and `xschem/rppd_array.sch` from the table with `python -m bitrfcells.schematic`, because the number of instances follows the pattern. In the capacitor array each string of `pattern` is one row of units and each letter one group, and every group must share the array's centre. The letter D is kept for the dummies. Port A1 is the top plate of group A (TopMetal1, the kit's PLUS pin) and A2 its bottom plate (Metal5).

| hv_mirror size | Value |
|---|---|
| ratio | 1:4 |
| unit | 4 fingers of 10 um x 3 um (W/L = 40/3 um) |
| reference current | 100 uA, into REF |

## Guard-ring check

`make check-guard` runs `python -m bitrfcells.checks.guard GDS CELL` on every cell that holds an HBT, and `make` runs it before `signoff run`. It fails any npn13G2 (one TRANS shape) that does not lie inside one closed loop of contacted p+ tap (Activ with pSD, under Metal1) whose Metal1 is on the net labelled VSS. Every part of the device must also lie within 8.0 um of the loop's inner edge. The project sets this distance so that the pair's farthest devices (7.18 um) pass with a little room. The planted fault `tests/faults/guard_ring_removed.patch` draws the pair without its ring, and `signoff run` checks that the guard-ring check catches it.

## Results

| Row | Limit | Worst of the six corners | Run |
|---|---|---|---|
| pair_ft | at least 150 GHz | 211.7 GHz at slow_hot | `signoff run signoff/primitives.toml`, Magic's extraction |
| pair_ic_match | at most 0.5 % | below 1e-11 % | the same run |
| mirror_error | at most 5 % at 0.4, 0.8 and 1.2 V | 2.86 % at slow_hot, 0.4 V | the same run |
| rsil_ratio | at most 0.5 % | below 1e-13 % | the same run, with wire resistance (parasitics "rc") |
| cmim_ratio | at most 0.5 % | 0 % | the same run, Magic's extraction |

Magic's extraction gives the pair's wires no resistance, so the mismatch row sees no wiring asymmetry. The pair is drawn so that every emitter path has the same shape by mirror symmetry.

The mirror's error is largest at 0.4 V, where the output's drain sits well below the reference's (0.988 V at tt in `signoff sim signoff/primitives.toml mirror --corner tt --at vout=0.4`), so channel-length modulation and drain-induced barrier lowering take current from the output. Over 30 mismatch samples at tt and 0.4 V (`signoff sim signoff/primitives.toml mirror --corner tt --at vout=0.4 --samples 30`) the error ran from 1.69 % to 2.91 %, one sigma 0.32 %. No row of the specification judges that spread.

The rsil bench drives 0.1 V across each group and reads its current, and the figure is the largest deviation of one unit from the mean of all. The cmim bench drives one group's top plate at a time with 1 V at 10 MHz and reads the current out of its bottom plate, so the figure holds the plate-to-plate capacitance with the wiring between the two plates. The figure is the largest deviation of a group from its share of the total by unit count. Both rows come out at rounding level, because the units of a group are drawn and wired alike by translation and the two capacitor groups are mirror images. At tt the extracted rsil unit is 43.58 ohm. That is the 39.15 ohm of the schematic's device, less the model's head term of 2.25 ohm at each end, which the extracted device leaves out (postsim=1), plus 4.46 ohm of extracted lead at each pin and each capacitor group is 2419.4 fF, of which 6.6 fF is wiring.

No row judges mismatch, but you can see it with `signoff sim`:

| Bench | 30 mismatch samples at tt | Run |
|---|---|---|
| rsil | 0.035 to 0.70 %, one sigma 0.13 % | `signoff sim signoff/primitives.toml rsil --corner tt --samples 30` |
| cmim | 0.0003 to 0.048 %, one sigma 0.011 % | `signoff sim signoff/primitives.toml cmim --corner tt --samples 30` |

Two of the 30 rsil samples exceed 0.5 % (0.51 % and 0.70 %), so a resistor pair in the block that must match to that level needs units larger than 2 um x 10 um.

Each passive reduction is compared once with a hand value in `tests/test_passive.py`, which runs the bench decks at tt on stand-in arrays of kit devices:

| Figure | Hand value | ngspice |
|---|---|---|
| rsil unit, 2 um x 10 um | 7.0 ohm/sq x 10 / 2.01 + 2 x 4.5 ohm um / 2 um = 39.33 ohm | 39.15 ohm |
| rppd unit, 1 um x 4 um | 260 ohm/sq x 4 / 1.006 + 2 x 35 ohm um / 1 um = 1103.8 ohm | 1097.7 ohm |
| cap_cmim unit, 20 um x 20 um | 1.5 fF/um2 x 400 um2 + 0.040 fF/um x 80 um = 603.2 fF | 603.2 fF |

The sheet resistance, line width delta and metal-to-body resistance of rsil are from the SG13G2 Process Specification, section 2.7, those of rppd from section 2.8, and the MIM area and perimeter capacitances from section 2.12.

`signoff` prints the mirror row's worst value as 0.283 % at res_high_hbt_fast and 0.8 V, which is the value nearest the lower limit of 0 %. The value nearest the 5 % limit is the 2.86 % above.

## Layout

| Folder | Contents |
|---|---|
| `bitrfcells/` | devices, primitives, the layout build and the bench post scripts |
| `xschem/` | schematics of the test cells |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, the locked specification copies and the pending list |
| `tests/` | pytest suite, with own inputs in `tests/cases/` |
| `doc/` | the design review table |
| `tests/faults/` | planted faults that `signoff run` applies to a copy |
