eskdualbandpa at 1.8 GHz, 0 dBm in

.param fband=1.8e9
.param band_level={vdd}
.param drive_stop=1 en_fall=1
.include cells/eskdualbandpa.spice
.include benches/pa_common.inc

.tran {per/200} 80n

.control
set num_threads=1
echo "pa_1800: 80 ns record"
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(rfout) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(xdut.drain) v(xdut.g1)
* M4's drain over the last ten cycles: above 0 V with M4 off holds its junction and channel off
meas tran m4_drain_max_v max v(xdut.xswitch.n4) from=74.44n
meas tran m4_drain_min_v min v(xdut.xswitch.n4) from=74.44n
.endc

.include benches/stress_probes.inc
.end
