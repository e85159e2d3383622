# Quasi-circulator schematic

The quasi-circulator is drawn in xschem as a top cell `qcirc` and six stage cells, each with a symbol. Every device is a kit device (npn13G2, sg13_hv_nmos, sg13_hv_pmos, sg13_lv_pmos, rppd, rsil and cap_cmim), and every size comes from the sizing script through `build/qcirc/sizes.tcl`. The bench's 100 uA reference current is the only bias element outside the block.

The block holds no supply decoupling. Every figure is taken with VDD from an ideal source and VSS on the ports' ground, so you must decouple VDD to VSS beside the block and tie VSS to the ports' ground by a low-inductance path.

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

A resistor of S in series by P in parallel is drawn as S rppd or rsil instances in a chain, each with the kit's m = P. An npn13G2 of several instances is drawn as repeated instances of one Nx, and a sink or pmos of N units as one unit device with the kit's m = N. No own cell carries m=. The kit's MOS models scale m exactly, while one device of all N units' fingers is not N units to them at GHz: its gate network gave a 62-unit sink six times the drain conductance of 62 units at 2.7 GHz, and the follower emitters 4 % less signal than the sizing's model.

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
| s21_min, dB | -3 to 3 | -1.11 | -1.78 | -1.15 | -0.50 | -0.87 | -1.41 | -1.60 | -0.63 | yes |
| s21_max, dB | -3 to 3 | -0.84 | -1.41 | -0.81 | -0.32 | -0.55 | -1.18 | -1.36 | -0.32 | yes |
| s32_min, dB | -3 to 3 | 0.24 | -1.82 | 0.18 | 1.97 | 0.33 | 0.25 | -0.83 | 1.39 | yes |
| s32_max, dB | -3 to 3 | 0.87 | -0.67 | 0.82 | 2.16 | 1.11 | 0.70 | -0.03 | 1.83 | yes |
| iso31, dB | at least 22 | 33.71 | 26.19 | 28.92 | 23.85 | 23.63 | 24.80 | 35.68 | 30.75 | yes |
| iso12, dB | at least 20 | 82.23 | 77.81 | 81.51 | 86.80 | 82.12 | 82.86 | 81.27 | 83.29 | yes |
| iso23, dB | at least 20 | 100.08 | 95.70 | 99.81 | 104.98 | 99.96 | 100.97 | 99.01 | 101.45 | yes |
| iso13, dB | at least 20 | 173.66 | 165.29 | 172.51 | 182.62 | 173.16 | 175.42 | 171.84 | 175.97 | yes |
| rl11, dB | at least 10 | 18.61 | 22.06 | 21.45 | 15.17 | 20.63 | 16.83 | 17.18 | 19.76 | yes |
| rl22, dB | at least 10 | 13.30 | 15.32 | 14.63 | 11.44 | 14.34 | 12.41 | 12.64 | 13.99 | yes |
| rl33, dB | at least 10 | 22.55 | 19.52 | 20.28 | 20.82 | 22.20 | 21.96 | 22.81 | 21.33 | yes |
| idd, mA | at most 40 | 30.90 | 29.21 | 27.68 | 32.49 | 31.45 | 30.20 | 32.52 | 29.40 | yes |
| vce_max, V | at most 1.4 | 0.88 | 0.85 | 0.93 | 0.92 | 0.82 | 0.95 | 0.85 | 0.92 | yes |
| iso31_mc, dB (least of 30 samples) | at least 18 | 20.61 | 20.52 | 21.04 | 14.93 | 18.65 | 16.67 | 21.04 | 20.09 | no |
| p1db, dBm | at least -10 | -4.12 | -4.70 | -6.10 | -3.70 | -4.10 | -4.36 | -3.28 | -5.29 | yes |
| nf21, dB (stretch) | at most 12 | 10.97 | 12.15 | 10.21 | 9.55 | 11.48 | 10.25 | 11.82 | 9.85 | no |
| nf32, dB (stretch) | at most 12 | 20.52 | 21.01 | 19.42 | 19.85 | 21.22 | 19.50 | 21.19 | 19.56 | no |
| stability (stretch) | at least 1 | 1.36 | 1.46 | 1.46 | 1.27 | 1.44 | 1.29 | 1.34 | 1.38 | yes |

The iso31_mc row holds at tt, with 20.61 to 41.51 dB over its 30 samples (the least is sample 11), and at five other corners. It fails at fast_cold, where 5 of the 30 samples fall below 18 dB and the least is sample 11 at 2.70 GHz, and at res_low_hbt_slow, where 3 fall below and the least is sample 14 at 1.525 GHz. The iip3 stretch row gives 7.40 dBm at tt (at least 0 dBm). The model_tracking and core_area rows need the Verilog-A model and the layout.

The p1db bench integrates by Gear, because the trapezoidal rule stopped on a too small timestep at +8 dBm at res_high_hbt_fast. On the sizing before the nodal model, both methods gave -3.6079 dBm at tt.

## Benches at tt

The figures at tt are from the same `signoff run signoff/qcirc.toml`, and the balance bench's from `signoff sim signoff/qcirc.toml balance --corner tt`, because no row uses that bench:

| Bench | Figures |
|---|---|
| dc | idd 30.90 mA, vce_max 0.884 V |
| sp | s21 -1.11 to -0.84 dB, s32 0.24 to 0.87 dB, iso31 33.71 dB, iso12 82.23 dB, iso23 100.08 dB, iso13 173.66 dB, rl11 18.61 dB, rl22 13.30 dB, rl33 22.55 dB |
| balance | e_max 0.0192, amplitude error 0.074 dB, phase error -0.98 degrees, eps_max 0.0238 |
| p1db | p1db -4.12 dBm |
| twotone | iip3 7.40 dBm |
| noise | nf21 10.97 dB, nf32 20.52 dB |
| stab | mu_min 1.362 |

## What the schematic shows

S21 and S32 hold their rows at every corner since the signal path was designed (`doc/qcirc_signal_path.md`), and every binding row but iso31_mc is met on the schematic.

- The balance study (`doc/qcirc_balance_study.md`) trims the divider over all corners with the bottom plates in the model. As drawn, iso31 is 23.6 dB at worst (res_high_hbt_fast) and iso31_mc 20.6 dB at its least sample at tt. The balun's own share of e is in `doc/qcirc_signal_path_tables.md`.
- The sizing's DC stacks hold on the schematic within 12.3 mV (`make qcirc-operating`), the combiner at slow_cold being the closest to the 20 mV bound, so the bias and the headroom rules stand.
