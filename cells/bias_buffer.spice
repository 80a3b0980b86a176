* Input buffer, band select and cascode bias
.subckt bias_buffer rfin band en x g3 g4 en_drv vb3 vb4 vdd vss

* Couple the input
xcouple in rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; twenty times the input gate load

* Self-bias the input inverter
* The inverter stays biased while disabled, so the input node rests near mid-supply under a live
* carrier. Parking x at vdd would lift the input node to vdd through the feedback resistor.
* The foot is always on. It gives the inverter the 1:3 nfet stack that the NAND in pa_driver copies.
xfeedback x in vss sky130_fd_pr__res_high_po w=0.35 l=20 ; loop crossover near 70 MHz
xin_p x in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; trip point near half supply
xin_n x in tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; rail-to-rail x at 1.8 GHz
xfoot tail vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* Offset the rest level of x
* The bleed, 14 times the feedback resistor, feeds the input node from vdd, so with no signal x rests
* about 60 mV below the trip point of the input inverter. The offset is a resistor ratio and holds at
* ss_cold, where ratioed gates barely move.
xbleed vdd in vss sky130_fd_pr__res_high_po w=0.35 l=300

* Detect the supply
* Below about Vtn + |Vtp| the offset of x no longer holds and the driver chain can rest with g1 high.
* The detector conducts only above that same sum: the two diodes share vdd, so det stays at vss
* through R2 until both conduct. It trips 0.12 to 0.3 V above the level where the offset takes hold,
* and below 1.6 V at every corner. The inverter on det is skewed to trip near a third of vdd.
xpg_p sense_p sense_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpg_r1 sense_p sense_n vss sky130_fd_pr__res_high_po w=0.35 l=100 ; about 4 uA at 1.89 V
xpg_n sense_n sense_n vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpg_m det sense_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; mirror gain of 4 into R2
xpg_r2 det vss vss sky130_fd_pr__res_high_po w=0.35 l=2000
xdet_p det_b det vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdet_n det_b det vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xraw_p supply_raw det_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xraw_n supply_raw det_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Delay the supply flag on its rising edge
* During a fast supply ramp the input node lags the self-bias point and lifts x above its rest level,
* so the enable waits about 100 ns for the ramp to end and the input inverter to settle. The gate
* below also takes supply_raw undelayed, so a falling supply disables the driver at once.
xok_r supply_raw supply_ok vss sky130_fd_pr__res_high_po w=0.35 l=144 ; about 150 ns with xok_c
xok_c supply_ok vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Filter the enable and gate it with the supply flags
* The 10 ns filters on en and band keep ground bounce off the static pins.
xen_r en en_filt vss sky130_fd_pr__res_high_po w=0.35 l=48
xen_c en_filt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xen1_pa en_b en_filt vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_pb en_b supply_raw vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_pc en_b supply_ok vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_na en_b en_filt en_stack1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen1_nb en_stack1 supply_raw en_stack2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen1_nc en_stack2 supply_ok vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Keep en_drv's edges near 1 ns
* A fast en_drv edge lets x rise while the NAND's hold pfet has let go and its stack node still sits at
* vdd, which kicks n1 in pa_driver about 0.08 V above vdd. Over a slower edge the stack node drains first.
* Its pull-up is sized for the 1 pF bypass below and 120 fF of gates.
xen2_p en_drv en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xen2_n en_drv en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bypass en_drv to vdd
* xp1b's gate-drain capacitance in pa_driver kicks en_drv with every edge of n1. The bypass holds the
* kick to a few millivolts, where the pull-up alone let en_drv rise about 70 mV above vdd.
xen_drv_c en_drv vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Filter and buffer the band select
xband_r band band_filt vss sky130_fd_pr__res_high_po w=0.35 l=48
xband_c band_filt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xband1_p band_b band_filt vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband1_n band_b band_filt vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband2_p band_buf band_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband2_n band_buf band_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the band switch gates
xg3_p g3 band_buf vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 6 to 10 ns edges into 3.5 pF
xg3_n g3 band_buf vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4_p g4 band_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 8 to 13 ns edges into 7 pF
xg4_n g4 band_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Divide vdd for vb3 (15 of 19 units)
* Each unit is about 4.7 kohm, and the two dividers use the same unit so that vb3 and vb4 match.
xdiv3_1 vdd div3_1 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_2 div3_1 div3_2 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_3 div3_2 div3_3 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_4 div3_3 vb3 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_5 vb3 div3_5 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_6 div3_5 div3_6 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_7 div3_6 div3_7 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_8 div3_7 div3_8 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_9 div3_8 div3_9 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_10 div3_9 div3_10 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_11 div3_10 div3_11 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_12 div3_11 div3_12 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_13 div3_12 div3_13 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_14 div3_13 div3_14 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_15 div3_14 div3_15 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_16 div3_15 div3_16 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_17 div3_16 div3_17 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_18 div3_17 div3_18 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv3_19 div3_18 vss vss sky130_fd_pr__res_high_po w=1 l=13
xvb3_c vb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Divide vdd for vb4 (15 of 19 units)
xdiv4_1 vdd div4_1 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_2 div4_1 div4_2 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_3 div4_2 div4_3 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_4 div4_3 vb4 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_5 vb4 div4_5 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_6 div4_5 div4_6 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_7 div4_6 div4_7 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_8 div4_7 div4_8 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_9 div4_8 div4_9 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_10 div4_9 div4_10 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_11 div4_10 div4_11 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_12 div4_11 div4_12 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_13 div4_12 div4_13 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_14 div4_13 div4_14 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_15 div4_14 div4_15 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_16 div4_15 div4_16 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_17 div4_16 div4_17 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_18 div4_17 div4_18 vss sky130_fd_pr__res_high_po w=1 l=13
xdiv4_19 div4_18 vss vss sky130_fd_pr__res_high_po w=1 l=13
xvb4_c vb4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends bias_buffer
