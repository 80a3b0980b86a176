* Burst fixture: the whole circuit with ramp_ctrl in d_cosim, level 15, one step a cycle

.param per={1/fband}
.param clock=26e6 edge=200p
.param released=20n tx_rise=30n tx_fall=1000n
.param reset_at=1 reset_width=38.5n vdd_from={vdd} vdd_ramp=1n vddpa_level={vdd}
.include cells/eskdualbandpa.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/ramp_logic.inc

* Hold the supplies, vdd ramping from vdd_from over vdd_ramp
vvdd vdd 0 pwl(0 {vdd_from} {vdd_ramp} {vdd})
vvddpa vddpa 0 {vddpa_level}

* Clock the logic at 26 MHz and release rst_n, with real edges, pulsing it low at reset_at
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/clock-edge} {1/clock})
vrst_n rst_n 0 pwl(0 0 {released} 0 {released+edge} {vdd} {reset_at} {vdd} {reset_at+edge} 0
+ {reset_at+reset_width} 0 {reset_at+reset_width+edge} {vdd})

* Ask for one burst at level 15 in the bench's band, with the fastest ramp
vtx_on tx_on 0 pwl(0 0 {tx_rise} 0 {tx_rise+edge} {vdd} {tx_fall} {vdd} {tx_fall+edge} 0)
vband_req band_req 0 {band_level}
vlevel level 0 {vdd}
vramp_sel ramp_sel 0 0
xlogic vdd_pad vss_pad clk rst_n tx_on band_req level level level level ramp_sel ramp_sel
+ reg_low en_pa band_pa code0 code1 code2 code3 code4 code5 code6 code7 ramp_logic

* Drive 0 dBm from 50 ohm for the whole record
bsource source 0 v = 0.632*sin(6.2832*fband*time)
rsource source source_50 50

.include benches/pa_pads.inc

* Load with 50 ohm and the synchroniser's input
rload rfout 0 50
creg_low reg_low 0 2f

.save v(rfout) v(xdut.vddpa_reg) v(en_pa) v(vdd_pad) v(code0) v(code1) v(code2) v(code3) v(code4)
.save v(code5) v(code6) v(code7)
.options method=gear reltol=1e-3
