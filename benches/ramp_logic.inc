* ramp_ctrl in d_cosim with standard-cell output buffers
* Build build/rtl/ramp_ctrl.vvp with make rtl-cosim first. The deck includes the kit's standard
* cells, $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, and defines vdd.
* Instance: xlogic vdd vss clk rst_n tx_on band_req level0 level1 level2 level3 ramp_sel0 ramp_sel1
* + reg_low en_pa band_pa code0 code1 code2 code3 code4 code5 code6 code7 ramp_logic

.subckt ramp_logic vdd vss clk rst_n tx_on band_req level0 level1 level2 level3 ramp_sel0 ramp_sel1
+ reg_low en_pa band_pa code0 code1 code2 code3 code4 code5 code6 code7

* Digitise the inputs at half of vdd
* One threshold, so that a slow edge never reads as unknown. The 1 ps delay adds no latency of its
* own, since the analog edge already carries the input's timing.
ain [clk rst_n tx_on band_req level3 level2 level1 level0 ramp_sel1 ramp_sel0 reg_low]
+ [d_clk d_rst_n d_tx_on d_band_req d_level3 d_level2 d_level1 d_level0 d_ramp_sel1 d_ramp_sel0
+ d_reg_low] ramp_in
.model ramp_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run ramp_ctrl in Icarus
* The vectors follow the module's port order, and each bus runs from its top bit down. The 0.3 ns
* delay stands for the clock-to-output time of the kit's dfrtp_1 at tt with a light load.
alogic [d_clk d_rst_n d_tx_on d_band_req d_level3 d_level2 d_level1 d_level0 d_ramp_sel1 d_ramp_sel0
+ d_reg_low] [d_en_pa d_band_held d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ ramp_ctrl
.model ramp_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ramp_ctrl.vvp"] delay=0.3n

* Pass band_req to band_pa while rst_n is low
* d_cosim holds every output at 0 through the operating point and answers only after its delay, so
* without these gates a burst in the 1.8 GHz band would start from a DC point in the other band.
* The gates repeat the asynchronous load of ramp_ctrl, and agree with it once the logic has run.
aband_hold [d_rst_n d_band_held] d_band_keep ramp_and
aband_load [~d_rst_n d_band_req] d_band_load ramp_and
aband [d_band_keep d_band_load] d_band_pa ramp_or
.model ramp_and d_and rise_delay=1p fall_delay=1p
.model ramp_or d_or rise_delay=1p fall_delay=1p

* Convert the outputs to levels
* An unknown output lands at half of vdd, where the buffers show it as crossbar current.
aout [d_en_pa d_band_pa d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [a_en_pa a_band_pa a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0] ramp_out
.model ramp_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Buffer every output with the kit's cell
xen_pa a_en_pa vss vss vdd vdd en_pa sky130_fd_sc_hd__buf_2
xband_pa a_band_pa vss vss vdd vdd band_pa sky130_fd_sc_hd__buf_2
xcode0 a_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xcode1 a_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode2 a_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xcode3 a_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xcode4 a_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xcode5 a_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
xcode6 a_code6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
xcode7 a_code7 vss vss vdd vdd code7 sky130_fd_sc_hd__buf_1
.ends ramp_logic
