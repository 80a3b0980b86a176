supply_reg loop gain at levels 0 and 14, and a code step with a stand-in stage

.param fband=900e6
.param code=8 code_from=0 code_to=8 tstep=1u
.param rbond={6.2832*fband*1e-9/30}
.include cells/supply_reg.spice
.include cells/bias_buffer.spice
.include cells/pa_driver.spice
.include cells/pa_core.spice
.include cells/c2_switch.spice
.include cells/output_network.spice

* Place the regulator between the vddpa pad and the choke
* The top level does not hold supply_reg yet, so this copy of it stands in.
.subckt pa_with_reg rfin rfout band en vdd vddpa vss vref en_pa reg_low
xreg vddpa vddpa_reg vref en_pa reg_low vdd vss supply_reg
xbuffer rfin band en x g3 g4 en_drv vb3 vb4 vdd vss bias_buffer
xdriver x en_drv g1_driver vdd vss pa_driver
xcore drain g1 g3 vb3 vdd vss pa_core
xswitch b g4 vb4 vss c2_switch
xnetwork vddpa_reg drain b rfout vss output_network
rwire_g1 g1_driver g1 0.2
cwire_g1 g1_driver vss 150f
cwire_x x vss 10f
cwire_en_drv en_drv vss 10f
cwire_vb3 vb3 vss 35f
cwire_vb4 vb4 vss 45f
cwire_drain drain vss 40f
cwire_b b vss 30f
cwire_g3 g3 vss 10f
cwire_g4 g4 vss 15f
.ends pa_with_reg

* Stand in for the switching stage
* The stage draws V / 35 ohm through the choke, with a carrier-rate swing of the same size.
.subckt stage_standin vddpa_reg vss
lchoke vddpa_reg choke 13.79n
rchoke choke drain 0.5
cdrain drain vss 12p
bstage drain vss i = v(drain, vss)/35*(1 + sin(6.2832*900e6*time))
.ends stage_standin

* Hold the supplies
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}

* Bond the supplies with the whole circuit's wires
lbond_vdd1 vdd bond_vdd1 1n
rbond_vdd1 bond_vdd1 vdd_pad {rbond}
lbond_vdd2 vdd bond_vdd2 1n
rbond_vdd2 bond_vdd2 vdd_pad {rbond}
lbond_vddpa1 vddpa bond_vddpa1 1n
rbond_vddpa1 bond_vddpa1 vddpa_pad {rbond}
lbond_vddpa2 vddpa bond_vddpa2 1n
rbond_vddpa2 bond_vddpa2 vddpa_pad {rbond}
lbond_vss1 vss_pad bond_vss1 1n
rbond_vss1 bond_vss1 0 {rbond}
lbond_vss2 vss_pad bond_vss2 1n
rbond_vss2 bond_vss2 0 {rbond}
lbond_vss3 vss_pad bond_vss3 1n
rbond_vss3 bond_vss3 0 {rbond}
lbond_vss4 vss_pad bond_vss4 1n
rbond_vss4 bond_vss4 0 {rbond}
lbond_vss5 vss_pad bond_vss5 1n
rbond_vss5 bond_vss5 0 {rbond}
lbond_vss6 vss_pad bond_vss6 1n
rbond_vss6 bond_vss6 0 {rbond}

* Drive the reference as the ladder DAC does
vdac dac 0 dc {vdd*code/256} pwl(0 {vdd*code_from/256} {tstep} {vdd*code_from/256} {tstep+1n} {vdd*code_to/256})
rdac dac vref 5k
vdac_step dac_step 0 pwl(0 {vdd*code_from/256} {tstep} {vdd*code_from/256} {tstep+1n} {vdd*code_to/256})
rdac_step dac_step vref_step 5k

* Enable both with no carrier into the whole circuit
ven en 0 {vdd}
ven_pa en_pa 0 {vdd}
rsource 0 rfin_pad 50
rload rfout 0 50
vband band 0 0
xdut rfin_pad rfout band en vdd_pad vddpa_pad vss_pad vref en_pa reg_low pa_with_reg

* Step the code on a second regulator with the stand-in stage
xstep vddpa_pad vddpa_step vref_step en_pa reg_low_step vdd_pad vss_pad supply_reg
xstandin vddpa_step vss_pad stage_standin

