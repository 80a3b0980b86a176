Shunt capacitance of pa_core in both band states

* Hold the supply and pins
* bias_buffer sets M3's gate and the C3-M3 bias from band, as in the whole circuit.
vvdd vdd 0 {vdd}
ven en 0 0
vband band 0 {band_high*vdd}
rsource rfin 0 50
vg1 g1 0 0
.include cells/bias_buffer.spice
xbuffer rfin band en x g3 g4 en_drv vb3 vb4 vdd 0 bias_buffer

* Swing the drain from rest at vdd over its range in the band
* The range is the drain's trough and peak in pa_900 and pa_1800 at tt, in units of vdd,
* rounded outward. The record ends at the peak, so the charge is taken on the rising edge.
.param band_high=0
.param low_trough=0.1 low_peak=2.3 high_trough=0.1 high_peak=2.5
.param trough={vdd*(band_high ? high_trough : low_trough)}
.param peak={vdd*(band_high ? high_peak : low_peak)}
vdrain drain 0 pwl(0 {vdd} 2n {vdd} 2.3n {trough} 2.5n {trough} 2.8n {peak} 4n {peak})
xcore drain g1 g3 vb3 vdd 0 pa_core

.tran 1p 4n

.control
set num_threads=1

* Measure with M3 on (900 MHz)
echo "shunt_cap: band low, M3 on"
run
meas tran charge_low integ i(vdrain) from=2.5n to=2.8n
meas tran swing_low pp v(drain) from=2.5n to=2.8n
let c_low = -charge_low/swing_low

* Measure with M3 off (1.8 GHz)
alterparam band_high=1
reset
echo "shunt_cap: band high, M3 off"
run
meas tran charge_high integ i(vdrain) from=2.5n to=2.8n
meas tran swing_high pp v(drain) from=2.5n to=2.8n
let c_high = -charge_high/swing_high

let ratio = tran1.c_low/c_high
let c_low_pf = tran1.c_low*1e12
let c_high_pf = c_high*1e12
print c_low_pf c_high_pf ratio
.endc
.end
