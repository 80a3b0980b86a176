Ramp DAC linearity, supply current and settling

* Supply and load
* The load is the regulator's reference input: gate and wiring capacitance and its divider.
vvdd vdd 0 {vdd}
xdut code0 code1 code2 code3 code4 code5 code6 code7 vref vdd 0 ramp_dac
cload vref 0 1p
rload vref 0 200k

* Decode the swept count into code bits for the DC sweep
* The quarter-code offset keeps floor() clear of rounding at the integer sweep points.
vcount count 0 0
.param half=0.25
bbit0 dc_code0 0 v = {vdd}*(floor((v(count)+half)/1) - 2*floor((v(count)+half)/2))
bbit1 dc_code1 0 v = {vdd}*(floor((v(count)+half)/2) - 2*floor((v(count)+half)/4))
bbit2 dc_code2 0 v = {vdd}*(floor((v(count)+half)/4) - 2*floor((v(count)+half)/8))
bbit3 dc_code3 0 v = {vdd}*(floor((v(count)+half)/8) - 2*floor((v(count)+half)/16))
bbit4 dc_code4 0 v = {vdd}*(floor((v(count)+half)/16) - 2*floor((v(count)+half)/32))
bbit5 dc_code5 0 v = {vdd}*(floor((v(count)+half)/32) - 2*floor((v(count)+half)/64))
bbit6 dc_code6 0 v = {vdd}*(floor((v(count)+half)/64) - 2*floor((v(count)+half)/128))
bbit7 dc_code7 0 v = {vdd}*(floor((v(count)+half)/128) - 2*floor((v(count)+half)/256))

* Step the code in the transient with 200 ps edges, as from sky130_fd_sc_hd buffers
* Codes from 100 ns, one every 200 ns: 40, 0, 127, 128, 127, 255, 0.
vstep0 code0 dc_code0 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd} 1300n {vdd} 1300.2n 0)
vstep1 code1 dc_code1 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd} 1300n {vdd} 1300.2n 0)
vstep2 code2 dc_code2 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd} 1300n {vdd} 1300.2n 0)
vstep3 code3 dc_code3 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd} 1300n {vdd} 1300.2n 0)
vstep4 code4 dc_code4 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd} 1300n {vdd} 1300.2n 0)
vstep5 code5 dc_code5 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd} 1300n {vdd} 1300.2n 0)
vstep6 code6 dc_code6 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd} 1300n {vdd} 1300.2n 0)
vstep7 code7 dc_code7 pwl(0 0 700n 0 700.2n {vdd} 900n {vdd} 900.2n 0 1100n 0 1100.2n {vdd} 1300n {vdd} 1300.2n 0)

.control
set num_threads=1
save v(vref) v(vdd) i(vvdd)

* Sweep every code at DC
echo "ramp_dac: DC sweep of 256 codes"
dc vcount 0 255 1
let supply = v(vdd)[0]
let lsb = supply/256
let vref_code = v(vref)
let step = vref_code[1,255] - vref_code[0,254]
let min_step_lsb = vecmin(step)/lsb
let fit_lsb = (vref_code[255] - vref_code[0])/255
let code_index = vector(256)
let inl = (vref_code - vref_code[0] - code_index*fit_lsb)/fit_lsb
let dnl = step/fit_lsb - 1
let max_inl_lsb = vecmax(abs(inl))
let max_dnl_lsb = vecmax(abs(dnl))
let idd = -i(vvdd)
let idd_max_ua = vecmax(idd)*1e6
let vref_full_v = vref_code[255]
let vref_code8_mv = vref_code[8]*1e3
let gain_error_pct = 100*(vref_code[255]/(255*lsb) - 1)
print min_step_lsb max_inl_lsb max_dnl_lsb idd_max_ua vref_full_v vref_code8_mv gain_error_pct

* Step the code and time the settling to half an LSB
echo "ramp_dac: transient of seven code steps"
tran 0.1n 1500n 0 0.1n
let half_lsb = v(vdd)[0]/512
compose start values 100n 300n 500n 700n 900n 1100n 1300n
let settle = vector(7)
let case = 0
while case < 7
  let begin = start[case]
  let finish = begin + 195n
  let near_end = (time ge finish - 5n) * (time le finish)
  let final = mean(v(vref)*near_end)/mean(near_end)
  let outside = abs(v(vref) - final) gt half_lsb
  let inside_window = (time ge begin) * (time le finish)
  let settle[case] = vecmax(outside*inside_window*time) - begin
  let case = case + 1
end
let settle_up40_ns = settle[0]*1e9
let settle_down40_ns = settle[1]*1e9
let settle_carry_ns = settle[3]*1e9
let settle_borrow_ns = settle[4]*1e9
let settle_half_ns = settle[5]*1e9
let settle_full_ns = settle[6]*1e9
let ramp_worst = vecmax(settle[0,1])
let carry_worst = vecmax(settle[3,4])
let settle_ns = 1e9*(ramp_worst + carry_worst + abs(ramp_worst - carry_worst))/2
print settle_ns settle_up40_ns settle_down40_ns settle_carry_ns settle_borrow_ns settle_half_ns settle_full_ns
.endc
.end
