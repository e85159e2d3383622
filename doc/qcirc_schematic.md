# Quasi-circulator schematic

The quasi-circulator is drawn in xschem as a top cell `qcirc` and six stage cells, each with a symbol. Every device is a kit device (npn13G2, sg13_hv_nmos, sg13_hv_pmos, sg13_lv_pmos, rppd, rsil and cap_cmim), and every size comes from the sizing script through `build/qcirc/sizes.tcl`. The bench's 100 uA reference current is the only bias element outside the block.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `qcirc` | the stages below, wired as in the plan | P1, P2, P3, VDD, VSS, IREF |
| `qcirc_bias` | the IREF diode (one nmos unit), the pmos reference (one pmos unit on its own one-unit sink) and the sg13_lv_pmos cascode gate replica between rgu and rgl | VDD, VSS, IREF, PBIAS, CBIAS |
| `qcirc_balun` | the common-base stage (cine and rin into the emitter, rsink, rbb, rreturn behind cbase at the base, rc), the common-emitter stage (cin and rbase into the base, rbb, rsink, rdeg behind cdeg, rc), and the port 2 and dummy followers (cc, rbf, two npn13G2 instances each, a 62-unit sink each) | P1, E2, ED, VDD, VSS, NBIAS |
| `qcirc_branch` | rs2 and cb2; the port 2 branch and the dummy branch are two instances of this cell | EMITTER, JUNCTION, OUT, VSS |
| `qcirc_sense` | the rsil dummy load rd, the divider rup over rlo behind clo, and the build-out rbo | DUMMY_EMITTER, DUMMY_LOAD, PORT_JUNCTION, NODE2, NODED, VSS |
| `qcirc_transconductor` | cg and rbg, two npn13G2 instances, the sink, reg behind ceg, the cross resistor r2 to the other emitter, the sg13_hv_pmos fold source and the sg13_lv_pmos cascode, whose gate is fed from CBIAS through rff and from the emitter through cff | IN, OUT, EMITTER, CROSS, VDD, VSS, NBIAS, PBIAS, CBIAS |
| `qcirc_output` | the combiner load r4, cc3, rbo3, the port 3 follower on re3, r5 and cb3 | IN, P3, VDD, VSS |

G1 senses `noded`, the divider tap, and G2 senses `node2`, the far end of rbo, so that the balance bench probes the two points that feed the transconductors through equal networks (findings U1, U4 and V5). Each transconductor holds one cross resistor from its own emitter to the other's, so r2 and r3 are the two copies of one size.

A resistor of S in series by P in parallel is drawn as S rppd or rsil instances in a chain, each with the kit's m = P. An npn13G2 of several instances is drawn as repeated instances of one Nx, and a sink or pmos of N units as one device of N times the unit's fingers. No own cell carries m=.

## Build

The stage schematics are generated, because the number of instances in a chain follows the sizes:

| Command | Does |
|---|---|
| `make qcirc-schematics` | writes `xschem/qcirc*.sch` and `xschem/qcirc*.sym` with `python -m bitrfcells.blocks.qcirc.schematic` from `build/qcirc/sizes.json` |
| `make build/netlist/qcirc.spice` | netlists the top cell with xschem, the sizes from `build/qcirc/sizes.tcl` |
| `make qcirc-operating` | compares the sizing's DC stacks with an ngspice operating point of the netlist at slow_cold and fast_cold |

`make` runs the first two before `signoff run signoff/qcirc.toml`. The committed schematics must equal what the generator writes from the committed targets, which `tests/test_qcirc_schematic.py` checks.

## Operating point against the sizing

`python -m bitrfcells.blocks.qcirc.operating` runs ngspice on the netlist with the ports in 50 ohm and compares every node of the sizing's DC stacks, taken with the rail drops at 0 because the schematic has no rail resistance. `tests/test_qcirc_schematic.py` requires every node within 20 mV at slow_cold and fast_cold. The largest differences from `make qcirc-operating`:

| Corner | Largest difference | Other nodes | Idd, sizing against ngspice |
|---|---|---|---|
| slow_cold | combiner, +19.0 mV | within 3.6 mV | 26.63 against 26.70 mA |
| fast_cold | g1_fold and g2_fold, -8.1 mV | within 7.3 mV | 31.33 against 31.36 mA |

The combiner sits on r4 times the cascode currents, which are the fold currents less the input currents, so it carries the difference of two larger currents. The first comparison put it 41 mV low at slow_cold, because the sizing took the pmos reference at the table's 100 uA while its one-unit sink gives less at the reference's own drain voltage. The script now settles that current and scales the fold sources by it (`doc/qcirc_sizing.md`).

## Results on the schematic

