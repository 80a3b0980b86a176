# eskdualbandpa at the crossings

This page is written by `scripts/crossings.py` (`make crossings`). Edit the script, not the page, and run it again after any change to the circuits.

The corners that CI runs move process, passives, supply and temperature together. The crossings below take them apart inside the specification's ranges (1.71 to 1.89 V, -40 to 85 C): fast transistors hot at the lowest supply, and the MIM and poly corners set against the transistor corner at both temperature ends. On sky130 res and cap of a corner are both low or both high. The shunt ratio is the figure most at risk, because a 15% shift of C3 against the junctions moves it by about 0.17.

Each block's shortest bench is run once at each crossing, with pa_core from its extraction and the other blocks from their schematics, by `signoff sim` on `crossings/crossings.toml`. That configuration holds the same limits as the specification's rows, and signoff judges each figure. These runs are not part of CI. The figures below come from one run of `make crossings` on commit 3d1c15e with changes not yet committed.

| corner | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.71 | 85 | low |
| ss_cold_rc_low | ss | 1.71 | -40 | low |
| ss_hot_rc_low | ss | 1.71 | 85 | low |
| ff_cold_rc_high | ff | 1.89 | -40 | high |
| ff_hot_rc_high | ff | 1.89 | 85 | high |
| ff_cold | ff | 1.89 | -40 | low |
| tt | tt | 1.8 | 27 | typical |

## pa_core

| corner | row | figure | value | limit | result | command |
|---|---|---|---|---|---|---|
| ff_hot_low | shunt_ratio | shunt_cap.ratio | 1.837 | 1.8 to 2.2 | met | `signoff sim crossings/crossings.toml shunt_cap --corner ff_hot_low --samples 0 --out build/crossings/shunt_cap.ff_hot_low -j 1` |
| ss_cold_rc_low | shunt_ratio | shunt_cap.ratio | 1.888 | 1.8 to 2.2 | met | `signoff sim crossings/crossings.toml shunt_cap --corner ss_cold_rc_low --samples 0 --out build/crossings/shunt_cap.ss_cold_rc_low -j 1` |
| ss_hot_rc_low | shunt_ratio | shunt_cap.ratio | 1.835 | 1.8 to 2.2 | met | `signoff sim crossings/crossings.toml shunt_cap --corner ss_hot_rc_low --samples 0 --out build/crossings/shunt_cap.ss_hot_rc_low -j 1` |
| ff_cold_rc_high | shunt_ratio | shunt_cap.ratio | 2.127 | 1.8 to 2.2 | met | `signoff sim crossings/crossings.toml shunt_cap --corner ff_cold_rc_high --samples 0 --out build/crossings/shunt_cap.ff_cold_rc_high -j 1` |
| ff_hot_rc_high | shunt_ratio | shunt_cap.ratio | 2.071 | 1.8 to 2.2 | met | `signoff sim crossings/crossings.toml shunt_cap --corner ff_hot_rc_high --samples 0 --out build/crossings/shunt_cap.ff_hot_rc_high -j 1` |

## bias_buffer and pa_driver

| corner | row | figure | value | limit | result | command |
|---|---|---|---|---|---|---|
| ff_hot_low | input_startup | startup.settle_ns | 14.17 | at most 1000 ns | met | `signoff sim crossings/crossings.toml startup --corner ff_hot_low --samples 0 --out build/crossings/startup.ff_hot_low -j 1` |
| ff_hot_low | input_loop_stability | input_loop.phase_margin_deg | 96.8 | at least 45 deg | met | `signoff sim crossings/crossings.toml input_loop --corner ff_hot_low --samples 0 --out build/crossings/input_loop.ff_hot_low -j 1` |
| ss_cold_rc_low | input_startup | startup.settle_ns | 91.59 | at most 1000 ns | met | `signoff sim crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 --out build/crossings/startup.ss_cold_rc_low -j 1` |
| ss_cold_rc_low | input_loop_stability | input_loop.phase_margin_deg | 81.7 | at least 45 deg | met | `signoff sim crossings/crossings.toml input_loop --corner ss_cold_rc_low --samples 0 --out build/crossings/input_loop.ss_cold_rc_low -j 1` |
| ss_hot_rc_low | input_startup | startup.settle_ns | 69.54 | at most 1000 ns | met | `signoff sim crossings/crossings.toml startup --corner ss_hot_rc_low --samples 0 --out build/crossings/startup.ss_hot_rc_low -j 1` |
| ss_hot_rc_low | input_loop_stability | input_loop.phase_margin_deg | 85.04 | at least 45 deg | met | `signoff sim crossings/crossings.toml input_loop --corner ss_hot_rc_low --samples 0 --out build/crossings/input_loop.ss_hot_rc_low -j 1` |
| ff_cold_rc_high | input_startup | startup.settle_ns | 18.26 | at most 1000 ns | met | `signoff sim crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 --out build/crossings/startup.ff_cold_rc_high -j 1` |
| ff_cold_rc_high | input_loop_stability | input_loop.phase_margin_deg | 97.64 | at least 45 deg | met | `signoff sim crossings/crossings.toml input_loop --corner ff_cold_rc_high --samples 0 --out build/crossings/input_loop.ff_cold_rc_high -j 1` |
| ff_hot_rc_high | input_startup | startup.settle_ns | 19.19 | at most 1000 ns | met | `signoff sim crossings/crossings.toml startup --corner ff_hot_rc_high --samples 0 --out build/crossings/startup.ff_hot_rc_high -j 1` |
| ff_hot_rc_high | input_loop_stability | input_loop.phase_margin_deg | 98.11 | at least 45 deg | met | `signoff sim crossings/crossings.toml input_loop --corner ff_hot_rc_high --samples 0 --out build/crossings/input_loop.ff_hot_rc_high -j 1` |

