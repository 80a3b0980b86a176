# The tanh switch law read the stack's knee high

## Symptom
With the switch law i = Isat tanh(v / (Ron Isat)), the model gave 15.17 dBm at 900 MHz and ss_hot against 14.33 dBm on the transistors, and its drain efficiency was 7.8 points high there (6.2 points at tt). Between 0.2 and 1 V the law read the stack's current 6 to 9% high (112 mA against 103 mA at 0.4 V and tt), which is where the drain sits while the switch is on.

## Cause
The tanh law has one shape for every stack. The stack's current bends more slowly into saturation and then keeps rising, from 143 mA at 1 V to 166 mA at 3 V at tt, because M2's source moves with the current and its channel shortens. A law fitted at two points (Ron at 50 mV and Isat at vdd) cannot follow both.

## Fix
The switch now follows

    i = (v / Ron) (1 + lambda v) / (1 + (v / (Ron Isat))^n)^(1/n)

and the model bench fits Ron, Isat, n and lambda to a DC sweep of pa_core with g1 at vdd and the drain from 0 to 1.25 vdd (benches/model_stack.sp). The fit stays within 2% from 0.1 V up, and within 3.8% down to the first point at 22 mV, at every corner. The bench fails if the fit misses any point by more than 5%. At ss_hot this change alone took the 900 MHz error to 0.52 dB and 5.9 points.
