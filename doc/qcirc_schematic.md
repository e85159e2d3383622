# Quasi-circulator schematic

The quasi-circulator is drawn in xschem as a top cell `qcirc` and six stage cells, each with a symbol. Every device is a kit device (npn13G2, sg13_hv_nmos, sg13_hv_pmos, rppd, rsil and cap_cmim), and every size comes from the sizing script through `build/qcirc/sizes.tcl`. The bench's 100 uA reference current is the only bias element outside the block.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `qcirc` | the stages below, wired as in the plan | P1, P2, P3, VDD, VSS, IREF |
| `qcirc_bias` | the IREF diode (one nmos unit), the pmos reference (one pmos unit on its own one-unit sink) and the cascode gate replica between rgu and rgl | VDD, VSS, IREF, PBIAS, CBIAS |
| `qcirc_balun` | cb1, the common-base stage (base on VDD, rin, sink, rc), the common-emitter stage (cin, rbb, rdeg behind cdeg, sink, rc), and the port 2 and dummy followers (cc, rbf, two npn13G2 instances each, a 62-unit sink each) | P1, E2, ED, VDD, VSS, NBIAS |
| `qcirc_branch` | rs2 and cb2; the port 2 branch and the dummy branch are two instances of this cell | EMITTER, JUNCTION, OUT, VSS |
| `qcirc_sense` | the rsil dummy load rd, the divider rup over rlo behind clo, and the build-out rbo | DUMMY_EMITTER, DUMMY_LOAD, PORT_JUNCTION, NODE2, NODED, VSS |
| `qcirc_transconductor` | cg and rbg, two npn13G2 instances, the sink, reg behind ceg, the cross resistor r2 to the other emitter, the pmos fold source and the pmos cascode, whose gate is fed from CBIAS through rff and from the base through cff | IN, OUT, EMITTER, CROSS, VDD, VSS, NBIAS, PBIAS, CBIAS |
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
| slow_cold | combiner, +11.7 mV | within 2.5 mV | 28.46 against 28.51 mA |
| fast_cold | combiner, +4.1 mV | within 1.8 mV | 31.69 against 31.72 mA |

The combiner sits on r4 times the cascode currents, which are the fold currents less the input currents, so it carries the difference of two larger currents. The first comparison put it 41 mV low at slow_cold, because the sizing took the pmos reference at the table's 100 uA while its one-unit sink gives less at the reference's own drain voltage. The script now settles that current and scales the fold sources by it (`doc/qcirc_sizing.md`).

## Results on the schematic

Every row is judged on the schematic at all 8 corners by `signoff run signoff/qcirc.toml`, which CI runs. These figures are from that run, and the pending list holds each row that is missed.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | res_high_hbt_fast | res_low_hbt_slow | res_crossed_hot | res_crossed_cold | Met |
|---|---|---|---|---|---|---|---|---|---|---|
| s21_min, dB | -3 to 3 | -2.66 | -3.10 | -2.57 | -2.21 | -2.39 | -2.99 | -3.21 | -2.15 | no |
| s21_max, dB | -3 to 3 | -2.31 | -2.70 | -2.18 | -1.89 | -2.05 | -2.62 | -2.85 | -1.81 | yes |
| s32_min, dB | -3 to 3 | -15.26 | -16.66 | -15.89 | -14.02 | -15.32 | -15.40 | -15.58 | -14.90 | no |
| s32_max, dB | -3 to 3 | -11.78 | -13.24 | -12.33 | -10.54 | -11.63 | -12.17 | -12.32 | -11.19 | no |
| iso31, dB | at least 22 | 24.38 | 27.99 | 26.07 | 20.41 | 24.95 | 23.81 | 25.11 | 23.58 | no |
| iso12, dB | at least 20 | 59.63 | 58.19 | 58.73 | 61.60 | 60.65 | 58.54 | 59.08 | 60.35 | yes |
| iso23, dB | at least 20 | 74.78 | 71.41 | 74.86 | 78.41 | 74.68 | 75.61 | 73.63 | 76.30 | yes |
| iso13, dB | at least 20 | 109.28 | 105.35 | 108.47 | 113.70 | 109.66 | 109.58 | 108.42 | 110.65 | yes |
| rl11, dB | at least 10 | 20.81 | 19.56 | 20.69 | 19.30 | 20.81 | 19.90 | 20.62 | 20.73 | yes |
| rl22, dB | at least 10 | 11.19 | 12.70 | 12.15 | 9.82 | 11.93 | 10.55 | 10.65 | 11.74 | no |
| rl33, dB | at least 10 | 22.59 | 22.05 | 22.88 | 18.56 | 23.78 | 21.11 | 21.25 | 22.93 | yes |
| idd, mA | at most 40 | 30.65 | 29.53 | 28.51 | 31.72 | 31.24 | 29.96 | 31.52 | 29.82 | yes |
| vce_max, V | at most 1.4 | 0.88 | 0.85 | 0.93 | 0.92 | 0.82 | 0.95 | 0.85 | 0.92 | yes |
| p1db, dBm | at least -10 | -3.61 | -3.46 | -3.53 | -3.90 | -3.59 | -3.63 | -3.69 | -3.55 | yes |
| nf21, dB (stretch) | at most 12 | 11.13 | 12.10 | 10.54 | 9.94 | 11.61 | 10.45 | 11.77 | 10.29 | no |
| nf32, dB (stretch) | at most 12 | 23.99 | 25.08 | 23.08 | 22.81 | 24.71 | 23.04 | 24.83 | 22.83 | no |
| stability (stretch) | at least 1 | 1.34 | 1.44 | 1.43 | 1.25 | 1.41 | 1.27 | 1.32 | 1.35 | yes |

