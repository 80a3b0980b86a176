# eskdualbandpa

eskdualbandpa is a dual-band Class-E driver amplifier, hard IP on SKY130, for a low-cost 900 MHz / 1.8 GHz transceiver. One cascode power stage serves both bands, and two g5v0d10v5 switches on the chip retune it: M3 switches C3 into the drain's shunt capacitance, and M4 retunes C2 of the load network. From a 0 dBm input it delivers at least 14 dBm into 50 ohm at 900 MHz and 13 dBm at 1.8 GHz, from supplies of 1.71 to 1.89 V.

The [datasheet](doc/datasheet.md) tells you how to use the amplifier: its ports and operating conditions, switching times and idle currents, every result with its corner and source, the limits of use, the main curves and the model.

```
          vdd                               vddpa
           |                                  |
rfin --[bias_buffer]--x--[pa_driver]--g1--+  choke 21.1 nH
         | input inverter, Rf             |    |
         | supply detector -> en_drv      |  drain --L2--a--C2--b--Ls--rfout
         | band -> g3, g4                 |    |               |        |
         | vb3, vb4 (15/19 vdd)         [pa_core]          [c2_switch]  Lp
         +------------------------------ M1 nfet_01v8       M4 g5v0d10v5 |
                                         M2 g5v0d10v5,      and Csw     vss
                                            gate at vdd
                                         C3 + M3 g5v0d10v5
```

## Blocks

| cell | contents |
|---|---|
| bias_buffer | MIM input coupling, self-biased inverter with a poly feedback resistor, a supply detector that holds the driver off until vdd can hold g1 low, RC-filtered en and band, gate drivers for M3 and M4, and two 15/19 poly dividers for vb3 and vb4 |
| pa_driver | ratioed NAND with en_drv, three tapered inverters into M1's gate, 360 pF of supply decoupling |
| pa_core | M1 (1680 um, L 0.15) under M2 (1680 um, L 0.5) with its gate held at vdd by 500 ohm and 20 pF, C3 (nine 11.7 um MIM units, 2.5 pF) to ground through M3 (1560 um), the C3-M3 bias resistor and M3's gate bypass, drawn in `layout/pa_core.tcl` |
| c2_switch | Csw (1.96 pF MIM) to ground through M4 (8000 um), its bias resistor and gate bypass |
| output_network | choke (21.1 nH), L2 (2.46 nH), C2 (10.0 pF MIM), Ls (0.03 nH) and the port's shunt coil Lp (6.21 nH) |

Coils are lumped, outside the drawn core, with Q = 10 at the band's frequency (series R, or a parallel R for the choke, which also has 0.5 ohm of DC resistance). The top level, `cells/eskdualbandpa.spice`, connects the blocks and carries the estimated loads of the wiring outside the drawn core.

## Results

Each figure below is the worst over the corners tt, ss_hot, ss_cold and ff_cold, from `signoff run signoff/eskdualbandpa.toml` (run of 2026-12-23) with pa_core from its extraction and the other blocks from their schematics. You will find the limits and corners in `signoff/eskdualbandpa.limits.toml`, the project's own rows in `signoff/eskdualbandpa.toml`, and the typical values in the datasheet.

| row | bench.figure | limit | worst | at |
|---|---|---|---|---|
| pout_900 | pa_900.pout_dbm | at least 14 dBm | 14.33 | ss_hot |
| pout_1800 | pa_1800.pout_dbm | at least 13 dBm | 14.41 | ss_hot |
| de_900 | pa_900.drain_eff_pct | at least 30% | 41.3 | ss_hot |
| de_1800 | pa_1800.drain_eff_pct | at least 20% | 39.8 | ss_hot |
| shunt_ratio | shunt_cap.ratio | 1.8 to 2.2 | 1.855 and 2.134 | ff_cold, ss_cold |
| vdg_hv_1800 | pa_1800.vdg_hv_max_v | at most 5.5 V | 4.11 | ff_cold |
| vpair_lv_1800 | pa_1800.vpair_lv_max_v | at most 1.98 V | 1.963 | ff_cold |
| pdc_1800 | pa_1800.pdc_total_mw | at most 200 mW at tt | 120.8 | tt |
| input_loop_stability | input_loop.phase_margin_deg | at least 45 deg | 84.3 | ss_cold |
| input_startup | startup.settle_ns | at most 1000 ns | 137 | ss_cold |
| model_900 | model.pout_error_900_db | at most 1 dB at tt | 0.514 | tt |
| model_1800 | model.pout_error_1800_db | at most 1 dB at tt | 0.037 | tt |
| vpair_lv_drive_stop | pa_stop.vpair_lv_max_v | at most 1.98 V | 1.967 | ff_cold |
| pout_900_low_drive | pa_drive_range.pout_900_low_dbm | at least 14 dBm at -3 dBm in | 14.31 | ss_hot |
| zvs_900 | pa_900.von_ratio | at most 0.25 at tt | 0.483, unmet | tt |
| zvs_1800 | pa_1800.von_ratio | at most 0.25 at tt | 0.851, unmet | tt |

The datasheet lists every row. All are met except zvs_900 and zvs_1800, which stand in `signoff/pending` with their best figures. They ask the switch to turn on with the drain under a quarter of its peak. With this stack the optimum Class-E load is about 12 ohm in both bands, and every network that met them lost the Pout rows at ss_hot. The failure note "Near-zero-voltage switching costs the Pout rows at ss_hot" in `doc/failures/` has the three attempts. `signoff run signoff/pa_core.toml` ends SIGNOFF PASS with zero DRC errors, an LVS match and the shunt ratio of the extracted core alone.

### The model at every corner

