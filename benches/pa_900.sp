eskdualbandpa at 900 MHz, 0 dBm in

.param fband=900e6
.param band_level=0
.param drive_stop=1 en_fall=1
.include cells/eskdualbandpa.spice
.include benches/pa_common.inc

.tran {per/200} 80n

.control
set num_threads=1
echo "pa_900: 80 ns record"
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(rfout) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(xdut.drain) v(xdut.g1)
* M4's drain over the last ten cycles: above 0 V with M4 off holds its junction and channel off
meas tran m4_drain_max_v max v(xdut.xswitch.n4) from=68.89n
meas tran m4_drain_min_v min v(xdut.xswitch.n4) from=68.89n
.endc

.include benches/stress_probes.inc
.end
