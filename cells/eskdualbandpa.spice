* eskdualbandpa top level

.subckt eskdualbandpa rfin rfout band_pa en_pa code0 code1 code2 code3 code4 code5 code6 code7 reg_low vdd vddpa vss

xbuffer rfin band_pa en_pa x g3 g4 en_drv vb3 vb4 vdd vss bias_buffer
xdriver x en_drv g1_driver vdd vss pa_driver
xcore drain g1 g3 vb3 vdd vss pa_core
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

.ends eskdualbandpa
