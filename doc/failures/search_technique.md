# The harmonic search lost the technique row at 900 MHz

## Symptom
The first network search that scored the harmonics (`scripts/classe.py --tune` on the extracted core, with the notch coil and trap in c2_switch) ended at a choke of 29.9 nH, L2 of 2.90 nH and C2 of 6.5 pF. It met every Pout, efficiency and stress row, and the second harmonic at 900 MHz fell from -16 to -20 dBc at worst. But `signoff run signoff/eskdualbandpa.toml` failed technique_900: drain efficiency at 900 MHz at tt was 3.1 points lower with M3 on than with M3 held off, where the row asks for 3 points more.

## Cause
The search's score did not hold the technique row. Lowering C2 moved the 900 MHz load from 18 + j17 to 22 + j13 ohm. The higher R with less reactance suits the smaller shunt capacitance of M3 off, so switching C3 in no longer pays at 900 MHz. The network before that search, found on a linear model, gave only 1.5 points, so it missed the row too (`signoff sim signoff/eskdualbandpa.toml technique --corner tt` on each).

## Fix
The search runs a seventh case, pa_900 at tt on the technique bench's top level with M3 held off, and the score takes 10 for each point of the gain under 4 points (the row's 3 points and one of margin). whole_circuit() in classe.py runs that case from the same deck as pa_900, with benches/technique_top.inc in place of the top level. The landed network is the result of that search.
