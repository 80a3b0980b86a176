eskdualbandpa supply ramps, disable and enable with the carrier

.param fband=1.8e9
.param per={1/fband}
.param rbond={6.2832*fband*1e-9/30}
.param tramp=100n carrier=0 en_fall=1 en_rise=1
.include cells/eskdualbandpa.spice

* Ramp vdd with vddpa already present
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
lbond_vdd1 vdd bond_vdd1 1n
rbond_vdd1 bond_vdd1 vdd_pad {rbond}
lbond_vdd2 vdd bond_vdd2 1n
rbond_vdd2 bond_vdd2 vdd_pad {rbond}
vvddpa vddpa 0 {vdd}
lbond_vddpa1 vddpa bond_vddpa1 1n
rbond_vddpa1 bond_vddpa1 vddpa_pad {rbond}
lbond_vddpa2 vddpa bond_vddpa2 1n
rbond_vddpa2 bond_vddpa2 vddpa_pad {rbond}

* Bond ground with six wires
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

* Tie band and en to the ramping supply, with en pulled low from en_fall to en_rise
vband band 0 pwl(0 0 {tramp} {vdd})
lbond_band band bond_band 1n
rbond_band bond_band band_pad {rbond}
ven en 0 pwl(0 0 {tramp} {vdd} {en_fall} {vdd} {en_fall+1n} 0 {en_rise} 0 {en_rise+1n} {vdd})
lbond_en en bond_en 1n
rbond_en bond_en en_pad {rbond}

* Drive 0 dBm from 50 ohm when the carrier is on
bsource source 0 v = carrier*0.632*sin(6.2832*fband*time)
rsource source source_50 50
lbond_rfin source_50 bond_rfin 1n
rbond_rfin bond_rfin rfin_pad {rbond}

* Load with 50 ohm
lbond_rfout rfout_pad bond_rfout 1n
rbond_rfout bond_rfout rfout {rbond}
rload rfout 0 50

xdut rfin_pad rfout_pad band_pad en_pad vdd_pad vddpa_pad vss_pad eskdualbandpa

.save v(xdut.g1) i(vvddpa)
.options method=gear reltol=1e-3

.control
set num_threads=1

* Ramp in 100 ns with no input
echo "pa_sequence: 100 ns ramp, no input"
tran 50p 400n 0 50p
meas tran g1_fast_ramp_max_v max v(xdut.g1)
let stage_ma = -vvddpa#branch*1e3
meas tran stage_fast_ramp_max_ma max stage_ma
set stress_runs = ( $curplot )

* Ramp in 10 us with no input
* With no carrier nothing moves faster than the bias network, so the step may grow to 1 ns; edges
* that do occur are still resolved by the truncation-error control.
echo "pa_sequence: 10 us ramp, no input"
alterparam tramp=10u
reset
tran 1n 10.4u 0 1n
meas tran g1_slow_ramp_max_v max v(xdut.g1)
set stress_runs = ( $stress_runs $curplot )

* Ramp in 100 ns under the carrier, then pull en low for 30 ns and raise it again
echo "pa_sequence: 100 ns ramp under the carrier, en low from 260 ns to 290 ns"
alterparam tramp=100n
alterparam carrier=1
alterparam en_fall=260n
alterparam en_rise=290n
reset
let step = 1/(200*1.8e9)
tran $&step 330n
meas tran g1_disabled_max_v max v(xdut.g1) from=275n to=290n
set stress_runs = ( $stress_runs $curplot )
echo "pa_sequence: runs $stress_runs"
.endc

.include benches/stress_probes.inc
.end
