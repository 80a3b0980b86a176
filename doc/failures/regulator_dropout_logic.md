# The dropout detector's logic put 2 V across its own devices

## Symptom
With the dropout detector in supply_reg, pa_stop at ff_cold printed 2.018 V for the worst 1.8 V pair, over the 1.98 V limit, and burst_900 and burst_1800 at tt printed 1.979 and 1.992 V (`signoff sim` on the working tree before commit 1aa4378). A copy of each bench that printed every pair over 1.9 V named the pairs: det_high to vss in pa_stop, and drop_b to drop_mid, across the upper nfet of the NAND that combined det_high with en_pa, in the bursts.

## Cause
Both nodes floated while en_pa was low. det_high is the output of a common-source stage with a 10 uA load, and with the detector's bias switched off it was held by nothing, so drop_b's edge coupled it above vdd. The NAND's stack node drop_mid was left floating when both its nfets were off, and en_pa's falling edge coupled it below vss through the lower nfet, while drop_b sat at vdd.

## Fix
An nfet on en_b holds det_high at vss while en_pa is low. Since det_high is then low whenever en_pa is, an inverter on det_high gives the AND with en_pa, and the NAND and its stack node are gone. pa_stop at ff_cold then prints 1.967 V, from vddpa_reg to vss, and the copies of the burst benches at tt print no pair over 1.906 V (900 MHz) and none over 1.9 V (1.8 GHz).
