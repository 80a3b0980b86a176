eskdualbandpa one-cycle rst_n in a level-15 hold, with tx_on still high

.param fband=900e6
.param band_level=0
.include benches/burst_common.inc
.param reset_at=980n reset_width=38.5n tx_fall=2.1u
.options reltol=2e-3

.control
set num_threads=1
let step = 1/(40*900e6)
echo "reset_hold: 3.2 us record"
tran $&step 3.2u
meas tran en_drop_time when v(en_pa)=0.9 fall=1
meas tran supply_at_drop_v find v(xdut.vddpa_reg) when v(en_pa)=0.9 fall=1
meas tran en_rerise_time when v(en_pa)=0.9 rise=2
meas tran en_rerise_supply_v find v(xdut.vddpa_reg) when v(en_pa)=0.9 rise=2
meas tran en_off_supply_v find v(xdut.vddpa_reg) when v(en_pa)=0.9 fall=2
.endc

.include benches/stress_probes.inc
.end
