# eskdualbandpa datasheet

eskdualbandpa is a dual-band Class-E driver amplifier for 900 MHz and 1.8 GHz, delivered as hard IP on SKY130. It turns a 0 dBm sine from 50 ohm into at least 14 dBm (900 MHz) or 13 dBm (1.8 GHz) into a 50 ohm load. One cascode power stage serves both bands. The burst sequencer sets the band at the start of each burst, and two g5v0d10v5 switches on the chip retune the stage. Its output power is set in 16 levels of 2 dB by a regulated supply, which the sequencer ramps up and down with each burst. M3 switches C3 into the drain's shunt capacitance for 900 MHz, and M4 switches Csw into the load network for 1.8 GHz. A notch coil in series with Csw and a trap across M4 hold the third harmonic at 900 MHz and the second and third at 1.8 GHz under -30 dBc.

```
          vdd                               vddpa
           |                                  |
rfin --[bias_buffer]--x--[pa_driver]--g1--+  choke 13.8 nH
         | input inverter, Rf             |    |
         | supply detector -> en_drv      |  drain --L2--a--C2--b--Ls--rfout
         | band -> g3, g4                 |    |               |        |
         | vb3, vb4 (15/19 vdd)         [pa_core]          [c2_switch]  Lp
         +------------------------------ M1 nfet_01v8       M4 g5v0d10v5 |
                                         M2 g5v0d10v5,      Csw, lnotch vss
                                                            and trap
                                            gate at vdd
                                         C3 + M3 g5v0d10v5
```

pa_core is drawn and extracted. The other blocks and the coils are schematic, and the coils (Q = 10) sit off the drawn core. Unless a section says otherwise, every figure below comes from `signoff run signoff/eskdualbandpa.toml` at commit 1aa4378, with pa_core from its extraction, the other blocks from their schematics, and the regulator at level 15 in the path. Sections that name commit 45f0275 were not rerun with the regulator.

## Ports

| port | direction | use |
|---|---|---|
| rfin | in | RF input from 50 ohm, AC-coupled inside |
| rfout | out | RF output into a 50 ohm load |
| clk | in | 26 MHz clock, 1.8 V CMOS |
| rst_n | in | asynchronous reset, active low; drops en_pa and the code at once |
| tx_on | in | burst request, synchronised inside |
| band_req | in | band of the next burst, low for 900 MHz, high for 1.8 GHz |
| level[3:0] | in | power level of the next burst, 15 is full power, 2 dB a level |
| ramp_sel[1:0] | in | ramp step of 1, 4, 16 or 32 clock cycles |
| vdd | supply | driver, input buffer, bias, DAC, regulator's amplifier and logic |
| vddpa | supply | power stage, through the regulator and the choke |
| vss | ground | bond with at least six wires |

Inside the IP, ramp_ctrl drives the analog top level's en_pa, band_pa and code[7:0] through standard-cell buffers, and supply_reg answers with reg_low. The static whole-circuit benches drive those nets from sources through 500 ohm, as the logic holds them, with the code at 255 (level 15) unless a section says otherwise.

## Operating conditions

| quantity | range |
|---|---|
| vdd and vddpa | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| carrier | 900 MHz band (M4 off) and 1.8 GHz band (M4 on), shown from 0.95 to 1.05 of each |
| input level | -3 to +3 dBm from 50 ohm, 0 dBm nominal |
| load | 50 ohm through a 1 nH bondwire |

The whole-circuit benches bond each pad with 1 nH wires of Q = 30 (two for each supply, six for ground). They take the power figures over the last ten cycles of an 80 ns record.

## Operation

Apply vddpa before or together with vdd. The benches ramp vdd with vddpa already present, and vddpa ramping after vdd is not simulated. A supply detector in bias_buffer holds the driver off until vdd is high enough for g1 to rest low, and lets it go about 100 ns later, so the switch never conducts from vddpa while vdd ramps. The pa_sequence bench covers supply ramps of 100 ns and 10 us with vddpa already present.

You ask for a burst by raising tx_on, with band_req, level and ramp_sel set. ramp_ctrl takes them at the start of the burst, changes band_pa and waits 32 cycles if the band changed, waits for reg_low, raises en_pa, and ramps the code through 16 raised-cosine steps to the level's code. It holds while tx_on stays high, ramps down the same steps when tx_on falls, holds code 0 for 8 cycles and lowers en_pa. The README's timing table gives every step. With en_pa high and a carrier at rfin, the input inverter drives pa_driver, which switches g1 (M1's gate) rail to rail. M3's and M4's gates are filtered so that their Cgd ripple stays off the 1.8 V logic, and they take up to 0.76 us to settle, which the band wait covers.

supply_reg sets vddpa_reg to vref, and level 15 puts its pass device in dropout. With en_pa low the pass gate is held at vddpa and a g5v0d10v5 device pulls vddpa_reg to vss, so no current flows into the stage between bursts. A pfet holds the pass gate at vddpa while vdd is low, so the stage stays off at power-up whatever order the supplies come in.

The switching times and idle currents come from the pa_switching bench at every corner (`make datasheet` at commit 45f0275, before the regulator, the DAC and the logic were in the top level, also written to `build/datasheet/switching.csv`). The enable times are for en_pa, the band times for band_pa:

| quantity | tt | worst (corner) |
|---|---|---|
| enable, en rising to Pout within 1 dB | 10.6 ns | 14.0 ns (ss_hot) |
| disable, en falling to the last peak above a tenth of the amplitude | 13.1 ns | 16.6 ns (ss_cold) |
| band low to high, to 90% of M3's and M4's gate swing | 650 ns | 762 ns (ss_hot) |
| band high to low, same | 564 ns | 656 ns (ss_hot) |
| idle current from vdd, en low, no carrier | 0.336 mA | 0.517 mA (ff_cold) |
| idle current from vddpa, en low, no carrier | 2.7 nA | 13.6 nA (ss_hot) |
| current from vdd, en low, 0 dBm carrier at rfin | 0.205 mA | 0.255 mA (ff_cold) |

## Performance at each corner

The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C), with vdd and vddpa together and 0 dBm in.

