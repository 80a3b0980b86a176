# eskdualbandpa datasheet

eskdualbandpa is a dual-band Class-E driver amplifier for 900 MHz and 1.8 GHz, delivered as hard IP on SKY130. It turns a 0 dBm sine from 50 ohm into at least 14 dBm (900 MHz) or 13 dBm (1.8 GHz) into a 50 ohm load. One cascode power stage serves both bands. You select the band with a static pin, and two g5v0d10v5 switches on the chip retune the stage: M3 switches C3 into the drain's shunt capacitance for 900 MHz, and M4 switches Csw into the load network for 1.8 GHz.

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

pa_core is drawn and extracted. The other blocks and the coils are schematic, and the coils (Q = 10) sit off the drawn core.

## Ports

| port | direction | use |
|---|---|---|
| rfin | in | RF input from 50 ohm, AC-coupled inside |
| rfout | out | RF output into a 50 ohm load |
| band | in | static, low selects 900 MHz, high selects 1.8 GHz |
| en | in | static, high enables the carrier, low holds the switch off |
| vdd | supply | driver, input buffer and bias |
| vddpa | supply | power stage, through the choke |
| vss | ground | bond with at least six wires |

## Operating conditions

| quantity | range |
|---|---|
| vdd and vddpa | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| carrier | 900 MHz band (M4 off) and 1.8 GHz band (M4 on), shown from 0.95 to 1.05 of each |
| input level | -3 to +3 dBm from 50 ohm, 0 dBm nominal |
| load | 50 ohm through a 1 nH bondwire |

The whole-circuit benches bond each pad with 1 nH wires of Q = 30 (two for each supply, six for ground) and takes the power figures over the last ten cycles of an 80 ns record.

## Operation

Apply vddpa before or together with vdd. The benches ramp vdd with vddpa already present, and vddpa ramping after vdd is not simulated. A supply detector in bias_buffer holds the driver off until vdd is high enough for g1 to rest low, and lets it go about 100 ns later, so the switch never conducts from vddpa while vdd ramps. Supply ramps of 100 ns and 10 us with vddpa already present are covered by the pa_sequence bench.

With en high and a carrier at rfin, the input inverter drives pa_driver, which switches g1 (M1's gate) rail to rail. The stage reaches its full output 9 to 13 ns after en rises, and the carrier stops 8 to 13 ns after en falls. Drive the band pin before you enable the carrier, or allow the band switching time below: M3's and M4's gates are filtered so that their Cgd ripple stays off the 1.8 V logic, and they take up to 0.76 us to settle.

The switching times and idle currents come from the pa_switching bench at every corner (`make datasheet`, run of 2026-12-23, also written to `build/datasheet/switching.csv`):

| quantity | tt | worst (corner) |
|---|---|---|
| enable, en rising to Pout within 1 dB | 10.5 ns | 12.9 ns (ss_hot) |
| disable, en falling to the last peak above a tenth of the amplitude | 9.7 ns | 13.2 ns (ss_cold) |
| band low to high, to 90% of M3's and M4's gate swing | 648 ns | 760 ns (ss_hot) |
| band high to low, same | 607 ns | 699 ns (ss_hot) |
| idle current from vdd, en low, no carrier | 0.336 mA | 0.517 mA (ff_cold) |
| idle current from vddpa, en low, no carrier | 2.7 nA | 13.6 nA (ss_hot) |
| current from vdd, en low, 0 dBm carrier at rfin | 0.191 mA | 0.243 mA (ff_cold) |

## Results

The table gives every row of the specification and the project's own rows. The limits and corners are in signoff/eskdualbandpa.limits.toml and the project's rows in signoff/eskdualbandpa.toml. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). Unless the row says otherwise, each figure comes from `signoff run signoff/eskdualbandpa.toml` (run of 2026-12-23) with pa_core from its extraction and the other blocks from their schematics. The model rows compare the model with the same transistors.

