# Retuning the load network does not buy 0.3 dB of Pout margin at 900 MHz

## Symptom
With the harmonic notches, pa_core's wiring from the RC extraction and the regulator's pass device in the path, Pout at ss_hot must keep 0.3 dB over the rows, so 14.30 dBm at 900 MHz and 13.30 dBm at 1.8 GHz. On the wired core from `make wires` at commit 2254add, with the pass device stood in for by a resistor between the vddpa pin and the choke (0.32 ohm at ss_hot, 0.26 ohm at tt and ss_cold, 0.22 ohm at ff_cold), the landed network gives 13.826 dBm and 13.445 dBm. The 1.8 GHz band keeps its margin, and the 900 MHz band is 0.47 dB short. The runs were whole-circuit runs of copies of pa_900, pa_1800 and the technique bench's top level, made by scratch scripts outside the project (305 runs).

## Cause
A linear model of the network puts its efficiency at 900 MHz at 0.756. Lp takes 12.2% of the drain's power, L2 7.2% and the choke 4.4%, all at the coils' Q of 10. With the drain impedances of both bands held where they are, no choke from 8 to 40 nH and no L2 from 1.6 to 4.0 nH lifts that efficiency above 0.776. Pout can therefore only come from another drain impedance at 900 MHz, and every value that moves it trades about 0.06 dB of Pout at ss_hot for a point of technique_900 (at least 3 points at tt, 3.40 on this setup).

## Attempts
Each attempt's best point that keeps technique_900 at 3 points or more, run at all four corners:

| figure | landed | 1: drain impedance | 2: sensitivities and a constrained step | 3: choke from 8 to 30 nH |
|---|---|---|---|---|
| choke, L2, C2 | 13.79 nH, 3.198 nH, 7.00 pF | 13.79 nH, 3.198 nH, 7.054 pF | 14.22 nH, 2.916 nH, 7.337 pF | 20.0 nH, 3.198 nH, 7.416 pF |
| Lp, Csw | 5.545 nH, 2.010 pF | 5.590 nH, 2.005 pF | 5.911 nH, 1.759 pF | 5.065 nH, 2.010 pF |
| Pout at 900 MHz, ss_hot | 13.826 dBm | 13.831 dBm | 13.946 dBm | 13.795 dBm |
| Pout at 1.8 GHz, ss_hot | 13.445 dBm | 13.451 dBm | 13.607 dBm | 13.396 dBm |
| technique_900 at tt | 3.40 pts | 3.37 pts | 3.23 pts | 3.50 pts |
| worst h3_900 and h2_1800 | -31.7 and -32.4 dBc | -31.6 and -32.3 dBc | -21.3 and -22.4 dBc (ff_cold) | -32.2 and -32.4 dBc |

1. The drain impedance at 900 MHz was set from 12 to 26 ohm and from j10 to j22 ohm, with C2, Lp, Csw and Ls solved by the linear model. A lower resistance loses Pout (13.19 dBm at 12 ohm). A higher one gains about 0.07 dB an ohm and loses about a point of technique_900 an ohm, so the row is gone before 0.1 dB is bought (14.02 dBm at 24 ohm with technique_900 at -4.8 points).
2. Three rounds of whole-circuit sensitivities of the eight network values, each followed by the step with the best predicted Pout at 900 MHz under technique_900 of 3.1 points, the Pout and efficiency rows and the harmonics at tt and ss_hot. A smaller Csw gives technique_900 back at almost no Pout, and the step spent that on Lp and the choke. The best point reached 13.946 dBm, but its notches moved 6 to 13% and it loses h3_900 and h2_1800 at ff_cold, where the search did not look.
3. A finite-DC-feed choke of 8 nH costs technique_900 at the same drain impedance, and a choke of 20 or 30 nH saves its parallel loss but needs a larger ratio from Lp, which costs as much.

With the technique row and the 1.8 GHz band both set aside, C2 and Lp re-solved for 22 + j14 ohm with L2 at 2.6 nH and a 20 nH choke reach 14.076 dBm at 900 MHz, with 12.966 dBm at 1.8 GHz. So 14.30 dBm is out of reach through the network's values at Q = 10. A coil of higher Q for Lp or L2 (a bondwire at Q = 30), or less resistance in the pass device and the core's wiring, would change the loss, and neither is built. signoff/pending lists the margin with its best figure.
