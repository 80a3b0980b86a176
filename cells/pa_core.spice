* Cascode power stage and band-switched shunt capacitor

.subckt pa_core drain g1 g3 vb3 vdd vss

* Power switch, thin oxide
* M1 is 1680 um in six units, one for each column of the drawn stack, because the kit's models
* stop at 1010 um. At M2's width its Ron is about 0.16 of M2's.
xm1a mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1b mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1c mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1d mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1e mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06
xm1f mid g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=46.2 as=47.65 pd=298.48 ps=309.06

* Cascode, gate held at vdd
xm2a drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82 ; sets most of the shunt capacitance
xm2b drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xm2c drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xm2d drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xm2e drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xm2f drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xrcg vdd cg vss sky130_fd_pr__res_high_po w=1.41 l=2.2 ; 500 ohm against vdd bounce
xccg1 cg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 20 pF in all holds the Cgd ripple under 0.1 V
xccg2 cg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccg3 cg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccg4 cg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Switched shunt capacitor
* C3 is centred on the extraction of the drawn core, whose wiring adds about 0.6 pF at the drain in
* both band states. Ten units of 0.29 pF centre the shunt ratio over the corners.
xrg3 g3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=11 ; 10 kohm keeps the Cgd ripple off the 1.8 V driver
xc3a drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3b drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3c drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3d drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3e drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3f drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3g drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3h drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3i drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xc3j drain n3 sky130_fd_pr__cap_mim_m3_1 w=11.935 l=11.935
xm3a n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12 ; 2.7 ohm in series with C3, 10 um fingers to fit the row over C3
xm3b n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm3c n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm3d n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm3e n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm3f n3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=260 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xr3 vb3 n3 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm junction bias, slow against the carrier
xcg3a gate3 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=30 ; 6 pF in all against Cgd injection
xcg3b gate3 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=30

.ends pa_core
