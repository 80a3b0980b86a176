# Ripple on the M4 gate overstressed its driver

## Symptom
With the first c2_switch (a 2 pF bypass on g4, driven straight from a 3 um inverter in bias_buffer), pa_900 at tt gave vpair_lv_max_v = 2.09 V. The worst pair was vdd against g4, which dipped to -0.29 V.

## Cause
M4 was then 4000 um wide, so its Cgd was near 1 pF. In the low band M4 is off and its drain swings from -0.3 to 3.8 V. That charge lands through Cgd on the gate net, which the 1.8 V inverter holds low.

## Fix
A 10 kohm poly resistor now separates each 1.8 V gate driver (g3, g4) from the high-voltage gate, and the bypass is placed on the gate side (8 pF on M4 and 6 pF on M3). The gate still moves by about 0.2 V, but only the g5v0d10v5 device and the MIM see it. At tt vpair_lv_max_v fell to 1.90 V.

The widths and figures in this note are those of that time.
