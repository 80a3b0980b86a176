# eskdualbandpa

eskdualbandpa is a dual-band Class-E driver amplifier, hard IP on SKY130, for a low-cost 900 MHz / 1.8 GHz transceiver. One cascode power stage serves both bands. Two g5v0d10v5 switches on the chip retune it, M3 by switching C3 into the drain's shunt capacitance and M4 by switching Csw into the load network. From a 0 dBm input it delivers at least 14 dBm into 50 ohm at 900 MHz and 13 dBm at 1.8 GHz, from supplies of 1.71 to 1.89 V. Its output power is set by the stage's supply: a linear regulator, supply_reg, follows an 8-bit R-2R DAC, ramp_dac, whose code comes from the burst sequencer ramp_ctrl in `rtl/`.

The [datasheet](doc/datasheet.md) tells you how to use the amplifier. It gives the ports and operating conditions, the performance at each corner, switching times and idle currents, the limits of use, the main curves, the model and the layout.

```
clk, rst_n, tx_on, band_req, level[3:0], ramp_sel[1:0]
   |
[ramp_ctrl] --code[7:0]--> [ramp_dac] --vref--> [supply_reg] <-- vddpa
   |  ^ reg_low                                     |
   |  +---------------------------------------------+ vddpa_reg
   | en_pa, band_pa                                 |
          vdd                                       |
           |                                        |
rfin --[bias_buffer]--x--[pa_driver]--g1--+  choke 13.8 nH
         | input inverter, Rf             |    |
         | supply detector -> en_drv      |  drain --L2--a--C2--b--Ls--rfout
         | band_pa -> g3, g4              |    |               |        |
         | vb3, vb4 (15/19 vdd)         [pa_core]          [c2_switch]  Lp
         +------------------------------ M1 nfet_01v8       M4 g5v0d10v5 |
                                         M2 g5v0d10v5,      and Csw     vss
                                            gate at vdd
                                         C3 + M3 g5v0d10v5
```
## Quick start

You need ngspice with its d_cosim code model, Icarus Verilog, Magic, netgen and Verilator 5, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command `signoff`. The project does not build signoff. It is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

| command | what it prints | time on 8 cores |
|---|---|---|
| `make sim` | pa_core's strap report, then Pout, drain efficiency, DC power, the stress figures, the switching point and the second and third harmonics of pa_900 and pa_1800 at tt, each with the rows it meets or misses | 90 s on a fresh clone |
| `make test` | the pytest tests, the model's and ramp_ctrl's testbenches, pa_core's DRC, LVS and extraction, then a sign-off run of each configuration in `signoff/`, side by side, ending with a SIGNOFF line for each | about 20 minutes |

`make sim` builds the layout and the extraction that it needs, and it runs both benches even when a row is missed. It fails only when a bench prints no figures. The time of `make sim` is from a fresh clone at commit 48c2a4e with an empty HOME, and that of `make test` from the CI runs below at commits c3ce146 and cde894c.

## Blocks

| cell | contents |
|---|---|
| bias_buffer | MIM input coupling, self-biased inverter with a poly feedback resistor, a supply detector that holds the driver off until vdd can hold g1 low, RC-filtered en and band, gate drivers for M3 and M4, a 1 pF bypass on en_drv, and two 15/19 poly dividers for vb3 and vb4 |
| pa_driver | ratioed NAND with en_drv, three tapered inverters into M1's gate, 360 pF of supply decoupling |
| pa_core | M1 (1680 um, L 0.15) under M2 (1680 um, L 0.5) with its gate held at vdd by 500 ohm and 20 pF, C3 (ten 11.935 um MIM units, 2.9 pF) to ground through M3 (1560 um), the C3-M3 bias resistor and M3's gate bypass, drawn in `layout/pa_core.tcl` |
| c2_switch | lnotch (0.95 nH) and Csw (2.0 pF MIM) to ground through M4 (8000 um), a trap (0.73 nH and 15.5 pF MIM) across M4, M4's bias resistor and gate bypass |
| output_network | choke (13.8 nH), L2 (3.20 nH), C2 (7.0 pF MIM), Ls (0.01 nH) and the port's shunt coil Lp (5.54 nH) |
| supply_reg | the stage's supply regulator: a 20 mm pfet_01v8 pass device of L 0.25 um from vddpa to vddpa_reg, an error amplifier with matched 1/3 dividers and its output stage on vddpa, a slew boost of 1.5 mA, a detector that puts the pass device in dropout at the top code, a 100 uA MOS sink, a g5v0d10v5 pull-down while en_pa is low, the reg_low flag, 800 pF of decoupling at the pad (half of it damped) and 15 pF at vddpa_reg |
| ramp_dac | 8-bit segmented R-2R DAC, ratiometric to vdd: an R-2R ladder for the lower five bits and 2R legs for the upper three, 31 poly units of 22 kohm, each leg switched by its own inverter |
| ramp_ctrl | the burst sequencer in `rtl/ramp_ctrl.sv`, synthesisable SystemVerilog on a 26 MHz clock (see [its guide](doc/ramp_ctrl.md)) |

