* Reference DAC for the supply regulator, 8-bit segmented R-2R
.subckt ramp_dac code0 code1 code2 code3 code4 code5 code6 code7 vref vdd vss

* Invert the code bits
* Each stage is scaled with the leg inverters it drives, so every bit reaches its legs with the same delay.
xinv_p0 code_b0 code0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 100 ps into one leg inverter
xinv_n0 code_b0 code0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p1 code_b1 code1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_n1 code_b1 code1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p2 code_b2 code2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_n2 code_b2 code2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p3 code_b3 code3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_n3 code_b3 code3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p4 code_b4 code4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_n4 code_b4 code4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p5 code_b5 code5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_n5 code_b5 code5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p6 code_b6 code6 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xinv_n6 code_b6 code6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xinv_p7 code_b7 code7 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
xinv_n7 code_b7 code7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* Switch each leg between vdd and vss
* Both devices are about 115 ohm at tt, 0.26% of a 44 kohm leg, and the pfet is matched to the nfet
* so that a leg's resistance does not depend on its state. The upper bits drive 1, 2 and 4 legs
* through 1, 2 and 4 copies, so each leg sees the same switch resistance.
xleg_p0 drive0 code_b0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 117 ohm at tt
xleg_n0 drive0 code_b0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 113 ohm at tt
xleg_p1 drive1 code_b1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xleg_n1 drive1 code_b1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xleg_p2 drive2 code_b2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xleg_n2 drive2 code_b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xleg_p3 drive3 code_b3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xleg_n3 drive3 code_b3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xleg_p4 drive4 code_b4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xleg_n4 drive4 code_b4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xleg_p5 drive5 code_b5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xleg_n5 drive5 code_b5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xleg_p6 drive6 code_b6 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 m=2
xleg_n6 drive6 code_b6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=2
xleg_p7 drive7 code_b7 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 m=4
xleg_n7 drive7 code_b7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=4

* Terminate the ladder through a held-low copy of the leg switch
xterm_p drive_term vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xterm_n drive_term vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Build the lower five bits as an R-2R ladder
* Every resistor is one 22 kohm unit (w 1 um, l 68.1 um), and a 2R leg is two units in series.
* The unit area gives 0.43% sigma per unit, and the narrow width keeps the poly
* capacitance small against the 1 pF load.
xterm_a drive_term term vss sky130_fd_pr__res_high_po w=1 l=68.1
xterm_b term ladder0 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg0_a drive0 leg0 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg0_b leg0 ladder0 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg1_a drive1 leg1 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg1_b leg1 ladder1 vss sky130_fd_pr__res_high_po w=1 l=68.1
xseries1 ladder0 ladder1 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg2_a drive2 leg2 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg2_b leg2 ladder2 vss sky130_fd_pr__res_high_po w=1 l=68.1
xseries2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg3_a drive3 leg3 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg3_b leg3 ladder3 vss sky130_fd_pr__res_high_po w=1 l=68.1
xseries3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg4_a drive4 leg4 vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg4_b leg4 ladder4 vss sky130_fd_pr__res_high_po w=1 l=68.1
xseries4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=1 l=68.1

* Join the ladder to vref as a 2R branch
xjoin ladder4 vref vss sky130_fd_pr__res_high_po w=1 l=68.1

* Add the upper three bits as unit 2R legs, weighted 1, 2 and 4
xleg5a_a drive5 leg5a vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg5a_b leg5a vref vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg6a_a drive6 leg6a vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg6a_b leg6a vref vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg6b_a drive6 leg6b vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg6b_b leg6b vref vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg7a_a drive7 leg7a vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg7a_b leg7a vref vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg7b_a drive7 leg7b vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg7b_b leg7b vref vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg7c_a drive7 leg7c vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg7c_b leg7c vref vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg7d_a drive7 leg7d vss sky130_fd_pr__res_high_po w=1 l=68.1
xleg7d_b leg7d vref vss sky130_fd_pr__res_high_po w=1 l=68.1

.ends ramp_dac
