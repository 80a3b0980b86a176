* Power-control fixture: the whole circuit with the code held at one level

.param per={1/fband}
.param level=15
.include benches/level_codes.inc
.include cells/eskdualbandpa.spice

* Hold the supplies and the logic
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vband band 0 {band_level}
ven en 0 {vdd}

* Drive 0 dBm from 50 ohm
bsource source 0 v = 0.632*sin(6.2832*fband*time)
rsource source source_50 50

.include benches/pa_pads.inc
.include benches/pa_logic_held.inc

* Hold the code at the level's entry of the level table, over the held logic's default
.param code={level==15 ? code_l15 : level==10 ? code_l10 : level==5 ? code_l5 : code_l0}

* Load with 50 ohm
rload rfout 0 50

.save v(rfout) v(xdut.vddpa_reg)
.options method=gear reltol=1e-3
