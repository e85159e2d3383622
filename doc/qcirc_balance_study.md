# Quasi-circulator balance study

The balance study tunes the quasi-circulator on its schematic so that it keeps its isolation rows with room for the layout. It builds two effects of the layout into the schematic's runs and the sizing model: the bottom plate of every cap_cmim to the substrate, which the kit's model leaves out, and the per-finger MOS devices that Magic writes for the fold sources and cascodes. The block's schematic itself holds kit devices only, and `signoff run signoff/qcirc.toml` judges it as drawn.

## Design changes

| Change | Where | Why |
|---|---|---|
| Every cap_cmim carries its bottom plate in the sizing model, 16.65 fF a 40 um unit | `sizing.plate_capacitance`, `small_signal.Block.capacitor` | Metal5 plate of 41.2 um square at 7.136 aF/um2 and 27.527 aF/um (the kit's Magic extraction rules, typical style) |
| The sizing script writes `build/qcirc/plates/CELL.spice`, one capacitor to VSS for each plate that is not on VSS | `schematic.plate_includes` | The study's runs insert each file into its cell's subcircuit |
| The divider's lower leg runs tap, clo, rlo, VSS | `schematic.sense`, the model | clo's own plate (16.7 fF) then copies cb2's plate on P2 (133 fF) scaled by the divider |
| rup is trimmed on the largest predicted abs(eps S21 S32) over all corners, not on e at tt | `sizing.leak` | The corners of highest and lowest rppd and rsil share the floor |
| Each cascode carries 1.5 mA (fold_current), not 1 mA | `targets.toml` | The G2 current share at slow_hot rises, so S32 spreads less over the corners |
| S32 is aimed at +0.2 dB at tt and 2.1 GHz, and reg is rounded within 5 % | `targets.toml`, `sizing.COARSE` | S32 keeps 0.5 dB of margin in every form. With 8 % the rounding of reg moved S32 in steps of about 0.6 dB |

You add the plate estimate or the per-finger form to a run of the signal path as follows.

```
make qcirc-sizes build/netlist/qcirc.spice
.venv/bin/python -m bitrfcells.blocks.qcirc.signal_path --plates build/qcirc/plates
.venv/bin/python -m bitrfcells.blocks.qcirc.signal_path --per-finger
.venv/bin/python -m bitrfcells.blocks.qcirc.signal_path --plates build/qcirc/plates --per-finger
```

In the per-finger form each fold source and cascode is written as single fingers (ng = 1, m = units x fingers), and each finger takes its share of its unit's source and drain area and perimeter by the kit's default formulas. For signoff's own benches, `signoff sim signoff/qcirc.toml sp -D form=_plates` reads `build/netlist/qcirc_plates.spice`, the netlist with the includes inserted by `signal_path.with_plates`.

## Isolation and gains at every corner

The figures below come from the four signal path commands above on the final sizes. The aim was iso31 of 23 dB or more at every corner with the plate estimate.

| Corner | iso31 as drawn, dB | iso31 with plates, dB | margin to 23 dB | abs(eps) with plates | S21 with plates, dB | S32 with plates, dB |
|---|---|---|---|---|---|---|
| tt | 33.71 | 39.00 | 16.00 | 0.0139 | -1.32 to -0.97 | -0.12 to 0.68 |
| slow_hot | 26.19 | 27.06 | 4.06 | 0.0607 | -2.00 to -1.54 | -2.21 to -0.86 |
| slow_cold | 28.92 | 31.66 | 8.66 | 0.0304 | -1.37 to -0.94 | -0.19 to 0.63 |
| fast_cold | 23.85 | 23.73 | 0.73 | 0.0562 | -0.70 to -0.45 | 1.63 to 1.92 |
| res_high_hbt_fast | 23.63 | 24.52 | 1.52 | 0.0588 | -1.08 to -0.68 | -0.05 to 0.92 |
| res_low_hbt_slow | 24.80 | 24.73 | 1.73 | 0.0650 | -1.62 to -1.32 | -0.10 to 0.49 |
| res_crossed_hot | 35.68 | 38.14 | 15.14 | 0.0172 | -1.80 to -1.49 | -1.17 to -0.21 |
| res_crossed_cold | 30.75 | 36.79 | 13.79 | 0.0165 | -0.85 to -0.46 | 1.01 to 1.62 |

The aim is reached at every corner. The least margin is 0.73 dB at fast_cold. As drawn, `signoff run signoff/qcirc.toml` gives the same 23.63 dB at res_high_hbt_fast.

## S32 in the unit and the per-finger form

| Corner | S32 unit form, dB | S32 per-finger, dB | S32 per-finger with plates, dB | least margin, dB |
|---|---|---|---|---|
| tt | 0.24 to 0.87 | 0.20 to 0.88 | -0.18 to 0.68 | 2.12 |
| slow_hot | -1.82 to -0.67 | -1.94 to -0.68 | -2.34 to -0.88 | 0.66 |
| slow_cold | 0.18 to 0.82 | 0.11 to 0.81 | -0.28 to 0.62 | 2.18 |
| fast_cold | 1.97 to 2.16 | 1.98 to 2.19 | 1.62 to 1.94 | 0.81 |
| res_high_hbt_fast | 0.33 to 1.11 | 0.26 to 1.12 | -0.14 to 0.92 | 1.88 |
| res_low_hbt_slow | 0.25 to 0.70 | 0.23 to 0.71 | -0.14 to 0.49 | 2.29 |
| res_crossed_hot | -0.83 to -0.03 | -0.87 to -0.01 | -1.23 to -0.20 | 1.77 |
| res_crossed_cold | 1.39 to 1.83 | 1.35 to 1.84 | 0.95 to 1.62 | 1.16 |

S32 keeps at least 0.66 dB inside its row in both forms, with and without the plates (slow_hot, per-finger with plates).

## Monte Carlo

| Run | Least iso31, dB | Below 18 dB | Below 20 dB | Aim |
|---|---|---|---|---|
| 30 fixed-seed runs at tt, as drawn (`signoff run signoff/qcirc.toml`) | 20.61 (sample 11) | 0 | 0 | |
| 30 fixed-seed runs at fast_cold, as drawn (`signoff run signoff/qcirc.toml`) | 14.93 (sample 11) | 5 | 8 | |
| 30 fixed-seed runs at res_low_hbt_slow, as drawn (the same run) | 16.67 (sample 14) | 3 | 5 | |
| 30 fixed-seed runs at tt, with plates | 21.12 (sample 11) | 0 | 0 | 20 dB in each run |
| 200 runs at tt, seed 2, with plates | 16.28 | 1 | 2 | |

The 200-run draw is `signoff sim signoff/qcirc.toml sp -D form=_plates --corner tt --samples 200 --seed 2 -j 2`. The nominal iso31 at tt with plates is 39.0 dB, and one sigma over the 200 runs is 4.8 dB. Before this study about one run in 200 fell below 18 dB and about one in 25 below 20 dB.

The worst runs were split into terms with a study deck run under the same seeds at tt with plates, the dummy side over the port side at each node. S21 S32 e_c / (1 + S22) with e_c = e + delta_g (1 - e) holds abs(S31) within 2 % in every run. The mismatch of the transconductors (delta_g, the G1 over G2 gain) dominates the worst run, sample 11, where it carries 88 % of e_c, and its source is the fold and cascode sg13_lv_pmos and sg13_hv_pmos devices, which the kit gives one length and width error an instance whatever its m. The balun's CB and CE devices (one npn13G2 of Nx = 5 each) set the next two runs, samples 14 and 25. Over the 30 runs the RMS of the error added at the combiner is 0.036, of which the transconductor block gives 0.030 and the balun 0.023. The followers (0.007), the resistors (0.004) and the capacitors give little. The kit's resistor mismatch draws its factor about a mean of one local sigma, not zero, which costs 0.8 dB of nominal iso31 at tt in every run. The study deck and its attribution runs were run outside the project and are not kept.

## Binding rows on the schematic

From `signoff run signoff/qcirc.toml` on the final sizes, as drawn, at the 8 corners.

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| s21_min, s21_max | -3 to 3 dB | -1.78 dB | slow_hot | 1.22 dB |
| s32_min, s32_max | -3 to 3 dB | 2.16 dB | fast_cold | 0.84 dB |
| iso31 | at least 22 dB | 23.63 dB | res_high_hbt_fast | 1.63 dB |
| iso31_mc | at least 18 dB | 14.93 dB, missed | fast_cold sample 11 | -3.07 dB |
| iso12, iso23, iso13 | at least 20 dB | 77.8 dB | slow_hot | 57.8 dB |
| rl11 | at least 10 dB | 15.17 dB | fast_cold | 5.17 dB |
| rl22 | at least 10 dB | 11.44 dB | fast_cold | 1.44 dB |
| rl33 | at least 10 dB | 19.52 dB | slow_hot | 9.52 dB |
| idd | at most 40 mA | 32.52 mA | res_crossed_hot | 7.48 mA |
| vce_max | at most 1.4 V | 0.945 V | res_low_hbt_slow | 0.455 V |
| p1db | at least -10 dBm | -6.10 dBm | slow_cold | 3.90 dB |

The stretch rows in the same run are nf21 of 9.55 to 12.15 dB (missed at slow_hot against 12 dB), nf32 of 19.4 to 21.2 dB (missed at every corner), iip3 of 7.40 dBm at tt and a least mu of 1.27 at fast_cold. The p1db bench runs at every locked corner there, and the twotone bench at tt. model_tracking and core_area need the layout and the Verilog-A model.

## Sizing model against the schematic

`.venv/bin/python -m pytest -s tests/test_qcirc_schematic.py -k tracks` compares the model with the schematic at tt and slow_hot, as drawn (model without plates) and with the plate estimate in both. In both forms S21 agrees within 0.01 dB, S32 within 0.19 dB, S11, S22 and S33 within 0.08 dB and eps within 0.0011, against 1 dB and 0.005.

## Attempts

| Attempt | Change | Result with plates |
|---|---|---|
| 0 | Plates and the divider order only, trim on e at tt | iso31 22.25 dB at res_high_hbt_fast, S32 -2.64 dB at slow_hot (0.36 dB of margin) |
| 1 | Trim over all corners | iso31 23.93 dB at fast_cold, S32 -2.61 dB at slow_hot |
| 2 | Cascode at 1.5 mA | iso31 24.38 dB, S32 -2.70 dB at slow_hot per-finger with plates |
| 3 | S32 aimed at +0.4 dB, and at +0.2 dB | reg rounded to the same count both times, S32 2.71 dB at fast_cold as drawn (0.29 dB of margin) |
| 4 | reg rounded within 5 % | the final design above |

## Fault

`tests/faults/balun_missized.patch` sets ce_nx from 5 to 2 in the sizing targets, so the sizing, the schematic and later the layout carry the smaller CE device. The signal path on the patched block (`signal_path` on its netlist) shows the two balun paths 1.37 dB (res_high_hbt_fast) to 2.29 dB (res_low_hbt_slow) apart, and iso31 falls to 16.74 dB at res_low_hbt_slow, 17.69 dB at res_high_hbt_fast and 21.61 dB at fast_cold, although the sizing retrims the divider for the patched block. The `[[fault]]` entry in `signoff/qcirc.toml` expects spec row iso31 to fail, and `signoff run signoff/qcirc.toml` catches it.
