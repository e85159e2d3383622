# bitrfcells

bitrfcells draws RF layout primitives for the IHP SG13G2 process with klayout.db, and the blocks built from them. The first block is an active quasi-circulator for 1.5 to 2.7 GHz in HBT form. Every layout is drawn by the library's own code. No PCell or GDS cell of the kit is used.

## Set-up

You need two commands:

```
make
make test
```

`make` sets up the virtual environment in `.venv`, draws every layout into `build/gds`, sizes the quasi-circulator, netlists every xschem schematic into `build/netlist` and runs `signoff run` on each configuration in `signoff/` (`primitives.toml` and `qcirc.toml`). `make test` runs the pytest suite.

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
| `resistor_grids` | the quasi-circulator's rup, rin and rd, each a series-parallel grid of rppd or rsil units at the sizing's counts (today 15 x 4 and 2 x 3 of 6 um x 0.9 um rppd, 2 x 1 of 2 um x 6 um rsil), each in its own substrate ring | RUP1, RUP2, RIN1, RIN2, RD1, RD2, VSS |
| `cmim_blocks` | the quasi-circulator's DC blocks at the sizing's units: cb2 (8 units of 40 um x 40 um cap_cmim) above an axis, its mirror image cbd below it, and cb3 (6 units) beside cb2, inside one substrate ring | CB2P, CB2M, CBDP, CBDM, CB3P, CB3M, VSS |
| `rf_route` | a 1 mm ground-shielded route with one bend, and an unshielded aggressor line beside it, each line between two 6 um x 0.9 um rppd units of the sizing | IN, OUT, AGG_IN, AGG_OUT, VSS |

The emitter fingers of each HBT instance, the ratio, finger width, gate length and fingers of each MOS unit, and the pattern and unit size of each passive array come from `bitrfcells/primitives/sizes.toml`. The layout generator, the schematics and the benches read the same table, so you change a size there and rebuild with `make`.