| row | bench.figure | limit | tt | worst (corner) | source |
|---|---|---|---|---|---|
| function_tt_900 | pa_900.pout_dbm | at least 14 dBm | 16.18 | | extracted pa_core |
| function_tt_1800 | pa_1800.pout_dbm | at least 13 dBm | 15.84 | | extracted pa_core |
| pout_900 | pa_900.pout_dbm | at least 14 dBm | 16.18 | 14.33 (ss_hot) | extracted pa_core |
| pout_1800 | pa_1800.pout_dbm | at least 13 dBm | 15.84 | 14.41 (ss_hot) | extracted pa_core |
| de_900 | pa_900.drain_eff_pct | at least 30% | 48.44 | 41.33 (ss_hot) | extracted pa_core |
| de_1800 | pa_1800.drain_eff_pct | at least 20% | 44.58 | 39.75 (ss_hot) | extracted pa_core |
| de_1800_stretch | pa_1800.drain_eff_pct | at least 30% at tt | 44.58 | | extracted pa_core |
| shunt_ratio | shunt_cap.ratio | 1.8 to 2.2 | 1.954 | 1.855 (ff_cold), 2.134 (ss_cold) | extracted pa_core |
| shunt_ratio_core | shunt_cap.ratio, pa_core alone | 1.8 to 2.2 | 1.954 | 1.855 (ff_cold), 2.134 (ss_cold) | extracted pa_core, `signoff run signoff/pa_core.toml` |
| vdg_hv_900 | pa_900.vdg_hv_max_v | at most 5.5 V | 2.793 | 3.248 (ff_cold) | extracted pa_core |
| vdg_hv_1800 | pa_1800.vdg_hv_max_v | at most 5.5 V | 3.691 | 4.109 (ff_cold) | extracted pa_core |
| vpair_lv_900 | pa_900.vpair_lv_max_v | at most 1.98 V | 1.870 | 1.961 (ff_cold) | extracted pa_core |
| vpair_lv_1800 | pa_1800.vpair_lv_max_v | at most 1.98 V | 1.871 | 1.963 (ff_cold) | extracted pa_core |
| pdc_900 | pa_900.pdc_total_mw | at most 200 mW at tt | 103.1 | | extracted pa_core |
| pdc_1800 | pa_1800.pdc_total_mw | at most 200 mW at tt | 120.8 | | extracted pa_core |
| shunt_ratio_mismatch | shunt_cap.ratio, 16 samples at tt | 1.8 to 2.2 | 1.9534 to 1.9537 | | extracted pa_core |
| pout_900_mismatch | pa_900.pout_dbm, 4 samples at tt | at least 14 dBm | 16.16 to 16.18 | | extracted pa_core |
| pout_1800_mismatch | pa_1800.pout_dbm, 4 samples at tt | at least 13 dBm | 15.81 to 15.83 | | extracted pa_core |
| input_loop_stability | input_loop.phase_margin_deg | at least 45 deg | 92.4 | 84.3 (ss_cold) | extracted pa_core |
| input_startup | startup.settle_ns | at most 1000 ns | 14.4 | 137 (ss_cold) | extracted pa_core |
| model_900 | model.pout_error_900_db | at most 1 dB at tt | 0.514 | | model against extracted pa_core |
| model_1800 | model.pout_error_1800_db | at most 1 dB at tt | 0.037 | | model against extracted pa_core |
| zvs_900 | pa_900.von_ratio | at most 0.25 at tt | 0.483, unmet | | extracted pa_core |
| zvs_1800 | pa_1800.von_ratio | at most 0.25 at tt | 0.851, unmet | | extracted pa_core |
| technique_900 | technique.gain_900_pts | at least 3 points at tt | 6.84 | | extracted pa_core |
| technique_1800 | technique.gain_1800_pts | at least 3 points at tt | 22.62 | | extracted pa_core |
| vdg_hv_drive_stop | pa_stop.vdg_hv_max_v | at most 5.5 V | 3.786 | 4.109 (ff_cold) | extracted pa_core |
| vpair_lv_drive_stop | pa_stop.vpair_lv_max_v | at most 1.98 V | 1.876 | 1.967 (ff_cold) | extracted pa_core |
| vdg_hv_sequence | pa_sequence.vdg_hv_max_v | at most 5.5 V | 3.045 | 3.501 (ff_cold) | extracted pa_core |
| vpair_lv_sequence | pa_sequence.vpair_lv_max_v | at most 1.98 V | 1.878 | 1.963 (ff_cold) | extracted pa_core |
| pout_900_low_drive | pa_drive_range.pout_900_low_dbm | at least 14 dBm at ss_hot and ss_cold | | 14.31 (ss_hot) | extracted pa_core |
| pout_1800_low_drive | pa_drive_range.pout_1800_low_dbm | at least 13 dBm at ss_hot and ss_cold | | 14.33 (ss_hot) | extracted pa_core |
| vdg_hv_high_drive | pa_drive_range.vdg_hv_max_v | at most 5.5 V at ff_cold | | 4.101 (ff_cold) | extracted pa_core |
| vpair_lv_high_drive | pa_drive_range.vpair_lv_max_v | at most 1.98 V at ff_cold | | 1.964 (ff_cold) | extracted pa_core |

