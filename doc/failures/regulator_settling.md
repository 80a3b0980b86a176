# The regulator settles slowly at the low levels

## Symptom
pctl_900 first held each level's code from the DC point for 200 ns. With the regulator's first cut, level 5 had not settled (Pout moved 0.46 dB between the last two 10-cycle windows) and level 0 ended with vddpa_reg at -6 mV against a vref of 56 mV. The first cut's loop crossed over at 0.3 to 1 MHz and its pass gate slewed at about 1.2 V/us, so the stage's start pulled vddpa_reg down and the loop took microseconds to bring it back. Pout against the code, from 255 stepped down to each code at 100 ns (`make levels`, at commit 1aa4378), still does not settle within 500 ns at codes 10 to 23: Pout is still rising by 0.13 to 0.30 dB a 10-cycle window at the end of the record. At codes 6 to 9 vddpa_reg is still under 5 mV after 500 ns, and Pout sits near the feedthrough floor of -18.6 dBm.

## Cause
The loop is compensated by 40 pF from the pass gate to vddpa_reg, and at the sink's 100 uA the output pole leaves the crossover at 0.8 to 2.1 MHz at every corner. Near the target the error is small, the amplifier's output stage moves the gate at a fraction of its 100 uA, and the pass device in weak inversion needs about 60 mV of gate for each decade of current. A step down in the code also lets the choke's current pull vddpa_reg below vss for a while, and the pass device must come back from fully off.

## Attempts
1. Records of 200 ns and then 300 ns from the DC point at each level: levels 5 and 0 did not settle.
2. The slew boost trips at 0.75 of a side's resting current in place of 0.6, so at an error of about 55 mV in place of 90 mV at vddpa_reg. Level 5 then settled in 300 ns and level 0 moved 0.105 dB in its last window. The loop keeps 60 to 69 degrees of phase margin at every corner, and the code-step overshoot rose to 54 to 143 mV.
3. A smaller compensation capacitor (20 pF and 12 pF) crossed over at up to 4.7 MHz but left 44 and 29 degrees at ff_cold.
4. The power-control benches step the code down through levels 15, 10 and 5 to 0 in one record, as a ramp down does, holding levels 10 and 5 for 250 ns and level 0 for 500 ns. At tt every level settles, and the range is 28.11 dB at 900 MHz and 28.52 dB at 1.8 GHz.

## Still open
The level table stays the square law, because the Pout-against-code run cannot calibrate the codes of levels 0 to 4 while they do not settle (signoff/pending, level_table_calibration). A loop that settles within a ramp step at the low levels needs the amplifier's bias to follow the load, or a larger minimum current in the pass device, and neither is built.