In a resistor array each letter of `pattern` is one unit, left to right, and the units of one letter form one resistor, joined as `join` says (series or parallel). A unit of `bends` bends is a meander of bends + 1 segments, each `length` long, 0.18 um apart. These are the kit's l and its model's default ps, since the schematic symbols pass no ps, and Magic's extraction gives back the same l, b and ps. An array takes no bends or an odd number, because Magic extracts a bent dummy whose heads point apart with a negative width, which LVS refuses. Pin 1 and pin 2 of group A are the ports A1 and A2. `make` writes `xschem/rsil_array.sch` and `xschem/rppd_array.sch` from the table with `python -m bitrfcells.schematic`, because the number of instances follows the pattern. In the capacitor array each string of `pattern` is one row of units and each letter one group, and every group must share the array's centre. The letter D is kept for the dummies. Port A1 is the top plate of group A (TopMetal1, the kit's PLUS pin) and A2 its bottom plate (Metal5).

| hv_mirror size | Value |
|---|---|
| ratio | 1:4 |
| unit | 4 fingers of 10 um x 3 um (W/L = 40/3 um) |
| reference current | 100 uA, into REF |

## Device cells

Every npn13G2, rsil, rppd, cap_cmim and sg13_hv MOS device is drawn once in a cell of its own and placed as an instance, so that an extraction can find each device by its cell. The cell is named by its parameters:

| Device | Cell name | Example |
|---|---|---|
| rsil, rppd | KIND_wW_lL, with _bN for N bends | `rppd_w6_l0p9` |
| cap_cmim | cap_cmim_wS_lS | `cap_cmim_w40_l40` |
| sg13_hv nmos, pmos | sg13_hv_KIND_wW_lL_ngN, one diffusion strip of N fingers | `sg13_hv_nmos_w10_l3_ng22` |
| npn13G2 | npn13G2_nxN | `npn13G2_nx4` |

A decimal point is written as p. An sg13_hv strip holds every finger of one diffusion, and the nets of its contact columns split it into devices, as in `hv_mirror`. The flattened shapes of the test cells drawn before the device cells are kept in `tests/cases/shape_table.csv`, written by `python -m bitrfcells.checks.shapes --write`: the shape count, the merged area and a digest of the merged shapes on every layer. `tests/test_shapes.py` builds each of these cells and compares it with the table, so a device cell that moved one shape by one grid step fails. The rows of `rf_route` were written again when its test cell was redrawn with a bend and terminations.

## Series-parallel resistor grid

`resistor_grid.draw_grid(layout, grid)` draws one resistor of the sizing as P strings of S equal units. Each string is a column of units joined head to head on Metal1, and the first and last heads of all strings are joined on a Metal1 bus under a Via1 field and a Metal2 plate, which runs out through the substrate ring as the pin. A column of dummy units stands at each end of every row, both heads of each dummy tied to the ring. A grid narrower than 10 um gets a 10 um Via1 field, set back 0.5 um from the dummies' heads, because the vias carry most of an end's resistance. The test cell `resistor_grids` reads each resistor's kind, S and P from `build/qcirc/sizes.json`, so `make qcirc-sizes` must run first, and `xschem/resistor_grids.sch` is written from the same file by `python -m bitrfcells.schematic resistor_grids`.

| Resistor | Kind | Series x parallel | Grid cell |
|---|---|---|---|
| rup | rppd 6 um x 0.9 um | 15 x 4 | `rppd_w6_l0p9_s15_p4` |
| rin | rppd 6 um x 0.9 um | 2 x 3 | `rppd_w6_l0p9_s2_p3` |
| rd | rsil 2 um x 6 um | 2 x 1 | `rsil_w2_l6_s2_p1` |

The grids bench drives 0.1 V across each grid and reads its current. Its post script prints each grid's resistance and the error against S / P times the unit value of the sizing's device table at the corner, and three rows of the project's own in `signoff/primitives.toml` hold each error within 1 %. On Magic's extraction, with wire resistance (`signoff run signoff/primitives.toml`, grids bench):

| Row | Limit | Worst of the six corners | Best |
|---|---|---|---|
| grid_rup | at most 1 % | 0.71 % at slow_hot | 0.37 % at slow_cold |
| grid_rin | at most 1 % | 0.94 % at slow_hot | 0.61 % at slow_cold |
| grid_rd | at most 1 % | 8.75 % at fast_cold (missed) | 0.56 % at slow_hot |

The extraction is written with postsim = 1, so the kit's model leaves out its head resistance and Magic gives each head its contacts at 15 ohm each. That is 0.882 ohm for an rppd head of 17 contacts against the model's 0.75 ohm, and 2.5 ohm for an rsil head of six contacts against the model's 2.25 ohm at tt. Magic's value stays the same at every corner while the model's moves with corner and temperature, from 1.79 to 2.66 ohm a head for rsil. The heads are 18 % of an rsil unit, so rd misses the row at the cold corners and stands on the pending list with a 'tool:' reason. The schematic's value with both ends' wiring by hand is within 1 % for every grid at every corner (rd 0.77 % at fast_cold), which `tests/test_grid_layout.py` checks.

The rup grid at tt beside a hand value:

| Part | Value |
|---|---|
| 15 / 4 x 50.589 ohm, the unit of the sizing's device table | 189.708 ohm |
| both end buses: per end 472 Via1 cuts at 9 ohm, Metal1 at 0.110 ohm/sq and Metal2 at 0.088 ohm/sq | 0.074 ohm |
| hand value | 189.782 ohm |
| Magic's heads over the model's: 30 heads a string at 0.132 ohm more, four strings in parallel | 0.993 ohm |
| hand value with Magic's heads | 190.775 ohm |
| extracted, `signoff run signoff/primitives.toml`, grids bench at tt | 190.836 ohm |

The sheet and cut resistances are those of the kit's typical ITF file. `resistor_grid.end_resistance` works out an end's wiring this way (Metal1 from the heads to the Via1 field, the cuts, Metal2 from the field to the pin, and a third of the field on each metal). For rd it gives 0.273 ohm for both ends, where Magic's extraction holds 0.25 ohm beyond its heads.

## MIM arrays of large units

The DC blocks of the quasi-circulator are cap_cmim arrays of 40 um units. `cmim_block.draw_block(layout, block, reach)` draws one of them in a cell of its own as N units of the sizing's side in a plain grid of two rows, the row nearest the axis filled first (a single unit stands alone). Every unit is an instance of the device cell `cap_cmim_w40_l40`. The Metal5 bottom plates are 2 um apart, and each pair of neighbours is joined by a 6 um strip of Metal5 between their bottom plates and a 6 um strip of TopMetal1 between their top plates. The top plate is led out on TopMetal1 above the far row's first unit and the bottom plate on Metal5 above its last unit, each lead 10 um wide (a quarter of the side for smaller units), and the last 2 um of each lead is the pin.

The arrays have no dummy ring and no interleaving, because a 1 % mismatch between cb2 and cbd moves the block's balance by only 0.0005. cbd must be the mirror image of cb2, so the test cell draws cb2 once as the cell `cmim_block_cb2`, places it above the axis y = 0 with its leads pointing up, and places the same cell again below the axis with a mirror about it. The two arrays therefore have equal wiring by construction. cb3 is drawn in its own cell beside cb2. One p+ tap ring under Metal1, labelled VSS, surrounds all three arrays, so the plates' capacitance to the substrate lands on a port. The ring is set symmetrically about the axis, and every lead runs 3 um past it.

The `[cmim_blocks]` table in `bitrfcells/primitives/sizes.toml` names the pair (`cb2`), its mirror image (`cbd`) and the single arrays (`cb3`), and points at `build/qcirc/sizes.json`, from which the reader takes each array's units and the unit side. cbd takes the units of cb2, because the sizing does not list it. The reader refuses units below 1, a side that the cap_cmim unit refuses, a name used twice, and a mirror that the sizing gives units other than its pair's. `xschem/cmim_blocks.sch` is written from the same file by `python -m bitrfcells.schematic cmim_blocks xschem/cmim_blocks.sch` (a `make` rule), one cap_cmim instance for each unit and no m.

| Port | Plate | Layer |
|---|---|---|
| CB2P, CBDP, CB3P | top plate of cb2, cbd and cb3 (the kit's PLUS) | TopMetal1 |
| CB2M, CBDM, CB3M | bottom plate of cb2, cbd and cb3 (MINUS) | Metal5 |
| VSS | substrate tap ring | Metal1 |

| Array | Units | Grid | Cell | Hand value at tt |
|---|---|---|---|---|
| cb2 | 8 | 2 x 4 | `cmim_block_cb2` | 8 x 2.4064 pF = 19.251 pF |
| cbd | 8 | 2 x 4 | `cmim_block_cb2`, mirrored | 19.251 pF |
| cb3 | 6 | 2 x 3 | `cmim_block_cb3` | 6 x 2.4064 pF = 14.438 pF |

The cmim_blocks bench drives the top plate of one array at a time with 1 V at 10 MHz and reads the current out of its bottom plate. The post script `python -m bitrfcells.passive cmim_blocks` prints each array's capacitance (`cb2_pf`, `cbd_pf`, `cb3_pf`), its error against N times the kit's unit at the corner (`cb2_error_pct` and so on), and `pair_ratio_error_pct`, which is 100 x |C(cb2) / C(cbd) - 1|. The kit's unit is C = cap_carea w l + CJSW 2 (w + l), times 1 + TC1 (T - 27) + TC2 (T - 27)^2, with w and l in um. cap_carea is read from the corner's section of `cornerCAP.lib` (1.5 fF/um2 at typ, 0.9 times that at bcs and 1.1 times at wcs), CJSW (40 aF/um), TC1 and TC2 from the cmim_core model in `capacitors_mod.lib`, and the corner's cap and temp from `bitrfcells/blocks/qcirc/devices.toml`. This unit agrees with the device table's simulated `cmim_unit` at every corner within 2e-5, which `tests/test_cmim_blocks.py` checks.

Magic's extraction with wire resistance (parasitics "rc") works on this cell. drc, lvs (22 devices and 7 ports) and pex (467.5 fF and 60 resistors of wiring) pass. On that extraction (`signoff run signoff/primitives.toml -j 2`, run on 2026-12-23):

| Corner | cb2 | cbd | cb3 | cb2 error | cb3 error | pair ratio error |
|---|---|---|---|---|---|---|
| tt | 19.2818 pF | 19.2818 pF | 14.4611 pF | 0.159 % | 0.157 % | 6.0e-9 % |
| slow_hot | 21.2063 pF | 21.2063 pF | 15.9045 pF | 0.144 % | 0.143 % | 6.5e-9 % |
| slow_cold | 21.1969 pF | 21.1969 pF | 15.8974 pF | 0.144 % | 0.143 % | 6.5e-9 % |
| fast_cold | 17.3577 pF | 17.3577 pF | 13.0180 pF | 0.176 % | 0.174 % | 5.4e-9 % |
| res_high_hbt_fast | 21.2063 pF | 21.2063 pF | 15.9045 pF | 0.144 % | 0.143 % | 6.5e-9 % |
| res_low_hbt_slow | 17.3577 pF | 17.3577 pF | 13.0180 pF | 0.176 % | 0.174 % | 5.4e-9 % |

| Row | Limit | Worst | Run |
|---|---|---|---|
| blocks_cb2 | at most 1 % | 0.176 % at fast_cold | `signoff run signoff/primitives.toml -j 2`, 2026-12-23 |
| blocks_cbd | at most 1 % | 0.176 % at fast_cold | the same run |
| blocks_cb3 | at most 1 % | 0.174 % at fast_cold | the same run |
| blocks_pair | at most 0.5 % | 6.5e-9 % at slow_hot | the same run |
| blocks_pair_mc | at most 0.5 % over 30 mismatch samples at tt | 0.0285 % (mean 0.0105 %, one sigma 0.0080 %) | the same run |

The kit's mismatch model gives each 40 um unit a sigma of 1 % / sqrt(1600 um2) = 0.025 %, so the ratio of two arrays of eight units has a sigma of 0.0125 %, and |C(cb2) / C(cbd) - 1| a mean of about 0.8 sigma, 0.010 %, which the Monte Carlo run gives (0.0105 %). cbd reads the same as cb2 at every corner. cb2 lies 30.6 fF above eight of the kit's units at every corner, which is the capacitance between its two plates' wiring in Magic's extraction (22.7 fF for cb3). That part does not move with the cap corner, so the error is smallest at wcs and largest at bcs.

## Shielded RF route

`rf_route.route(drawing, points, sizes)` draws a route along any list of points that turn by 90 degrees, so that a block can call it for each RF line. The signal runs on TopMetal2, which is the thickest metal (3 um, 11 mohm/sq) and the farthest from the Metal1 plane, so a line of a given width has the lowest resistance and the lowest capacitance to its shield there. A Metal1 plane runs under it, and a wall on Metal2 to TopMetal2 runs on each side, with a fence of cuts from the substrate taps under the wall up to TopVia2. The fence's cuts move by half a pitch from one via layer to the next. At each end the signal drops through a via stack to a square pad on the `end` metal, where a device or a pin meets it.

| rf_route size | Value | Rule that sets it |
|---|---|---|
| layer | TopMetal2 | |
| width | 5.0 um | widest line that may keep 2.0 um from a wall (TM2.bR) |
| gap, signal to wall | 2.0 um | TM2.b |
| wall | 2.0 um | TopVia2 with 0.5 um enclosure needs 1.9 um |
| margin, plane beyond the walls | 0 um | |
| pitch of the fence | 4.0 um | at least 1.96 um (TV2.a, TV2.b) |
| end | Metal2 | |
| space, shield to the next route | 2.0 um | TM2.b |

Every size is in the `[rf_route]` table, with the test cell's centre line as `points`. The block's layout keeps `space` between the shields of neighbouring routes, and the test cell puts its aggressor at that space outside the shield. The shield of the default route is 13 um wide. A line wider than 5 um needs a gap of 5 um (TM2.bR), and `rf_route.check` refuses sizes that break a rule.

### Test cell

The test cell runs the default route 1 mm along the centre line (0, 0), (500, 0), (500, 500), and its aggressor one `space` outside the shield on the inner side of the bend. Each line ends in a resistor unit of the sizing's kind and size (`termination = "rppd"`, 6 um x 0.9 um from `build/qcirc/sizes.json`), so its schematic `xschem/rf_route.sch` holds four rppd units and IN and OUT are separate nets. At each end a Metal2 lead runs from the end pad past the shield plane to a field of 40 Via1 cuts on a Metal1 tab, which joins the unit's inner head. The unit's outer head carries the pin. `make` writes the schematic with `python -m bitrfcells.schematic rf_route`.

| Port | Net |
|---|---|
| IN, OUT | outer heads of the route's two terminations |
| AGG_IN, AGG_OUT | outer heads of the aggressor's two terminations |
| VSS | Metal1 plane, walls and substrate taps |

The route bench (`benches/route.sp`) holds every port at AC ground through an ammeter and drives one port at a time at 2.7 GHz, which gives the four ports' short-circuit admittance. `python -m bitrfcells.passive route` takes away the terminations at the sizing's rppd unit of the corner (`rppd_unit` in `bitrfcells/blocks/qcirc/devices.toml`) and prints the scattering matrix of the lines alone at 50 ohm. It takes the inner ports' voltages as the outer ones less the drop across the terminations, so it needs no inverse of the admittance matrix. `il_db` is the loss from IN to OUT, and `xtalk_db` the coupling from AGG_IN into the nearer or farther end of the route, whichever is larger. `series_ohm` and `shunt_ff` are the route's series resistance and its capacitance to ground, read off the same matrix.

### Results

signoff passes drc, lvs and pex (parasitics "rc") on `rf_route`, and both route rows hold at every corner. The figures are from `signoff run signoff/primitives.toml` on 2026-12-23:

| Corner | il_db | xtalk_db | series_ohm | Limit |
|---|---|---|---|---|
| tt | 0.457 | 89.1 | 4.99 | loss at most 0.5 dB, isolation at least 40 dB |
| slow_hot, res_high_hbt_fast | 0.471 | 89.1 | 5.15 | |
| slow_cold | 0.441 | 89.1 | 4.80 | |
| fast_cold, res_low_hbt_slow | 0.441 | 89.2 | 4.80 | |

| Figure at tt | Hand value | Magic |
|---|---|---|
| route pad to pad | 3.53 ohm | 3.52 ohm (the route without terminations, `tests/test_extresist_crash.py`) |
| signal to shield | 200.0 fF | 201.9 fF without terminations, 206.8 fF (`shunt_ff`) with the leads |
| each end's lead, Via1 field and inner head | 1.14 ohm (0.035 ohm of Metal2, 40 cuts at 9 ohm, 17 head contacts at 15 ohm) | 1.15 ohm |
| series_ohm | 4.58 ohm | 4.99 ohm |
| il_db | 0.333 dB (the hand line alone) | 0.457 dB |

The series figure is more than the line itself, because the bench takes away each unit at the kit model's value, whose two heads give 1.50 ohm at tt (1.42 ohm at 85 C, 1.60 ohm at -40 C). Magic writes the units with postsim = 1 and gives each head its contacts at 15 ohm, 0.88 ohm for the 17 contacts of a 6 um head, plus about 0.2 ohm of head Metal1 on the outer heads, at every corner. The leads and Via1 fields add 0.52 ohm, and Magic's four heads 0.9 ohm more than the model's, which is about 0.08 dB of the loss. The isolation comes from the leads and units at the line ends, which sit 5 um apart outside the shield. Magic couples sidewalls only within 8 um (its sidehalo), and a wall between two lines takes all of their coupling, so it finds no coupling through the shield, and the shield's own resistance, which would let some through, is not extracted.

The hand resistance is the TopMetal2 sheet between the pad centres (11 mohm/sq over 4.86 um, after the line width delta) with the cuts of both via stacks, from the SG13G2 Process Specification, sections 2.13 and 2.14. The hand capacitance is the area part onto the plane (13 aF/um2 over 2.8 um, sections 2.16 and 2.17, across the 9.77 um from Metal1 to TopMetal2), with the fringe onto the plane (32.3 aF/um each edge) and the sidewall coupling to the walls (227.3 aF/um / (2.0 um + 1.893 um) each side) of the kit's Magic extraction rules. `tests/test_route.py` checks Magic's capacitance of the route without terminations against the hand value, and without the shield finds 29.0 fF against 28.8 fF by hand, which gives 38.2 dB of isolation. It also compares the bench with a nodal analysis of a network of unequal values, to 0.001 dB of loss and 0.01 dB of isolation, and checks that one ohm more in each termination than the sizing's unit stays in `series_ohm` as two ohms.

### Magic's crash on shorted ports

Magic 8.3.629 ends `extresist all` in a segmentation fault on any net that carries two port names. The extractor keeps one name as the net's node and folds the other into it, and extresist then searches from the folded port's unset location. The smallest case is one 1 um Metal2 square with the texts IN and OUT (`tests/cases/extresist_crash.py`), and `tests/test_extresist_crash.py` runs the rc script of signoff on it and on the square with one name, which finishes. The earlier test cell, whose IN and OUT were one wire, crashed for this reason and not because of its end stacks. The terminated test cell has one port name on each net, and a block route never carries two, so the end stacks stay as they are.

## Guard-ring check

`make check-guard` runs `python -m bitrfcells.checks.guard GDS CELL` on every cell that holds an HBT, and `make` runs it before `signoff run`. It fails any npn13G2 (one TRANS shape) that does not lie inside one closed loop of contacted p+ tap (Activ with pSD, under Metal1) whose Metal1 is on the net labelled VSS. Every part of the device must also lie within 8.0 um of the loop's inner edge. The project sets this distance so that the pair's farthest devices (7.18 um) pass with a little room. The planted fault `tests/faults/guard_ring_removed.patch` draws the pair without its ring, and `signoff run` checks that the guard-ring check catches it.

## Quasi-circulator sizing

The quasi-circulator's sizes come from `python -m bitrfcells.blocks.qcirc.sizing`, which works from the bias currents, gains and unit devices in `bitrfcells/blocks/qcirc/targets.toml` and from a table of single kit devices at every corner. `make qcirc-sizes` writes `build/qcirc/sizes.spice`, `sizes.tcl` and `sizes.json`, and `make` runs it before signoff. The script stops when a headroom, junction or supply rule breaks at any corner, and prints the DC stacks and the predicted balance. [doc/qcirc_sizing.md](doc/qcirc_sizing.md) describes the block as sized, the rules and the results.

## Quasi-circulator schematic

The block is drawn in xschem as the top cell `qcirc` with the pins P1, P2, P3, VDD, VSS and IREF, and six stage cells: the bias tree, the balun with its two followers, the port 2 branch (drawn once and placed twice, for port 2 and for the dummy side), the dummy load with the sense divider and the build-out, the transconductor (placed twice) and the port 3 follower. `make` writes the stage schematics from the sizes with `python -m bitrfcells.blocks.qcirc.schematic`, netlists the block into `build/netlist/qcirc.spice` and runs `signoff run signoff/qcirc.toml`, which judges every row on the schematic at all 8 corners until the layout exists. `make qcirc-operating` compares the sizing's DC stacks with the schematic's operating point. [doc/qcirc_schematic.md](doc/qcirc_schematic.md) describes the cells and gives the results, met or not.

## Quasi-circulator signal path

Each transconductor folds into an sg13_lv_pmos cascode whose gate is fed forward from its emitter, and the balun's two stages sit on rppd sinks behind equal networks. `make qcirc-signal-path` runs `python -m bitrfcells.blocks.qcirc.signal_path` on the netlist at the 8 locked corners and writes `doc/qcirc_signal_path_tables.md`: S21 and S32 with their margins, the current share of one transconductor, the balance beside the sizing's prediction, and the balun's share of e. [doc/qcirc_signal_path.md](doc/qcirc_signal_path.md) describes the design and its results.

The sizing's small-signal model (`bitrfcells/blocks/qcirc/small_signal.py`) draws the whole block as a nodal network from the kit's admittances over the band, which `make qcirc-devices` tabulates. It tracks the schematic at tt and slow_hot within 0.01 dB of S21, 0.19 dB of S32 and 0.0011 of eps, as drawn and with the plate estimate in both (`.venv/bin/python -m pytest -s tests/test_qcirc_schematic.py -k tracks`). On the schematic `signoff run signoff/qcirc.toml` gives iso31 of 23.6 to 35.7 dB over the 8 corners and 20.6 dB at least over the 30 Monte Carlo runs at tt, against the rows' 22 and 18 dB. The iso31_mc row fails at fast_cold (14.93 dB in sample 11) and res_low_hbt_slow (16.67 dB in sample 14).

## Quasi-circulator balance study

The sizing model carries the bottom plate of every cap_cmim (16.65 fF a 40 um unit), and `make qcirc-sizes` writes an estimate of those plates, one capacitor to VSS a plate, into `build/qcirc/plates`. The block's schematic stays kit devices only. You add the estimate to a run with `python -m bitrfcells.blocks.qcirc.signal_path --plates build/qcirc/plates`, or write the fold sources and cascodes a finger each with `--per-finger`. With the estimate iso31 is 23.73 dB at worst over the 8 corners, and S32 keeps 0.66 dB inside its row in every form. The 30 fixed-seed Monte Carlo runs at tt give 21.12 dB at least with the estimate and 20.61 dB as drawn (`signoff run signoff/qcirc.toml`). [doc/qcirc_balance_study.md](doc/qcirc_balance_study.md) gives the figures, the 200-run draw, the terms of the worst runs and the planted balun fault, and [doc/qcirc_crossings.md](doc/qcirc_crossings.md) the four crossing corners, run once outside CI.

## Block benches

The quasi-circulator is judged by seven ngspice decks in `benches/qcirc/`. Each deck instantiates the block as `XDUT p1 p2 p3 vdd 0 iref qcirc`, feeds it from `{vdd}` and a 100 uA reference current drawn from the supply, and writes its raw results into its run folder. The block holds no supply decoupling. Every figure is taken with VDD from an ideal source and VSS on the ports' ground, so you must decouple VDD to VSS beside the block and tie VSS to the ports' ground by a low-inductance path. The post script `python -m bitrfcells.rf BENCH` reduces them and prints the figures.

| Bench | Analysis | Figures |
|---|---|---|
| sp | `sp` from 1.5 to 2.7 GHz in 49 points, three 50 ohm ports at 0 V | s21_min_db, s21_max_db, s32_min_db, s32_max_db, iso31_db, iso12_db, iso23_db, iso13_db, rl11_db, rl22_db, rl33_db |
| balance | `ac` over the same points, port 1 driven, then port 2 driven | e_max, amplitude_error_db, phase_error_deg, eps_max |
| dc | operating point, ports in 50 ohm | idd_ma, vce_max_v |
| p1db | transient at 2 GHz, 12 available powers from -25 to +8 dBm | p1db_in_dbm, gain_db |
| twotone | transient with -25 dBm tones at 1.995 and 2.005 GHz | iip3_dbm |
| noise | `noise` at 2 GHz | nf21_db, nf32_db |
| stab | `sp` from 0.1 to 21 GHz, 50 points a decade | mu_min |

The sp bench reads the ports only and writes `qcirc.s3p` into its run folder, and the stab bench writes `qcirc_stab.s3p`. Each sp figure is the worst over the band. An isolation or return loss is written as a positive loss, so iso31_db is -20 log10 of the largest |S31|.

The balance bench probes the two sense nodes, which the block's top schematic names `node2` (between Rs2 and Cb2) and `noded` (the dummy-side sense node). The balance error is e = 1 + v(noded) / v(node2), because the two nodes are in antiphase, and eps = e / (1 + S22) with S22 from the second run. The amplitude and phase errors are those of -v(noded) against v(node2), each the value of largest magnitude over the band with its sign. A probe of an inner net voids the whole run when a layout fault removes the net, so these figures come from a bench of their own and never from the sp bench.

The dc bench takes each HBT's collector-emitter voltage at its device terminals, from the expanded listing and the operating point, so the drop on the collector and emitter resistances of the model is counted.

The p1db bench integrates by Gear, because the trapezoidal rule stopped on a too small timestep at +8 dBm at res_high_hbt_fast on the block's schematic, and it takes the fundamental at 2 GHz of the source and of port 2 by an FFT over the last 9 periods of each transient. It extrapolates the small-signal gain to zero power along the line through the two lowest powers, because a cubic compression takes off gain in dB in proportion to the input power in watts, and it interpolates the 1 dB point the same way. It stops when the gain moves more than 0.2 dB between the two lowest powers or never falls by 1 dB. The twotone bench keeps one whole 200 ns window, takes the mean output tone against the larger third-order product, and extrapolates from the one input power.

The noise bench drives from a noiseless 50 ohm source and ends the output in a noiseless load, while the third port is ended in a 50 ohm resistor at the circuit temperature. The noise figure is 1 + vn^2 / (4 k T0 50 ohm) with T0 = 290 K, where vn is the input-referred noise density. The stab bench takes the Edwards-Sinsky mu of port 1 to port 2 and of port 2 to port 3, the third port in 50 ohm, and prints the least from 0.1 to 20 GHz. Its log sweep runs on to 20.9 GHz, so that it covers 20 GHz, and the post script drops that last point.

`tests/test_block_figures.py` checks each reduction on written raw files: a case 0.01 past each limit of the specification, the worst value at the first and at the last point wherever a worst is picked, and missing, truncated or garbled inputs, which must fail.

Each deck was run on stand-ins in `tests/cases/` whose answer is known. Each stand-in is a subcircuit named `qcirc` with the block's ports, so the decks run unchanged. `tests/nodal.py` computes the known values of the linear stand-ins by nodal analysis. These figures are from `.venv/bin/python -m pytest -s tests/test_block_benches.py` at 27 C, and at 16.85 C (T0) for the noise cases:

| Stand-in | Figure | Known | Bench |
|---|---|---|---|
| ideal three-port of controlled sources | the nine S-parameters | numpy's (I + Y/G0)^-1 (I - Y/G0) | equal within 1e-9 |
| known three-port, nine unequal magnitudes from 0.05 to 0.81 | the 11 sp figures | nodal analysis | within 0.001 dB |
| the same | e_max, eps_max | 0.12191, 0.084312 | 0.12191, 0.084312 |
| the same | amplitude and phase error | 0.70457 dB, 4.8365 degrees | 0.70457 dB, 4.8365 degrees |
| two npn13G2 with emitters held at 0.3 and 0.5 V, 150 ohm load | idd_ma, vce_max_v | 10.1 mA, 1.2 V | 10.1 mA, 1.2 V |
| tanh limiter, 1.5 x 0.12 V tanh(v / 0.12 V) | p1db_in_dbm | -11.358 dBm (describing function) | -11.303 dBm |
| cubic, 1.2 v - 8 v^3 | iip3_dbm | 3.0103 dBm | 3.0068 dBm |
| matched star of three 50/3 ohm arms | nf21_db, nf32_db | 6.0206 dB (its loss) | 6.0206 dB |
| the same at 27 C | nf21_db, nf32_db | 6.1331 dB (1 + 3 x 300.15 K / 290 K) | 6.1331 dB |
| unequal resistive three-port | nf21_db, nf32_db | 9.3662 and 11.257 dB (1 / available gain) | 9.3662 and 11.257 dB |
| two-port with mu below 1 from 0.3 to 6 GHz | mu_min | 0.69772 | 0.69772 |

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
| `xschem/` | schematics of the test cells, and the quasi-circulator's generated schematics and symbols |
| `benches/` | ngspice decks, those of the quasi-circulator in `benches/qcirc/` |
| `signoff/` | sign-off configurations, the locked specification copies and the pending list |
| `tests/` | pytest suite, with own inputs in `tests/cases/` |
| `doc/` | the design review table, and the quasi-circulator's sizing, schematic and signal path guides |
| `tests/faults/` | planted faults that `signoff run` applies to a copy |
