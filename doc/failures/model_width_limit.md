# Devices over 1010 um fail to simulate

## Symptom
If you draw a device wider than 1010 um as one instance, ngspice will not simulate it. The first pa_core netlist drew M1 and M2 as one instance each, 1120 um wide with 224 fingers, and ngspice stopped with "could not find a valid modelname" on M1.

## Cause
The kit's nfet_01v8 and nfet_g5v0d10v5 models are binned on the instance's total width, and the largest bin ends at 1.01 mm. The finger count does not enter the bin choice, so more fingers do not help.

## Fix
Every wide device is drawn as repeated unit instances. M1 and M2 are six units of 280 um, M3 is six units of 260 um and M4 is eight units of 500 um. The layout draws the same units, so the netlist and the matched array agree.

The unit count of M4 is that of the time, before M4 was doubled (see the note on Pout at 1.8 GHz at ss_hot).
