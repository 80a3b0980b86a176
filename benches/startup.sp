Front end start-up and first switching

* Ramp the supply and hold the pins
vvdd vdd 0 pwl(0 0 100n {vdd})
vmeter vdd vdd_drv 0
ven en 0 pwl(0 0 100n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd})
vband band 0 0

* Drive 0 dBm from 50 ohm, quiet until 700 ns, then 900 MHz, then 1.8 GHz from 800 ns
bsrc src 0 v = (time > 700e-9) ? 0.632*sin(2*pi*((time > 800e-9) ? 1.8e9*(time-800e-9) : 0.9e9*(time-700e-9))) : 0
rsrc src rfin 50

* Load the driver with the power stage, its drain fed through 12 ohm in place of the network
xbuf rfin band en x g3 g4 en_drv vb3 vb4 vdd 0 bias_buffer
xdrv x en_drv g1 vdd_drv 0 pa_driver
vvddpa vddpa 0 pwl(0 0 100n {vdd})
rdrain vddpa d 12
xcore d g1 g3 vb3 vdd 0 pa_core

.control
set num_threads=1
echo "startup: running the transient"
tran 5p 900n

* Find when vdd reaches 90%
meas tran vsup_v find v(vdd) at=300n
let v10 = 0.1*vsup_v
let v50 = 0.5*vsup_v
let v90 = 0.9*vsup_v
meas tran t90_s when v(vdd)=$&v90 rise=1

* Settle the input inverter by 400 ns
* The last time either node is more than 2% from its 400 ns value sets the figure. A node that still
* drifts between 300 and 400 ns gets no figure, because the 400 ns value is then not final.
meas tran in_end_v find v(xbuf.in) at=400n
meas tran x_end_v find v(x) at=400n
meas tran in_300_v find v(xbuf.in) at=300n
meas tran x_300_v find v(x) at=300n
let window = (time ge t90_s) * (time le 400n)
let away = (abs(v(xbuf.in) - in_end_v) gt 0.02*in_end_v) + (abs(v(x) - x_end_v) gt 0.02*x_end_v)
let last_away = vecmax((away gt 0) * window * time)
let drift = abs(in_end_v - in_300_v)/in_end_v + abs(x_end_v - x_300_v)/x_end_v
if drift lt 0.005
  let settle_ns = (last_away gt t90_s) * (last_away - t90_s) * 1e9
  print settle_ns
else
  echo "startup: still drifting at 400 ns, no settling time"
end

* Measure idle and off currents of both supplies
meas tran g1_idle_v find v(g1) at=400n
meas tran idle_a avg vvdd#branch from=350n to=400n
meas tran idle_stage_a avg vvddpa#branch from=350n to=400n
meas tran off_a avg vvdd#branch from=550n to=600n
meas tran off_stage_a avg vvddpa#branch from=550n to=600n
let idle_ma = -(idle_a + idle_stage_a)*1e3
let off_ua = -(off_a + off_stage_a)*1e6
print idle_ma off_ua

* Check that g1 rests low with en low
meas tran g1_off_v max v(g1) from=500n to=600n

* Check the bias taps
meas tran vb3_v find v(vb3) at=400n
meas tran vb4_v find v(vb4) at=400n
let vb3_ratio = vb3_v/vsup_v
let vb4_ratio = vb4_v/vsup_v
print vb3_ratio vb4_ratio

* Check that g1 toggles at 900 MHz
meas tran g1_max_v max v(g1) from=750n to=800n
meas tran g1_min_v min v(g1) from=750n to=800n
let g1_swing_v = g1_max_v - g1_min_v
print g1_swing_v

* Measure the g1 edges at 1.8 GHz
meas tran r10_s when v(g1)=$&v10 rise=1 td=860n
meas tran r90_s when v(g1)=$&v90 rise=1 td=r10_s
meas tran f90_s when v(g1)=$&v90 fall=1 td=860n
meas tran f10_s when v(g1)=$&v10 fall=1 td=f90_s
let g1_rise_ps = (r90_s - r10_s)*1e12
let g1_fall_ps = (f10_s - f90_s)*1e12
print g1_rise_ps g1_fall_ps

* Take the duty cycle from two pulses and the mean period
meas tran a1_s when v(g1)=$&v50 rise=1 td=760n
meas tran a2_s when v(g1)=$&v50 fall=1 td=a1_s
meas tran a3_s when v(g1)=$&v50 rise=10 td=760n
meas tran a4_s when v(g1)=$&v50 fall=1 td=a3_s
let duty_900_pct = 100*((a2_s - a1_s) + (a4_s - a3_s))*9/(2*(a3_s - a1_s))
meas tran b1_s when v(g1)=$&v50 rise=1 td=860n
meas tran b2_s when v(g1)=$&v50 fall=1 td=b1_s
meas tran b3_s when v(g1)=$&v50 rise=20 td=860n
meas tran b4_s when v(g1)=$&v50 fall=1 td=b3_s
let duty_1800_pct = 100*((b2_s - b1_s) + (b4_s - b3_s))*19/(2*(b3_s - b1_s))
print duty_900_pct duty_1800_pct

* Measure supply power while switching
meas tran i900_a avg vvdd#branch from=760n to=800n
meas tran d900_a avg vmeter#branch from=760n to=800n
meas tran i1800_a avg vvdd#branch from=860n to=900n
meas tran d1800_a avg vmeter#branch from=860n to=900n
let p_front_900_mw = -i900_a*vsup_v*1e3
let p_drv_900_mw = d900_a*vsup_v*1e3
let p_front_1800_mw = -i1800_a*vsup_v*1e3
let p_drv_1800_mw = d1800_a*vsup_v*1e3
print p_front_900_mw p_drv_900_mw p_front_1800_mw p_drv_1800_mw
echo "startup: done"
.endc
