# Supply ringing at ff_cold overstressed the driver

## Symptom
With 120 pF across the driver supply and two vdd bondwires, vpair_lv_max_v was 2.014 V at 900 MHz and 1.993 V at 1.8 GHz at ff_cold, against 1.98 V. The worst pairs were the driver's inner nodes n1 and n3 against the rails, at the start of the drive.

## Cause
The bondwires (0.5 nH) and the decoupling resonated near 650 MHz, close to the 900 MHz carrier, so the on-chip supply rang to 1.95 V in steady state and 1.97 V at the start. The inner nodes overshoot the supply by about 45 mV on the kick from the next stage, and at 1.89 V there is only 90 mV to spare.

## Fix
The decoupling is now 360 pF (18 MIM units of 20 pF), which moves the resonance near 380 MHz, well below the carrier. Widening stage 3 of the driver was tried first and did not help. With 360 pF vpair_lv_max_v fell to 1.955 V and 1.959 V at ff_cold.

The vpair_lv_max_v figures in this note are those of that time, and the design review gives the present ones.
