C3 and M3 of the model

* Hold the supply and pins
* bias_buffer sets M3's gate and the C3-M3 bias from band, as in the whole circuit.
.param fband=900e6
vvdd vdd 0 {vdd}
ven en 0 0
vband band 0 0
rsource rfin 0 50
vg1 g1 0 0
.include cells/bias_buffer.spice
xbuffer rfin band en x g3 g4 en_drv vb3 vb4 vdd 0 bias_buffer

* Drive the drain with 1 V at the carrier, at rest at vdd
vdrain drain 0 dc {vdd} ac 1
xcore drain g1 g3 vb3 vdd 0 pa_core

.ac lin 1 {fband} {fband}
.csparam vdd_volts={vdd}

.control
set num_threads=1

* Read the drain current and C3's bottom plate with M3 on
echo "model_switch: band low, M3 on"
run
let y_on_re = real(-i(vdrain))
let y_on_im = imag(-i(vdrain))
let n3_on_re = real(v(xcore.n3))
let n3_on_im = imag(v(xcore.n3))
print y_on_re y_on_im n3_on_re n3_on_im

* Repeat with M3 off
echo "model_switch: band high, M3 off"
alter vband dc = $&vdd_volts
run
let y_off_re = real(-i(vdrain))
let y_off_im = imag(-i(vdrain))
let n3_off_re = real(v(xcore.n3))
let n3_off_im = imag(v(xcore.n3))
print y_off_re y_off_im n3_off_re n3_off_im
.endc
.end
