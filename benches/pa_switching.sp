eskdualbandpa idle currents, enable and band switching times

.param fband=900e6
.param per={1/fband}
.param carrier_on=40n carrier_off=200n carrier_again=1700n
.param en_rise=60n band_rise=200n band_fall=1000n en_fall=1800n
.include cells/eskdualbandpa.spice

* Hold the supplies
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}

* Raise en, then switch the band up and back, then lower en
ven en 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd} {en_fall} {vdd} {en_fall+1n} 0)
vband band 0 pwl(0 0 {band_rise} 0 {band_rise+1n} {vdd} {band_fall} {vdd} {band_fall+1n} 0)

* Drive 0 dBm at 900 MHz around the enable edges
* The carrier is off while the band switches, so the slow band gates cost few time steps.
bsource source 0 v = ((time > carrier_on && time < carrier_off) || time > carrier_again) ? 0.632*sin(6.2832*fband*time) : 0
rsource source source_50 50

.include benches/pa_pads.inc
.include benches/pa_logic_held.inc

* Load with 50 ohm
rload rfout 0 50

.save v(rfout) v(xdut.xcore.gate3) v(xdut.xswitch.gate4) i(vvdd) i(vvddpa)
.options method=gear reltol=1e-3
.tran {per/100} 1880n
.csparam vdd_volts={vdd}

.control
set num_threads=1
echo "pa_switching: 1880 ns record, en up at 60 ns, band up at 200 ns and down at 1000 ns, en down at 1800 ns"
run

* Read the idle currents with en low, before and under the carrier
let vdd_ma = -1e3*i(vvdd)
let vddpa_ma = -1e3*i(vvddpa)
meas tran idle_vdd_ma avg vdd_ma from=20n to=40n
meas tran idle_vddpa_ma avg vddpa_ma from=20n to=40n
meas tran disabled_vdd_ma avg vdd_ma from=45n to=60n
meas tran disabled_vddpa_ma avg vddpa_ma from=45n to=60n

* Read the output amplitude once settled in the 900 MHz state
meas tran amplitude_low max v(rfout) from=180n to=200n
meas tran amplitude_low_after max v(rfout) from=1780n to=1800n

* Time the enable to within 1 dB of the settled amplitude
let level_on = 0.891*amplitude_low
meas tran on_at when v(rfout)=$&level_on rise=1 from=60n
let enable_ns = (on_at - 60n)*1e9

* Time the band's gates to 90% of their swing
let gate_low = 0.1*vdd_volts
let gate_high = 0.9*vdd_volts
meas tran gate3_off_at when v(xdut.xcore.gate3)=$&gate_low fall=1 from=200n
meas tran gate4_on_at when v(xdut.xswitch.gate4)=$&gate_high rise=1 from=200n
meas tran gate3_on_at when v(xdut.xcore.gate3)=$&gate_high rise=1 from=1000n
meas tran gate4_off_at when v(xdut.xswitch.gate4)=$&gate_low fall=1 from=1000n
let band_up_ns = ((gate3_off_at + gate4_on_at + abs(gate3_off_at - gate4_on_at))/2 - 200n)*1e9
let band_down_ns = ((gate3_on_at + gate4_off_at + abs(gate3_on_at - gate4_off_at))/2 - 1000n)*1e9

* Time the disable to the last peak above a tenth of the amplitude
let level_off = 0.1*amplitude_low_after
meas tran off_at when v(rfout)=$&level_off fall=last from=1800n
let disable_ns = (off_at - 1800n)*1e9
print enable_ns band_up_ns band_down_ns disable_ns
.endc
.end
