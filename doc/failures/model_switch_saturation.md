# The model's ideal switch reads Pout high

## Symptom
The first model took the stack as a resistor (Ron = 2.96 ohm at 50 mV) switched on for half of each period. At tt it gave 17.07 dBm at 900 MHz against 16.18 dBm on the transistors, 0.9 dB high, and 16.16 dBm against 15.84 dBm at 1.8 GHz. These are the figures of that first model.

## Cause
The stack saturates. With g1 at vdd, M2's source rises with the current, so its gate drive falls, and the stack's current rises only from 143 to 166 mA as the drain goes from 1 to 3 V at tt. The switch of a Class-E stage at this power must carry a peak near three times the 48 mA supply current, so it runs into that limit every cycle. In the whole-circuit bench an ideal switch of 2.96 ohm with a linear 4.14 pF in place of pa_core gave 16.94 dBm. Adding pa_core with g1 held low beside the ideal switch, so that its nonlinear capacitance was present, left it at 16.94 dBm. Raising the ideal switch to 4.5 ohm brought it to 16.20 dBm.

## Fix
The model's switch follows i = Isat tanh(v / (Ron Isat)), and benches/model_stack.sp measures both parameters on pa_core: Ron at 50 mV and Isat as the stack's current with the drain at vdd. If you change the stack, rerun the model bench rather than the resistance alone. The model now reads within 0.51 dB (900 MHz) and 0.04 dB (1.8 GHz) at tt, and within 0.84 dB at every corner (`make sweep`).

The tanh law of this note has since given way to a fitted law, as the note on the switch law's knee explains, and the errors above are those of the tanh law.
