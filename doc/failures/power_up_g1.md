# g1 high while vdd ramps up

## Symptom
With vddpa present, en tied to vdd and no input, a 100 ns ramp of vdd drove g1 high for 28 ns near vdd = 1.3 V at ff_cold. M1 drew 134 mA, and when it opened the drain flew up to 7.91 V drain-gate on M2.

## Cause
The offset that holds g1 low with no input is a ratio of the input inverter against the NAND in pa_driver. Below about Vtn + |Vtp| neither gate switches properly, and the chain rests with g1 at vdd from 0.85 V (ss_hot) to 1.38 V (ss_cold). During a fast ramp the input node also lags its self-bias point by the ramp rate times Rf C, which lifts x by about 0.5 V.

A supply detector that asserts below that level does not help. The first one (a pfet diode into a resistor, sensed by an nfet against a weak pfet load) asserted at 0.9 to 1.15 V, because the sense nfet's leakage won at low vdd, and g1 then went high in the 10 us ramp.

## Fix
bias_buffer holds en_drv low until a detector of two diodes in series (pfet, 100 kohm, nfet, mirrored into 2 Mohm) conducts. It trips 0.12 to 0.3 V above the level where the offset takes hold, and below 1.6 V at every corner. Its rising edge is delayed by about 100 ns (150 kohm and 1 pF) so that the input inverter can settle, and the undelayed flag disables the driver at once when vdd falls. Bench pa_sequence ramps vdd in 100 ns and in 10 us with and without the carrier, and the rows vdg_hv_sequence and vpair_lv_sequence bound the stress over every record.
