# Supply regulator

supply_reg sits between the vddpa pad and the choke of output_network and sets the switching stage's supply from the ramp DAC's reference. Its pass device is a 20 mm pfet_01v8 of L 0.25 um from vddpa to vddpa_reg. A current-mirror amplifier compares the reference with the output, each divided by three on matched poly dividers, and drives the pass gate. A 40 pF capacitor in series with about 300 ohm, from the gate to vddpa_reg, compensates the loop. At the top code a detector pulls the gate to vss and the pass device is in dropout.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vddpa | supply | vddpa pad | input supply, and the pad side of the decoupling |
| vddpa_reg | output | | regulated supply to the choke |
| vref | input | vdd | reference from the ramp DAC, about vdd x code / 256 less 1 to 3% |
| en_pa | input | vdd | enable; low holds the pass device off and pulls vddpa_reg to vss |
| reg_low | output | vdd | high while vddpa_reg is below about 60 to 80 mV |
| vdd, vss | supply | | bias, amplifier input stage, detector and the low-output flag |

## Operation

Both dividers end on a common foot of about 0.4 V rather than on vss. The foot's level cancels between the two inputs, and it keeps the lvt input pair out of triode at level 0. The feedback divider is fed through a 2 kohm and 1 pF filter, because the weak-inversion pair would otherwise rectify the carrier's ripple on vddpa_reg into an offset.

The pair runs at 20 uA. Each side's current is mirrored ten times onto the gate, the reference side through a pfet mirror on vddpa, so the gate reaches vddpa whatever vdd is. The quiescent output stage carries 100 uA. For large errors each side's current is also compared with 0.6 of its rest value. A side that falls below it (an error of about 90 mV or more at vddpa_reg) switches on a boost: 1.5 mA pulling the gate down, or 150 uA into the up mirror, which gives 1.5 mA pulling it up. Near the operating point the boost is off and does not change the loop.

The detector compares vref with 0.93 of vdd on an nfet pair. Level 14 (code 203) sits near 0.79 of vdd and code 255 near 0.97, so only codes from about 243 up trip it. While it is tripped and en_pa is high, an nfet holds the gate at vss and the up path is opened, so nothing fights the pull-down. When the code falls, the pull-down releases within a few ns and the up boost lifts the gate.

While en_pa is low, or while vdd is still down, a pfet ties the gate to vddpa and a g5v0d10v5 nfet pulls vddpa_reg to vss. A MOS sink of about 100 uA loads vddpa_reg at all times.

The decoupling is mostly at the pad: 420 pF bare and 380 pF through about 1 ohm of poly. vddpa_reg has 15 pF of its own, since the stage already puts most of the output's capacitance there and every pF at vddpa_reg lowers the output pole at 100 uA.

The loop can be broken at vfb, a 0 V source between vddpa_reg and the feedback filter. It has no effect in normal runs.

## Loop bench

benches/reg_loop.sp runs on the top level with the project's pads and held logic. Run it from the project root after `make extract`:

```
signoff sim signoff/eskdualbandpa.toml reg_loop --corner tt --samples 0 --out build/sim/reg_loop
```

The AC cases hold code 8 (level 0) and code 203 (level 14) with en_pa high and the carrier off. They set `alter @v.xdut.xreg.vfb[acmag] = 1` and take the loop gain as -v(vddpa_reg) / v(xdut.xreg.sense). The two steps run with a 0 dBm carrier at 900 MHz in the low band, from code 180 to 203 and from 6 to 8, at 200 ns. The codes reach the DAC through a copy of the held logic's 500 ohm drive with 200 ps edges, and the held drive itself is set to 1 Gohm for these runs. Every step figure is read on vddpa_reg averaged over whole carrier cycles. settle_level14_ns is the time after the step at which the average last leaves 0.5% of its value over the last 20 ns. Note that this end value is itself still moving, so the figure is a lower bound. The bench takes about 2 minutes at tt.

## Figures

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| phase margin, level 0 (deg) | 66.1 | 69.1 | 61.0 | 61.2 |
| crossover, level 0 (MHz) | 1.08 | 0.76 | 0.96 | 1.61 |
| phase margin, level 14 (deg) | 64.4 | 66.9 | 63.8 | 61.5 |
| crossover, level 14 (MHz) | 1.43 | 1.03 | 1.14 | 2.10 |
| overshoot, code 180 to 203 (mV) | 0.64 | 1.57 | 1.27 | 1.22 |
| overshoot, code 6 to 8 (mV) | 1.27 | 1.06 | 0.90 | 1.36 |
| settle_level14_ns | 180 | 180 | 176 | 164 |
| vddpa_reg 180 to 200 ns after the stage starts, code 180 (V) | 1.213 | 1.130 | 1.147 | 1.290 |
| vddpa_reg 180 to 200 ns after the step to 203 (V) | 1.367 | 1.274 | 1.285 | 1.454 |
| vddpa_reg 180 to 200 ns after the step to 8 (mV) | 10.6 | -1.2 | 2.9 | 29.2 |

With no carrier at tt the output is 62.3 mV at code 8 and 1.421 V at code 203 against a vref of 59.7 mV and 1.418 V. At code 255 the gate is at 23 uV and vddpa_reg at 1.79995 V.

Whole circuit at tt, level 15:

| figure | 900 MHz | 1.8 GHz |
|---|---|---|
| Pout (dBm) | 15.91 | 15.62 |
| drain efficiency (%) | 42.7 | 38.0 |
| worst 1.8 V pair (V) | 1.877 | 1.868 |

pctl_900 at tt: level 15 settles at 15.91 dBm (vddpa_reg 1.782 V) and level 10 at 5.91 dBm (0.513 V). Level 5 is not settled in its 200 ns record (Pout moves 0.46 dB between the last two 10-cycle windows), so the script prints no range or step. Level 0 ends at -18.69 dBm with vddpa_reg at -6 mV.

A drive stop and en falling at level 15, ff_cold, 1.8 GHz (pa_stop): M2's drain-gate peaks at 4.31 V, and the worst 1.8 V pair at 2.018 V, above the 1.98 V limit. With the probe list of the first cut the same run reads 1.967 V, so the excess is on a pair of a device added in this cut, and it is not yet located. Raising the bare pad capacitance to 490 pF left it at 2.018 V.

## Limits of this cut

- The loop is slow with the stage switching. The Miller capacitor sets the crossover at 0.8 to 2.1 MHz across the corners at every load, and at 100 uA the output pole (the pass device's 3 mS against the stage's capacitance) leaves no room for more. A code step or the stage's start therefore settles with a time constant near 110 ns, and 200 ns after the step at level 14 the output is still about 50 mV below the reference. Load-dependent bias of the amplifier would raise the loaded crossover without touching the light-load case.
- At levels 0 and 5 with the stage switching, the output falls far below the reference after the stage starts and has not recovered by the end of the record.
- The 1.8 V pair limit is missed in pa_stop at ff_cold (2.018 V), see above.
- The stage's ripple on vddpa_reg at level 14 is about 0.38 V peak to peak with 15 pF at the output (read at tt before the 300 ohm and the feedback filter were added).
