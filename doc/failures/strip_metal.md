# Full strip metal raised the drain's coupling, partial metal its resistance

## Symptom
Generated with the kit's defaults, every source and drain strip of the stack carries metal1 over its whole 5 um. On the redrawn core that raised drain to mid by about 50 fF and n3 to vss by about 50 fF, and the shunt ratio fell by about 0.04 (extractions and shunt_cap at tt, on the working tree before commit 35043b9). The first layout had cut the strip metal to 40% of each strip for the same reason, but then each strip's far end reached its metal through 3 um of li1 (12.8 ohm/sq, 0.17 um wide). That is about 25 ohm a strip, and about 0.6 ohm in series with the stack over its four sides, against the stack's 2.8 ohm.

## Cause
The li1 under a strip collects current along its whole length, so the uncovered end of length u adds 12.8 u^3 / (3 W^2 0.17) ohm to a strip of width W. The resistance falls as the cube of u, while the coupling falls only as the overlap between strips of opposite nets.

## Fix
Each strip's metal1 covers 80% of it from its own band's end (the generator's viadrn and viasrc at 80). The uncovered end is then 1 um on the stack's 5 um strips, or 1.0 ohm a strip and 0.024 ohm over the stack's four sides, which is under the 0.05 ohm allowed. On M3's 10 um strips it is 0.05 ohm in series with M3's 2.7 ohm. The layout script prints both figures with the strap report.