Coils are lumped, outside the drawn core, with Q = 10 at the band's frequency (series R, or a parallel R for the choke, which also has 0.5 ohm of DC resistance). The analog top level, `cells/eskdualbandpa.spice`, connects the analog blocks and takes en_pa, band_pa and code[7:0] from the logic, which it answers with reg_low. It carries the estimated loads of the wiring between them, with the floorplan that they assume.

## Power control and bursts

The stage's output power follows the square of its supply, so each power level is a supply. ramp_ctrl takes band_req, level and ramp_sel at the start of a burst, and drives the DAC code, the band switches and the stage's enable. ramp_dac turns the code into vref = vdd x code / 256, and supply_reg holds vddpa_reg at vref. Level 15 is code 255, where a detector on vref pulls the pass device's gate to vss, so the stage runs from vddpa less about 14 mV. Each level below is 2 dB lower. The codes of the 16 levels are in `rtl/ramp_levels.svh`, which `scripts/level_table.py` writes.

A burst runs as follows, with times in cycles of the 26 MHz clock:

| step | en_pa | code | time |
|---|---|---|---|
| tx_on seen high by the synchroniser | low | 0 | 2 to 3 cycles after tx_on rises |
| band change, if band_req differs from band_pa | low | 0 | 32 cycles (1.23 us) |
| wait for reg_low, vddpa_reg under 0.1 V | low | 0 | 2 cycles through its synchroniser, longer if vddpa_reg is high |
| en_pa rises, the driver settles | high | 0 | 4 cycles |
| ramp up, 16 raised-cosine steps to the level's code | high | rising | 16 steps of 1, 4, 16 or 32 cycles (0.62, 2.5, 9.8 or 19.7 us) |
| hold | high | the level's code | while tx_on stays high |
| ramp down, the same steps from the step reached | high | falling | as the ramp up |
| code 0 | high | 0 | 8 cycles |
| en_pa falls | low | 0 | |

A tx_on that falls during the ramp up turns the ramp down from the step reached. rst_n drops en_pa and the code at once, and band_pa then follows band_req. [The sequencer's guide](doc/ramp_ctrl.md) gives the rest, and [the regulator's note](doc/supply_reg.md) its design.

## Results

Each figure below is the worst over the corners tt, ss_hot, ss_cold and ff_cold, from `signoff run signoff/eskdualbandpa.toml` at commit 1aa4378, with pa_core from its extraction, the other blocks from their schematics, and the regulator at level 15 in the path. The limits and corners are in `signoff/eskdualbandpa.limits.toml`, and the project's own rows in `signoff/eskdualbandpa.toml` and `signoff/eskdualbandpa_burst.toml`.

