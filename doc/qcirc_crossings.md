# Quasi-circulator crossing corners

The 8 locked corners of `signoff/qcirc.limits.toml` move the supply and the temperature together with the process, and they cross the passives against the transistors. They do not cover a slow die at high supply and low temperature, a fast die at low supply and high temperature, or the MOS devices and the HBTs at opposite process corners with typical passives. These four crossings are run outside CI on the schematic with the sp, dc and p1db benches, so you can see whether any row of the specification is missed there.

## Corners

The corners are defined in `signoff/crossings/qcirc.toml`. A corner with typical resistors and MIM capacitors leaves `res` and `cap` out, as the tt corner does, so the kit's `res_typ` and `cap_typ` libraries are used. The diode models follow the MOS process.

| Corner | MOS | HBT | Resistors | MIM | VDD | Temperature |
|---|---|---|---|---|---|---|
| slow_cold_high_supply | ss | wcs | wcs | wcs | 1.575 V | -40 C |
| fast_hot_low_supply | ff | bcs | bcs | bcs | 1.425 V | 85 C |
| mos_fast_hbt_slow | ff | wcs | typ | typ | 1.5 V | 27 C |
| mos_slow_hbt_fast | ss | bcs | typ | typ | 1.5 V | 27 C |

The file includes `signoff/qcirc.toml`, and with it the locked limits, the library, the cell and the benches, and adds the four corners. Its name gives it the configuration name `qcirc`, which matches the locked limits that it includes. The Makefile does not list it, so neither `make` nor CI runs it.

## Results

These figures are from one run of the schematic at commit 2a36a52. Every value meets its row at all four crossings.

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | mos_fast_hbt_slow | mos_slow_hbt_fast | Met |
|---|---|---|---|---|---|---|
| s21_min, dB | -3 to 3 | -0.88 | -1.40 | -1.49 | -0.75 | yes |
| s21_max, dB | -3 to 3 | -0.54 | -1.19 | -1.20 | -0.50 | yes |
| s32_min, dB | -3 to 3 | 1.13 | -0.51 | 0.09 | 0.33 | yes |
| s32_max, dB | -3 to 3 | 1.66 | 0.14 | 0.70 | 0.97 | yes |
| iso31, dB | at least 22 | 27.74 | 31.91 | 34.24 | 33.14 | yes |
| iso12, dB | at least 20 | 81.13 | 84.04 | 80.08 | 84.48 | yes |
| iso23, dB | at least 20 | 99.39 | 101.59 | 97.28 | 102.96 | yes |
| iso13, dB | at least 20 | 172.50 | 176.32 | 169.01 | 178.45 | yes |
| rl11, dB | at least 10 | 20.68 | 16.64 | 19.28 | 17.93 | yes |
| rl22, dB | at least 10 | 14.62 | 12.13 | 13.78 | 12.83 | yes |
| rl33, dB | at least 10 | 21.01 | 21.67 | 21.75 | 22.89 | yes |
| idd, mA | at most 40 | 30.16 | 31.68 | 30.92 | 30.82 | yes |
| vce_max, V | at most 1.4 | 0.945 | 0.825 | 0.902 | 0.868 | yes |
| p1db, dBm | at least -10 | -4.31 | -3.97 | -4.03 | -4.25 | yes |

The p1db bench also prints the small-signal gain from port 1 to port 2 at 2 GHz (gain_db), which no row judges. It is -0.65 dB at slow_cold_high_supply, -1.24 dB at fast_hot_low_supply, -1.29 dB at mos_fast_hbt_slow and -0.57 dB at mos_slow_hbt_fast.

The smallest margins are in S32, which reaches 1.66 dB at slow_cold_high_supply (1.34 dB inside its row), and in S21, which falls to -1.49 dB at mos_fast_hbt_slow (1.51 dB inside). Against the locked corners in `doc/qcirc_schematic.md`, three figures go further toward a limit than at any of them. S32 reaches 1.66 dB against 1.17 dB at fast_cold, the supply current reaches 31.68 mA at fast_hot_low_supply against 31.44 mA at res_crossed_hot, and the highest S21 is -0.50 dB at mos_slow_hbt_fast against -0.52 dB at res_crossed_cold. The isolations and return losses stay within the locked corners' range or beyond it on the good side.

The whole run takes about 2 minutes of wall time on 3 cores. Each sp and dc run takes a few seconds, and each p1db transient about one minute.

## Commands

From the project's root, with `PDK_ROOT=/opt/pdk`, build the netlist first:

```
make venv
make qcirc-sizes build/netlist/qcirc.spice
```

Check the configuration and the lock:

```
signoff validate signoff/crossings/qcirc.toml
signoff lock
```

Then run the three benches at the four crossings:

```
signoff sim signoff/crossings/qcirc.toml sp dc p1db \
  --corner slow_cold_high_supply,fast_hot_low_supply,mos_fast_hbt_slow,mos_slow_hbt_fast \
  --samples 0 -j 3 --out /tmp/crossings
```

Keep `--samples 0`. The `--corner` option replaces the corners of every row, so without it the iso31_mc row runs its 30 Monte Carlo samples of the sp bench at each crossing. Keep `--out` too, because the default folder is `build/signoff/qcirc`, which the main configuration shares and which every run empties first.

`signoff sim` prints each bench's figures and each row's worst value, and leaves `spec/table.md` and `spec/values.csv` in the output folder, with each run's deck and log under `spec/BENCH/CORNER`.