.options method=gear reltol=1e-3

.control
set num_threads=1

* Break the loop at vfb and inject there
echo "reg_loop: loop gain at level 0, no carrier"
op
let vout_0_v = v(xdut.vddpa_reg)
let vref_0_v = v(vref)
print vout_0_v vref_0_v
alter @v.xdut.xreg.vfb[acmag] = 1
ac dec 40 1e3 1e9
let loop = -v(xdut.vddpa_reg)/v(xdut.xreg.sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_level0_hz when loop_db=0
meas ac phase_at_ugf find loop_deg at=ugf_level0_hz
let pm_level0_deg = 180 + phase_at_ugf
print pm_level0_deg
set pm_level0 = $&pm_level0_deg

* Cross-check from the closed loop's response to the reference
alter @v.xdut.xreg.vfb[acmag] = 0
alter @vdac[acmag] = 1
ac dec 40 1e3 1e9
let closed = v(xdut.vddpa_reg)/v(vref)
let loop_closed = closed/(1 - closed)
let loop_closed_db = db(loop_closed)
let loop_closed_deg = 180/pi*cph(loop_closed)
meas ac ugf_closed_hz when loop_closed_db=0
meas ac phase_closed find loop_closed_deg at=ugf_closed_hz
let pm_closed_level0_deg = 180 + phase_closed
print pm_closed_level0_deg
alter @vdac[acmag] = 0

alterparam code=203
reset

* Break the loop at vfb and inject there
echo "reg_loop: loop gain at level 14, no carrier"
op
let vout_14_v = v(xdut.vddpa_reg)
let vref_14_v = v(vref)
print vout_14_v vref_14_v
alter @v.xdut.xreg.vfb[acmag] = 1
ac dec 40 1e3 1e9
let loop = -v(xdut.vddpa_reg)/v(xdut.xreg.sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_level14_hz when loop_db=0
meas ac phase_at_ugf find loop_deg at=ugf_level14_hz
let pm_level14_deg = 180 + phase_at_ugf
print pm_level14_deg
set pm_level14 = $&pm_level14_deg

* Cross-check from the closed loop's response to the reference
alter @v.xdut.xreg.vfb[acmag] = 0
alter @vdac[acmag] = 1
ac dec 40 1e3 1e9
let closed = v(xdut.vddpa_reg)/v(vref)
let loop_closed = closed/(1 - closed)
let loop_closed_db = db(loop_closed)
let loop_closed_deg = 180/pi*cph(loop_closed)
meas ac ugf_closed_hz when loop_closed_db=0
meas ac phase_closed find loop_closed_deg at=ugf_closed_hz
let pm_closed_level14_deg = 180 + phase_closed
print pm_closed_level14_deg
alter @vdac[acmag] = 0

* Take the worse case
let pm_low = $pm_level0
let pm_high = $pm_level14
let phase_margin_deg = (pm_low + pm_high - abs(pm_low - pm_high))/2
print phase_margin_deg

* Step the code while the stand-in stage switches
* The overshoot is read above the carrier's ripple at the end of the record.
echo "reg_loop: code step from 161 to 203 with the stand-in stage"
alterparam code_from=161
alterparam code_to=203
reset
tran 50p 4u 0.5u
meas tran settled_v max v(vddpa_step) from=3.7u to=4u
meas tran peak_v max v(vddpa_step) from=1u to=4u
let overshoot_level14_mv = 1000*(peak_v - settled_v)
print overshoot_level14_mv
set overshoot_level14 = $&overshoot_level14_mv

echo "reg_loop: code step from 0 to 8 with the stand-in stage"
alterparam code_from=0
alterparam code_to=8
reset
tran 50p 4u 0.5u
meas tran settled_v max v(vddpa_step) from=3.7u to=4u
meas tran peak_v max v(vddpa_step) from=1u to=4u
let overshoot_level0_mv = 1000*(peak_v - settled_v)
print overshoot_level0_mv
set overshoot_level0 = $&overshoot_level0_mv
let step_high = $overshoot_level14
let step_low = $overshoot_level0
let overshoot_mv = (step_high + step_low + abs(step_high - step_low))/2
print overshoot_mv
.endc
.end
