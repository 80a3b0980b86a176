* Shunt switch that retunes C2, with the branch's harmonic notches

.subckt c2_switch b g4 vb4 vss

* Element values
* The network search on the whole circuit sets them with those of output_network.
.param lnotch=0.951n ltrap=0.7275n
.param coil_q=10

* Coil in series with Csw
* With M4 on, lnotch and Csw resonate near 3.6 GHz, the high band's second harmonic, and the
* pair stays capacitive at 1.8 GHz, where it retunes C2 as Csw alone did.
lnotch b nnotch {lnotch}
rnotch nnotch s {6.2832*fband*lnotch/coil_q}

* Build Csw from four 0.5 pF units
xcswa s n4 sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70
xcswb s n4 sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70
xcswc s n4 sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70
xcswd s n4 sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70

* Switch Csw to ground at 1.8 GHz
* The gate resistor keeps the Cgd ripple on the gate off the 1.8 V driver in bias_buffer.
* M4 is 8000 um wide in all (about 0.5 ohm), which halves the switch loss at 1.8 GHz against 4000 um.
xrg4 g4 gate4 vss sky130_fd_pr__res_high_po w=0.35 l=11
xm4a n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4b n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4c n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4d n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4e n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4f n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4g n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4h n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4i n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4j n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4k n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4l n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4m n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4n n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4o n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
xm4p n4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58

* Bias M4's drain junction from vb4
xr4 vb4 n4 vss sky130_fd_pr__res_high_po w=0.35 l=54

* Bypass M4's gate
* M4's Cgd is near 1 pF, and the 8 pF bypass holds the gate ripple near 0.2 V.
xcg4a gate4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcg4b gate4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcg4c gate4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcg4d gate4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Trap across M4
* ltrap and Cblk resonate near 1.5 GHz and are inductive above it. With M4 off they sit across
* M4's 2.9 pF and give the branch a zero near 2.7 GHz, the low band's third harmonic, while the
* branch stays capacitive at 900 MHz. M4 on shorts them. Cblk keeps n4 at vb4's DC level.
ltrap n4 ntrap {ltrap}
rtrap ntrap t {6.2832*fband*ltrap/coil_q}
xcblka t vss sky130_fd_pr__cap_mim_m3_1 w=43.87 l=43.87
xcblkb t vss sky130_fd_pr__cap_mim_m3_1 w=43.87 l=43.87
xcblkc t vss sky130_fd_pr__cap_mim_m3_1 w=43.87 l=43.87
xcblkd t vss sky130_fd_pr__cap_mim_m3_1 w=43.87 l=43.87

.ends c2_switch
