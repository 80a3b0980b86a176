# Sokal's load at 18 ohm gave too little power

## Symptom
The first cut sized the network for Sokal's finite-Q load at R = 18 ohm with a 1120 um stack. With an ideal 40 ps gate drive at tt the stage gave 12.9 dBm (32.6%) at 900 MHz and 11.2 dBm (18.6%) at 1.8 GHz, against 14 and 13 dBm. Lowering R with the same stack made it worse.

## Cause
The stack's on-resistance at tt (4.4 ohm at 1120 um) is a quarter of R. The drain stays near 1 V through the on phase, so the drain current is well under the lossless value. Sokal's load assumes a near-ideal switch, so it is no longer the optimum. If you lower R alone, C_sh is left too small for the new R.

## Fix
The stack was widened to 1680 um together with M3 and C3, which keeps the shunt ratio and moves R to 12 ohm. The network was then retuned by simulation from Sokal's values (`scripts/classe.py --tune`, a coordinate search over C2, Ls, Csw and Lp with the real pa_core and c2_switch). With the ideal drive at tt the tuned network gave 15.75 dBm (41.2%) at 900 MHz and 15.0 dBm (28.8%) at 1.8 GHz.

The figures in this note are those of the first cut and of its first tuned network.
