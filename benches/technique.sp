eskdualbandpa with M3 held in either state, both bands

* Each band runs twice, with M3 set by its own band pin in the right state (on at 900 MHz, off at
* 1.8 GHz) and in the other band's state. scripts/technique.py takes the drain-efficiency difference.
.param fband=900e6
.param band_high=0 m3_on=1
.param band_level={band_high*vdd} m3_band_level={(1-m3_on)*vdd}
.param drive_stop=1 en_fall=1
.include benches/technique_top.inc
.include benches/pa_common.inc
.save v(xdut.drain) v(xdut.g1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run 900 MHz with M3 on, then off
echo "technique: 900 MHz, M3 on"
tran 5.556p 80n
wrdata waves_900_right.txt v(rfout) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(xdut.drain) v(xdut.g1)
alterparam m3_on=0
reset
echo "technique: 900 MHz, M3 off"
tran 5.556p 80n
wrdata waves_900_other.txt v(rfout) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(xdut.drain) v(xdut.g1)

* Run 1.8 GHz with M3 off, then on
alterparam fband=1.8e9
alterparam band_high=1
alterparam m3_on=0
reset
echo "technique: 1.8 GHz, M3 off"
tran 2.778p 80n
wrdata waves_1800_right.txt v(rfout) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(xdut.drain) v(xdut.g1)
alterparam m3_on=1
reset
echo "technique: 1.8 GHz, M3 on"
tran 2.778p 80n
wrdata waves_1800_other.txt v(rfout) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(xdut.drain) v(xdut.g1)
.endc
.end
