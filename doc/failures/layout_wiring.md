# The first drawn core's wiring would have cost the Pout rows

## Symptom
The first pa_core layout passed DRC, LVS and every row on its extraction. Worked out by hand from its GDS, its wiring told another story. The cascode gate cg was one metal1 bar 0.4 um high and 301 um long, fed at one end through four via1 cuts, so the first column saw 12.9 ohm and each further column 14.8 ohm more. With that ladder added to copies of pa_900 and pa_1800, Pout at ss_hot fell to 13.84 and 11.73 dBm. M1's gate bus (metal1, 2.5 um, fed at one end) added 6.2 ohm weighted to the driver's 1.9 ohm. The drain bus (metal4, 4 um) could carry 27 mA DC against the stack's 60 mA. With every ladder in and the ports connected only at their labels, Pout at ss_hot was 12.74 and 10.73 dBm. These are the figures of that layout, as the review of the landed design in the design review (rows 21 to 23) worked them out.

## Cause
The extraction carries capacitance only, so no signoff check could see wire resistance. The layout was drawn for low capacitance at the drain, and its straps were sized by eye.

## Fix
pa_core was redrawn (see the layout section of the datasheet). The changes are:
- the cascode-gate rail is 10 um of metal2 over every M2 gate bar, with its 20 pF decoupling in a row right above it;
- g1 runs on an 8 um metal1 and metal2 strap fed at the centre, and every M1 unit is gated at both ends;
- the drain bus is metal4 and metal5 over the M2 row, out to both side edges;
- ground runs along the whole bottom edge, with a riser under every M1 column.

The layout script prints each strap's resistance and current density from the drawn geometry, and it stops if a strap is over the kit's limit. `make wires` runs pa_900 and pa_1800 at ss_hot with those resistances as ladders.
