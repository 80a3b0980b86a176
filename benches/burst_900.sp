eskdualbandpa burst at 900 MHz, ramp_ctrl in d_cosim, level 15, fastest ramp

.param fband=900e6
.param band_level=0
.include benches/burst_common.inc

* Loosen the tolerance for the long record
* Against a step limit of a 100th of a period and reltol 1e-3, a 40th with reltol 2e-3 moved the stress
* figures by under 2 mV on a 400 ns run at 900 MHz and tt and cut its time by 30%, and reltol 3e-3
* with trtol 10 moved them by under 2 mV more on a 400 ns run at 1.8 GHz and cut 15% more.
.options reltol=3e-3 trtol=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 1/(40*900e6)
echo "burst_900: 2.05 us record"
tran $&step 2.05u
wrdata burst.txt v(rfout) v(xdut.vddpa_reg) v(en_pa) v(vdd_pad) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc

.include benches/stress_probes.inc
.end
