# The low band's second harmonic costs more Pout at 900 MHz than the stage has

## Symptom
The unfiltered network presented a high-pass L-match at the port (series C2, shunt Lp), so the harmonics passed to the load: -15.8 and -17.5 dBc at 900 MHz and -10.7 and -29.6 dBc at 1.8 GHz at tt, and -14.7 to -8.8 dBc at worst (`signoff sim` of pa_900 and pa_1800 at each corner, commit f0ad5e9). The rows h2_900, h3_900, h2_1800 and h3_1800 ask for at most -30 dBc at every corner.

The landed network adds a notch coil in series with Csw and a trap across M4 in c2_switch. It meets h3_900, h2_1800 and h3_1800 at every corner, with -31.8, -32.0 and -34.1 dBc at worst. The second harmonic at 900 MHz is still -15.9 dBc at tt and -15.4 dBc at ff_cold (`signoff run signoff/eskdualbandpa.toml` on the commit that added the notches). Every network tried that brings it lower costs more Pout at 900 MHz at ss_hot than the 0.26 dB that the stage had to spare, so h2_900 stands in signoff/pending.

## Cause
- The low band's second harmonic falls on the high band's carrier, so its notch must leave the circuit in the high band, and it must sit where the drain's harmonic current flows to the load. With the notch at node b, the load sees the notch's residual resistance against the series branch L2 and C2. Every coil has Q = 10, so the notch keeps several ohms, and the series branch at 1.8 GHz (about j19 ohm with L2 of 2.46 nH) resonates with the drain's 4.8 pF of shunt capacitance, which raises the current through it.
- A deeper rejection needs more series reactance (a larger L2) or a lower-resistance notch. A larger L2 costs coil loss at 900 MHz. The stage cannot buy that loss back with a lower load resistance. With the unfiltered network re-solved for R = 12 and 10 ohm at 900 MHz, Pout at ss_hot fell to 13.67 and 13.15 dBm, against 14.26 dBm at 16.6 ohm. The stack is at its Pout optimum near 16.6 + j17.8 ohm.
- A notch made of kit MIM capacitors moves over the cap corners. The kit's MIM density runs from 1.778 to 2.231 fF/um2 (nominal 2.0), which moves a notch by about 5.5% in frequency. M4's off capacitance is 2.78 to 2.99 pF over the corners (an AC run of c2_switch at n4). A notch that uses M4's off capacitance in a tank has a steep reactance slope (about 0.18 ohm per MHz near 1.8 GHz in attempt 4), so 90 MHz of detuning gives 16 ohm against 3.8 ohm of resistance.