The model, `model/eskdualbandpa_model.sv`, solves the Class-E drain with parameters from block simulations at the same corner (the datasheet gives its equations). The model row is bound at tt. `make sweep` (run of 2026-12-23) runs the model bench at each corner and gives these errors against the transistors at 0 dBm in:

| corner | 900 MHz model | transistors | error | 1.8 GHz model | transistors | error |
|---|---|---|---|---|---|---|
| tt | 16.69 dBm | 16.18 dBm | 0.51 dB | 15.80 dBm | 15.84 dBm | 0.04 dB |
| ss_hot | 15.17 dBm | 14.33 dBm | 0.84 dB | 14.60 dBm | 14.41 dBm | 0.19 dB |
| ss_cold | 15.93 dBm | 15.33 dBm | 0.60 dB | 15.51 dBm | 15.26 dBm | 0.24 dB |
| ff_cold | 17.98 dBm | 17.79 dBm | 0.19 dB | 16.36 dBm | 16.68 dBm | 0.32 dB |

The same run sweeps vddpa from 1.5 to 2.0 V and the input from -10 to +5 dBm (`build/sweep/pout_vs_supply.csv` and `pout_vs_input.csv`). From 1.5 to 2.0 V Pout rises by 1.9 to 2.4 dB (the square law would give 2.5 dB, and the stack's saturation takes the rest), reaching 16.2 to 18.4 dBm at 900 MHz and 15.6 to 16.8 dBm at 1.8 GHz at 2.0 V. The stage current at 2.0 V is 44 to 59 mA. Over the input sweep the model keeps its full Pout everywhere except at 1.8 GHz, ss_cold, where the carrier stops at -7 dBm and below, because the driver's threshold there is -6.7 dBm.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. The faults check passes only when the named row fails on the copy.

| fault | slip | caught by |
|---|---|---|
| inverted_band_decode | g3's inverter copied from g4's and left on band_b, so M3 is on in the wrong band | shunt_ratio (0.49 to 0.56) |
| short_input_bleed | the input bleed resistor drawn 30 um long in place of 300 um, which moves the model's threshold and duty figures | pout_1800_low_drive |
| full_strip_metal | pa_core's units generated with full-length strip metal, which LVS cannot see | shunt_ratio_core in `signoff/pa_core.toml` (1.75 at ff_cold) |

## Folders

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per block, and the top level |
| layout | the Magic script of pa_core |
| benches | the ngspice decks, the shared fixture, the model's block decks and the generated stress probes |
| model | the real-number model, its runner and its self-checking testbench |
| scripts | Pout and switching measurement, the technique figure, the model bench and sweep, sizing and network search, finger merge, crossings, plots and datasheet curves |
| signoff | the configurations of the whole circuit and of pa_core, their locked limits, and the open items |
| crossings | the configuration and decks of the crossings outside CI |
| tests | pytest tests of the scripts, the cases they read, and the planted faults |
| doc | the datasheet, the review table, the failure notes, the crossings and the plots |

| bench | judges |
|---|---|
| pa_900, pa_1800 | the whole circuit: Pout, efficiency, DC power, stress and switching point in each band |
| technique | pa_core's switched C3, each band with M3 held in the other band's state |
| shunt_cap | pa_core: the shunt ratio over the drain's range, with bias_buffer setting M3 and its bias |
| input_loop, startup | bias_buffer and pa_driver: the input loop's phase margin, start-up and g1 at rest |
| pa_sequence | the whole circuit through supply ramps and enable under the carrier |
| pa_stop | the whole circuit through a drive stop and en falling at each phase of a cycle |
| pa_drive_range | the whole circuit at -3 dBm (slow corners) and +3 dBm (fast corner) |
| model | the model against the whole circuit, with pa_core, output_network, c2_switch, bias_buffer and pa_driver simulated for its parameters |
| pa_switching | no row: the datasheet's idle currents and switching times |

## Use

You need ngspice, Magic, netgen and Verilator 5, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest (matplotlib for the plots, the klayout module for `make layout-png`), and the sign-off command `signoff`. The project does not build signoff. It is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make sim` | runs pa_900 and pa_1800 at tt and prints their figures |
| `make test` | regenerates the stress probes, runs the pytest tests and the model's testbench, draws and extracts pa_core, then `signoff run` on each configuration in `signoff/` |
| `make model-test` | builds and runs the model's testbench in Verilator |
| `make layout`, `make extract` | builds `build/layout/pa_core.gds`, then the extraction and its merged netlist |
| `make sweep` | runs the model bench at every corner and the model over supply and input level into `build/sweep/` |
| `make datasheet` | after `make sweep`, simulates the transistor points and redraws the datasheet's curves in `doc/` |
| `make sizing` | characterises the stack and reports the network and the whole circuit on the extracted core (`scripts/classe.py`, whose `--tune` searches the network) |
| `make crossings` | runs the crossings and rewrites `doc/crossings.md` |

`.ci/run` installs what the tests use, prints `signoff/pending` and runs `make test`. On a clean clone with an empty HOME it took 488 s on 8 cores, of which `make test` took 483 s. It ends with SIGNOFF OPEN for eskdualbandpa (only zvs_900 and zvs_1800 open) and SIGNOFF PASS for pa_core. On the same clone `make sweep` and then `make datasheet` took 6.5 min and redrew the committed PNGs byte for byte.

`signoff run signoff/eskdualbandpa.toml --release` (run of 2026-12-23) ends with the line below, because zvs_900 and zvs_1800 stand open and a release admits no open item unless its row carries an out_of_reach record:

    SIGNOFF FAIL eskdualbandpa (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

`benches/stress_probes.inc` is generated by `scripts/stress_probes.py` from the cells. It bounds the drain-gate voltage of every g5v0d10v5 device and the voltage across every terminal pair of every 1.8 V device over every record of a bench.