Two rows are unmet. zvs_900 and zvs_1800 ask the switch to turn on with the drain under a quarter of its peak, at tt. With this stack the optimum Class-E load is about 12 ohm in both bands, and every network that met the switching rows lost the Pout rows at ss_hot. The three attempts are in the failure note "Near-zero-voltage switching costs the Pout rows at ss_hot", and both rows stand in signoff/pending with their best figures.

## Limits of use

These are the largest stresses that the benches found, each at its worst corner. They are not breakdown ratings. Beyond them the terminal voltages have not been simulated.

| condition | peak drain-gate, g5v0d10v5 (limit 5.5 V) | peak pair, 1.8 V devices (limit 1.98 V) | bench |
|---|---|---|---|
| +3 dBm input, both bands | 4.10 V (ff_cold) | 1.964 V (ff_cold) | pa_drive_range |
| wrong band setting, 0 dBm | 4.43 V (ff_cold) | 1.959 V (ff_cold) | crossings, see doc/crossings.md |
| vdd ramps of 100 ns and 10 us with vddpa present, en toggled under the carrier | 3.50 V (ff_cold) | 1.963 V (ff_cold) | pa_sequence |
| drive stopped or en falling at any phase, 1.8 GHz | 4.11 V (ff_cold) | 1.967 V (ff_cold) | pa_stop |

Keep the input at or below +3 dBm, because the input level above that is not simulated. Below -3 dBm the output is not held to the specification. The driver keeps switching g1 rail to rail down to the threshold that the model bench finds (at tt -24.5 dBm at 900 MHz and -15.0 dBm at 1.8 GHz, and at worst -6.7 dBm at 1.8 GHz, ss_cold, from `make sweep`). A wrong band setting does not harm the stage at 0 dBm, but its output is not specified.

## Curves

Pout and drain efficiency against vddpa, from the model (lines, every corner) with the transistor points at 1.71, 1.8 and 1.89 V (markers, tt, vdd and vddpa together). Made by `make sweep` and `make datasheet`.

![Pout and drain efficiency against supply, 900 MHz](datasheet_supply_900.png)
![Pout and drain efficiency against supply, 1.8 GHz](datasheet_supply_1800.png)

Pout against input level, from the model. The model delivers full power above the driver's threshold and no carrier below it.

![Pout against input level](datasheet_input.png)

Pout and drain efficiency across each band, from the transistors at tt with the carrier at 0.95, 1.0 and 1.05 of the band.

![Pout and drain efficiency across each band](datasheet_band.png)

The drain and g1 in each band, at tt, from the transistors.

![drain and g1 at 900 MHz](pa_900_waveforms.png)
![drain and g1 at 1.8 GHz](pa_1800_waveforms.png)

## Model

model/eskdualbandpa_model.sv is a real-number SystemVerilog model, run in Verilator. It maps band, en, the input level (dBm into 50 ohm) and vddpa to Pout (dBm) and the power stage's DC current (mA).

