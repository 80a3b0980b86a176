# The first whole circuit fell short at 1.8 GHz

## Symptom
The first whole-circuit run at tt gave 12.4 dBm and 15.5% at 1.8 GHz, against 15.0 dBm and 28.8% from the same stage driven by an ideal 40 ps pulse. g1 rose in about 150 ps, and the on-chip vdd swung between 1.3 and 2.3 V.

## Cause
The driver was sized for a 1000 um switch, but the stage had grown to 1680 um. There was no decoupling on vdd, so the driver's edge current flowed through the 1 nH vdd bondwire.

## Fix
The last stage was widened to 1008 um (PMOS, two units) and 354 um (NMOS), and stage 3 was scaled to match. pa_driver carries MIM decoupling across its supply (now 360 pF, see the note on supply ringing), and the benches bond vdd with two wires. After this change the whole circuit gave 15.4 dBm and 30.2% at 1.8 GHz at tt.

The power and efficiency figures in this note are those of that time.
