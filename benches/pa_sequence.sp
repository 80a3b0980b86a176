eskdualbandpa supply ramps, disable and enable with the carrier

.param fband=1.8e9
.param per={1/fband}
.param tramp=100n carrier=0 en_fall=1 en_rise=1
.include cells/eskdualbandpa.spice

* Ramp vdd with vddpa already present
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddpa vddpa 0 {vdd}

* Tie band and en to the ramping supply, with en pulled low from en_fall to en_rise
vband band 0 pwl(0 0 {tramp} {vdd})
ven en 0 pwl(0 0 {tramp} {vdd} {en_fall} {vdd} {en_fall+1n} 0 {en_rise} 0 {en_rise+1n} {vdd})

* Drive 0 dBm from 50 ohm when the carrier is on
bsource source 0 v = carrier*0.632*sin(6.2832*fband*time)
rsource source source_50 50

.include benches/pa_pads.inc
.include benches/pa_logic_held.inc

* Load with 50 ohm
rload rfout 0 50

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
