# eskdualbandpa

eskdualbandpa is a dual-band Class-E driver amplifier, hard IP on SKY130, for a low-cost 900 MHz / 1.8 GHz transceiver. One cascode power stage serves both bands. Two g5v0d10v5 switches on the chip retune it: M3 switches C3 into the drain's shunt capacitance, and M4 retunes C2 of the load network. From a 0 dBm input it delivers at least 14 dBm into 50 ohm at 900 MHz and 13 dBm at 1.8 GHz, from supplies of 1.71 to 1.89 V.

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
| pa_core | M1 (1680 um, L 0.15) under M2 (1680 um, L 0.5) with its gate held at vdd by 500 ohm and 20 pF, C3 (nine 11.7 um MIM units, 2.5 pF) to ground through M3 (1560 um), the C3-M3 bias resistor and M3's gate bypass; drawn in `layout/pa_core.tcl` |
| c2_switch | Csw (1.96 pF MIM) to ground through M4 (8000 um), its bias resistor and gate bypass |
| output_network | choke (21.1 nH), L2 (2.46 nH), C2 (10.0 pF MIM), Ls (0.03 nH) and the port's shunt coil Lp (6.21 nH) |

Coils are lumped, outside the drawn core, with Q = 10 at the band's frequency (series R, or a parallel R for the choke, which also has 0.5 ohm of DC resistance). The top level, `cells/eskdualbandpa.spice`, connects the blocks and carries the estimated loads of the wiring outside the drawn core.

| port | direction | use |
|---|---|---|
| rfin | in | 0 dBm sine from 50 ohm, AC-coupled inside |
| rfout | out | 50 ohm load |
| band | in | static; low selects 900 MHz, high selects 1.8 GHz |
| en | in | static; low holds g1 low |
| vdd | supply | driver, buffer and bias, 1.71 to 1.89 V |
| vddpa | supply | power stage through the choke; drain efficiency is taken from its power |
| vss | ground | bonded with six wires |

## Switching and the load network

The load network is searched on the whole circuit (`make sizing` reports it, `scripts/classe.py --tune` searches it). The search takes the switching point as its goal and the specification's Pout and efficiency rows at ss_hot as constraints. It presents these impedances at the drain (AC of output_network and c2_switch with the bondwire and 50 ohm, tt, from `make sizing`):

| band | drain impedance | Q_out (omega L2 / R) |
|---|---|---|
| 900 MHz, M4 off | 16.4 + j18.2 ohm | 0.8 |
| 1.8 GHz, M4 on | 43.9 + j17.8 ohm | 0.6 |

The 900 MHz band now runs nearer to Class-E (the switch turns on with the drain at 0.48 of its peak at tt, against 0.85 before), and the switched C3 earns its place: the technique bench shows the right state of M3 gaining drain efficiency in both bands. Neither band switches at near zero voltage, though. With this stack the optimum Class-E load is 12 ohm in both bands, and every network that brought the switching point under a quarter of the drain's peak lost the Pout rows at ss_hot. The three attempts and the trade are in the failure note "Near-zero-voltage switching costs the Pout rows at ss_hot" in `doc/failures/`, and zvs_900 and zvs_1800 stand unmet in `signoff/pending`.

## Results

Every figure below comes from `signoff run signoff/eskdualbandpa.toml`, with pa_core simulated from its extraction and the other blocks from their schematics, at the corners tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). The limits and corners are in `signoff/eskdualbandpa.limits.toml`, and the project's own rows in `signoff/eskdualbandpa.toml`. The benches bond every pad with 1 nH wires of Q = 30 and take the power figures over the last ten cycles of an 80 ns record.

| row | bench.figure | limit | tt | worst | at |
|---|---|---|---|---|---|
| Pout, 900 MHz | pa_900.pout_dbm | at least 14 dBm | 16.18 | 14.33 | ss_hot |
| Pout, 1.8 GHz | pa_1800.pout_dbm | at least 13 dBm | 15.84 | 14.41 | ss_hot |
| drain efficiency, 900 MHz | pa_900.drain_eff_pct | at least 30% | 48.4 | 41.3 | ss_hot |
| drain efficiency, 1.8 GHz | pa_1800.drain_eff_pct | at least 20% (stretch: 30% at tt) | 44.6 | 39.8 | ss_hot |
| shunt capacitance ratio | shunt_cap.ratio | 1.8 to 2.2 | 1.954 | 1.855 and 2.134 | ff_cold, ss_cold |
| peak drain-gate, g5v0d10v5 | pa_900, pa_1800 vdg_hv_max_v | at most 5.5 V | 3.69 | 4.11 | ff_cold, 1.8 GHz |
| peak pair voltage, 1.8 V devices | pa_900, pa_1800 vpair_lv_max_v | at most 1.98 V | 1.871 | 1.963 | ff_cold, 1.8 GHz |
| total DC power | pa_900, pa_1800 pdc_total_mw | at most 200 mW | 103.1 (900 MHz), 120.8 (1.8 GHz) | | tt only |
| input loop phase margin | input_loop.phase_margin_deg | at least 45 deg | 92.4 | 84.3 | ss_cold |
| input start-up | startup.settle_ns | at most 1000 ns | 14.4 | 137.0 | ss_cold |
| model against transistors | model.pout_error_900_db, _1800_db | within 1 dB | not built | | |
| switching point, 900 MHz (project row zvs_900) | pa_900.von_ratio | at most 0.25 at tt | 0.483, unmet | | |
| switching point, 1.8 GHz (project row zvs_1800) | pa_1800.von_ratio | at most 0.25 at tt | 0.851, unmet | | |
| gain of the right M3 state, 900 MHz (technique_900) | technique.gain_900_pts | at least 3 points at tt | 6.84 | | |
| gain of the right M3 state, 1.8 GHz (technique_1800) | technique.gain_1800_pts | at least 3 points at tt | 22.62 | | |
| peak drain-gate through a drive stop or en falling | pa_stop.vdg_hv_max_v | at most 5.5 V | 3.79 | 4.11 | ff_cold |
| peak pair voltage through a drive stop or en falling | pa_stop.vpair_lv_max_v | at most 1.98 V | 1.876 | 1.967 | ff_cold |
| peak drain-gate through supply ramps and enable | pa_sequence.vdg_hv_max_v | at most 5.5 V | 3.04 | 3.50 | ff_cold |
| peak pair voltage through supply ramps and enable | pa_sequence.vpair_lv_max_v | at most 1.98 V | 1.878 | 1.963 | ff_cold |
| Pout at -3 dBm in, 900 MHz and 1.8 GHz | pa_drive_range.pout_900_low_dbm, pout_1800_low_dbm | at least 14 and 13 dBm at ss_hot and ss_cold | | 14.31 and 14.33 | ss_hot |
| stress at +3 dBm in | pa_drive_range.vdg_hv_max_v, vpair_lv_max_v | at most 5.5 and 1.98 V at ff_cold | | 4.10 and 1.964 | ff_cold |

