* Supply regulator for the switching stage

.subckt supply_reg vddpa vddpa_reg vref en_pa reg_low vdd vss

* Decode the enable
* The hold inverter runs from vddpa, so hold is high whenever en_pa is low, vdd itself included.
xenb_p en_b en_pa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a few small gates
xenb_n en_b en_pa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the pfet, trip near mid-supply
xhold_p hold en_pa vddpa vddpa sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L 0.25 um keeps the leak low with vddpa 0.18 V above en_pa
xhold_n hold en_pa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; releases the pull-down within a few ns

* Set the bias current
xbias_r vdd bias_top vss sky130_fd_pr__res_high_po w=0.35 l=110 ; about 10 uA
xbias_sw bias_top en_pa nb vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 10 mV at 10 uA
xbias_d nb nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of every nfet mirror below
xbias_off nb en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties every mirror while disabled

* Mirror the bias into each domain
xpt_sink pt nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, 10 uA
xpt_d pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit of every pfet mirror below

* Lift the dividers' common foot
* Both dividers end on foot, so its level cancels between the pair's inputs. It lifts the pair's
* inputs to 0.3 V at level 0, where the pair's drains would otherwise leave it no headroom.
xfoot_src foot pt vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 20 uA, twice the dividers' largest current
xfoot_r foot vss vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 0.4 V
xfoot_c foot vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds foot through code steps

* Divide the reference and the output alike
* A third keeps both pair inputs below 0.7 V, inside the lvt pair's range at 1.71 V and -40 C.
* The capacitors keep the ratio flat past the loop's crossover.
xref_r1 vref ref_mid vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 600 kohm in all, 1% gain error on the ladder's 5 kohm
xref_r2 ref_mid ref_div vss sky130_fd_pr__res_high_po w=0.35 l=200 ; unit
xref_r3 ref_div foot vss sky130_fd_pr__res_high_po w=0.35 l=200 ; unit
xref_c1 vref ref_div sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; half of c2, as r1 and r2 are twice r3
xref_c2 ref_div vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; 0.6 pF, five times the pair's gate
xfb_r1 sense_filt fb_mid vss sky130_fd_pr__res_high_po w=0.35 l=200 ; matches the reference divider
xfb_r2 fb_mid fb_div vss sky130_fd_pr__res_high_po w=0.35 l=200 ; matches the reference divider
xfb_r3 fb_div foot vss sky130_fd_pr__res_high_po w=0.35 l=200 ; matches the reference divider
xfb_c1 sense_filt fb_div sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; matches the reference divider
xfb_c2 fb_div vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; matches the reference divider

* Break the loop here
* vfb carries no voltage. reg_loop sets its AC magnitude to inject the loop's test signal.
vfb vddpa_reg sense dc 0 ac 0

* Filter the carrier's ripple off the feedback
* The weak-inversion pair would rectify the ripple into an offset of tens of mV.
xfb_filter_r sense sense_filt vss sky130_fd_pr__res_high_po w=1 l=6 ; about 2 kohm
xfb_filter_c sense_filt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, a pole near 80 MHz

* Compare the divided voltages
xtail tail pt vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 20 uA
xin_ref drain_ref ref_div tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; lvt, as a long pfet_01v8 needs 1.2 V
xin_fb drain_fb fb_div tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 40 um2, weak inversion at 10 uA
xdiode_ref drain_ref drain_ref vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; weak inversion, 0.3 V below the pair's sources
xdiode_fb drain_fb drain_fb vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matches xdiode_ref

* Drive the pass gate
* gate is the loop's only high-impedance node before the output. The up path crosses into the
* vddpa domain as a current, so the gate reaches vddpa whatever vdd is.
xup_n up drain_ref up_foot vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; copies the reference side 1:1
xup_d up up vddpa vddpa sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 10 uA, and 160 uA under boost
xout_p gate up vddpa vddpa sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 ; 10 times, 100 uA at rest
xout_n gate drain_fb vss vss sky130_fd_pr__nfet_01v8 l=1 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 ; 10 times, 100 uA at rest
xup_en up_foot drop_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; opens the up path in dropout, 2 mV at 170 uA