| corner | Pout, 900 MHz | drain efficiency, 900 MHz | Pout, 1.8 GHz | drain efficiency, 1.8 GHz |
|---|---|---|---|---|
| tt | 15.91 dBm | 42.7% | 15.62 dBm | 38.0% |
| ss_hot | 13.98 dBm | 36.2% | 13.69 dBm | 31.3% |
| ss_cold | 15.01 dBm | 44.0% | 14.89 dBm | 38.4% |
| ff_cold | 17.68 dBm | 49.3% | 16.60 dBm | 43.3% |

The total DC power at tt is 110.3 mW at 900 MHz and 133.3 mW at 1.8 GHz. Four mismatch samples at tt give down to 15.90 dBm at 900 MHz and 15.58 dBm at 1.8 GHz. These figures come from `signoff run signoff/eskdualbandpa.toml` at commit 1aa4378, with the regulator at level 15 in the path.

### Load network

The coils are lumped and off the drawn core, with Q = 10 at the band's carrier. The capacitors are the kit's MIM units.

| element | value | between | role |
|---|---|---|---|
| choke | 13.8 nH, 0.5 ohm DC | vddpa and drain | DC feed, finite at 900 MHz, absorbs the feed term |
| L2 | 3.20 nH | drain and a | series coil of the Class-E load |
| C2 | 7.0 pF, four MIM units | a and b | series capacitor and DC block |
| lnotch | 0.95 nH | b and Csw | with Csw, a notch at 3.6 GHz while M4 is on |
| Csw | 2.0 pF, four MIM units | lnotch and n4 | retunes the load for 1.8 GHz through M4 |
| M4 | 8000 um g5v0d10v5 | n4 and vss | on at 1.8 GHz (0.53 ohm), off at 900 MHz (2.9 pF), gate bypassed, drain biased from vb4 |
| ltrap, Cblk | 0.73 nH, 15.5 pF in four MIM units | n4 and vss | across M4, a zero of the branch near 2.7 GHz while M4 is off |
| Ls | 0.01 nH | b and rfout | series coil, kept near zero by the search |
| Lp | 5.54 nH | rfout and vss | shunt coil of the port's L-match |

### Harmonics

c2_switch notches the high band's second harmonic (lnotch with Csw, 3.6 GHz with M4 on) and the low band's third (the trap across M4, a zero of the branch near 2.7 GHz with M4 off). Nothing notches the low band's second harmonic, which falls on the high band's carrier. Each figure is the harmonic of v(rfout) at the 50 ohm load against the carrier, over the last ten cycles, from `signoff run signoff/eskdualbandpa.toml` at commit 1aa4378.

| corner | 2nd, 900 MHz | 3rd, 900 MHz | 2nd, 1.8 GHz | 3rd, 1.8 GHz |
|---|---|---|---|---|
| tt | -15.7 dBc | -39.6 dBc | -42.8 dBc | -35.4 dBc |
| ss_hot | -17.9 dBc | -33.1 dBc | -44.3 dBc | -34.1 dBc |
| ss_cold | -17.4 dBc | -32.8 dBc | -47.2 dBc | -33.7 dBc |
| ff_cold | -15.3 dBc | -32.4 dBc | -33.3 dBc | -36.4 dBc |

M4's drain n4 stays between 0.99 and 1.96 V at ff_cold with M4 off at 900 MHz, so its junction stays reverse-biased and its channel off, and between -0.06 and 0.06 V with M4 on at 1.8 GHz (m4_drain_min_v and m4_drain_max_v of pa_900 and pa_1800). You must filter every harmonic off the chip before an antenna, and the second harmonic of the 900 MHz band most of all.

## Power control and bursts

Each level is 2 dB below the one above, from 15 (full power, the pass device in dropout) to 0. The level table in `rtl/ramp_levels.svh` is the square law, code(n) = round(255 x 10^((n - 15) / 10)), from 8 at level 0 to 255 at level 15. The benches in this section run at tt, with the figures' commands and the commit named in each table.

### Power control

pctl_900 and pctl_1800 step the code down through levels 15, 10 and 5 to 0 in one record, as a ramp down does, and take Pout over the last ten cycles of each level (levels 10 and 5 held 250 ns, level 0 held 500 ns). `signoff sim signoff/eskdualbandpa.toml pctl_900 --corner tt --samples 0` (and pctl_1800) on the working tree of commit 1aa4378:

