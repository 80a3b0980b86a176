# Disabled with the carrier on

## Symptom
In the first cut, holding en low under the 0 dBm carrier left the input node at 2.47 V to vss at ff_cold. At en's falling edge the stack node of the NAND in pa_driver floated 0.2 V below vss, which put 2.12 V across the device that x drives.

## Cause
While disabled, the park device held x at vdd. The feedback resistor then lifted the input node to vdd, and the carrier rode on top of it. In the NAND, the device gated by en_drv opened while x kept toggling. Nothing then held the node between the two series devices, and x's edges pumped it below vss. The first hold devices (w = 1 on the stack, w = 2 on n1) were too weak, and x's edges still kicked both nodes above vdd.

## Fix
The input inverter stays biased while disabled (its foot is always on and the park device is gone), and the enable gates the driver only. You pay for this in disabled supply current (338 uA at tt against 59 uA before). In pa_driver, a pfet of w = 4 holds the stack node at vdd while disabled, and the pull-up of n1 is widened from 2 to 16. pa_sequence holds en low under the carrier and raises it again, and pa_stop drops en at eight phases of a cycle.

The widths in this note are those of that time. The note on the drive stop and disable at their worst phase gives n1's pull-up as it is now.
