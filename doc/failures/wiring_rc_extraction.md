# The wiring run from the RC extraction costs twice the hand ladders

## Symptom
`make wires` now takes pa_core's wiring resistance from Magic's RC extraction of the flattened core (scripts/pa_core_rc.tcl), solved at DC one net at a time: 1 A shared equally by the stack's terminals on the net, the net's port held at 0 V, and the mean terminal voltage read as the effective resistance. At commit 49ff6bb the solve gives 0.124 ohm for vss (M1's sources), 0.179 ohm for the drain (M2's drains) and 1.605 ohm for the cascode gate (M2's gates). Magic's extresist leaves g1 out, since that net reaches gates only, so g1 keeps the strap report's 0.227 ohm. Lumped in series at each port of the merged extraction, Pout at ss_hot moves from 14.025 to 13.874 dBm at 900 MHz (-0.151 dB) and from 13.688 to 13.490 dBm at 1.8 GHz (-0.198 dB). The hand ladders had given -0.076 and -0.057 dB, and the limit of the wiring run is 0.1 dB.

Taking one net at a time (scratch runs on the same tree) splits the cost as follows:

| net | 900 MHz (dB) | 1.8 GHz (dB) |
|---|---|---|
| vss | -0.109 | -0.118 |
| drain | -0.044 | -0.045 |
| cascode gate | +0.001 | -0.035 |
| g1 | 0.000 | -0.001 |

## Cause
The ground path is the largest part, and nearly all of it lies inside M1's own strips. With the M1 source bands (metal2 and metal3) also held at 0 V, the solve still reads 0.115 ohm, so the bands, risers and ground bus add only 0.009 ohm. The rest is the contacted diffusion of each source strip as the kit's device generator draws it: n+ diffusion at 120 ohm/sq from the channel to the contacts, licon at 185 ohm a cut, and li1 at 12.8 ohm/sq to the strip's metal1. The stack's 174 source strips, each about 30 ohm from its terminal to its band, add up to 0.12 ohm. The hand ladder modelled the straps above the bands and the uncovered li1 of each strip, and so read about half.

## Attempts
1. Full metal1 over every M1 source strip (the generator's viadrn at 100 in place of 80, scratch layout): vss falls from 0.1237 to 0.1179 ohm, about 0.005 dB, and the metal1 beside each mid strip raises mid's coupling, which the shunt ratio pays for. It was not kept.
2. Wider risers and bus: the solve with the bands held at 0 V bounds what any strap above the bands can buy at 0.009 ohm, under 0.01 dB. No layout was drawn for it.
3. The resistance that is left scales with the source strips' length over their count, so only a stack of shorter fingers (more strips for the same width) lowers it. That changes M1's layout, its gate charge and the drain's shunt capacitance, and it is not drawn yet.

The wiring run stays at -0.151 and -0.198 dB, and signoff/pending lists it.
