Design review
=============

The amplifier is a dual-band Class-E driver amplifier on SKY130 for 900 MHz and 1.8 GHz. M3 switches C3 into the shunt capacitance at the drain, and M4 switches Csw into the output network at 1.8 GHz. The table lists the faults found in this design. For every fault it gives you the failing case as it was found, its severity, the fix, the bench or script that covers it and its state now.

Rows 1 to 11 are the faults found in the plan before the first circuit, and row B1 is the case on ending a transmission, found in a second reading of the plan. Rows 12 to 20 come from the review of the first cut, and rows 21 to 33 from the review of the landed design with its drawn core, model and datasheet. The state of rows 1 to 11 and B1 was written for the first cut, and that of rows 12 to 20 for the first drawn core, and each keeps the figures of its time. Figures marked "signoff run" come from ``signoff run signoff/eskdualbandpa.toml`` with pa_core from its extraction at the four corners, and figures marked "classe.py" come from ``make sizing``. In rows 21 to 33 every run is at commit 3d1c15e, where pa_core is the redrawn core.

Rows 25, 26 and 34 come from the same review and from the reading of the plan for harmonic filtering, and their state was written after the network with the harmonic notches landed. Rows 35 to 45 come from the readings of the power-control plan and of the redrawn core, and their state was written for the first cut of supply_reg, ramp_dac and ramp_ctrl at tt. Figures marked "signoff sim" come from ``signoff sim signoff/eskdualbandpa.toml BENCH --corner CORNER --samples 0`` on the working tree that became the commit named in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 22 16 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - If you give the choke a series R for Q = 10, it carries the DC current through 12 to 24 ohm, so the drain sees 0.67 to 0.84 of VDD and Pout falls 1.5 to 3.5 dB.
     - blocks pout_900, pout_1800
     - The choke's loss is a parallel R of 10 omega L, with 0.5 ohm in series for DC. RF-only coils keep their series R.
     - pa_900 and pa_1800 at ss_hot, and the choke DC drop in classe.py
     - Fixed. The DC drop is 24 to 31 mV (classe.py). Pout at ss_hot is 14.72 dBm at 900 MHz and 14.41 dBm at 1.8 GHz (signoff run).
   * - 2
     - If you size M3 from Cdd,M2 = 2 Cdd,M3 by finger count, you leave out the charge of M2's channel and of the M1-M2 node, and the ratio comes out near 1.64.
     - blocks shunt_ratio
     - M3 and C3 are sized from the measured charge of the whole stack (0.775 fF/um against 0.393 fF/um for an off g5v0d10v5 drain), and C3 is trimmed on shunt_cap.
     - shunt_cap at every corner and 16 mismatch samples
     - Fixed. The ratio is 1.877 to 2.171 over the corners and 1.984 in every mismatch sample (signoff run).
   * - 3
     - Once the stack charge is counted, M2 fits only about 830 um at R = 24 ohm. Ron is then 6.7 ohm at ss_hot, and Pout comes out near 13 dBm in both bands.
     - blocks pout_900, pout_1800
     - R is lowered to 12 ohm and the stack widened to 1680 um, so the switch loss keeps its share while the power rises. Sokal's load assumes a near-ideal switch, so the network was searched by simulation at tt and ss_hot. M4 was doubled to 8000 um.
     - classe.py, and pa_900 and pa_1800 at ss_hot
     - Fixed. Pout at ss_hot is 14.72 dBm at 900 MHz and 14.41 dBm at 1.8 GHz, with 43.9% and 34.5% drain efficiency (signoff run). The first cut of the network, searched at tt alone, gave 12.25 dBm at 1.8 GHz.
   * - 4
     - A C2 network of capacitors with one shunt switch cannot present the Class-E load in both bands at Q_out = 2. The best such network leaves 27 - j50 ohm at 1.8 GHz.
     - risks pout_1800, de_1800
     - The network is C2, a series coil Ls and the shunt coil Lp at the port, and M4 switches Csw to ground at the node between C2 and Ls. M4 is on at 1.8 GHz. The search shortened Ls to 0.13 nH.
     - classe.py network solution, and pa_1800
     - Fixed. At tt, 1.8 GHz gives 16.47 dBm at 43.9% drain efficiency (signoff run), and M4 carries 49 mA rms (classe.py).
   * - 5
     - A choke of 5 R / omega adds 0.6 / (omega^2 L) to the shunt capacitance, twice as much at 900 MHz, and raises the needed ratio to 2.49.
     - risks both Pout rows
     - The choke is 47 nH, above 20 R / omega = 42 nH. It was 100 nH until row B1 showed its burst-end ringing.
     - classe.py and shunt_cap
     - Fixed. The needed ratio is 2.18 with the 47 nH choke (classe.py), and 1.877 to 2.171 is measured. The network search absorbs the difference, and both Pout rows are met at every corner (signoff run).
   * - 6
     - If M1 is ten times wider than needed, its gate is 18 pF. That costs 157 mW of driver power at 1.8 GHz and adds 6.8 pF of midpoint charge.
     - blocks pdc_1800, shunt_ratio
     - M1 has M2's width, 1680 um.
     - pa_1800 pdc_total_mw
     - Fixed. Total DC power at tt is 134.3 mW at 1.8 GHz and 101.9 mW at 900 MHz (signoff run).
   * - 7
     - Cgd of M3 and M4 pushes RF into the 1.8 V inverters that hold their gates, and their pairs see 2.0 to 2.45 V. M2's Cgd current reaches the cascode gate.
     - blocks vpair_lv_1800
     - M3's gate carries 6 pF of MIM and M4's 8 pF, each behind a 10 kohm poly resistor from its 1.8 V driver. The cascode gate carries 20 pF behind 500 ohm. The first cut had only the 2 pF bypass, and g4 still dipped to -0.29 V at tt.
     - pa_900 and pa_1800, vpair_lv_max_v and vdg_hv_max_v at ff_cold
     - Fixed. The gate drivers are no longer among the worst pairs, and vpair_lv is 1.876 V at tt and 1.955 V at ff_cold (signoff run).
   * - 8
     - The vss bondwires carry about 80 mA of fundamental and bounce by 0.2 V at 1.8 GHz, so the first gate on en or band sees 2.09 V.
     - blocks vpair_lv rows
     - A 10 ns RC filter on en and band, six vss wires, two vdd wires and 360 pF of MIM across the driver supply. The 360 pF puts the supply resonance near 380 MHz. With 120 pF it sat near 650 MHz and the supply rang to 1.97 V.
     - pa_900 and pa_1800 at ff_cold
     - Fixed. vpair_lv is 1.953 V (900 MHz) and 1.955 V (1.8 GHz) at ff_cold (signoff run). It was 2.013 V with 120 pF.
   * - 9
     - If you bias the C3-M3 node at 0.92 VDD, M3 sees 5.52 V drain-gate at 1.89 V. The usable window at ff_cold is 0.77 to 0.89 VDD.
     - risks vdg_hv_1800
     - The node is biased at 15/19 = 0.79 VDD from a divider of equal poly units.
     - pa_1800 vdg_hv_max_v at ff_cold, and the node swings in classe.py
     - Fixed. The C3-M3 node swings 0.14 to 3.57 V at ff_cold (classe.py), and vdg_hv is 3.58 V at 1.8 GHz and 2.73 V at 900 MHz at ff_cold (signoff run).
   * - 10
     - If en is high and there is no input, the self-biased inverter rests at its trip point, the chain sits at mid-rail and M1 conducts 100 to 200 mA.
     - minor, no row
     - The first driver stage is a ratioed NAND with a higher trip point, and a bleed resistor holds the inverter's input about 60 mV off its trip point.
     - startup, no-input interval
     - Fixed. The idle current of both supplies is 0.10 to 0.73 mA over the corners (signoff run, startup).
   * - 11
     - 34 whole-circuit runs at 8 minutes each, and a 1000 ns whole-circuit start-up record, would take CI well past 30 minutes.
     - misses the CI aim
     - Four mismatch samples a band, the start-up bench on the front end only, and whole-circuit records of 80 ns.
     - CI time in the README
     - Fixed. A whole-circuit run takes about 10 s, and the whole signoff run about 1 minute on 8 cores.
   * - B1
     - If you end a transmission at 1.8 GHz and 1.89 V, the choke's current rings into the drain, about 6 V above vddpa. No bench looks at that moment.
     - blocks vdg_hv rows at every burst end
     - The project's own row vdg_hv_drive_stop bounds the peak drain-gate voltage through a burst, its drive stop and en falling (bench pa_stop). The choke was cut from 100 nH to 47 nH, which lowers the ringing as the square root of L.
     - pa_stop at every corner
     - Fixed. The case held with the 100 nH choke (7.69 V at ff_cold). With 47 nH the peak is 4.86 V at ff_cold and 4.80 V at tt (signoff run).
   * - 12
     - Neither band runs in Class-E. The switch turns on with the drain at 0.85 (900 MHz) and 0.93 (1.8 GHz) of its peak, and the network was searched for the Pout margin alone.
     - design goal missed
     - The network search on the whole circuit takes the switching point (von_ratio) as its goal, with Pout and efficiency at ss_hot as constraints. L2 fell to 2.46 nH and the choke to 21.1 nH.
     - von_ratio of pa_900 and pa_1800 at every corner, and rows zvs_900 and zvs_1800 at tt
     - Open. At tt von_ratio is 0.483 at 900 MHz and 0.851 at 1.8 GHz, and over the corners it is 0.419 to 0.568 and 0.829 to 0.924 (signoff run), against 0.85 and 0.93 before. Every network that brought it under 0.25 lost a Pout row at ss_hot (three attempts in the failure note on near-zero-voltage switching). Both rows stand in signoff/pending with their best figure.
   * - 13
     - The switched shunt capacitor does no work in the low band. If you hold M3 off at 900 MHz, drain efficiency rises from 49.8% to 52.6%.
     - the technique unshown
     - This follows from row 12. The 900 MHz band now runs close to Class-E, where the added C3 is needed.
     - bench technique, with rows technique_900 and technique_1800 at tt
     - Fixed. At tt the right state of M3 gains 6.84 points at 900 MHz (48.4% against 41.6% with M3 held off) and 22.62 points at 1.8 GHz (44.6% against 22.0% with M3 held on) (signoff run).
   * - 14
     - The docs said R = 12 ohm, but the network presented 31.4 + j14.7 ohm (900 MHz) and 33.4 + j7.4 ohm (1.8 GHz).
     - misleading record
     - classe.py reports the impedance at the drain in each band, with Q_out and the second and third harmonics, from an AC run of output_network and c2_switch.
     - classe.py and the README
     - Fixed. 16.4 + j18.2 ohm, Q_out 0.8 at 900 MHz and 43.9 + j17.8 ohm, Q_out 0.6 at 1.8 GHz (classe.py), quoted in the README.
   * - 15
     - If you ramp vdd in 100 ns with vddpa present and no input, g1 goes high near vdd = 1.3 V at ff_cold, and M2's drain-gate reaches 7.91 V when M1 opens.
     - breaks vdg_hv at power-up
     - A supply detector in bias_buffer holds en_drv low until vdd is 0.12 to 0.3 V above the level where the driver rests low. Its rising edge is delayed by about 100 ns and its falling edge not at all.
     - bench pa_sequence (100 ns and 10 us ramps, then a ramp under the carrier), with rows vdg_hv_sequence and vpair_lv_sequence at every corner
     - Fixed. g1 peaks at 0.20 V or less in both ramps at every corner (0.197 V, 100 ns ramp at ss_cold). The rows give at most 3.50 V drain-gate and 1.963 V across a 1.8 V pair, both at ff_cold (signoff run).
   * - 16
     - If you hold en low with the carrier on, the input node sits at 2.47 V to vss at ff_cold.
     - breaks vpair_lv while disabled
     - The input inverter stays biased while disabled, and en gates the driver only.
     - pa_sequence, en low under the carrier
     - Fixed, in the same rows as 15.
   * - 17
     - At en's falling edge the NAND's stack node floats 0.2 V below vss, which puts 2.12 V across the device that x drives.
     - breaks vpair_lv at every disable
     - A pfet holds the stack node at vdd while disabled, and n1's pull-up is wider. en_drv's edges take about 1 ns, so the stack node drains before n1's pull-up lets go.
     - pa_sequence, pa_stop (en falling at eight phases) and row vpair_lv_drive_stop
     - Fixed. vpair_lv_drive_stop is 1.967 V at ff_cold (signoff run).
   * - 18
     - At +6 dBm of drive the input node reaches 2.18 V (ff_cold), and at -10 dBm g1 never switches (ss_cold, 1.8 GHz).
     - no stated input range
     - The operating range is -3 to +3 dBm, stated in the datasheet, and its own rows hold it. The model bench finds the input level below which g1 stops swinging rail to rail in each band.
     - bench pa_drive_range, with rows pout_900_low_drive and pout_1800_low_drive at ss_hot and ss_cold and rows vdg_hv_high_drive and vpair_lv_high_drive at ff_cold
     - Fixed. At -3 dBm Pout is 14.31 dBm (900 MHz) and 14.33 dBm (1.8 GHz) at ss_hot. At +3 dBm the stress is 4.10 V drain-gate and 1.964 V across a pair at ff_cold (signoff run). The driver's threshold is -6.7 dBm at worst (1.8 GHz, ss_cold, make sweep).
   * - 19
     - pa_stop stopped the drive at a zero crossing, which is the mildest phase. Stopping it 0.72 of a period later gave 5.47 V drain-gate on M2 at ff_cold.
     - vdg_hv_drive_stop nearly broken
     - pa_stop stops the drive over 30 ps at eight phases of a cycle and drops en at eight more, and the row takes the worst. The retuned network's 21.1 nH choke stores less energy than the 47 nH one.
     - pa_stop at every corner, and row vdg_hv_drive_stop
     - Fixed. The worst over the phases is 4.11 V at ff_cold and 3.79 V at tt (signoff run).
   * - 20
     - shunt_cap swept the drain from 0 to 3.56 VDD, while the drain spans 0.2 to 4.5 V, so it read the ratio 0.05 high.
     - ratio measured off the operating swing
     - shunt_cap swings the drain from 0.1 to 2.3 VDD with M3 on and from 0.1 to 2.5 VDD with M3 off, which are the trough and peak of pa_900 and pa_1800 at tt rounded outward. It takes M3's gate and bias from bias_buffer. C3 was re-centred on the extraction (nine units of 11.7 um).
     - shunt_cap at every corner and 16 mismatch samples, and row shunt_ratio_core of pa_core alone
     - Fixed. The ratio on the extracted core is 1.855 (ff_cold) to 2.134 (ss_cold), and 1.9534 to 1.9537 over 16 mismatch samples at tt (signoff run, and signoff run signoff/pa_core.toml for pa_core alone).
   * - 21
     - The extraction has no wire resistance. The cascode gate cg was one metal1 bar 0.4 um high and 301 um long, fed at one end through four via1 cuts (12.9 ohm to the first column, 14.8 ohm more for each further one). With that ladder alone, pa_900 and pa_1800 at ss_hot gave 13.84 and 11.73 dBm.
     - blocks pout_900, pout_1800 in silicon
     - pa_core is redrawn. The cascode-gate rail is 10 um of metal2 over every M2 gate bar, with via1 along each bar (137 cuts a column). The 20 pF of decoupling sits in a row right above the rail, and each unit's top plate comes down onto it through 244 via3 cuts and as many via2 cuts. The rail costs 0.59 ohm a column.
     - the layout script's strap report, and ``make wires`` (pa_900 and pa_1800 at ss_hot with every strap as a ladder)
     - Fixed. With every strap in, Pout at ss_hot moves by -0.076 dB (900 MHz, 14.18 dBm) and -0.057 dB (1.8 GHz, 14.05 dBm) against the run without (make wires).
   * - 22
     - M1's gate bus was metal1 2.5 x 296 um fed from one end, 6.2 ohm weighted against 1.9 ohm for the driver's last nfet.
     - risks both Pout rows
     - g1 runs along the row on an 8 um strap of metal1 and metal2, fed at the centre from the bottom edge through a 10 um feed. Every M1 unit is gated at both ends, its top bar joined round the unit's sides to the strap.
     - same
     - Fixed. The strap costs 0.37 ohm a column and the feed 0.04 ohm (strap report), and make wires takes them in with the other straps.
   * - 23
     - The drain bus was metal4 4 um wide, good for 27 mA DC at the kit's limit against 60 mA. The vss bus and its single label's riser were 2 to 3.5 times over. With every ladder in and connection only at the labels, Pout at ss_hot was 12.74 and 10.73 dBm.
     - blocks reliability and both Pout rows
     - The drain bus is metal4 and metal5, 10.2 um over the M2 row and the rail, out to both side edges, with 264 via3 and 84 via4 cuts a column. Ground runs along the whole bottom edge in metal3 and metal4, with a label under each column, a 28.6 um metal3 riser from each M1 column, and 12 um risers up both sides to the upper half. Every port is labelled at its strong point.
     - strap report with current densities, and make wires
     - Fixed. No strap or via row is over the kit's limit (strap report). The drain bus carries its 30 mA DC from each end at 17% of the limit.
   * - 24
     - Each substrate ring was reached by metal on its left side only, so its far side was about 2 kohm away through li1.
     - minor, latch-up margin
     - Every MOS unit's ring carries metal1 all round, from the generator's ring vias and metal1 drawn across the corners, and is tied to the ground sheets at both side walls. M2's ring is joined to M1's across the gap.
     - DRC, LVS and the strap report
     - Fixed. DRC clean and LVS matched (``signoff run signoff/pa_core.toml``).
   * - 25
     - At tt the harmonics at the load are -14.5 and -17.2 dBc at 900 MHz and -10.6 and -30.9 dBc at 1.8 GHz. The port section is a high-pass L-match, so harmonics pass, and the low band's second harmonic falls at 1.8 GHz.
     - the later work named by the specification
     - A filtered network, with rows h2_900, h3_900, h2_1800 and h3_1800 at -30 dBc at every corner.
     - pa_900 and pa_1800 print h2_dbc and h3_dbc from ``scripts/pout.py`` at every corner
     - Partly met. c2_switch's notch coil (3.6 GHz with M4 on) and the trap across M4 (a zero near 2.7 GHz with M4 off) meet h3_900, h2_1800 and h3_1800 at every corner, at -31.8, -32.0 and -34.2 dBc at worst (``signoff run`` at commit 45f0275). h2_900 is -15.4 dBc at ff_cold and stands in signoff/pending: every network tried that lowers it costs more Pout at 900 MHz than the stage has (failure note "The low band's second harmonic costs more Pout at 900 MHz than the stage has", five attempts).
   * - 26
     - The record of the switching rows showed nominal Class-E out of reach (f_max = Isat / (56.5 C_sh V) is 368 and 719 MHz at tt), but no attempt tried turn-on at zero voltage without zero slope, near R = 24 ohm, X/R = 1.2 and 1.8, with omega L / R = 1.5 for the DC feed.
     - the out-of-reach record is incomplete
     - A fourth attempt in that region on the whole circuit.
     - zvs_900, zvs_1800, and the failure note on near-zero-voltage switching
     - Tried, not met. At transistor level von_ratio was 0.80 and 0.93 to 0.99 at tt, and Pout at ss_hot 13.5 and 11.3 to 11.8 dBm (copies of the cells at commit c41ac67). The note now has the f_max analysis and the four attempts, and both rows stay in signoff/pending. The harmonic search, which scores von_ratio with the harmonics, ended at 0.638 and 0.994 (``signoff run`` at commit 45f0275).
   * - 27
     - The worst 1.8 V pair, 1.963 V at ff_cold, was en_drv against vss. A 2 um pfet held en_drv, and the Cgd of the 48 um xp1b kicked it 68 mV above vdd.
     - 17 mV margin on the vpair rows
     - 1 pF of MIM from en_drv to vdd, and en_drv's inverter widened to 8 and 4 um to keep its edges near 1 ns.
     - vpair figures at ff_cold
     - Partly fixed. en_drv now peaks at 1.907 V against vss at ff_cold. The worst pairs are now the driver's inner nodes n1, n2 and n3 at 1.953 to 1.960 V (signoff run), so the aim of 1.95 V is missed and stands as vpair_margin_ff_cold in signoff/pending. Four attempts are in the failure note on the driver's inner nodes. The limit of 1.98 V holds.
   * - 28
     - g1, the fastest and most loaded net between blocks, had no wire load, and neither had x, en_drv, vb3 or vb4.
     - risks Pout and the switching point
     - The top level carries 0.2 ohm and 150 fF on g1, 10 fF on x and en_drv, 35 fF on vb3 and 45 fF on vb4, with the floorplan they assume in a comment.
     - pa_900, pa_1800
     - Fixed. Pout is 16.09 and 15.64 dBm at tt and 14.26 and 14.12 dBm at ss_hot with them (signoff run).
   * - 29
     - benches/technique_top.inc held g3 with an ideal source between bias_buffer and pa_core.
     - bench fidelity
     - M3's gate comes from the bench's own band pin through a copy of bias_buffer's g3 path (RC filter, two inverters and the g3 driver). scripts/technique_top.py generates the bench's top level from the cells, so it follows them.
     - technique
     - Fixed. The rows give 4.05 and 23.2 points at tt (signoff run).
   * - 30
     - The model typed two constants from tt, and its tanh switch law read 6 to 9% high between 0.2 and 1 V. It left out M3's 2.7 ohm. Its error was 0.84 dB at ss_hot, and its efficiency about 6 points high at 900 MHz.
     - the model row holds at tt only by margin
     - The drain range and the driver's feed resistance come from the same corner's simulation. The switch law is fitted to the stack's DC sweep within 2% above 0.1 V, and C3 reaches the drain through M3's on-resistance.
     - ``make sweep``, with the Pout and efficiency errors at every corner
     - Fixed. At every corner and in both bands the Pout error is within 0.36 dB and the efficiency error within 2.8 points, against 0.5 dB and 3 points aimed for (make sweep). The model still reads 900 MHz efficiency 1.5 to 2.8 points high, because it leaves out the node between M1 and M2 (failure note on it).
   * - 31
     - ``make sim`` failed on a fresh clone. It did not build the extraction, and the zvs row's miss ended it before pa_1800 ran.
     - blocks a new user
     - ``make sim`` builds the extraction it needs and runs both benches, failing only when a bench prints no figures. The README opens with a quick start.
     - a fresh clone
     - Fixed. On a fresh clone at commit 48c2a4e with an empty HOME, ``make sim`` built the layout and the extraction and ran both benches in 90 s, and it printed both benches' figures although zvs_900 and zvs_1800 are missed.
   * - 32
     - ``.ci/run`` failed at pip where python3 is the distribution's externally managed Python.
     - CI on a fresh machine
     - ``.ci/run`` sources .ci/python.sh, which falls back to a virtual environment under build/ when pip refuses and puts it first on PATH.
     - ``.ci/run`` on two clean clones
     - Fixed. On two clean clones at commit dbef6c1 with an empty HOME, ``.ci/run`` passed in 604 s with the usual PATH and in 538 s with only the system's python3 on PATH, where pip refused and the run built build/venv.
   * - 33
     - The datasheet gave no harmonics, no behaviour into a mismatched load, no Pout and efficiency per corner, no area or pad map, and did not list what is not signed off. Its runs were named by date, and 19 commits shared that date.
     - integrator
     - The datasheet gives Pout and efficiency at each corner, the core's drawn area and an estimate for the whole IP, the ports and their places on the core, and a section on what is not signed off. Every figure names the commit of its run.
     - reading
     - Partly fixed. Harmonics and the mismatched load belong to the work on harmonic filtering, and the datasheet lists them as not signed off.
   * - 34
     - A shunt trap at 1.8 GHz for the low band's second harmonic (1 nH with 7.8 pF, switched by 0.5 ohm) is -j17 ohm at 900 MHz and carries 97 mA peak, which costs 1.35 dB at 900 MHz with C2 and Lp re-solved.
     - blocks pout_900
     - A parallel tank at 1.8 GHz in series with the port, shorted by a switch in an isolated p-well in the high band, with the filter's loss at 900 MHz budgeted at 0.23 dB.
     - pa_900 at ss_hot
     - Open for the low band's second harmonic. The series tank cost 1.35 dB at 900 MHz at tt with the switch's well junctions left out, and ngspice did not run it with them. Notches through M4's off state were corner-sensitive or cost 0.76 dB and more (whole-circuit runs on copies of the cells at commit 96ccb03). A search of a linear model outside the project, over the cap corners, put -26 dBc at every corner at 0.9 dB (failure note "The low band's second harmonic costs more Pout at 900 MHz than the stage has"). The landed filter has no series switch and no notch at 1.8 GHz. It costs 0.23 dB at 900 MHz at ss_hot, where pout_900 is 14.03 dBm (``signoff run`` at commit 45f0275).
   * - 35
     - Each g1 edge puts about 2.2 pC on the drain, so the floor at code 0 was estimated at only 22 and 18 dB below level 15.
     - risks the range row at the corners
     - Measure the floor first, and reduce the drive at the lowest levels where it binds.
     - pctl_900 and pctl_1800 at level 0
     - Measured at tt. With vddpa_reg near 0 V the feedthrough gives about -18.6 dBm at 900 MHz, 34.5 dB below level 15 (the Pout-against-code run of ``make levels`` at commit 1aa4378). pctl_900 and pctl_1800 give 28.11 and 28.52 dB from level 15 to level 0 (signoff sim at commit 1aa4378). The corners are not run yet, and no drive reduction is built.
   * - 36
     - The regulator's no-load case measures nothing, because the code is 0 whenever en_pa is low. The lightest real load is en_pa high at level 14 with no carrier.
     - risks reg_loop_stability
     - reg_loop's AC cases are level 0 and level 14 with en_pa high and no carrier.
     - reg_loop at every corner
     - Fixed. Phase margin 60.3 to 68.8 degrees over both cases and the four corners (signoff sim at commit 1aa4378), held by the specification's row reg_loop_stability.
   * - 37
     - en_pa can rise with vddpa_reg near 1.7 V: at power-up the error amplifier has no supply, and after a one-cycle reset in a level-15 hold the pass gate takes about 80 ns to slew.
     - risks the stress rows, and the burst starts with no ramp
     - en_pa waits for reg_low (vddpa_reg under 0.1 V), and a pfet holds the pass gate at vddpa while vdd or en_pa is low.
     - burst_900 and burst_1800 (en_on_supply_v), the power-up and reset runs of ``make modes``
     - Fixed. en_on_supply_v is 0.2 mV at 900 MHz and 0 V at 1.8 GHz at tt. At power-up with a burst already asked for, en_pa rises with vddpa_reg at 2.0 mV, and after a one-cycle rst_n in a level-15 hold at 3.5 mV (``make modes`` at commit 1aa4378).
   * - 38
     - A burst at 1.8 GHz with a band wait runs 15 to 24 minutes, and 16 burst runs would push CI to 30 to 38 minutes.
     - risks the 30-minute CI aim
     - Bursts start from the DC point in their own band, take no mismatch samples, and CI runs them at tt.
     - the CI time in the README
     - Fixed. Each burst starts from the DC point in its own band, the burst benches run at tt only and in their own configuration beside the others, and a clean clone at commit c3ce146 ran ``.ci/run`` in 1154 s on 8 cores. The other corners of the bursts run outside CI (``make bursts``) and were not run.
   * - 39
     - The wiring's resistance from Magic's RC extraction (cascode gate 1.6 ohm, drain 0.179 ohm, vss 0.124 ohm) costs 0.14 and 0.22 dB at ss_hot, twice the hand ladders.
     - the stated 0.1 dB is missed
     - ``make wires`` takes its resistances from the RC extraction, and the ground path is to be lowered.
     - ``make wires``
     - Open. ``make wires`` now takes the RC extraction's resistances and moves Pout at ss_hot by -0.151 and -0.198 dB (commit 1dcbc74). 0.115 ohm of the ground path's 0.124 ohm lies in M1's contacted source strips, under the straps, and full strip metal lowered it only to 0.118 ohm (failure note "The wiring run from the RC extraction costs twice the hand ladders").
   * - 40
     - With the straps the margin of pout_900 at ss_hot is 0.12 dB, so with the filter and the pass device the stage would give about 13.8 dBm.
     - blocks pout_900 once the filter and the regulator are in
     - The network's retune must buy 0.3 dB of margin at ss_hot in both bands.
     - pa_900 and pa_1800 at ss_hot with every part in the path
     - Open. Three retunes of the network on the wired core with a stand-in for the pass device reach at best 13.946 dBm at 900 MHz while technique_900 holds, and that point loses two harmonic rows at ff_cold (failure note "Retuning the load network does not buy 0.3 dB of Pout margin at 900 MHz").
   * - 41
     - A 12 mm pfet_01v8 pass device of L 0.15 um leaks 174 uA at ff and 85 C with its gate at its source, so a bleeder would hold vddpa_reg near vddpa with en_pa low.
     - blocks the burst at hot corners
     - L 0.25 um, the error amplifier's output stage and the gate's hold pfet from vddpa, an nfet pull-down on vddpa_reg while en_pa is low, and runs with vdd and vddpa at opposite ends.
     - the supply runs of ``make modes``
     - Fixed as planned. With en_pa low, vddpa_reg stays under 0.7 mV with vdd at 1.71 V and vddpa at 1.89 V, and under 0.8 mV the other way round (``make modes`` at commit 1aa4378). The fast and hot crossing is not run yet.
   * - 42
     - Two vddpa and six vss wires form a 0.67 nH loop, so a stop of the stage's 60 mA lifts vddpa_reg by 0.15 V and puts the pass device and every 1.8 V device on vddpa_reg over 1.98 V at ff_cold.
     - blocks the 1.8 V pair rows
     - Decoupling split between vddpa's pad and vddpa_reg and damped, a g5v0d10v5 pull-down, and the stress figures taken over stops.
     - pa_stop at every corner with the regulator in the path, the burst benches
     - Fixed. supply_reg has 420 pF at the pad, 380 pF more through about 1 ohm, and 15 pF at vddpa_reg. pa_stop at ff_cold with the regulator at level 15 peaks at 1.967 V across vddpa_reg and vss (signoff sim at commit 1aa4378). A stop at level 14 is not run.
   * - 43
     - A resistive bleeder draws only 4.5 uA at level 0, so the pass device's pole falls to 150 kHz, and the hardest case is level 0 with no carrier.
     - risks the stability row and the burst hold
     - A MOS current sink of about 100 uA that holds down to 35 mV, and reg_loop's AC cases at level 0 and level 14 with no carrier.
     - reg_loop at every corner, pctl
     - Fixed. The sink is an nfet_01v8 of 20 times 20 um at L 1 um copying 5 uA, about 100 uA at 59 mV. reg_loop covers level 0 and level 14 with no carrier at every corner.
   * - 44
     - A 256-tap string with a switch tree adds 510 to 1020 MOS instances and makes every whole-circuit bench 8 to 15 times slower.
     - blocks the 30-minute CI aim
     - A DAC of tens of devices, monotonic as shown by a DC mismatch sweep, and one pa_1800 record of the new top level timed before the burst length is fixed.
     - ramp_dac (dac_monotonic with 8 samples), the CI time in the README
     - Fixed. ramp_dac has 31 poly units and 34 MOS instances. Its smallest step over eight mismatch samples at tt is 0.553 LSB (signoff sim at commit 91b3d41). One pa_1800 record of the new top level took 46 s at tt and 42 s at ss_hot, against 34 s at ss_hot before.
   * - 45
     - The pass gate (about 40 pF) slews at 5 V/us on 0.2 mA, so at one cycle a step 2 to 6 of the 16 steps are lost.
     - the ramp's shape at the fastest setting
     - An output stage that moves the gate 1 V within a step, and the lag of vddpa_reg behind the code printed by the burst benches.
     - burst_900 and burst_1800 (ramp_lag_ns)
     - Fixed at level 15. A 1.5 mA slew boost, which trips on an error of about 55 mV, and a detector that pulls the gate to vss at the top code. ramp_lag_ns is 12.4 ns at 900 MHz and 12.7 ns at 1.8 GHz at tt (signoff run at commit 1aa4378). At the lowest levels the loop still settles slowly (failure note "The regulator settles slowly at the low levels").
