# Supply regulator

supply_reg sits between the vddpa pad and the choke of output_network and sets the switching stage's supply from the ramp DAC's reference. Its pass device is a 20 mm pfet_01v8 of L 0.25 um from vddpa to vddpa_reg. A current-mirror amplifier compares the reference with the output, each divided by three on matched poly dividers, and drives the pass gate. A 47 pF capacitor across the pass device (gate to vddpa_reg) compensates the loop. At level 15 (code 255) the loop holds the gate at vss and the pass device is in dropout.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vddpa | supply | vddpa pad | input supply, and the pad side of the decoupling |
| vddpa_reg | output | | regulated supply to the choke |
| vref | input | vdd | reference from the ramp DAC, vdd x code / 256 |
| en_pa | input | vdd | enable; low holds the pass device off and pulls vddpa_reg to vss |
| reg_low | output | vdd | high while vddpa_reg is below about 60 to 80 mV |
| vdd, vss | supply | | bias, amplifier input stage and the low-output flag |

## Operation

Both dividers end on a common foot of about 0.4 V rather than on vss. The foot's level cancels between the two inputs, and it keeps the lvt input pair out of triode at level 0, where the output is near 59 mV. A long pfet_01v8 needs about 1.2 V of gate drive at these currents, so every analog pfet other than the pass device is lvt.

The output stage runs from vddpa, so the gate reaches vddpa whatever vdd is. While en_pa is low, or while vdd is still down, a pfet ties the gate to vddpa and a g5v0d10v5 nfet pulls vddpa_reg to vss. A MOS sink of about 100 uA loads vddpa_reg at all times, so the pass device keeps about 2 mS of transconductance with no carrier.

The decoupling is split between the pad (380 pF bare and 380 pF through about 1 ohm of poly) and vddpa_reg (95 pF). With the stage's 35 to 45 ohm, the output side's time constant is about 4 ns.

The loop can be broken at vfb, a 0 V source between vddpa_reg and the divider's input. It has no effect in normal runs. benches/reg_loop.sp sets its AC magnitude with `alter @v.xdut.xreg.vfb[acmag] = 1` and takes the loop gain as -v(vddpa_reg) / v(xdut.xreg.sense), the returned voltage over the injected side's.

## Figures

Schematic runs with `signoff sim` on a scratch configuration that lists supply_reg as a cell. The AC cases use the project's cells (pa_core from its extraction) with en_pa high and no carrier; the code step uses a stand-in stage (choke, V / 35 ohm with a 900 MHz swing) and bond wires.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| phase margin, level 0 (deg) | 72.0 | 74.3 | 66.5 | 67.9 |
| crossover, level 0 (MHz) | 0.49 | 0.34 | 0.43 | 0.74 |
| phase margin, level 14 (deg) | 67.0 | 68.8 | 66.1 | 64.6 |
| crossover, level 14 (MHz) | 0.66 | 0.47 | 0.51 | 0.98 |
| phase margin from the closed-loop response, level 0 / 14 (deg) | 72.0 / 67.0 | 74.5 / 68.8 | 66.5 / 66.1 | 67.8 / 64.5 |
| output at level 0, no carrier (mV), against vref | 58.7 / 59.2 | 62.3 / 55.8 | 52.9 / 55.6 | 54.3 / 62.7 |
| step overshoot, codes 161 to 203 and 0 to 8 (mV) | 0.01 | 0 | 0 | 0 |
| quiescent current, level 0, no carrier (uA) | 200 | 166 | 144 | 245 |
| sink current at 35 / 59 mV (uA) | 69 / 89 | 54 / 73 | 54 / 65 | 87 / 108 |
| reg_low threshold (mV) | 68 | 81 | 64 | 58 |
| vddpa_reg with en_pa low (mV) | 0.07 | 0.08 | 0.04 | 0.06 |

Whole circuit at tt, level 15, with the regulator in the path (the record starts with the gate at vss):

| figure | 900 MHz | 1.8 GHz |
|---|---|---|
| Pout (dBm) | 15.91 (15.94 without the regulator) | 15.62 (15.61 without) |
| pass device drop (mV) | 13.7 | 14.5 |
| worst 1.8 V pair of the regulator (V) | 1.862 | 1.868 |

A drive stop at level 15, ff_cold, 1.8 GHz, eight stop phases: vddpa_reg peaks at 1.954 V (1.867 V before the stop), and the regulator's worst 1.8 V pair is vddpa_reg to vss at 1.968 V. The rest of the circuit's worst pair is 1.955 V and M2's drain-gate 4.31 V.

## Limits of this cut

- The gate slews at about 1.2 V/us (100 uA of pull into 81 pF), not 1 V in one 38 ns step, so at the fastest ramp the output lags the code by several steps. The crossover is 0.34 to 0.98 MHz.
- With the stand-in stage switching at tt, the output settles 18 mV below the reference at level 14 and 12 mV below at level 0; the level table, calibrated at tt, absorbs the typical part only.
- At level 0 with no carrier the output is off its reference by up to 8 mV across the corners (ff_cold).
- The code step and the stop use a stand-in for the stage and a copy of the top level; the burst benches will replace both.
