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

The pair runs at 20 uA. Each side's current is mirrored ten times onto the gate, the reference side through a pfet mirror on vddpa, so the gate reaches vddpa whatever vdd is. The quiescent output stage carries 100 uA. For large errors each side's current is also compared with 0.75 of its rest value. A side that falls below it (an error of about 55 mV or more at vddpa_reg) switches on a boost: 1.5 mA pulling the gate down, or 150 uA into the up mirror, which gives 1.5 mA pulling it up. Near the operating point the boost is off and does not change the loop.

The detector compares vref with 0.93 of vdd on an nfet pair. Level 14 (code 203) sits near 0.79 of vdd and code 255 near 0.97, so only codes from about 243 up trip it. While it is tripped, an nfet holds the gate at vss and the up path is opened, so nothing fights the pull-down. Its output is held low while en_pa is low, so one inverter on it gives the AND with en_pa. When the code falls, the pull-down releases within a few ns and the up boost lifts the gate.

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

`signoff sim signoff/eskdualbandpa.toml reg_loop --corner CORNER --samples 0` on the working tree of commit 1aa4378:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| phase margin, level 0 (deg) | 65.9 | 68.8 | 60.3 | 60.8 |
| phase margin, level 14 (deg) | 63.6 | 66.2 | 63.1 | 60.5 |
| overshoot of the code steps (mV) | 53.6 | 71.7 | 143.5 | 97.3 |

The loop crosses over between 0.8 and 2.1 MHz. At code 255 the gate sits at vss and the pass device drops about 14 mV at the stage's 51 to 53 mA at tt. The power-control and burst figures are in the datasheet.

## Limits of this cut

- The loop settles slowly at the lowest codes with the stage switching, see the failure note "The regulator settles slowly at the low levels". The power-control benches hold level 0 for 500 ns for that reason, and the level table stays the square law.
- A stop at level 14 and the corners of the burst are not run in CI.
- At power-up with a burst already asked for, the pass device's drain-source reaches 1.9806 V at tt, 0.6 mV over the 1.98 V limit.
