# The filtered network costs more Pout at 900 MHz than the stage has

## Symptom
The network presents a high-pass L-match at the port (series C2, shunt Lp), so the harmonics pass to the load. On the extracted core the second and third harmonics at the load are -15.8 and -17.5 dBc at 900 MHz and -10.7 and -29.6 dBc at 1.8 GHz at tt, and -14.7 to -8.8 dBc at worst (`signoff sim signoff/eskdualbandpa.toml pa_900` and `pa_1800` at each corner, commit f0ad5e9). The rows h2_900, h3_900, h2_1800 and h3_1800 ask for at most -30 dBc at every corner. The first filtered network that was tried at transistor level brought every harmonic at tt to -24.9 dBc or below, but it gave only 14.74 dBm at 900 MHz at tt, 1.35 dB below the unfiltered network, while Pout at ss_hot has 0.26 dB to spare. The network is therefore still the unfiltered one, and the four rows stand in signoff/pending.

## Cause
Every coil has Q = 10, and the filter adds coils in the signal path. The low band's second harmonic falls on the high band's carrier, so its notch must leave the circuit in the high band, and it adds series reactance at 900 MHz that the match must take back. A ladder model of the network (coils with their series R, M4 at 0.53 ohm on and 3.1 pF off, the 1 nH output bondwire and 50 ohm), with each harmonic scaled from the drain currents of the unfiltered run, found no network that holds every harmonic at -32 dBc with the drain's load near the present 16.5 + j18 ohm at 900 MHz. The best lost 5 points of network efficiency at 900 MHz (74% against 79%) and 15 points at 1.8 GHz, and moved the 900 MHz load to 18 + j26 ohm. At transistor level that load costs more still, because the stage's Pout falls with R.

## Attempts
1. Notch and trap on the ladder model, then at transistor level at tt on copies of the cells at commit c41ac67. A parallel tank at 1.8 GHz (0.83 nH, 9.3 pF with the switch's own capacitance) sat in series with the port and was shorted in the high band by M5, 6000 um of g5v0d10v5 in an isolated p-well (body and gate each fed through 50 kohm, channel at 0 V DC, gate from g4). A series trap at 3.1 GHz (2.39 nH, 1.09 pF) sat at the port, and L2, C2, Csw, Lp and the choke were re-solved (5.29 nH, 8.2 pF, 1.5 pF, 7.16 nH, 17.5 nH). M5 measured 1.37 ohm on and 0.57 pF off for 3000 um at tt. Without the deep n-well junctions the whole circuit gave 14.74 dBm (44.6%) at 900 MHz with -24.9 and -28.7 dBc, and 14.97 dBm (39.4%) at 1.8 GHz with -27.8 and -29.0 dBc.
2. The same circuit with the kit's p-well to deep n-well junction (sky130_fd_pr__model__parasitic__diode_pw2dn, 12000 um2) from M5's body to vdd, and the deep n-well to substrate junction. ngspice stopped with "timestep too small" in the first 1.3 ns of every pa_900 run, with either junction alone, with the junction on vddpa in place of vdd, with the body fed from the channel, with a smaller area and with gmin raised. With the junction's nodes saved, M5's body and gate swung to tens of volts just before the stop, so the run is numerically broken rather than showing a real breakdown.

## Fix
Not made. A filter that meets the rows must buy back about 1.4 dB at 900 MHz from the retune, which the search above did not find, and the series switch needs a model of its isolated well that ngspice can run. The rows stay in signoff/pending with their figures.