The model solves the drain of a Class-E stage in periodic steady state. The switch is a conductance g(t), on for the duty cycle D of each period, that follows the stack's law i = Isat tanh(v / (Ron Isat)). The band's C_sh sits in parallel, vddpa feeds the drain through R_dc, and the load network presents Z(k w) at each harmonic k from 1 to 12. At each harmonic the drain voltage V(k) satisfies

    sum over m of G(k - m) V(m) + (j k w C_sh + Y(k)) V(k) = Y(0) vddpa d(k)

where G(n) are the Fourier coefficients of g(t), Y(k) = 1 / Z(k w), Y(0) = 1 / R_dc and d(k) is 1 at k = 0 and 0 elsewhere. Because g(t) depends on the drain voltage, the model relaxes it over 40 solves. The fundamental into the network is P1 = 2 |V(1)|^2 Re Y(1), Pout is P1 less the network's loss at the carrier, and the stage current is Y(0) (vddpa - V(0)). With en low, or an input under the band's threshold, there is no carrier and the stage draws its idle current.

With an ideal switch, harmonics left open and Sokal's load, these equations give Sokal's Pout of 0.5768 V^2 / R, which the testbench checks within 0.05 dB (N. O. Sokal, "Class-E RF Power Amplifiers", QEX, Jan/Feb 2001). Sokal's closed-form finite-Q design equations need a loaded Q above about 1.79, while this network presents Q_out of 0.6 to 0.8, so the model solves the same drain equations at the network's own harmonic impedances.

The model bench (`signoff sim signoff/eskdualbandpa.toml model --corner tt`) takes every parameter from block simulations at the same corner and writes them to model_params.svh in its run folder:

| parameter | block simulation | tt |
|---|---|---|
| Ron, stack on at 50 mV | pa_core, benches/model_stack.sp | 2.83 ohm |
| Isat, stack current with the drain at vdd | pa_core, benches/model_stack.sp | 155 mA |
| idle current, stack off with the drain at vdd | pa_core, benches/model_stack.sp | 2.7 nA |
| C_sh, 900 MHz (M3 on) and 1.8 GHz (M3 off) | pa_core with bias_buffer, benches/shunt_cap.sp | 4.14 and 2.12 pF |
| Z at the drain, harmonics 1 to 12, and R_dc | output_network and c2_switch with bias_buffer, AC, benches/model_network.sp | 16.4 + j18.2 and 43.9 + j17.8 ohm at the carriers |
| network loss at the carrier | same | 1.02 and 0.74 dB |
| g1 duty cycle at 0 dBm | bias_buffer and pa_driver loaded by pa_core, benches/model_driver.sp | 0.498 and 0.522 |
| input threshold, the lowest level at which g1 swings rail to rail | same, by bisection | -24.5 and -15.0 dBm |

The bench then runs the whole circuit in both bands at the same corner and prints the model's error. The model row is bound at tt. `make sweep` runs the same bench at every corner and gives:

| corner | 900 MHz model | 900 MHz transistors | error | 1.8 GHz model | 1.8 GHz transistors | error |
|---|---|---|---|---|---|---|
| tt | 16.69 | 16.18 | 0.51 dB | 15.80 | 15.84 | 0.04 dB |
| ss_hot | 15.17 | 14.33 | 0.84 dB | 14.60 | 14.41 | 0.19 dB |
| ss_cold | 15.93 | 15.33 | 0.60 dB | 15.51 | 15.26 | 0.24 dB |
| ff_cold | 17.98 | 17.79 | 0.19 dB | 16.36 | 16.68 | 0.32 dB |

The model reads 0.2 to 0.8 dB high at 900 MHz at every corner. Its figures are a guide to trends over supply and input level, and the transistor rows remain the reference.

## Layout

pa_core covers 326 x 102 um. `layout/pa_core.tcl` draws it from the kit's device generators with M2 stacked on M1 in six columns, M3 beside the C3 bank, C3 as nine equal MIM units with a dummy at each end, and the cascode decoupling and M3's gate bypass above. `signoff run signoff/pa_core.toml` finds no DRC error and an LVS match.

![pa_core layout](pa_core_layout.png)