* Boost the slew on a large error
* Each side's current is compared with 0.75 of its rest value. A side that falls below it, on an
* error of about 55 mV or more at vddpa_reg, switches a 1.5 mA pull onto the gate.
xboost_src nboost pt vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xboost_d nboost nboost vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit of both boost sources
xcmp_up_src up_q pt vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 7.5 uA with its drain low, 0.75 of a side at rest
xcmp_up_n up_q drain_fb vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; copies the feedback side 1:1
xcmp_up_off up_q en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the boost off while disabled
xbu_sw up up_q boost_up vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 uA at full gate drive
xbu_src boost_up nboost up_foot vss sky130_fd_pr__nfet_01v8 l=1 w=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; 150 uA, times 10 in xout_p
xcmp_dn_src dn_q pt vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 7.5 uA with its drain low, 0.75 of a side at rest
xcmp_dn_n dn_q drain_ref vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; copies the reference side 1:1
xcmp_dn_off dn_q en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the boost off while disabled
xbd_sw gate dn_q boost_dn vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 1.5 mA at full gate drive
xbd_src boost_dn nboost vss vss sky130_fd_pr__nfet_01v8 l=1 w=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 ; 1.5 mA, 1 V of gate in 38 ns

* Detect the top code
* vref above 0.93 of vdd, which only codes from about 243 reach, pulls the gate to vss so that the
* pass device is in dropout, and opens the up path so that nothing fights the pull-down.
xdet_r1 vdd det_div vss sky130_fd_pr__res_high_po w=0.35 l=15 ; sets 0.93 with xdet_r2
xdet_r2 det_div det_foot vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 215 kohm in all, 8 uA
xdet_sw det_foot en_pa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no divider current while disabled
xdet_tail det_tail nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xdet_ref det_out vref det_tail vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nfet pair, as both inputs sit near vdd
xdet_th det_mir det_div det_tail vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xdet_ref
xdet_pd det_mir det_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load
xdet_pm det_out det_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xdet_pd
* det_out falls only to the tail's 1 V, so a common-source stage makes the logic level.
xdet_cs det_high det_out vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on with det_out at the tail
xdet_ld det_high nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xdet_off det_high en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds det_high low while disabled, where it would float up on drop_b's edge
* det_high is held low while en_pa is low, so one inverter gives the AND with en_pa. A NAND's
* stack node floated below vss on en_pa's falling edge and put 1.98 V across its upper device.
xdrop_p1 drop_b det_high vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverts det_high
xdrop_n1 drop_b det_high vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the pfet
xdrop_inv_p drop drop_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the pull-down
xdrop_inv_n drop drop_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the pfet
xdrop_pull gate drop vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gate to vss within about 5 ns

* Compensate across the pass device
xmiller miller vddpa_reg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=21 ; 40 pF, crossover near 1 to 2 MHz below the light-load output pole
xnull gate miller sky130_fd_pr__res_generic_po w=1 l=6 ; about 300 ohm, near 1 / gm of the pass device at 100 uA, and keeps the carrier off the gate

* Park the stage while disabled
xgate_hold gate en_pa vddpa vddpa sky130_fd_pr__pfet_01v8 l=0.25 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; holds the pass device off while vdd or en_pa is low

* Pass the supply
xpass vddpa_reg gate vddpa vddpa sky130_fd_pr__pfet_01v8 l=0.25 w=100 nf=20 m=200 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; 20 mm, 0.31 ohm at ss, 85 C

* Load the output
* The sink holds about 100 uA down to 35 mV, where a bleeder would carry only a few uA.
xsink_src sink_ref pt vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xsink_d sink_ref sink_ref vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; weak inversion, so the copy saturates within 3 Ut
xsink vddpa_reg sink_ref vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 m=20 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 20 times, about 100 uA
xpull vddpa_reg hold vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; holds vddpa_reg at vss while en_pa is low

* Flag a low output
* The common-gate device carries 8 times the load's current at 0 V and falls to it near 75 mV.
xlow_r vdd low_bias vss sky130_fd_pr__res_high_po w=0.35 l=600 ; about 2 uA
xlow_d low_bias low_bias vss vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; weak inversion, so the threshold is n Ut ln 8
xlow_cg low_sense low_bias vddpa_reg vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matches xlow_d
xlow_ld low_load low_bias vss vss sky130_fd_pr__nfet_01v8 l=1 w=1.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; an eighth of xlow_d
xlow_pd low_load low_load vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 mirror
xlow_pm low_sense low_load vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xlow_pd
xlow_inv_p reg_low low_sense vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the synchroniser's input
xlow_inv_n reg_low low_sense vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the pfet

* Decouple both sides of the pass device
* Most of the charge sits at the pad, where the pass device's 0.3 ohm does not separate it from the
* bond loop. Half of it is damped so that the loop does not ring after a stop.
xpad_c vddpa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=225 ; 420 pF, sized so a stop at level 15 keeps vddpa_reg to vss under 1.98 V
xdamp_r vddpa damp sky130_fd_pr__res_generic_po w=10 l=1 m=5 ; about 1 ohm, near sqrt(L / C) of the 0.67 nH loop
xdamp_c damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=200 ; 380 pF
xreg_c vddpa_reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8 ; 15 pF, the stage supplies most of the output capacitance

.ends supply_reg
