# The regulator in the path cost four rows that were met

## Symptom
`signoff run signoff/eskdualbandpa.toml` at commit 1aa4378, the first with supply_reg, ramp_dac and the held logic in every whole-circuit bench, missed four rows that the run at commit 45f0275 met:

| row | before | with the regulator | at |
|---|---|---|---|
| pout_900 | 14.03 dBm | 13.981 dBm (at least 14) | ss_hot |
| pout_900_low_drive | 14.01 dBm | 13.968 dBm (at least 14) | ss_hot |
| vpair_lv_sequence | 1.961 V | 2.289 V (at most 1.98) | ff_cold, and over 2.05 V at every corner |
| vpair_lv_vswr | 1.968 V | 1.992 V (at most 1.98) | ff_cold |

## Cause
The pass device's drop costs 0.044 dB at 900 MHz at ss_hot, where the harmonic notches had left 0.025 dB of margin. A copy of pa_sequence at ff_cold that printed every pair over 1.97 V named boost_up, the node between the regulator's up-boost switch and its current source, at 2.289 V to vss: with both nfets off while vdd ramps, nothing holds it. The same copy gives 2.098 V from the vddpa pad to vddpa_reg, across the pass device, when en_pa falls for 30 ns under the carrier and the pull-down takes vddpa_reg to vss while the bond loop lifts the pad.

## Still open
All four stand in signoff/pending. The Pout rows need the margin of the failure note "Retuning the load network does not buy 0.3 dB of Pout margin at 900 MHz", which no network found. The stress rows need boost_up held while the boost is off, and the pull-down on vddpa_reg slowed so that vddpa_reg follows the pad down after a stop rather than falling ahead of it. Neither is built.
