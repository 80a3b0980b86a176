# Drawing pa_core

## Symptom
The first extractions of pa_core failed LVS, and then gave a shunt ratio of 1.67 at tt against 1.98 on the schematic.

## Cause
Four problems came up:
- Magic's device generators paint over a cell that is already loaded. If you run the script a second time, longer diffusion is left behind and W comes out 3% wide.
- The generator's metal1 runs the whole length of every source and drain strip. Neighbouring strips and the poly fingers then couple the drain to mid (273 fF) and n3 to vss (314 fF), which raises the high-band shunt capacitance far more than the low band's.
- If you stack M2 on M1 unit by unit, you get six separate mid nets, and netgen refuses to merge the parallel devices against the schematic's one mid.
- Magic applies the MIM spacing rule (capm.11, 1.34 um) between plates of the same net, and forbids via2 within 0.1 um of a MIM edge (capm.8).

## Fix
The script deletes each device cell before it generates it. Each strip's metal1 covers only the 40% of the strip under its own strap band (generator options viadrn and viasrc), which cut drain to mid to 118 fF and n3 to vss to 174 fF, and the drain bus is metal4 over the M2 drain band. A metal2 strap joins the six mid nets. The C3 bank keeps 1.2 um between units and dummies and 2 um between capacitor rows. The wiring still adds about 0.4 pF at the drain, so C3 was re-centred on the extraction (nine units of 11.7 um).

These are the figures of the first layout, which has since been redrawn for its wiring's resistance (see the note on the first drawn core's wiring).
