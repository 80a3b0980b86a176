* Cascode power stage and band-switched shunt capacitor

.subckt pa_core drain g1 g3 vb3 vdd vss

* Power switch, thin oxide
xm1a mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06 ; Ron near 0.16 of M2's at equal width, 1680 um in six units since the models stop at 1010 um
xm1b mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1c mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1d mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1e mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1f mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06

* Cascode, gate held at vdd
xm2a drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82 ; its charge sets most of the shunt capacitance in both band states
xm2b drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xm2c drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xm2d drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xm2e drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xm2f drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xrcg vdd cg vss sky130_fd_pr__res_high_po w=1.41 l=2.2 ; about 500 ohm, isolates the cascode gate from vdd bounce
xccg1 cg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 4 x 5 pF, holds the gate ripple from Cgd under 0.1 V
xccg2 cg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccg3 cg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccg4 cg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Switched shunt capacitor
xrg3 g3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=11 ; about 10 kohm, keeps the Cgd ripple on the gate off the 1.8 V driver
xc3a drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945 ; 9 x 0.28 pF, centres the extracted shunt ratio over the corners, since the drain wiring adds about 0.4 pF
xc3b drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xc3c drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xc3d drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xc3e drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xc3f drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xc3g drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xc3h drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xc3i drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xc3j drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.945 l=11.945
xm3a n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12 ; the 5 um finger of M2, Ron about 2.7 ohm in series with C3
xm3b n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm3c n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm3d n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm3e n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm3f n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xr3 vb3 n3 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; about 50 kohm junction bias, RC well above the carrier period
xcg3a gate3 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=30 ; 3 x 2 pF gate bypass against Cgd injection
xcg3b gate3 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=30

.ends pa_core
