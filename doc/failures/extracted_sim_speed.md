# Whole-circuit runs on the extraction were slow

## Symptom
With pa_core taken from Magic's extraction, pa_900 at tt ran for 177 s against 9 s on the schematic, and a pa_sequence record did not finish in 15 minutes. At that rate CI would have run far past its 30-minute aim.

## Cause
Magic writes every 5 um finger as its own device, about 1000 MOS for pa_core, where the schematic has 18 units. If you merge fingers with the kit's `mult` parameter alone, the netlist runs but gives a tenth of the current. The kit's device subcircuits use `mult` only in their mismatch term, so ngspice silently drops the copies.

## Fix
`make extract` runs signoff's extraction and then scripts/merge_fingers.py, which merges devices with the same model, nets, w and l into one instance with `mult=N m=N`. `m` makes the copies, and `mult` scales the mismatch so that one draw stands for N fingers. The whole-circuit configuration signs off on the merged netlist (its `extracted` key). Against the plain extraction, shunt_cap, pa_900 and pa_1800 at tt agree within 5e-6 in the ratio and 1 uV in the stress figures, and pa_900 runs in 14 s.
