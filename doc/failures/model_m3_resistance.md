# The model left out M3's series resistance

## Symptom
With the fitted switch law in place, the model still read the drain efficiency 5.9 points high at 900 MHz and ss_hot, while the 1.8 GHz band agreed within 0.1 point.

## Cause
In the low band C3 reaches the drain through M3, which is on, and the model took C3 as a lossless part of C_sh. M3's on-resistance (2.4 ohm at tt, 3.4 ohm at ss_hot) carries C3's current at the carrier and at every harmonic, about 30 mA at the carrier. In the whole circuit at tt, M3 dissipates 2.2 mW of the 86 mW that the stage draws. M3 is off in the high band, so that band did not show it.

## Fix
In the 900 MHz band the model splits C_sh into C_sh - C3 at the drain and C3 in series with R3. benches/model_switch.sp runs pa_core in AC at 900 MHz in both band states and reads the drain current and C3's bottom plate (n3). The change of drain current between the states, over the change of n3, gives C3, and n3 over C3's current gives R3. At tt the model's loss in R3 is 2.18 mW against 2.22 mW in the whole circuit. At ss_hot the 900 MHz error fell to 0.38 dB and 3.4 points.
