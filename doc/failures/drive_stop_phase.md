# Drive stop and disable at their worst phase

## Symptom
The first pa_stop stopped the drive at a zero crossing of the source. Stopping it 0.7 of a period later gave 5.1 V drain-gate on M2 and up to 5.5 V on M3 at ff_cold, with the 47 nH choke. Once the stop and the fall of en were swept over a cycle, the largest voltage across the terminals of a 1.8 V device was 1.992 V at ff_cold. It fell on n1 of pa_driver against vss, during the en-fall sweep. These figures are those of the 47 nH choke and the 16 um pull-up on n1.

## Cause
If you stop the drive late in the cycle, the last g1 pulse is truncated into a runt, and the drain then rings freely on the energy that the choke holds.

The overshoot on n1 has two causes. While disabled, x keeps toggling under the carrier and kicks n1 above vdd through the Cgd of the NAND's x devices, against what was then a 16 um pull-up. When en_drv switches, the held stack node keeps the NAND's pull-down off for a moment, so the Miller kick of xp1a (w = 30) lifts n1 about 75 mV above vdd.

## Fix
The retuned network's choke (21.1 nH) stores less energy, and the drive-stop peak fell well below 5.5 V. n1's pull-up in pa_driver is now 48 um. en_drv's buffer in bias_buffer was halved so that en_drv's edges take about 1 ns, which gives the stack node time to drain before the pull-up lets go. On the schematic at ff_cold the pair peak is 1.967 V.

Damping six of the driver's decoupling units with 100 ohm was tried and made it worse (1.982 V), because it removed more capacitance than it added loss.

pa_stop sweeps eight stop phases and eight en-fall phases, and the rows vdg_hv_drive_stop and vpair_lv_drive_stop take the worst.
