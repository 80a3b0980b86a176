# The generator's ring vias broke DRC at the corners

## Symptom
With the guard-ring vias of the kit's MOS generator on all four sides at full coverage (viagb, viagt, viagl and viagr at 100), DRC reported mcon spacing and metal1 width errors at every ring corner of the M1, M2 and M3 units, 96 to 144 of each (`signoff run signoff/pa_core.toml --only drc` on the working tree before commit 35043b9).

## Cause
At full coverage the side contacts and the top and bottom contacts of the ring overlap at the corners.

## Fix
The top and bottom sides of each ring are drawn at 90% coverage and the left and right sides at 100%. The layout script then closes the ring's metal1 at the four corners (ring_corners), so the ring carries metal all round without a corner contact.
