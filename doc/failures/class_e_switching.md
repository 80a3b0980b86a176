# Near-zero-voltage switching costs the Pout rows at ss_hot

## Symptom
You can tune the network so that the switch turns on near zero drain voltage in either band, but not while Pout at ss_hot stays above the specification's 14 dBm (900 MHz) and 13 dBm (1.8 GHz). The zvs_900 and zvs_1800 rows (von_ratio at most 0.25 at tt) therefore stay open after the four attempts below. The landed network is the best one found that meets every binding row, and you will find it in signoff/pending with its von_ratio.

## Cause
The switch loss of a Class-E stage is set by the stack's Ron times its shunt capacitance, and is about 1.365 Ron / R at the optimum R. When the attempts below were made, the 1680 um stack's shunt capacitance on the schematic was 3.3 pF and 1.7 pF for the two states of C3, so the optimum R was 12 to 13 ohm in both bands. At that R the switch alone loses 30 to 36% at tt and over 40% at ss_hot, and the L-match to 50 ohm and L2 lose another 30 to 40% in coils of Q = 10. On the redrawn core's extraction the shunt capacitance is 4.79 and 2.42 pF at tt (shunt_cap at commit 3d1c15e), and Sokal's equations put the optimum at 8.1 ohm (900 MHz, Q_out 2) and 7.8 ohm (1.8 GHz, Q_out 4) with an ideal choke, which moves the region further from what the Pout rows allow.

Nominal Class-E switching, with zero voltage and zero slope at turn-on, needs a peak switch current of about 9 V omega C_sh, which the stack cannot carry at these carriers. Its saturation current Isat is 155 mA at tt (110 mA at ss_hot), so the highest frequency at which it can is f_max = Isat / (56.5 C_sh V), 368 MHz with M3 on and 719 MHz with M3 off at tt, with Isat about 0.41 of the needed peak in both bands. Widening the stack scales Isat and C_sh together, and the shunt-ratio window holds omega C_sh equal in both bands, so no width moves f_max. A finite DC feed halves the needed peak and still leaves f_max below both carriers. Only turn-on at zero voltage without zero slope is left, which attempt 4 tried.

Note also that the stack's charge is strongly nonlinear. Near zero drain voltage the capacitance is several times its mean, so the last volt before turn-on discharges slowly and the drain reaches zero only with R at or below the optimum. If you narrow the stack, R rises and the coil losses fall, but the same Ron x C sets the switch loss and Pout falls with 1/R.

## Attempts
The first three attempts ran the whole circuit on the schematic in the pa_900 and pa_1800 decks, with the network values put into the cells and the figures taken from scripts/pout.py. The networks and figures below are those of the design at the time of each attempt.
1. Sokal's finite-Q network at R = 12 ohm (C2 6.99 pF, Ls 0.68 nH, Csw 6.52 pF, Lp 2.92 nH, L2 4.24 nH), as solved by the first sizing script. It gave von_ratio 0.16 (900 MHz) and 0.17 (1.8 GHz) at tt, but Pout was 12.05 and 9.32 dBm with 25% and 11% drain efficiency at ss_hot.
2. Drain impedance targets with the 1680 um stack, with R from 10 to 25 ohm, X from 0.8 R to 1.8 R and L2 from 3 to 7 nH. Each target was solved for C2, Ls, Csw and Lp by the linear model of the network and run at tt. von_ratio stays at or below 0.25 only for R of 13 ohm or less. The best at 900 MHz (R = 13 ohm, X = 1.8 R, L2 = 3 nH) gave von_ratio 0.21 and 15.07 dBm at tt, and 13.35 dBm at ss_hot. The best at 1.8 GHz (R = 13 ohm, X = 1.4 R, L2 = 5 nH) gave von_ratio 0.17 and 14.18 dBm at 26% at tt, with 22 mW of the 100 mW stage power lost in L2.
3. A 1120 um stack with five C3 units (shunt ratio 2.05 at tt, C_sh,H 1.1 pF) and the same targets. Switching reached von_ratio 0.19 to 0.20 at R = 14 to 17 ohm, but Pout was 13.38 dBm at 900 MHz and 11.79 dBm at 1.8 GHz already at tt.
4. The region that an idealised search found for turn-on at zero drain voltage without zero slope: R = 24 ohm, X/R = 1.2 at 900 MHz and 1.8 at 1.8 GHz, and a finite DC feed of omega L / R = 1.5 in the low band (a 6.37 nH choke). The drain targets were solved for C2, Ls, Lp and Csw by the linear model of `scripts/classe.py` with L2 at 2.46, 4 and 6 nH, and each network was run on the whole circuit with the extracted core at tt and ss_hot (copies of the cells at commit c41ac67). von_ratio came out at 0.80 to 0.81 at 900 MHz and 0.93 to 0.99 at 1.8 GHz at tt, worse than the landed network, and Pout at ss_hot was 13.45 to 13.51 dBm at 900 MHz and 11.25 to 11.80 dBm at 1.8 GHz, below both rows. The idealised search left out the stack's nonlinear charge, g1's edges and coil loss, and at transistor level the charge near zero volts keeps the drain from reaching zero before g1 rises.

A gate drive with its duty cycle set from 0.3 to 0.5 was also tried, as a trial only, with an ideal pulse in place of pa_driver. It moved neither figure enough, and a duty cycle of 0.5 gave the same result as pa_driver.

## Fix
The network is searched with von_ratio as the goal and the binding rows as constraints (`scripts/classe.py --tune`, with the extracted core's wiring). The search lowered L2 to 2.46 nH and the choke to 21.1 nH, which absorbs the choke's feed term. It keeps near-Class-E operation at 900 MHz, where the switched capacitor now earns its place, and the technique bench shows the right state of M3 gaining in both bands. The L2 and choke values above are those of that search, and you will find the figures of the landed network in the README. The network search now also scores the harmonics of both bands (see the failure note on the harmonic filter). With the notch coil and trap in c2_switch it moved the choke to 13.8 nH and L2 to 3.20 nH, and C2 was then set to 7.0 pF (failure note on the harmonic filter). von_ratio at tt is 0.638 at 900 MHz and 0.994 at 1.8 GHz on that network, against 0.567 and 0.937 without the notches (`signoff run signoff/eskdualbandpa.toml` at commit 45f0275). A first search whose score weighted the harmonics three times as much went to a 29.9 nH choke and 6.5 pF of C2, with von_ratio 0.85 at 900 MHz, and lost the technique row.
