# The shunt ratio spreads wider than the window's inner part

## Symptom
On the redrawn core the shunt ratio spans about 0.31 over the four corners and the five crossings together, from 1.835 at ss_hot_rc_low to 2.149 at ss_cold (`signoff run signoff/eskdualbandpa.toml` and `make crossings` at commit 3d1c15e). The window that keeps 0.05 from each end of 1.8 to 2.2 is only 0.30 wide, so no choice of C3 holds every corner and every crossing inside it.

## Cause
C3 is MIM, and the kit's MIM corners move its capacitance by about 13% (2.0 fF/um^2 by 11.5%, and the plate edge by 0.095 um), while the rest of the shunt capacitance is the stack's junction and channel charge, which does not follow them. The ratio moves by about 0.55 times the relative change of C3 against the junctions, so the MIM corners alone spread it by about 0.26. Hot junctions lower it by a further 0.03 to 0.05.

## Fix
C3 is centred so that the four CI corners keep 0.05 from each end (1.87 to 2.15). The crossings with hot transistors and low MIM (ff_hot_low, ss_hot_rc_low) then sit at about 1.84, inside the row's limit of 1.8 but 0.04 from it. A smaller spread needs part of the fixed shunt capacitance to be MIM as well, which raises C_sh in both bands and needs the network retuned.
