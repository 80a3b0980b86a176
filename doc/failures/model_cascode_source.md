# The model reads drain efficiency about 3 points high at 900 MHz

## Symptom
After the switch law was fitted and M3's resistance added, the model reads drain efficiency 2.4 to 3.5 points high at 900 MHz over the four corners, while Pout agrees within 0.4 dB and the 1.8 GHz band within 1.7 points. At tt the stack dissipates 26.5 mW in the whole circuit and 23.3 mW in the model.

## Cause
The model has one node, the drain. The stack has a second one, mid, between M1 and M2, with about 2.1 pF on it (AC at tt with mid at 1.36 V). When M1 turns off, the drain current runs on into mid through M2 until mid reaches about 1 V, and at the next turn-on M1 dumps that charge to ground. You can see it in pa_900 at tt: the stack still draws 85 mA a sixtieth of a period after g1 has fallen through vdd / 2, where the model draws 39 mA. As a trial, 1.5 pF added from mid to vss in pa_core cost the whole circuit 1.37 points at 900 MHz, and the model, given the C_sh that shunt_cap then measured, only 0.21 points.

## Fix
Not made. A trial outside the project solved the same drain equations with mid as a second node (M1 as a switched resistor, M2 fitted to a DC sweep over its gate voltage, 2.3 pF on mid). It brought the 900 MHz efficiency error at tt to 1.1 points, but raised the Pout error to 0.33 dB at 900 MHz and 0.27 dB at 1.8 GHz, because the switch then conducts for longer after each falling edge of g1. A second trial, which also followed g1's edges in M1, left the 1.8 GHz efficiency 1.7 to 2.6 points high. Until the model gains that node and its gate edges, read its 900 MHz efficiency as about 3 points high.