Every row is judged on the schematic at all 8 corners by `signoff run signoff/qcirc.toml`, which CI runs. These figures are from that run, and the pending list holds each row that is missed.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | res_high_hbt_fast | res_low_hbt_slow | res_crossed_hot | res_crossed_cold | Met |
|---|---|---|---|---|---|---|---|---|---|---|
| s21_min, dB | -3 to 3 | -1.41 | -2.04 | -1.44 | -0.82 | -1.10 | -1.78 | -1.95 | -0.88 | yes |
| s21_max, dB | -3 to 3 | -1.35 | -1.93 | -1.34 | -0.80 | -1.03 | -1.73 | -1.88 | -0.82 | yes |
| s32_min, dB | -3 to 3 | -0.46 | -2.26 | -0.44 | 0.78 | -0.33 | -0.49 | -1.42 | 0.60 | yes |
| s32_max, dB | -3 to 3 | -0.26 | -1.65 | -0.18 | 0.99 | -0.03 | -0.37 | -1.14 | 0.73 | yes |
| iso31, dB | at least 22 | 11.65 | 14.01 | 11.41 | 9.37 | 10.95 | 11.96 | 13.47 | 9.71 | no |
| iso12, dB | at least 20 | 82.29 | 77.84 | 81.48 | 86.89 | 82.18 | 82.96 | 81.46 | 83.26 | yes |
| iso23, dB | at least 20 | 95.17 | 90.49 | 94.93 | 100.48 | 95.00 | 96.17 | 93.88 | 96.81 | yes |
| iso13, dB | at least 20 | 168.46 | 159.72 | 167.45 | 177.92 | 168.16 | 170.13 | 166.37 | 171.10 | yes |
| rl11, dB | at least 10 | 18.60 | 22.05 | 21.44 | 15.17 | 20.62 | 16.83 | 17.18 | 19.75 | yes |
| rl22, dB | at least 10 | 13.31 | 15.43 | 14.67 | 11.43 | 14.39 | 12.39 | 12.63 | 14.02 | yes |
| rl33, dB | at least 10 | 22.85 | 22.12 | 23.05 | 18.65 | 24.06 | 21.30 | 21.49 | 23.16 | yes |
| idd, mA | at most 40 | 29.83 | 28.23 | 26.70 | 31.36 | 30.35 | 29.16 | 31.44 | 28.34 | yes |
| vce_max, V | at most 1.4 | 0.88 | 0.85 | 0.93 | 0.92 | 0.82 | 0.95 | 0.85 | 0.92 | yes |
| p1db, dBm | at least -10 | -4.32 | -4.83 | -6.21 | -3.91 | -4.26 | -4.50 | -3.40 | -5.43 | yes |
| nf21, dB (stretch) | at most 12 | 11.16 | 12.35 | 10.41 | 9.72 | 11.66 | 10.45 | 12.02 | 10.02 | no |
| nf32, dB (stretch) | at most 12 | 20.92 | 21.39 | 19.76 | 20.26 | 21.60 | 19.92 | 21.62 | 19.92 | no |
| stability (stretch) | at least 1 | 1.34 | 1.44 | 1.43 | 1.25 | 1.41 | 1.27 | 1.32 | 1.35 | yes |

The iso31_mc row holds 10.7 to 13.2 dB over its 30 samples at tt (at least 18 dB), and the iip3 stretch row gives 7.36 dBm at tt (at least 0 dBm). The model_tracking and core_area rows need the Verilog-A model and the layout. iso31 is missed because node 2 and the tap are out of balance, which `doc/qcirc_signal_path.md` describes.

The p1db bench integrates by Gear, because the trapezoidal rule stopped on a too small timestep at +8 dBm at res_high_hbt_fast. At tt both methods give -3.6079 dBm.

## Benches at tt

The figures at tt are from the same `signoff run signoff/qcirc.toml`, and the balance bench's from `signoff sim signoff/qcirc.toml balance --corner tt`, because no row uses that bench:

| Bench | Figures |
|---|---|
| dc | idd 29.83 mA, vce_max 0.884 V |
| sp | s21 -1.41 to -1.35 dB, s32 -0.46 to -0.26 dB, iso31 11.65 dB, iso12 82.29 dB, iso23 95.17 dB, iso13 168.46 dB, rl11 18.60 dB, rl22 13.31 dB, rl33 22.85 dB |
| balance | e_max 0.264, amplitude error -0.443 dB, phase error -15.28 degrees, eps_max 0.329 |
| p1db | p1db -4.32 dBm |
| twotone | iip3 7.36 dBm |
| noise | nf21 11.16 dB, nf32 20.92 dB |
| stab | mu_min 1.338 |

## What the schematic shows

S21 and S32 hold their rows at every corner since the signal path was designed (`doc/qcirc_signal_path.md`), and every other binding row but the two isolation rows is met on the schematic.

- The balance error between `node2` and `noded` is 0.25 to 0.28 over the corners, with about -15 degrees of phase, against the predicted 0.005 to 0.063 at the transconductor inputs. The balun itself is within 0.0031. The error lies in the sense network, whose rppd arrays (rup of 189 units, rbo of 36) carry capacitance to the substrate that the sizing's model leaves out. iso31 is 9.4 to 14.0 dB.
- The sizing's DC stacks hold on the schematic within 19 mV, the combiner at slow_cold being the closest to the 20 mV bound, so the bias and the headroom rules stand.