| level (code) | vddpa_reg, 900 MHz | Pout, 900 MHz | vddpa_reg, 1.8 GHz | Pout, 1.8 GHz |
|---|---|---|---|---|
| 15 (255) | 1.782 V | 15.93 dBm | 1.776 V | 15.62 dBm |
| 10 (81) | 0.513 V | 5.91 dBm | 0.515 V | 4.99 dBm |
| 5 (26) | 0.148 V | -4.50 dBm | 0.148 V | -5.73 dBm |
| 0 (8) | 52.5 mV | -12.19 dBm | 49.7 mV | -12.90 dBm |
| range, level 15 to level 0 | | 28.11 dB | | 28.52 dB |
| smallest fall per level | | 1.54 dB | | 1.43 dB |

With vddpa_reg near 0 V the stage still gives about -18.6 dBm at 900 MHz from the feedthrough of g1's edges (the Pout-against-code run at codes 6 to 9), so no supply gives silence; only en_pa low does. The regulator settles slowly at the lowest codes (the failure note "The regulator settles slowly at the low levels"), and the corners of this section are not run yet.

### Regulator loop

reg_loop breaks supply_reg's loop at its feedback node and injects there, with en_pa high and no carrier, at level 0 and level 14. It then steps the code from 180 to 203 and from 6 to 8 with the stage switching at 900 MHz. `signoff sim signoff/eskdualbandpa.toml reg_loop --corner CORNER --samples 0` on the working tree of commit 1aa4378:

| corner | phase margin, level 0 | phase margin, level 14 | overshoot of the steps |
|---|---|---|---|
| tt | 65.9 deg | 63.6 deg | 53.6 mV |
| ss_hot | 68.8 deg | 66.2 deg | 71.7 mV |
| ss_cold | 60.3 deg | 63.1 deg | 143.5 mV |
| ff_cold | 60.8 deg | 60.5 deg | 97.3 mV |

The loop crosses over between 0.8 and 2.1 MHz. Its compensation is 40 pF from the pass gate to vddpa_reg with about 300 ohm in series.

### Reference DAC

ramp_dac's bench sweeps all 256 codes at DC and steps the code in transient into 1 pF and 200 kohm. `signoff sim signoff/eskdualbandpa.toml ramp_dac --corner CORNER` at commit 91b3d41:

| corner | smallest step | INL | settling, ramp step and mid-scale carry | current from vdd |
|---|---|---|---|---|
| tt | 0.915 LSB | 0.053 LSB | 25.4 ns | 126 uA |
| ss_hot | 0.905 LSB | 0.060 LSB | 29.7 ns | 103 uA |
| ss_cold | 0.912 LSB | 0.073 LSB | 28.0 ns | 110 uA |
| ff_cold | 0.920 LSB | 0.066 LSB | 21.2 ns | 158 uA |

Eight mismatch samples at tt keep the smallest step between 0.553 and 0.940 LSB, so the DAC stays monotonic. Its full scale at code 255 is 0.969 of vdd at tt with the 200 kohm load.

### Burst

burst_900 and burst_1800 run ramp_ctrl in d_cosim (Icarus) with the whole circuit: one burst at level 15 with one clock cycle a step, from the DC point in its own band, tx_on from 30 ns to 1 us, in a 2.05 us record. `signoff run signoff/eskdualbandpa.toml` at commit 1aa4378, before the burst benches moved to `signoff/eskdualbandpa_burst.toml`:

| figure | 900 MHz | 1.8 GHz |
|---|---|---|
| Pout over the last ten cycles of the hold | 15.92 dBm | 15.63 dBm |
| static level 15 (pa_900 and pa_1800 at tt) | 15.91 dBm | 15.62 dBm |
| vddpa_reg where en_pa rises | 0.2 mV | 0.3 mV |
| vddpa_reg where en_pa falls | 17.6 mV | 8.3 mV |
| lag of vddpa_reg behind the code's target at half its hold value | 12.4 ns | 12.7 ns |
| M2's drain-gate, peak | 2.02 V | 3.80 V |
| worst 1.8 V pair | 1.906 V | 1.894 V |

The burst at 1.8 GHz took 18 minutes of one core at tt, and the one at 900 MHz 12 minutes. The other corners run outside CI (`make bursts` at commit dc35660, its ramp lag worked out again by scripts/burst.py at the next commit, which takes the nearest crossing so that a supply ahead of its target gives a negative lag). No row holds them yet:

| corner | hold Pout, 900 MHz / 1.8 GHz | vddpa_reg at en_pa's edges, worst | ramp lag, 900 MHz / 1.8 GHz | M2's drain-gate | worst 1.8 V pair |
|---|---|---|---|---|---|
| ss_hot | 14.01 / 13.72 dBm | 33.2 mV | 0.4 / 16.6 ns | 3.18 V | 1.821 V |
| ss_cold | 15.03 / 14.91 dBm | 11.8 mV | 0.4 / 13.3 ns | 3.29 V | 1.829 V |
| ff_cold | 17.69 / 16.60 dBm | 9.8 mV | 8.9 / 10.8 ns | 4.13 V | 2.002 V, over the limit |

