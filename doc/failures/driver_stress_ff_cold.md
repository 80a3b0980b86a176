# The driver's inner nodes stay above 1.95 V at ff_cold

## Symptom
The worst 1.8 V pair at ff_cold was en_drv against vss at 1.963 V. After en_drv was given a 1 pF bypass to vdd it peaks at 1.907 V, but every vpair figure at ff_cold is still 1.953 to 1.960 V (`signoff run signoff/eskdualbandpa.toml` at commit 3d1c15e), against the 1.95 V aimed for and the 1.98 V limit. The worst pairs are now pa_driver's inner nodes against vss: n3 at 900 MHz, n2 at 1.8 GHz and n1 at +3 dBm in.

## Cause
Each driver stage kicks its output above vdd through the gate-drain capacitance of the stage it drives. When n2 rises, n3 is still held high by xp3, which is turning off, and xp3's and xn3's Cgd push n3 about 46 mV above the local vdd. The local vdd itself rides about 16 mV above 1.89 V, because the ground bounce of the output current drives the vdd bondwires into the 360 pF of decoupling.

## Attempts
Each was run at ff_cold in pa_900 and pa_1800, the third and fourth also in pa_drive_range, pa_stop and pa_sequence. The first three ran on the earlier core (copies of commit f5a948e), the fourth on the redrawn one (a copy of the working tree before commit 3d1c15e).
- 0.5 pF of MIM from n3 to vdd, or to vss, took 900 MHz to 1.951 to 1.954 V and left 1.8 GHz at 1.954 to 1.955 V.
- xp2 narrowed from 66 to 48 um gave 1.952 V at 1.8 GHz and 1.955 V at 900 MHz.
- 0.2 pF on n2 and 0.5 pF on n3 left pa_drive_range at 1.961 V (n1 then the worst) and cost 2 to 3 points of efficiency at ss_hot.
- 360 pF more of thin-oxide decoupling in pa_driver took pa_900 to 1.953 V and left the others at 1.954 to 1.960 V.

## Fix
Not made. Every local cure moved the worst pair to the next stage, and the supply ripple needs several times the decoupling to fall. The aim stands open as vpair_margin_ff_cold in signoff/pending, and the limit of 1.98 V is met with 20 mV to spare.
