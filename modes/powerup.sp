eskdualbandpa power-up: vdd ramps in 1 us with rst_n released and a burst already asked for

.param fband=900e6
.param band_level=0
.include benches/burst_common.inc
.param vdd_from=0 vdd_ramp=1u released=10n tx_rise=50n tx_fall=1.8u
.options reltol=2e-3

.control
set num_threads=1
let step = 1/(40*900e6)
echo "powerup: 2.9 us record"
tran $&step 2.9u
meas tran en_rise_time when v(en_pa)=0.9 rise=1
meas tran en_on_supply_v find v(xdut.vddpa_reg) when v(en_pa)=0.9 rise=1
meas tran supply_before_en_max_v max v(xdut.vddpa_reg) from=0 to=$&en_rise_time
meas tran en_off_supply_v find v(xdut.vddpa_reg) when v(en_pa)=0.9 fall=1
.endc

.include benches/stress_probes.inc
.end