The iso31_mc row holds 23.2 to 25.7 dB over its 30 samples at tt (at least 18 dB), and the iip3 stretch row gives 8.72 dBm at tt (at least 0 dBm). The model_tracking and core_area rows need the Verilog-A model and the layout.

The p1db bench integrates by Gear, because the trapezoidal rule stopped on a too small timestep at +8 dBm at res_high_hbt_fast. At tt both methods give -3.6079 dBm.

## Benches at tt

Each figure is from `signoff sim signoff/qcirc.toml BENCH --corner tt` on the schematic:

| Bench | Figures |
|---|---|
| dc | idd_ma 30.653, vce_max_v 0.884 |
| sp | s21 -2.66 to -2.31 dB, s32 -15.26 to -11.78 dB, iso31 24.38 dB, iso12 59.63 dB, iso23 74.78 dB, iso13 109.28 dB, rl11 20.81 dB, rl22 11.19 dB, rl33 22.59 dB |
| balance | e_max 0.220, amplitude error 0.326 dB, phase error 12.35 degrees, eps_max 0.284 |
| p1db | p1db_in_dbm -3.61, gain_db -2.48 |
| twotone | iip3_dbm 8.72 |
| noise | nf21_db 11.13, nf32_db 23.99 |
| stab | mu_min 1.338 |

## What the schematic shows

The signal path does not work as sized yet, and the next issues take it up.

- S32 is 10 to 14 dB below its row at every corner. With the cascode gates on the replica alone (the two cff instances taken out of the netlist) the sp bench gave S32 of -23.1 to -22.3 dB at tt, and with cff it gives -15.3 to -11.8 dB. The sizing predicts -0.47 dB at 2.1 GHz, because it takes the fold as an ideal current buffer (plan, Signal path at 2.7 GHz).
- S21 is -2.66 to -2.31 dB at tt against the predicted -1.10 dB at 2.1 GHz. Without cff it was -1.99 to -1.80 dB, so the feedforward capacitors load the sense nodes, and the rest is not yet accounted for.
- The balance error between `node2` and `noded` is 0.22 at tt, with 12 degrees of phase, against the predicted 0.004 at the transconductor inputs. Without cff it was 0.18 with 9.9 degrees. The sizing's model leaves out the sinks' drain capacitance and the followers' own capacitances. iso31 meets 22 dB at seven corners only because S32 is so low.
- rl22 misses 10 dB at fast_cold by 0.18 dB, and S21 misses -3 dB at slow_hot and res_crossed_hot.

The sizing's DC stacks hold on the schematic within 12 mV, so the bias and the headroom rules stand.