## Attempts
Attempts 3 to 5 were run on copies of the cells at commit 96ccb03, on the extracted core. A linear model of the network outside the project was used with them: nodal AC of the network, the pads and the 50 ohm load, with M4 as 0.53 ohm on, or 2.89 pF with 0.4 ohm off. Fed with the drain harmonics of each whole-circuit run, its transfer to the load agreed with the runs within 0.5 dB at every corner.
1. A parallel tank at 1.8 GHz (0.83 nH, 9.3 pF including the switch's capacitance) in series with the port, shorted in the high band by M5. M5 was 6000 um of g5v0d10v5 in an isolated p-well, with body and gate each fed through 50 kohm and the channel at 0 V DC. A series trap at 3.1 GHz (2.39 nH, 1.09 pF) sat at the port, and the network was re-solved. Without the deep n-well junctions the whole circuit gave 14.74 dBm (44.6%) at 900 MHz at tt, 1.35 dB below the unfiltered network, with -24.9 and -28.7 dBc. At 1.8 GHz it gave 14.97 dBm (39.4%) with -27.8 and -29.0 dBc. These runs used copies of the cells at commit c41ac67.
2. The same circuit with the kit's p-well to deep n-well junction (sky130_fd_pr__model__parasitic__diode_pw2dn, 12000 um2) and the deep n-well to substrate junction. Every pa_900 run stopped with "timestep too small" in its first 1.3 ns, and M5's body and gate swung to tens of volts just before the stop. Six variants of the junctions, feeds and gmin all stopped the same way.
3. A notch through M4's off state, with no new switch. A coil from M4's drain n4 to ground (1.43 nH) resonates with M4's off capacitance and Csw at 1.8 GHz while M4 is off, and M4 on shorts it.
   - At tt the second harmonic at 900 MHz fell from -15.8 to -19.1 dBc, at 16.07 dBm. But n4 swung to -0.63 V, because the coil held it at 0 V DC.
   - With L2 raised to 5 nH it reached -29.3 dBc at tt, but Pout fell to 15.33 dBm at tt, 0.76 dB down.
4. The notch of attempt 3 with a bondwire (Q = 30) as its coil, behind a DC block, plus a 2.8 GHz trap at b (5 nH, 0.64 pF) and L2 of 4.2 nH.
   - At tt the second harmonic was -25.1 dBc, where the linear model had -30.1 dBc. An AC run of the branch showed its zero at 1.83 GHz rather than 1.80 GHz, because M4's off capacitance is 2.89 pF, not the 3.1 pF that was assumed.
   - Pout at ss_hot was 14.01 dBm.
   - With the cap corners applied, the linear model put the second harmonic at -15 dBc at the worst corner.
5. A search of the linear model over eight topologies: the notches of attempts 3 and 4; M4's sense swapped, so that M4 on in the low band makes the notch with a series coil; fixed traps at 2.3 to 4.5 GHz at b or at the port; and a shunt capacitor at the port. It applied the cap corners and M4's off capacitance at each corner, and held the drain load within 15.5 to 18 ohm and j15.5 to j20.5 ohm at 900 MHz.
   - Holding the second harmonic at 900 MHz to -26 dBc at every corner cut the network's efficiency at 900 MHz from 0.77 to 0.61 to 0.63, about 0.9 dB.
   - Holding it to -31 dBc cut it to 0.53 to 0.55, about 1.5 dB.
   - With M4's sense swapped, the branch is -j24 to -j42 ohm at 900 MHz. The match then needs Lp of 2 to 3 nH, and the efficiency was 0.55 to 0.59.
   - Dropping the second harmonic at 900 MHz from the search left the cheap notches for the other three harmonics, which are the landed ones below.

## Fix
The landed network meets three of the four rows.
- c2_switch puts lnotch (0.95 nH) in series with Csw (2.0 pF). With M4 on they resonate at 3.6 GHz, the high band's second harmonic.
- A trap (0.73 nH with Cblk of 15.5 pF to ground) sits across M4. It is inductive above its own resonance near 1.5 GHz. With M4 off it gives the branch a zero near 2.7 GHz, the low band's third harmonic, and M4 on shorts it.
- Cblk keeps M4's drain at vb4's DC level. At ff_cold n4 stays between 0.99 and 1.96 V with M4 off at 900 MHz, and between -0.06 and 0.06 V with M4 on at 1.8 GHz (m4_drain_min_v and m4_drain_max_v of pa_900 and pa_1800).
- The choke, L2, C2 and Lp were searched on the whole circuit with `scripts/classe.py --tune`. The search scored the harmonics at tt, ss_hot and ff_cold, and held the technique row (failure note "The harmonic search lost the technique row at 900 MHz"). It ended at 13.79 nH, 3.20 nH, 7.39 pF and 5.54 nH.
- C2 was then set to 7.0 pF by hand, from a scan of C2, the choke, L2 and Lp. Pout at 900 MHz at ss_hot and the technique row trade against each other along that scan, and 7.0 pF gives 14.03 dBm and 3.45 points.

The filter costs 0.23 dB of Pout at 900 MHz at ss_hot (14.26 to 14.03 dBm) and 0.43 dB at 1.8 GHz (14.12 to 13.69 dBm). That is the budget at 900 MHz, and it leaves 0.03 dB. With pa_core's strap resistances in (`make wires` at commit 45f0275) Pout at 900 MHz at ss_hot is 13.95 dBm, under the row, and signoff/pending lists it. With the resistances from the RC extraction in place of the hand ladders, `make wires` at commit 1dcbc74 gives 13.874 dBm (pout_900_with_wiring).

h2_900 stays in signoff/pending with its figure. A row that meets it needs a notch whose frequency holds over the cap corners and a lower-loss path for the harmonic current, or Pout to spare at 900 MHz for a larger L2.