At ff_cold the worst 1.8 V pair through the burst is 2.002 V in both bands, over the 1.98 V limit (signoff/pending, burst_stress_ff_cold).

### Mode changes

These runs use the burst's fixture at 900 MHz and run once, outside CI (`make modes`, working tree of commit 1aa4378):

| run | result |
|---|---|
| power-up: vdd ramps from 0 in 1 us with rst_n released at 10 ns and a burst already asked for | en_pa rises at 586 ns with vddpa_reg at 2.0 mV, vddpa_reg stays under 3.3 mV before it, and falls to 15.8 mV when en_pa falls. M2's drain-gate peaks at 2.08 V. The worst 1.8 V pair is the pass device's, from the vddpa pad to vddpa_reg, at 1.9806 V, 0.6 mV over the 1.98 V limit (signoff/pending, mode_powerup_vpair) |
| one-cycle rst_n at 980 ns, in a level-15 hold, tx_on still high | en_pa falls at once, with vddpa_reg at 1.77 V, and rises again at 1.35 us, with vddpa_reg at 3.5 mV, for a new burst. Worst pair 1.908 V |
| tx_on dropped at the fifth step of the ramp up | the code peaks at 56, the fifth step of level 15, and turns down from it. vddpa_reg peaks at 0.529 V and is 20.9 mV when en_pa falls. Worst pair 1.895 V |
| vdd at 1.71 V, vddpa at 1.89 V, en_pa low | vddpa_reg stays under 0.7 mV, worst pair 1.89 V |
| vdd at 1.89 V, vddpa at 1.71 V, en_pa low | vddpa_reg stays under 0.8 mV, worst pair 1.907 V |

## Specification

Every row of the specification and every row of the project's own is met at every corner it names, except those listed as unmet below, which stand in signoff/pending. The limits and corners are in `signoff/eskdualbandpa.limits.toml`, and the project's rows in `signoff/eskdualbandpa.toml` and `signoff/eskdualbandpa_burst.toml`. Every figure comes from `signoff run signoff/eskdualbandpa.toml` at commit 1aa4378, with the regulator at level 15 in the path.

| parameter | condition | limit | typical (tt) | worst (corner) |
|---|---|---|---|---|
| output power, 900 MHz | 0 dBm in | at least 14 dBm | 15.91 dBm | 13.98 dBm (ss_hot), unmet |
| output power, 1.8 GHz | 0 dBm in | at least 13 dBm | 15.62 dBm | 13.69 dBm (ss_hot) |
| drain efficiency, 900 MHz | 0 dBm in | at least 30% | 42.7% | 36.2% (ss_hot) |
| drain efficiency, 1.8 GHz | 0 dBm in | at least 20% | 38.0% | 31.3% (ss_hot) |
| drain efficiency, 1.8 GHz, stretch | tt | at least 30% | 38.0% | |
| shunt capacitance ratio, C_sh,L over C_sh,H | charge drawn as the drain ramps from 0.1 vdd to 2.3 vdd (M3 on) or 2.5 vdd (M3 off), over that swing | 1.8 to 2.2 | 1.973 | 1.870 (ff_cold), 2.149 (ss_cold) |
| shunt capacitance ratio under mismatch | 16 samples at tt | 1.8 to 2.2 | 1.973 | |
| drain-gate peak, g5v0d10v5, 900 MHz | 1.89 V at ff_cold | at most 5.5 V | 2.44 V | 2.76 V (ff_cold) |
| drain-gate peak, g5v0d10v5, 1.8 GHz | same | at most 5.5 V | 3.39 V | 3.90 V (ff_cold) |
| peak across any pair of a 1.8 V device, 900 MHz | same | at most 1.98 V | 1.878 V | 1.966 V (ff_cold) |
| peak across any pair of a 1.8 V device, 1.8 GHz | same | at most 1.98 V | 1.868 V | 1.958 V (ff_cold) |
| total DC power, 900 MHz | tt | at most 200 mW | 110.3 mW | |
| total DC power, 1.8 GHz | tt | at most 200 mW | 133.3 mW | |
| phase margin of the input loop | loaded by the driver | at least 45 deg | 92.4 deg | 84.3 deg (ss_cold) |
| start-up of the self-biased input | after the supply ramp | at most 1000 ns | 14 ns | 140 ns (ss_cold) |
| model Pout against the transistors, 900 MHz | tt | at most 1 dB | 0.35 dB | |
| model Pout against the transistors, 1.8 GHz | tt | at most 1 dB | 0.01 dB | |
| output power at -3 dBm in, 900 MHz | ss_hot and ss_cold | at least 14 dBm | | 13.97 dBm (ss_hot), unmet |
| output power at -3 dBm in, 1.8 GHz | ss_hot and ss_cold | at least 13 dBm | | 13.62 dBm (ss_hot) |
| drain-gate peak at +3 dBm in | both bands, ff_cold | at most 5.5 V | | 3.92 V (ff_cold) |
| peak across a 1.8 V pair at +3 dBm in | both bands, ff_cold | at most 1.98 V | | 1.967 V (ff_cold) |
| drain-gate peak through a drive stop and en_pa falling | eight phases each, 1.8 GHz | at most 5.5 V | 4.02 V | 4.31 V (ff_cold) |
| peak across a 1.8 V pair, same | same | at most 1.98 V | 1.880 V | 1.967 V (ff_cold) |
| drain-gate peak through supply ramps and en_pa under the carrier | ramps of 100 ns and 10 us | at most 5.5 V | 3.15 V | 3.65 V (ff_cold) |
| peak across a 1.8 V pair, same | same | at most 1.98 V | 2.144 V, unmet | 2.289 V (ff_cold), unmet |
| efficiency gained by M3's right state, 900 MHz | tt | at least 3 points | 3.47 points | |
| efficiency gained by M3's right state, 1.8 GHz | tt | at least 3 points | 19.5 points | |
| switching point, 900 MHz (von_ratio) | tt | at most 0.25 | 0.631, unmet | |
| switching point, 1.8 GHz (von_ratio) | tt | at most 0.25 | 0.987, unmet | |
| drain-gate peak into a VSWR of 3 | eight phases, both bands, ff_cold | at most 5.5 V | | 4.90 V (ff_cold) |
| peak across a 1.8 V pair, same | same | at most 1.98 V | | 1.992 V (ff_cold), unmet |
| 2nd harmonic, 900 MHz | every corner | at most -30 dBc | -15.7 dBc, unmet | -15.3 dBc (ff_cold) |
| 3rd harmonic, 900 MHz | every corner | at most -30 dBc | -39.6 dBc | -32.4 dBc (ff_cold) |
| 2nd harmonic, 1.8 GHz | every corner | at most -30 dBc | -42.8 dBc | -33.3 dBc (ff_cold) |
| 3rd harmonic, 1.8 GHz | every corner | at most -30 dBc | -35.4 dBc | -33.7 dBc (ss_cold) |
| phase margin of the regulator | levels 0 and 14, no carrier | at least 45 deg | 63.6 deg | 60.3 deg (ss_cold) |
| Pout from level 15 to level 0 | tt | at least 28 dB | 28.11 dB (900 MHz), 28.52 dB (1.8 GHz) | |
| smallest fall of Pout per level, levels 15, 10, 5, 0 | tt | above 0 | 1.54 dB (900 MHz), 1.43 dB (1.8 GHz) | |
| DAC's smallest step | 8 mismatch samples at tt | at least 0.1 LSB | 0.915 LSB | 0.553 LSB (sample) |
| DAC's settling after a ramp step | 1 pF and 200 kohm | at most 38 ns | 25.4 ns | 29.7 ns (ss_hot) |
| DAC's current from vdd | worst code | at most 200 uA | 126 uA | 158 uA (ff_cold) |
| burst hold Pout | level 15, tt | within 1 dB of the static figure | 15.92 dBm (900 MHz), 15.63 dBm (1.8 GHz) | |
| vddpa_reg at en_pa's edges | tt | at most 0.1 V | 17.6 mV worst | |
| stress through the burst | tt | 5.5 V and 1.98 V | 3.80 V and 1.906 V | |