| row | bench.figure | limit | worst | at |
|---|---|---|---|---|
| pout_900 | pa_900.pout_dbm | at least 14 dBm | 13.98, unmet | ss_hot |
| pout_1800 | pa_1800.pout_dbm | at least 13 dBm | 13.69 | ss_hot |
| de_900 | pa_900.drain_eff_pct | at least 30% | 36.2 | ss_hot |
| de_1800 | pa_1800.drain_eff_pct | at least 20% | 31.3 | ss_hot |
| shunt_ratio | shunt_cap.ratio | 1.8 to 2.2 | 2.149 | ss_cold |
| vdg_hv_1800 | pa_1800.vdg_hv_max_v | at most 5.5 V | 3.90 | ff_cold |
| vpair_lv_900 | pa_900.vpair_lv_max_v | at most 1.98 V | 1.966 | ff_cold |
| pdc_1800 | pa_1800.pdc_total_mw | at most 200 mW at tt | 133.3 | tt |
| input_loop_stability | input_loop.phase_margin_deg | at least 45 deg | 84.3 | |
| input_startup | startup.settle_ns | at most 1000 ns | 140 | |
| model_900 | model.pout_error_900_db | at most 1 dB at tt | 0.348 | tt |
| model_1800 | model.pout_error_1800_db | at most 1 dB at tt | 0.010 | tt |
| technique_900 | technique.gain_900_pts | at least 3 points at tt | 3.47 | tt |
| zvs_900, zvs_1800 | pa_900.von_ratio, pa_1800.von_ratio | at most 0.25 at tt | 0.631 and 0.987, unmet | tt |
| h2_900 | pa_900.h2_dbc | at most -30 dBc | -15.3, unmet | ff_cold |
| h3_900, h2_1800, h3_1800 | pa_900.h3_dbc, pa_1800.h2_dbc, pa_1800.h3_dbc | at most -30 dBc | -32.4, -33.3, -33.7 | |
| pout_900_low_drive | pa_drive_range.pout_900_low_dbm | at least 14 dBm at -3 dBm in | 13.97, unmet | ss_hot |
| vpair_lv_sequence | pa_sequence.vpair_lv_max_v | at most 1.98 V | 2.289, unmet | ff_cold |
| vdg_hv_vswr | pa_vswr.vdg_hv_max_v | at most 5.5 V at ff_cold | 4.90 | ff_cold |
| vpair_lv_vswr | pa_vswr.vpair_lv_max_v | at most 1.98 V at ff_cold | 1.992, unmet | ff_cold |
| vpair_lv_drive_stop | pa_stop.vpair_lv_max_v | at most 1.98 V | 1.967 | ff_cold |
| reg_loop_stability | reg_loop.phase_margin_deg | at least 45 deg | 60.3 | ss_cold |
| pctl_range_900, pctl_range_1800 | pctl_900.range_db, pctl_1800.range_db | at least 28 dB at tt | 28.11 and 28.52 | tt |
| pctl_step_900, pctl_step_1800 | pctl_900.min_step_db, pctl_1800.min_step_db | above 0 at tt | 1.54 and 1.43 | tt |
| dac_monotonic | ramp_dac.min_step_lsb | at least 0.1 LSB, 8 samples | 0.553 | tt |
| dac_settle, dac_current | ramp_dac.settle_ns, ramp_dac.idd_max_ua | at most 38 ns and 200 uA | 29.7 and 157.6 | ss_hot, ff_cold |
| burst_hold_900, burst_hold_1800 | burst_900.pout_hold_dbm, burst_1800.pout_hold_dbm | within 1 dB of pa_900 and pa_1800 at tt | 15.92 and 15.63 | tt |
| burst_en_on, burst_en_off (both bands) | burst_*.en_on_supply_v, en_off_supply_v | at most 0.1 V at tt | 0.0003 and 0.0176 | tt |
| burst_vpair_lv (both bands) | burst_*.vpair_lv_max_v | at most 1.98 V at tt | 1.906 | tt |

The datasheet lists every row. The unmet rows stand in `signoff/pending` with their figures and reasons. Four of them were met before the regulator came into the path: the pass device's drop takes 0.044 dB of Pout at 900 MHz at ss_hot, where the harmonic notches had left 0.025 dB, and two of the regulator's nodes see over 1.98 V through the supply ramps and into a mismatched load at ff_cold (failure note "The regulator in the path cost four rows that were met"). The switching rows ask the switch to turn on with the drain under a quarter of its peak. With this stack Sokal's finite-Q equations put the optimum load at 8.1 ohm (900 MHz) and 7.8 ohm (1.8 GHz) for the extracted shunt capacitance (4.79 and 2.42 pF at tt, with an ideal choke), and every network that met the zvs rows lost the Pout rows at ss_hot. The failure note "Near-zero-voltage switching costs the Pout rows at ss_hot" in `doc/failures/` has the four attempts.