## c2_switch and output_network

| corner | row | figure | value | limit | result | command |
|---|---|---|---|---|---|---|
| ff_hot_low | pout_900 | pa_900.pout_dbm | 15.38 | at least 14 dBm | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_hot_low --samples 0 --out build/crossings/pa_900.ff_hot_low -j 1` |
| ff_hot_low | de_900 | pa_900.drain_eff_pct | 43.09 | at least 30 % | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_hot_low --samples 0 --out build/crossings/pa_900.ff_hot_low -j 1` |
| ff_hot_low | vdg_hv_900 | pa_900.vdg_hv_max_v | 2.264 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_hot_low --samples 0 --out build/crossings/pa_900.ff_hot_low -j 1` |
| ff_hot_low | vpair_lv_900 | pa_900.vpair_lv_max_v | 1.763 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_hot_low --samples 0 --out build/crossings/pa_900.ff_hot_low -j 1` |
| ff_hot_low | pout_1800 | pa_1800.pout_dbm | 14.7 | at least 13 dBm | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_hot_low --samples 0 --out build/crossings/pa_1800.ff_hot_low -j 1` |
| ff_hot_low | de_1800 | pa_1800.drain_eff_pct | 37.33 | at least 20 % | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_hot_low --samples 0 --out build/crossings/pa_1800.ff_hot_low -j 1` |
| ff_hot_low | vdg_hv_1800 | pa_1800.vdg_hv_max_v | 3.307 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_hot_low --samples 0 --out build/crossings/pa_1800.ff_hot_low -j 1` |
| ff_hot_low | vpair_lv_1800 | pa_1800.vpair_lv_max_v | 1.764 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_hot_low --samples 0 --out build/crossings/pa_1800.ff_hot_low -j 1` |
| ss_cold_rc_low | pout_900 | pa_900.pout_dbm | 15.5 | at least 14 dBm | met | `signoff sim crossings/crossings.toml pa_900 --corner ss_cold_rc_low --samples 0 --out build/crossings/pa_900.ss_cold_rc_low -j 1` |
| ss_cold_rc_low | de_900 | pa_900.drain_eff_pct | 47.59 | at least 30 % | met | `signoff sim crossings/crossings.toml pa_900 --corner ss_cold_rc_low --samples 0 --out build/crossings/pa_900.ss_cold_rc_low -j 1` |
| ss_cold_rc_low | vdg_hv_900 | pa_900.vdg_hv_max_v | 2.31 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ss_cold_rc_low --samples 0 --out build/crossings/pa_900.ss_cold_rc_low -j 1` |
| ss_cold_rc_low | vpair_lv_900 | pa_900.vpair_lv_max_v | 1.787 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ss_cold_rc_low --samples 0 --out build/crossings/pa_900.ss_cold_rc_low -j 1` |
| ss_cold_rc_low | pout_1800 | pa_1800.pout_dbm | 14.65 | at least 13 dBm | met | `signoff sim crossings/crossings.toml pa_1800 --corner ss_cold_rc_low --samples 0 --out build/crossings/pa_1800.ss_cold_rc_low -j 1` |
| ss_cold_rc_low | de_1800 | pa_1800.drain_eff_pct | 43.83 | at least 20 % | met | `signoff sim crossings/crossings.toml pa_1800 --corner ss_cold_rc_low --samples 0 --out build/crossings/pa_1800.ss_cold_rc_low -j 1` |
| ss_cold_rc_low | vdg_hv_1800 | pa_1800.vdg_hv_max_v | 3.236 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ss_cold_rc_low --samples 0 --out build/crossings/pa_1800.ss_cold_rc_low -j 1` |
| ss_cold_rc_low | vpair_lv_1800 | pa_1800.vpair_lv_max_v | 1.799 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ss_cold_rc_low --samples 0 --out build/crossings/pa_1800.ss_cold_rc_low -j 1` |
| ss_hot_rc_low | pout_900 | pa_900.pout_dbm | 14.35 | at least 14 dBm | met | `signoff sim crossings/crossings.toml pa_900 --corner ss_hot_rc_low --samples 0 --out build/crossings/pa_900.ss_hot_rc_low -j 1` |
| ss_hot_rc_low | de_900 | pa_900.drain_eff_pct | 38.85 | at least 30 % | met | `signoff sim crossings/crossings.toml pa_900 --corner ss_hot_rc_low --samples 0 --out build/crossings/pa_900.ss_hot_rc_low -j 1` |
| ss_hot_rc_low | vdg_hv_900 | pa_900.vdg_hv_max_v | 2.01 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ss_hot_rc_low --samples 0 --out build/crossings/pa_900.ss_hot_rc_low -j 1` |
| ss_hot_rc_low | vpair_lv_900 | pa_900.vpair_lv_max_v | 1.776 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ss_hot_rc_low --samples 0 --out build/crossings/pa_900.ss_hot_rc_low -j 1` |
| ss_hot_rc_low | pout_1800 | pa_1800.pout_dbm | 13.93 | at least 13 dBm | met | `signoff sim crossings/crossings.toml pa_1800 --corner ss_hot_rc_low --samples 0 --out build/crossings/pa_1800.ss_hot_rc_low -j 1` |
| ss_hot_rc_low | de_1800 | pa_1800.drain_eff_pct | 37.69 | at least 20 % | met | `signoff sim crossings/crossings.toml pa_1800 --corner ss_hot_rc_low --samples 0 --out build/crossings/pa_1800.ss_hot_rc_low -j 1` |
| ss_hot_rc_low | vdg_hv_1800 | pa_1800.vdg_hv_max_v | 3.067 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ss_hot_rc_low --samples 0 --out build/crossings/pa_1800.ss_hot_rc_low -j 1` |
| ss_hot_rc_low | vpair_lv_1800 | pa_1800.vpair_lv_max_v | 1.784 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ss_hot_rc_low --samples 0 --out build/crossings/pa_1800.ss_hot_rc_low -j 1` |
| ff_cold_rc_high | pout_900 | pa_900.pout_dbm | 17.07 | at least 14 dBm | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_cold_rc_high --samples 0 --out build/crossings/pa_900.ff_cold_rc_high -j 1` |
| ff_cold_rc_high | de_900 | pa_900.drain_eff_pct | 53.24 | at least 30 % | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_cold_rc_high --samples 0 --out build/crossings/pa_900.ff_cold_rc_high -j 1` |
| ff_cold_rc_high | vdg_hv_900 | pa_900.vdg_hv_max_v | 3.219 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_cold_rc_high --samples 0 --out build/crossings/pa_900.ff_cold_rc_high -j 1` |
| ff_cold_rc_high | vpair_lv_900 | pa_900.vpair_lv_max_v | 1.951 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_cold_rc_high --samples 0 --out build/crossings/pa_900.ff_cold_rc_high -j 1` |
| ff_cold_rc_high | pout_1800 | pa_1800.pout_dbm | 17.09 | at least 13 dBm | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_cold_rc_high --samples 0 --out build/crossings/pa_1800.ff_cold_rc_high -j 1` |
| ff_cold_rc_high | de_1800 | pa_1800.drain_eff_pct | 44.45 | at least 20 % | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_cold_rc_high --samples 0 --out build/crossings/pa_1800.ff_cold_rc_high -j 1` |
| ff_cold_rc_high | vdg_hv_1800 | pa_1800.vdg_hv_max_v | 4.141 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_cold_rc_high --samples 0 --out build/crossings/pa_1800.ff_cold_rc_high -j 1` |
| ff_cold_rc_high | vpair_lv_1800 | pa_1800.vpair_lv_max_v | 1.95 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_cold_rc_high --samples 0 --out build/crossings/pa_1800.ff_cold_rc_high -j 1` |
| ff_hot_rc_high | pout_900 | pa_900.pout_dbm | 16.39 | at least 14 dBm | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_hot_rc_high --samples 0 --out build/crossings/pa_900.ff_hot_rc_high -j 1` |
| ff_hot_rc_high | de_900 | pa_900.drain_eff_pct | 45.48 | at least 30 % | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_hot_rc_high --samples 0 --out build/crossings/pa_900.ff_hot_rc_high -j 1` |
| ff_hot_rc_high | vdg_hv_900 | pa_900.vdg_hv_max_v | 2.905 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_hot_rc_high --samples 0 --out build/crossings/pa_900.ff_hot_rc_high -j 1` |
| ff_hot_rc_high | vpair_lv_900 | pa_900.vpair_lv_max_v | 1.938 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_900 --corner ff_hot_rc_high --samples 0 --out build/crossings/pa_900.ff_hot_rc_high -j 1` |
| ff_hot_rc_high | pout_1800 | pa_1800.pout_dbm | 16.38 | at least 13 dBm | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_hot_rc_high --samples 0 --out build/crossings/pa_1800.ff_hot_rc_high -j 1` |
| ff_hot_rc_high | de_1800 | pa_1800.drain_eff_pct | 37.93 | at least 20 % | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_hot_rc_high --samples 0 --out build/crossings/pa_1800.ff_hot_rc_high -j 1` |
| ff_hot_rc_high | vdg_hv_1800 | pa_1800.vdg_hv_max_v | 3.943 | at most 5.5 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_hot_rc_high --samples 0 --out build/crossings/pa_1800.ff_hot_rc_high -j 1` |
| ff_hot_rc_high | vpair_lv_1800 | pa_1800.vpair_lv_max_v | 1.937 | at most 1.98 V | met | `signoff sim crossings/crossings.toml pa_1800 --corner ff_hot_rc_high --samples 0 --out build/crossings/pa_1800.ff_hot_rc_high -j 1` |

## Misses

Every row is met at every crossing.

## Wrong band setting

The whole circuit is run at ff_cold with the band pin set for the other carrier. The decks include the same fixture as the pa_900 and pa_1800 benches and change only the band level.

| band pin | carrier | vdg_hv_max_v (V) | vpair_lv_max_v (V) | Pout (dBm) | drain efficiency (%) | command |
|---|---|---|---|---|---|---|
| high | 900 MHz | 4.218 | 1.959 | 17.6 | 53.18 | `signoff sim crossings/crossings.toml band_high_900 --corner ff_cold --samples 0 --out build/crossings/band_high_900.ff_cold -j 1` |
| low | 1.8 GHz | 3.143 | 1.949 | 14.54 | 21.28 | `signoff sim crossings/crossings.toml band_low_1800 --corner ff_cold --samples 0 --out build/crossings/band_low_1800.ff_cold -j 1` |

Neither peak passes its limit (vdg_hv_max_v at most 5.5 V and vpair_lv_max_v at most 1.98 V) at ff_cold, so a wrong band setting does not overstress the devices there.

## Start-up under mismatch

The startup deck runs with 16 mismatch samples at tt, as the bench startup_mismatch of the crossings configuration, whose rows g1_idle_mismatch and g1_off_mismatch carry samples = 16. startup_mismatch.g1_idle_v is g1 at rest with en high and no input (at 400 ns), and startup_mismatch.g1_off_v is the highest g1 between 500 and 600 ns with en low. Both must stay at most 0.171 V (10% of the lowest supply). The run is `signoff sim crossings/crossings.toml startup_mismatch --corner tt --samples 16 --out build/crossings/startup_mismatch.tt.samples16 -j 2`.

| sample | startup_mismatch.g1_idle_v (V) | startup_mismatch.g1_off_v (V) |
|---|---|---|
| 1 | 3.786e-07 | 3.347e-07 |
| 2 | 3.77e-07 | 3.333e-07 |
| 3 | 3.801e-07 | 3.362e-07 |
| 4 | 3.803e-07 | 3.362e-07 |
| 5 | 3.801e-07 | 3.358e-07 |
| 6 | 3.775e-07 | 3.336e-07 |
| 7 | 3.778e-07 | 3.337e-07 |
| 8 | 3.787e-07 | 3.349e-07 |
| 9 | 3.791e-07 | 3.349e-07 |
| 10 | 3.727e-07 | 3.288e-07 |
| 11 | 3.759e-07 | 3.319e-07 |
| 12 | 3.813e-07 | 3.374e-07 |
| 13 | 3.773e-07 | 3.338e-07 |
| 14 | 3.782e-07 | 3.344e-07 |
| 15 | 3.791e-07 | 3.349e-07 |
| 16 | 3.808e-07 | 3.368e-07 |

g1 rests low in every sample, with en high and no input and with en low.

## Run time

`make crossings` made 28 `signoff sim` calls, at most 2 ngspice processes at once on one thread each. It took 20.2 minutes of wall time and 40.1 minutes of CPU.