A small-signal capacitance at one drain bias is another figure, and the row does not hold it.

The switching-point rows ask the switch to turn on with the drain under a quarter of its peak. With this stack Sokal's finite-Q equations put the optimum load at 8.1 and 7.8 ohm for the extracted shunt capacitance, and every network that met these rows lost the output-power rows at ss_hot. The failure note "Near-zero-voltage switching costs the Pout rows at ss_hot" has the four attempts. Three harmonic rows are met. The second harmonic at 900 MHz is unmet: every network tried that lowers it costs more Pout at 900 MHz at ss_hot than the stage has (failure note "The low band's second harmonic costs more Pout at 900 MHz than the stage has"). The regulator's pass device costs 0.044 dB at 900 MHz at ss_hot, which takes both 900 MHz output-power rows at ss_hot under 14 dBm, and two of its nodes exceed 1.98 V through the supply ramps and into the mismatched load (failure note "The regulator in the path cost four rows that were met").

## Limits of use

These are the largest stresses that the benches found at commit 1aa4378, each at its worst corner. They are not breakdown ratings. Beyond them the terminal voltages have not been simulated.

| condition | peak drain-gate, g5v0d10v5 (limit 5.5 V) | peak pair, 1.8 V devices (limit 1.98 V) | bench |
|---|---|---|---|
| +3 dBm input, both bands | 3.92 V (ff_cold) | 1.967 V (ff_cold) | pa_drive_range |
| wrong band setting, 0 dBm | 4.22 V (ff_cold) | 1.959 V (ff_cold) | crossings, see doc/crossings.md (before the harmonic notches, not rerun) |
| vdd ramps of 100 ns and 10 us with vddpa present, en_pa toggled under the carrier | 3.65 V (ff_cold) | 2.289 V (ff_cold), over the limit | pa_sequence |
| drive stopped or en_pa falling at any phase, 1.8 GHz, level 15 | 4.31 V (ff_cold) | 1.967 V (ff_cold) | pa_stop |
| load at a VSWR of 3, eight phases, both bands, 0 dBm | 4.90 V (ff_cold) | 1.992 V (ff_cold), over the limit | pa_vswr |
| one burst at level 15, fastest ramp | 3.80 V (tt) | 1.906 V (tt) | burst_900, burst_1800 |