The harmonic rows ask for at most -30 dBc at the second and third harmonic in both bands. c2_switch holds three of them: lnotch with Csw notches 3.6 GHz with M4 on, and the trap across M4 puts a zero near 2.7 GHz with M4 off. They cost 0.23 dB of Pout at 900 MHz and 0.43 dB at 1.8 GHz at ss_hot (`signoff run signoff/eskdualbandpa.toml` at commit 45f0275 against the same at commit 3d1c15e). The low band's second harmonic falls on the high band's carrier, and every network tried that lowers it costs more Pout at 900 MHz than the stage has. The failure note "The low band's second harmonic costs more Pout at 900 MHz than the stage has" gives the five attempts. You must filter the harmonics off the chip, the 900 MHz band's second above all.

`signoff/pending` also lists aims and parts of the project's own: the 1.95 V aim for every 1.8 V pair at ff_cold, the wiring run and the Pout margin at ss_hot, the level table's calibration, and the power-up run of `make modes`.

`signoff run signoff/pa_core.toml` ends SIGNOFF PASS, with zero DRC errors, an LVS match and the shunt ratio of the extracted core alone (1.870 to 2.149).

### Wiring resistance

The extraction carries capacitance only. `make layout` prints the resistance and current density of every strap of pa_core from its drawn geometry, and stops if any is over the kit's electromigration limit. `make wires` takes the wiring's resistance from Magic's RC extraction of the flattened core instead (`scripts/pa_core_rc.tcl`). It solves each of the stack's nets at DC, with 1 A shared equally by the stack's terminals on the net and the net's port held at 0 V, and reads the mean terminal voltage as the net's effective resistance. g1 reaches gates only, and Magic's extresist leaves such a net out, so g1 keeps the strap report's figure. Each resistance goes in series at its port of the merged extraction, and pa_900 and pa_1800 run at ss_hot with and without them. At commit 1dcbc74 it gave these figures:

