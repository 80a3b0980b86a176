eskdualbandpa tx_on dropped at the fifth step of the ramp up

.param fband=900e6
.param band_level=0
.include benches/burst_common.inc
.param tx_fall=410n
.options reltol=2e-3

.control
set num_threads=1
let step = 1/(40*900e6)
echo "tx_drop: 1.3 us record"
tran $&step 1.3u
let code = (v(code0) gt 0.9) + 2*(v(code1) gt 0.9) + 4*(v(code2) gt 0.9) + 8*(v(code3) gt 0.9) + 16*(v(code4) gt 0.9) + 32*(v(code5) gt 0.9) + 64*(v(code6) gt 0.9) + 128*(v(code7) gt 0.9)
meas tran code_max max code
meas tran supply_max_v max v(xdut.vddpa_reg)
meas tran en_off_time when v(en_pa)=0.9 fall=1
meas tran en_off_supply_v find v(xdut.vddpa_reg) when v(en_pa)=0.9 fall=1
.endc

.include benches/stress_probes.inc
.end
