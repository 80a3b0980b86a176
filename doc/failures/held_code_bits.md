# The held code bits drove junk into the DAC

## Symptom
The first runs of the whole circuit with the regulator in the path drove the code pins from B sources written as `v = {bit expression}*v(vdd)`. code0 came out near -202 V and code7 near 1 V, so vref was about 0.9 V at code 255, and codes 203 and 255 gave the same supply. Every figure of those first runs was taken at the wrong code.

## Cause
ngspice pastes a brace expression into a B source's expression as text, so the bit's expression and the multiplication that follows it were parsed together.

## Fix
Each bit's expression is put in parentheses, `v = ({bit expression})*v(vdd)`, in benches/pa_logic_held.inc, benches/pctl_stairs.inc and the code steps of benches/reg_loop.sp. An operating point at code 255 then gives every bit at vdd and vref at 0.97 of vdd.