Into a load at a VSWR of 3 the stage keeps running at every phase. Pout into the load's resistance spans 14.7 to 17.7 dBm at 900 MHz and 13.3 to 18.0 dBm at 1.8 GHz at ff_cold (pa_vswr in `signoff run` at commit 45f0275, before the regulator; tt was not rerun on this network). The lowest figure falls where the load is 30 + j40 ohm at 1.8 GHz. The load is a resistor in series with a lumped coil (Q = 30) or with MIM capacitors behind the 1 nH output bondwire. No row bounds Pout into a mismatched load.

Keep the input at or below +3 dBm, because the input level above that is not simulated. Below -3 dBm the output is not held to the specification. The driver keeps switching g1 rail to rail down to the threshold that the model bench finds (at tt -24.5 dBm at 900 MHz and -15.0 dBm at 1.8 GHz, and at worst -6.6 dBm at 1.8 GHz and ss_cold, from `make sweep` at commit 45f0275). A wrong band setting does not harm the stage at 0 dBm, but its output is not specified.

## Curves

Pout and drain efficiency against vddpa, from the model (lines, every corner) with the transistor points at 1.71, 1.8 and 1.89 V (markers, tt, vdd and vddpa together). Made by `make sweep` and `make datasheet` at commit 45f0275.

![Pout and drain efficiency against supply, 900 MHz](datasheet_supply_900.png)
![Pout and drain efficiency against supply, 1.8 GHz](datasheet_supply_1800.png)

Pout against input level, from the model. The model delivers full power above the driver's threshold and no carrier below it.

![Pout against input level](datasheet_input.png)

Pout and drain efficiency across each band, from the transistors at tt with the carrier at 0.95, 1.0 and 1.05 of the band.

![Pout and drain efficiency across each band](datasheet_band.png)

The drain and g1 in each band, at tt, from the transistors (`make datasheet` at commit 45f0275).

![drain and g1 at 900 MHz](pa_900_waveforms.png)
![drain and g1 at 1.8 GHz](pa_1800_waveforms.png)

## Model

model/eskdualbandpa_model.sv is a real-number SystemVerilog model, run in Verilator. It maps band, en, the input level (dBm into 50 ohm) and vddpa to Pout (dBm) and the power stage's DC current (mA).

The model solves the drain of a Class-E stage in periodic steady state. The switch is a conductance g(t), on for the duty cycle D of each period, that follows the stack's law

    i = (v / Ron) (1 + lambda v) / (1 + (v / (Ron Isat))^n)^(1/n)

with Ron, Isat, the knee exponent n and lambda fitted to a DC sweep of the stack. The band's shunt admittance S(k) sits in parallel, vddpa feeds the drain through R_dc, and the load network presents Z(k w) at each harmonic k from 1 to 12. At each harmonic the drain voltage V(k) satisfies

    sum over m of G(k - m) V(m) + (S(k) + Y(k)) V(k) = Y(0) vddpa d(k)

where G(n) are the Fourier coefficients of g(t), Y(k) = 1 / Z(k w), Y(0) = 1 / R_dc and d(k) is 1 at k = 0 and 0 elsewhere. In the 900 MHz band, where M3 is on, S(k) = j k w (C_sh - C3) + j k w C3 / (1 + j k w C3 R3), so C3 reaches the drain through M3's on-resistance R3. In the 1.8 GHz band S(k) = j k w C_sh. Because g(t) depends on the drain voltage, the model relaxes it over 40 solves. The fundamental into the network is P1 = 2 |V(1)|^2 Re Y(1), Pout is P1 less the network's loss at the carrier, and the stage current is Y(0) (vddpa - V(0)). With en low, or an input under the band's threshold, there is no carrier and the stage draws its idle current.

With an ideal switch, harmonics left open and Sokal's load, these equations give Sokal's Pout of 0.5768 V^2 / R, which the testbench checks within 0.05 dB (N. O. Sokal, "Class-E RF Power Amplifiers", QEX, Jan/Feb 2001). Sokal's closed-form finite-Q design equations need a loaded Q above about 1.79, while this network presents Q_out of 0.6 to 0.8, so the model solves the same drain equations at the network's own harmonic impedances.

The model bench (`signoff sim signoff/eskdualbandpa.toml model --corner tt`) takes every parameter from block simulations at the same corner and writes them to model_params.svh in its run folder. The tt values below come from `make sweep` at commit 45f0275.

