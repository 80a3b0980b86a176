# The decoupling and M3 returned to ground the long way round

## Symptom
The first runs of `make wires` on the redrawn core, on the working tree before commit 35043b9, moved Pout at ss_hot by -0.101 dB at 900 MHz and -0.080 dB at 1.8 GHz, over the 0.1 dB allowed. Taking the straps in groups showed that the risers and straps of the upper half cost 0.046 dB at 900 MHz, more than the drain bus (0.031 dB) or the stack's own sheets (0.023 dB).

## Cause
The cascode decoupling, C3 and M3 sit above the stack, and their ground can only reach the bottom edge round the sides. The side risers were 5 um of metal3 and the straps 4 um, so C3's current returned through about 0.8 ohm in series with M3's 2.7 ohm, before the straps' own length is counted.

## Fix
The side risers are 12 um of metal3 and metal4, with metal5 above the drain bus, the straps are 5 and 6 um of metal3 and metal4, and a metal5 ground plane covers both halves of the decoupling row. `make wires` then gave -0.074 and -0.054 dB, and -0.076 and -0.057 dB at commit 3d1c15e after C3 was centred.