| net | effective resistance |
|---|---|
| vss (M1's sources) | 0.124 ohm |
| drain (M2's drains) | 0.179 ohm |
| cascode gate (M2's gates) | 1.605 ohm |
| g1 (strap report) | 0.227 ohm |

| band | Pout without wiring | with wiring | change | drain efficiency without | with |
|---|---|---|---|---|---|
| 900 MHz | 14.025 dBm | 13.874 dBm | -0.151 dB | 37.08% | 36.67% |
| 1.8 GHz | 13.688 dBm | 13.490 dBm | -0.198 dB | 31.38% | 30.90% |

Both changes are over the 0.1 dB that the wiring is allowed, and `make wires` exits with an error. Most of the cost is the ground path. Of its 0.124 ohm, 0.115 ohm lies in M1's contacted source strips as the kit's device generator draws them, under the metal straps, so wider straps cannot buy it back. The failure note "The wiring run from the RC extraction costs twice the hand ladders" gives the split by net and the attempts, and `signoff/pending` lists the wiring run and Pout at 900 MHz with the wiring, 13.874 dBm against the 14 dBm row.

### The model at every corner

The model, `model/eskdualbandpa_model.sv`, solves the Class-E drain with parameters from block simulations at the same corner (the datasheet gives its equations). The model rows are bound at tt. `make sweep` at commit 45f0275 runs the model bench at each corner and gives these errors against the transistors at 0 dBm in:

| corner | 900 MHz Pout, model | transistors | error | efficiency, model | transistors | error | 1.8 GHz Pout, model | transistors | error | efficiency, model | transistors | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.26 dBm | 15.94 dBm | 0.31 dB | 46.1% | 43.5% | 2.6 pts | 15.62 dBm | 15.61 dBm | 0.02 dB | 38.0% | 38.1% | 0.1 pts |
| ss_hot | 14.44 dBm | 14.03 dBm | 0.41 dB | 39.8% | 37.0% | 2.8 pts | 14.10 dBm | 13.69 dBm | 0.40 dB | 33.6% | 31.4% | 2.2 pts |
| ss_cold | 15.41 dBm | 15.04 dBm | 0.38 dB | 46.5% | 44.9% | 1.6 pts | 15.30 dBm | 14.89 dBm | 0.41 dB | 38.4% | 38.4% | 0.0 pts |
| ff_cold | 17.87 dBm | 17.72 dBm | 0.15 dB | 52.6% | 50.1% | 2.6 pts | 16.32 dBm | 16.59 dBm | 0.27 dB | 42.1% | 43.1% | 0.9 pts |

Pout agrees within 0.5 dB everywhere. The model reads drain efficiency up to 3 points high at 900 MHz, because it leaves out the charge of the node between M1 and M2 (failure note "The model reads drain efficiency about 3 points high at 900 MHz").

The same run sweeps vddpa from 1.5 to 2.0 V and the input from -10 to +5 dBm (`build/sweep/pout_vs_supply.csv` and `pout_vs_input.csv`). From 1.5 to 2.0 V Pout rises by 1.8 to 2.4 dB (the square law would give 2.5 dB, and the stack's saturation takes the rest), reaching 15.6 to 18.2 dBm at 900 MHz and 15.2 to 16.7 dBm at 1.8 GHz at 2.0 V. The stage current at 2.0 V is 43 to 58 mA. Over the input sweep the model keeps its full Pout everywhere except at 1.8 GHz and ss_cold, where the carrier stops at -7 dBm and below, because the driver's threshold there is -6.6 dBm.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. The faults check passes only when the named check or row fails on the copy.

| fault | slip | caught by |
|---|---|---|
| inverted_band_decode | g3's inverter copied from g4's and left on band_b, so M3 is on in the wrong band | shunt_ratio |
| short_input_bleed | the input bleed resistor drawn 30 um long in place of 300 um, which moves the model's threshold and duty figures | pout_1800_low_drive |
| short_c3_bank | pa_core's layout left at nine C3 units, the count before C3 was re-centred, while the schematic holds ten | lvs in `signoff/pa_core.toml` |

## Folders

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per analog block, and the analog top level |
| rtl | ramp_ctrl and its generated level table |
| layout | the Magic script of pa_core |
| benches | the ngspice decks, the shared fixture, the model's block decks, and the generated stress probes and technique top level |
| model | the real-number model, its runner and its self-checking testbench |
| scripts | Pout and switching measurement, the technique figure, the model bench and sweep, sizing and network search, finger merge, the wiring run from the RC extraction, the area estimate, crossings, plots and datasheet curves |
| signoff | the configurations of the whole circuit, its bursts and pa_core, the locked limits, and the open items |
| crossings | the configuration and decks of the crossings outside CI |
| modes | the configuration and decks of the mode changes and the Pout-against-code run, outside CI |
| tests | pytest tests of the scripts, ramp_ctrl's testbench, the cases they read, and the planted faults |
| doc | the datasheet, the review table, the failure notes, the crossings and the plots |

| bench | judges |
|---|---|
| pa_900, pa_1800 | the whole circuit, with Pout, efficiency, DC power, stress, switching point and harmonics in each band |
| technique | pa_core's switched C3, each band with M3 set by its own band pin to the other band's state |
| shunt_cap | pa_core's shunt ratio over the drain's range, with bias_buffer setting M3 and its bias |
| input_loop, startup | bias_buffer and pa_driver, with the input loop's phase margin, start-up and g1 at rest |
| pa_sequence | the whole circuit through supply ramps and enable under the carrier |
| pa_stop | the whole circuit through a drive stop and en falling at each phase of a cycle |
| pa_drive_range | the whole circuit at -3 dBm (slow corners) and +3 dBm (fast corner) |
| pa_vswr | the whole circuit into a VSWR 3 load at eight phases in both bands, with stress at the fast corner and the lowest Pout |
| model | the model against the whole circuit, with pa_core, output_network, c2_switch, bias_buffer and pa_driver simulated for its parameters |
| pa_switching | no row, it gives the datasheet's idle currents and switching times |
| reg_loop | supply_reg's loop broken at its feedback node at levels 0 and 14 with no carrier, and two code steps with the stage switching |
| pctl_900, pctl_1800 | the whole circuit with the code stepped down through levels 15, 10, 5 and 0 |
| ramp_dac | the DAC alone, every code at DC, its settling and its current |
| burst_900, burst_1800 | the whole circuit with ramp_ctrl in d_cosim, one burst at level 15 with the fastest ramp |

## Use

| command | what it does |
|---|---|
| `make sim` | builds the extraction, runs pa_900 and pa_1800 at tt and prints their figures |
| `make test` | regenerates the stress probes and the technique top level, runs the pytest tests, the model's testbench and ramp_ctrl's testbench, compiles ramp_ctrl for d_cosim, draws and extracts pa_core, then `signoff run` on each configuration in `signoff/` |
| `make model-test` | builds and runs the model's testbench in Verilator |
| `make layout`, `make extract` | builds `build/layout/pa_core.gds` with the strap report, then the extraction and its merged netlist |
| `make wires` | solves Magic's RC extraction of pa_core at DC per net and runs pa_900 and pa_1800 at ss_hot with and without those resistances |
| `make rtl-test` | runs ramp_ctrl's self-checking testbench in Icarus on every case in `tests/cases/` |
| `make rtl-cosim` | compiles ramp_ctrl for d_cosim, which the burst benches need |
| `make modes` | runs the mode changes of `modes/modes.toml` once |
| `make bursts` | runs the burst benches at ss_hot, ss_cold and ff_cold |
| `make levels` | runs Pout against the code at tt and writes the level table from it |
| `make sweep` | runs the model bench at every corner and the model over supply and input level into `build/sweep/` |
| `make datasheet` | after `make sweep`, simulates the transistor points and redraws the datasheet's curves in `doc/` |
| `make sizing` | characterises the stack and reports the network and the whole circuit on the extracted core (`scripts/classe.py`, whose `--tune` searches the network) |
| `make crossings` | runs the crossings and rewrites `doc/crossings.md` |

`.ci/run` installs what the tests use, prints `signoff/pending` and runs `make test`, which runs the three configurations side by side. Where pip refuses to install into the system's python3 (Debian's externally managed Python), it installs pytest and NumPy into a virtual environment under `build/venv` and puts it first on PATH for the rest of the run. Two clean clones at commit dbef6c1 were run with an empty HOME. With the usual PATH, whose python3 is a pyenv Python that pip installs into, `.ci/run` took 604 s on 8 cores, of which `make test` took 599 s. With only the system's python3 on PATH (`env -i PATH=/usr/local/bin:/usr/bin:/bin`), pip refused, the run built `build/venv` and took 538 s, of which `make test` took 524 s. Both ended SIGNOFF OPEN for eskdualbandpa, with only zvs_900 and zvs_1800 open, and SIGNOFF PASS for pa_core. With the harmonic rows and pa_vswr added, a clean clone at commit f86e47f with an empty HOME and the usual PATH ran `.ci/run` in 456 s, of which `make test` took 452 s. It ended SIGNOFF OPEN for eskdualbandpa, with zvs_900, zvs_1800 and the four harmonic rows open, and SIGNOFF PASS for pa_core. With the harmonic notches, a clean clone at commit be8a23a with an empty HOME and the usual PATH ran `.ci/run` in 522 s, of which `make test` took 518 s. It ended SIGNOFF OPEN for eskdualbandpa, with zvs_900, zvs_1800 and h2_900 open, and SIGNOFF PASS for pa_core. With supply_reg, ramp_dac and ramp_ctrl in, a clean clone at commit c3ce146 with an empty HOME and the usual PATH ran `.ci/run` in 1154 s (19 minutes), of which `make test` took 1150 s, and one at commit cde894c in 1232 s (make test 1228 s), with the same verdicts, and the three configurations ran side by side on 8 cores. It ended SIGNOFF OPEN for eskdualbandpa, with zvs_900, zvs_1800, h2_900, pout_900, pout_900_low_drive, vpair_lv_sequence and vpair_lv_vswr open, SIGNOFF PASS for eskdualbandpa_burst, and SIGNOFF PASS for pa_core. burst_1800 at tt is the longest run, 18 minutes of one core in an earlier run at commit 1aa4378, and one pa_1800 record of the new top level took 46 s at tt and 42 s at ss_hot against 34 s at ss_hot before.

`signoff run signoff/eskdualbandpa.toml --release` at commit 48c2a4e ends with the line below, because zvs_900 and zvs_1800 stand open and a release admits no open item unless its row carries an out_of_reach record:

    SIGNOFF FAIL eskdualbandpa (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

`benches/stress_probes.inc` is generated by `scripts/stress_probes.py` from the cells, and `benches/technique_top.inc` by `scripts/technique_top.py` from the top level and bias_buffer. The probes bound the drain-gate voltage of every g5v0d10v5 device and the voltage across every terminal pair of every 1.8 V device over every record of a bench.