| parameter | block simulation | tt |
|---|---|---|
| switch law, Ron, Isat, n and lambda | pa_core with g1 at vdd, drain swept from 0 to 1.25 vdd, benches/model_stack.sp | 2.87 ohm, 154 mA, 1.93, 0.023 per V, within 3.5% of the sweep |
| idle current, stack off with the drain at vdd | same | 2.7 nA |
| C3 and M3's on-resistance | pa_core, AC in both band states, benches/model_switch.sp | 3.09 pF and 2.41 ohm |
| C_sh, 900 MHz (M3 on) and 1.8 GHz (M3 off) | pa_core with bias_buffer over each band's own drain range, benches/shunt_cap.sp | 4.82 and 2.43 pF |
| drain range of each band | pa_900 and pa_1800 at the same corner | 0.20 to 3.89 V and 0.26 to 4.01 V |
| Z at the drain, harmonics 1 to 12, and R_dc | output_network and c2_switch with bias_buffer, AC, benches/model_network.sp | 15.9 + j15.8 and 35.4 + j14.3 ohm at the carriers, 0.50 ohm |
| network loss at the carrier | same | 1.22 and 1.18 dB |
| g1 duty cycle at 0 dBm | bias_buffer and pa_driver loaded by pa_core fed through Re Z at the carrier, benches/model_driver.sp | 0.498 and 0.522 |
| input threshold, the lowest level at which g1 swings rail to rail | same, by bisection | -24.5 and -15.0 dBm |

The bench then runs the whole circuit in both bands at the same corner and prints the model's Pout and drain-efficiency errors. The model rows are bound at tt. `make sweep` runs the same bench at every corner:

| corner | 900 MHz Pout, model | transistors | error | efficiency, model | transistors | error | 1.8 GHz Pout, model | transistors | error | efficiency, model | transistors | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.26 dBm | 15.94 dBm | 0.31 dB | 46.1% | 43.5% | 2.6 pts | 15.62 dBm | 15.61 dBm | 0.02 dB | 38.0% | 38.1% | 0.1 pts |
| ss_hot | 14.44 dBm | 14.03 dBm | 0.41 dB | 39.8% | 37.0% | 2.8 pts | 14.10 dBm | 13.69 dBm | 0.40 dB | 33.6% | 31.4% | 2.2 pts |
| ss_cold | 15.41 dBm | 15.04 dBm | 0.38 dB | 46.5% | 44.9% | 1.6 pts | 15.30 dBm | 14.89 dBm | 0.41 dB | 38.4% | 38.4% | 0.0 pts |
| ff_cold | 17.87 dBm | 17.72 dBm | 0.15 dB | 52.6% | 50.1% | 2.6 pts | 16.32 dBm | 16.59 dBm | 0.27 dB | 42.1% | 43.1% | 0.9 pts |

The model reads drain efficiency up to 3 points high at 900 MHz, because it has one node where the stack has two. The failure note "The model reads drain efficiency about 3 points high at 900 MHz" gives the analysis. Its figures are a guide to trends over supply and input level, and the transistor rows remain the reference.

## Layout

pa_core covers 312.0 x 141.1 um (44,020 um^2). `layout/pa_core.tcl` draws it from the kit's device generators. From the bottom edge up, it holds the ground bus, the g1 strap, six columns of M1 with M2 stacked directly above, the cascode-gate rail, the row of cascode decoupling, and the upper half with C3, M3 and M3's gate bypass. C3 is ten equal MIM units in a row with a dummy at each end, centred over the strap that joins their top plates to the drain bus. M3 is six equal units in a row above C3. Every MOS unit's guard ring carries metal1 all round and is tied to the ground sheets at both side walls. `signoff run signoff/pa_core.toml` at commit 3d1c15e finds no DRC error and an LVS match.

![pa_core layout](pa_core_layout.png)

| port | layer and place |
|---|---|
| drain | metal5, both side edges, on a metal4 and metal5 bus over the M2 row |
| g1 | metal2, the centre of the bottom edge, a 10 um metal1 and metal2 feed into the g1 strap |
| vss | metal4, the bottom edge under each column, where the level above takes ground along the whole edge |
| vdd | metal2, left edge, into the cascode gate resistor |
| g3 | metal2, right edge, into M3's gate resistor |
| vb3 | metal2, left edge, into the C3-M3 bias resistor |

The probed inner nets cg, mid, n3 and gate3 are labelled on the rail, the mid tie, the n3 bus and the M3 gate rail.

### Straps

The extraction carries capacitance only, so the wiring is drawn for negligible resistance and `make layout` prints each strap's resistance and current density from the drawn geometry. It stops if any strap or via row is over the kit's electromigration limit (sky130_fd_sc_hd__nom.tlef, average at 90 C). The straps are sized for the stack's 60 mA DC and 150 mA peak, for M1's gate current of 90 mA peak, and for C3's 60 mA peak. The main ones from the run at commit 3d1c15e are:

| strap | layers | R (ohm) | current (mA) | kit's limit (mA) |
|---|---|---|---|---|
| g1 feed, 10 um | metal1 and metal2 | 0.041 | 90 peak | 122 RMS |
| g1 strap, 8 um, one column | metal1 and metal2 | 0.371 | 45 peak | 98 RMS |
| cascode-gate rail, 10 um, one column | metal2 | 0.594 | 40 peak | 61 RMS |
| drain bus, 10.2 um, one column | metal4 and metal5 | 0.083 | 30 DC, 75 peak | 173 average, 380 RMS |
| mid sheet, one column | metal3 | 0.010 | 10 DC, 25 peak | 185 average, 404 RMS |
| M1 source riser, one column | metal3 | 0.016 | 10 DC, 25 peak | 194 average, 426 RMS |
| ground bus, 6 um, one column | metal3 and metal4 | 0.186 | 30 DC, 75 peak | 82 average, 179 RMS |
| side riser, bus to the decoupling strap | metal3 to metal5 | 0.146 | 50 peak | 179 RMS under the drain bus |
| decoupling ground plane, edge to centre | metal5 | 0.076 | 20 peak | 1256 RMS |
| C3 strap, drain bus to the bank | metal5 | 0.136 | 60 peak | 313 RMS |
| n3 bus, centre to end | metal3 | 0.677 | 30 peak | 75 RMS |
| M2 drain via3 and via4, one column | 264 and 84 cuts | | 10 DC | 127 and 209 |
| M1 and M2 band via1, one column | 140 to 145 cuts | | 10 DC | 41 to 42 |

