eskdualbandpa with en_pa low, vddpa at 1.89 V and vdd at 1.71 V

.param fband=900e6
.param band_level=0
.include benches/burst_common.inc
.param vddpa_level=1.89 tx_rise=1 tx_fall=2
.options reltol=2e-3
.save i(vvddpa)

.control
set num_threads=1
let step = 1/(40*900e6)
echo "vddpa_high: 300 ns record, no burst"
tran $&step 300n
meas tran vddpa_reg_max_v max v(xdut.vddpa_reg) from=100n
let vddpa_current = -i(vvddpa)*1e6
meas tran vddpa_ua avg vddpa_current from=100n
.endc

.include benches/stress_probes.inc
.end
