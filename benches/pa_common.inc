* Whole-circuit fixture: sources of the steady-state benches, pads and load

.param per={1/fband}

* Hold the supplies
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}

* Hold the static pins
vband band 0 {band_level}
ven en 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+1n} 0)

* Drive 0 dBm from 50 ohm, stopped at drive_stop
bsource source 0 v = time < drive_stop ? 0.632*sin(6.2832*fband*time) : 0
rsource source source_50 50

.include benches/pa_pads.inc
.include benches/pa_logic_held.inc

* Load with 50 ohm
rload rfout 0 50

.save v(rfout) v(vdd) v(vddpa) i(vvdd) i(vvddpa)
.options method=gear reltol=1e-3
