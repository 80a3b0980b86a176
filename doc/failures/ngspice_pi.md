# Coil losses failed to evaluate

## Symptom
If you write a coil's series resistance as {2*pi*fband*L/10}, as output_network first did, ngspice stops with "Undefined parameter [pi]".

## Cause
ngspice defines pi in expressions only in some compatibility modes, and the sign-off runs do not select one.

## Fix
Write 6.2832 for 2 pi, as the expressions in the cells do.
