# Pout at 1.8 GHz fell short at ss_hot

## Symptom
With the network searched at tt alone and M4 at 4000 um, the whole circuit gave 15.41 dBm at tt but only 12.25 dBm at ss_hot in the 1.8 GHz band, against 13 dBm.

## Cause
The stack's Ron x W at ss and 85 C is 6947 ohm um against 4978 at tt, and the network that was best at tt lost most of its margin at ss_hot. M4 carried 74 mA rms at 1.8 GHz and dissipated a sizeable share of the output power.

## Fix
M4 was doubled to 8000 um, and the network search now scores the smaller margin over tt and ss_hot in both bands. The search moved Csw to 3.46 pF and Lp to 7.77 nH. After this change the whole circuit gave 13.67 dBm and 28.4% at ss_hot, and M4's drain no longer swings below ground in the low band.

The Csw, Lp and Pout figures in this note are those of that time, and you will find the present network in the README.