Each strip of the stack's units carries metal1 over 80% of its length from its own band's end, which keeps the coupling between strips of opposite nets lower than full cover would. The strip's uncovered end of length u reaches its metal through li1 (12.8 ohm/sq, 0.17 um wide) and adds 12.8 u^3 / (3 W^2 0.17) ohm to a strip of width W. For the stack's 5 um strips (u = 1 um) that is 1.0 ohm a strip, and over 168 strips on each of the stack's four sides 0.024 ohm in series with the stack. For M3's 10 um strips it is 0.05 ohm in series with M3's 2.7 ohm.

The strap report works from the drawn metal alone. `make wires` takes the wiring's resistance from Magic's RC extraction of the flattened core, solved at DC for each of the stack's nets (1 A shared by the stack's terminals on the net, the port at 0 V, the mean terminal voltage read as the effective resistance). At commit 1dcbc74 it reads 0.124 ohm for vss, 0.179 ohm for the drain and 1.605 ohm for the cascode gate, and g1 keeps the strap report's 0.227 ohm because extresist leaves a net of gates out. With these in series at the ports, Pout at ss_hot moves by -0.151 dB at 900 MHz (13.874 dBm) and -0.198 dB at 1.8 GHz (13.490 dBm), over the 0.1 dB that the wiring is allowed. 0.115 ohm of the ground path lies in M1's contacted source strips, under the straps (signoff/pending, wiring_run and pout_900_with_wiring).

### Area

The drawn core covers 44,020 um^2. `python3 scripts/area.py --core-um2 44020` at commit 45f0275 estimates the other blocks from their schematics, with each device's footprint as drawn in pa_core (guard rings and MIM spacing included) and 25% more for wiring. The coils, the choke and the bondwires are off chip.

| block | area (um^2) |
|---|---|
| pa_core, drawn | 44,020 |
| bias_buffer | 15,330 |
| pa_driver, most of it the 360 pF of decoupling | 238,600 |
| c2_switch, with the trap's 16 pF of Cblk | 31,050 |
| output_network, C2 | 5,130 |
| whole IP | 334,130 (0.33 mm^2) |

## Not signed off

- The release run (`signoff run signoff/eskdualbandpa.toml --release` at commit 48c2a4e) ends "SIGNOFF FAIL eskdualbandpa (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals", because zvs_900 and zvs_1800 stand open.
- The 1.95 V aim for every 1.8 V pair at ff_cold is missed (signoff/pending, vpair_margin_ff_cold).
- With the regulator in the path, Pout at 900 MHz at ss_hot is 13.98 dBm at 0 dBm in and 13.97 dBm at -3 dBm in, under the 14 dBm rows, and the 1.98 V pair limit is missed through the supply ramps (2.289 V) and into a VSWR of 3 (1.992 V) at ff_cold (signoff/pending, pout_900, pout_900_low_drive, vpair_lv_sequence, vpair_lv_vswr).
- The power-up run of `make modes` peaks at 1.9806 V across the pass device at tt (signoff/pending, mode_powerup_vpair).
- Power control and the bursts are a first cut at tt. The bursts' figures at the other corners are printed but held by no row, and at ff_cold their worst 1.8 V pair is 2.002 V. The power-control figures at the other corners, a stop at level 14, the level table's calibration (signoff/pending, level_table_calibration), ramp_ctrl's OpenROAD flow and its reset test in signoff are not run. supply_reg, ramp_dac and c2_switch are not drawn.
- The model takes no account of the regulator, the DAC or the code.
- The second harmonic at 900 MHz is -15.3 dBc at worst against the row's -30 dBc (signoff/pending, h2_900).
- With the wiring's resistance from Magic's RC extraction in (`make wires`), Pout at 900 MHz at ss_hot is 13.874 dBm, under the 14 dBm row that the capacitance-only extraction meets at 14.03 dBm, and the wiring costs 0.151 and 0.198 dB against the 0.1 dB allowed (signoff/pending, pout_900_with_wiring and wiring_run).
- The kit's antenna and density rules are not run on pa_core. The DRC run checks every other rule.
- Wire resistance is not in the signoff runs, because Magic's RC extraction of pa_core is too large to simulate. `make wires` lumps its DC solve per net into the whole circuit instead.
- Only pa_core is drawn. The other blocks are judged as schematics with estimated wire loads, and their area is an estimate.
- The crossings of process, passives, supply and temperature run outside CI (`make crossings`, doc/crossings.md), and were not rerun on the network with the harmonic notches. At the two crossings with hot transistors and low MIM the shunt ratio is about 1.84, inside the row's limit but closer than 0.05 to it.