The switching point (von_ratio: the drain at g1's rising mid-supply crossing over the drain's peak) at every corner:

| band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 900 MHz | 0.483 | 0.568 | 0.494 | 0.419 |
| 1.8 GHz | 0.851 | 0.924 | 0.915 | 0.829 |

Mismatch at tt, in the same run, keeps the shunt ratio within 1.9534 to 1.9537 over 16 samples, and Pout within 16.163 to 16.175 dBm (900 MHz) and 15.814 to 15.832 dBm (1.8 GHz) over 4. signoff's values.csv labels the whole-circuit rows 'schematic' because four of the blocks are, but the run's cell netlist holds pa_core's merged extraction. `signoff run signoff/pa_core.toml` ends SIGNOFF PASS: zero DRC errors, an LVS match, and the shunt ratio on the extracted core alone (1.954 at tt, 2.055 at ss_hot, 2.134 at ss_cold and 1.855 at ff_cold). The crossings of process, passives, supply and temperature, and the wrong band setting, are in `doc/crossings.md` (`make crossings`, outside CI). The review of the plan and the state of each fault are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.

![drain and g1 at 900 MHz](doc/pa_900_waveforms.png)
![drain and g1 at 1.8 GHz](doc/pa_1800_waveforms.png)

## Layout

pa_core is drawn by `layout/pa_core.tcl` from the kit's device generators: M2 stacked on M1 unit by unit in six columns, M3 in a row beside the C3 bank, C3 as nine equal MIM units with a dummy at each end, and the cascode decoupling and M3's gate bypass above. It covers 326 x 102 um. `make extract` runs signoff's extraction and merges the parallel fingers of Magic's netlist (`scripts/merge_fingers.py`), which the whole-circuit benches simulate about ten times faster with the same figures.

![pa_core layout](doc/pa_core_layout.png)

## Folders

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per block, and the top level |
| layout | the Magic script of pa_core |
| benches | the ngspice decks, the shared fixture and the generated stress probes |
| scripts | Pout and switching measurement, the technique figure, sizing and network search, finger merge, crossings, plots |
| signoff | the configurations of the whole circuit and of pa_core, their locked limits, and the open items |
| crossings | the configuration and decks of the crossings outside CI |
| tests | pytest tests of the scripts, and the cases they read |
| doc | the review table, the failure notes, the crossings and the plots |

| bench | judges |
|---|---|
| pa_900, pa_1800 | the whole circuit: Pout, efficiency, DC power, stress and switching point in each band |
| technique | pa_core's switched C3, each band with M3 held in the other band's state |
| shunt_cap | pa_core: the shunt ratio over the drain's range, with bias_buffer setting M3 and its bias |
| input_loop, startup | bias_buffer and pa_driver: the input loop's phase margin, start-up and g1 at rest |
| pa_sequence | the whole circuit through supply ramps and enable under the carrier |
| pa_stop | the whole circuit through a drive stop and en falling at each phase of a cycle |
| pa_drive_range | the whole circuit at -3 dBm (slow corners) and +3 dBm (fast corner) |

## Use

You need ngspice, Magic and netgen, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest (matplotlib for `make plots`, the klayout module for `make layout-png`), and the sign-off command `signoff`. The project does not build signoff. It is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make sim` | runs pa_900 and pa_1800 at tt and prints their figures |
| `make test` | regenerates the stress probes, runs the pytest tests, draws and extracts pa_core, then `signoff run` on each configuration in `signoff/` |
| `make layout`, `make extract` | builds `build/layout/pa_core.gds`, then the extraction and its merged netlist |
| `make sizing` | characterises the stack and reports the network and the whole circuit on the extracted core (`scripts/classe.py`; `--tune` searches the network) |
| `make crossings` | runs the crossings and rewrites `doc/crossings.md` |
| `make plots`, `make layout-png` | redraws the waveform plots and the layout picture in `doc/` |

`.ci/run` installs what the tests use, prints `signoff/pending` and runs `make test`. On a clean clone with an empty HOME it took 223 s on 8 cores, of which `make test` took 220 s.

`benches/stress_probes.inc` is generated by `scripts/stress_probes.py` from the cells. It bounds the drain-gate voltage of every g5v0d10v5 device and the voltage across every terminal pair of every 1.8 V device over every record of a bench.
