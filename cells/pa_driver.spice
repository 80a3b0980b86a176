* Switch gate driver
.subckt pa_driver x en_drv g1 vdd vss

* Gate the input with the enable
* The NAND is ratioed about 2.5 times stronger toward vdd than the input inverter, so its trip point
* sits above the rest level of x. With no input, and with the bleed in bias_buffer, the chain then
* settles with g1 low and the switch off.
* The nfet stack is half the input inverter's, in the same 1:3 ratio as its foot, to load x lightly.
* The wide enable pfet holds n1 while disabled, where x's edges kick n1 less than 0.03 V above vdd.
xp1a n1 x vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xp1b n1 en_drv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xn1a n1 x stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1b stack en_drv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Hold the stack node while disabled
* With en low and a live carrier on x, the stack node would float and be pumped below vss by x's
* edges. The hold pulls it to vdd, where n1 already sits, so it carries no current. It is sized to
* settle the kick within an edge.
xhold stack en_drv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Skew the second stage high
* Its high trip point catches the slow falling edge of n1 early and restores the duty cycle.
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=66 nf=11 ad=10.44 as=10.44 pd=75.48 ps=75.48 ; taper about 2.1 from the NAND
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Taper toward the switch gate
* The third stage is skewed low to balance the second.
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=198 nf=33 ad=29.58 as=29.58 pd=213.86 ps=213.86 ; taper about 3
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=126 nf=21 ad=19.14 as=19.14 pd=138.38 ps=138.38
xp4a g1 n3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=504 nf=84 ad=73.08 as=74.82 pd=528.36 ps=540.94 ; 45 ps rise into the 2 pF switch gate
xp4b g1 n3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=504 nf=84 ad=73.08 as=74.82 pd=528.36 ps=540.94
xn4 g1 n3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=354 nf=59 ad=52.2 as=52.2 pd=377.4 ps=377.4 ; 45 ps fall into the same gate

* Decouple the driver supply
* The 18 units of 20 pF put the resonance with the bondwires near 380 MHz, far below the carrier.
xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap17 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdecap18 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends pa_driver
