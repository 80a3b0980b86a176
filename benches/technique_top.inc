* Top level of the technique bench, written by scripts/technique_top.py from cells/eskdualbandpa.spice
* and bias_buffer. pa_core's g3 comes from its own band pin, m3_band, and the rest is the top level.

.subckt technique_g3_driver band g3 vdd vss
xband_r band band_filt vss sky130_fd_pr__res_high_po w=0.35 l=48
xband_c band_filt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xband1_p band_b band_filt vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband1_n band_b band_filt vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband2_p band_buf band_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband2_n band_buf band_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3_p g3 band_buf vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg3_n g3 band_buf vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends technique_g3_driver

.subckt eskdualbandpa rfin rfout band_pa en_pa code0 code1 code2 code3 code4 code5 code6 code7 reg_low vdd vddpa vss

xbuffer rfin band_pa en_pa x g3 g4 en_drv vb3 vb4 vdd vss bias_buffer
xdriver x en_drv g1_driver vdd vss pa_driver
xcore drain g1 g3_held vb3 vdd vss pa_core
xswitch b g4 vb4 vss c2_switch
xdac code0 code1 code2 code3 code4 code5 code6 code7 vref vdd vss ramp_dac
xreg vddpa vddpa_reg vref en_pa reg_low vdd vss supply_reg
xnetwork vddpa_reg drain b rfout vss output_network

* Estimate the wiring outside the drawn core
* The floorplan puts pa_driver's last stage against the middle of pa_core's bottom edge, bias_buffer
* beside pa_driver on the rfin side, and c2_switch by the rfout pad at the far end of the core.
rwire_g1 g1_driver g1 0.2 ; 25 um of 8 um metal1 and metal2 from the last stage to the core's g1 feed
cwire_g1 g1_driver vss 150f ; the same strap and the last stage's output bus
cwire_x x vss 10f ; 40 um of metal1, bias_buffer to the NAND
cwire_en_drv en_drv vss 10f ; 40 um of metal1, bias_buffer to the NAND and its hold pfet
cwire_vb3 vb3 vss 35f ; 350 um of metal1 along the core to its vb3 pin
cwire_vb4 vb4 vss 45f ; 450 um of metal1 to c2_switch
cwire_drain drain vss 40f ; drain from the core's edge to the choke and L2
cwire_b b vss 30f
cwire_g3 g3 vss 10f
cwire_g4 g4 vss 15f
cwire_vref vref vss 20f ; 200 um of metal1 from the DAC beside bias_buffer to the regulator

* Hold M3 from the bench's own band pin through a copy of bias_buffer's g3 path
vm3_band m3_band 0 {m3_band_level}
xm3_driver m3_band g3_held vdd vss technique_g3_driver
cwire_g3_held g3_held vss 10f
.ends eskdualbandpa
