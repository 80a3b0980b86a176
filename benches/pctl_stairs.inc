* Power-control fixture: the whole circuit with the code stepped down through levels 15, 10, 5 and 0

.param per={1/fband}
.include benches/level_codes.inc
.param t10=100n t5=350n t0=600n edge=200p
.include cells/eskdualbandpa.spice

* Hold the supplies and the logic's band and enable
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vband band 0 {band_level}
ven en 0 {vdd}
rlogic_band band band_pa 500
rlogic_en en en_pa 500
creg_low reg_low 0 2f

* Step each code bit from level to level with 200 ps edges, through the buffer's output resistance
* Keep each bit in parentheses: ngspice pastes a brace into a B source's expression as text.
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.func ramp(start) {min(1, max(0, (time - start)/edge))}
.param b15_0={bit(code_l15, 1)} b10_0={bit(code_l10, 1)} b5_0={bit(code_l5, 1)} b0_0={bit(code_l0, 1)}
.param b15_1={bit(code_l15, 2)} b10_1={bit(code_l10, 2)} b5_1={bit(code_l5, 2)} b0_1={bit(code_l0, 2)}
.param b15_2={bit(code_l15, 4)} b10_2={bit(code_l10, 4)} b5_2={bit(code_l5, 4)} b0_2={bit(code_l0, 4)}
.param b15_3={bit(code_l15, 8)} b10_3={bit(code_l10, 8)} b5_3={bit(code_l5, 8)} b0_3={bit(code_l0, 8)}
.param b15_4={bit(code_l15, 16)} b10_4={bit(code_l10, 16)} b5_4={bit(code_l5, 16)} b0_4={bit(code_l0, 16)}
.param b15_5={bit(code_l15, 32)} b10_5={bit(code_l10, 32)} b5_5={bit(code_l5, 32)} b0_5={bit(code_l0, 32)}
.param b15_6={bit(code_l15, 64)} b10_6={bit(code_l10, 64)} b5_6={bit(code_l5, 64)} b0_6={bit(code_l0, 64)}
.param b15_7={bit(code_l15, 128)} b10_7={bit(code_l10, 128)} b5_7={bit(code_l5, 128)} b0_7={bit(code_l0, 128)}
bcode0 code0_held 0 v = v(vdd)*(({b15_0}) + (({b10_0}) - ({b15_0}))*ramp(t10) + (({b5_0}) - ({b10_0}))*ramp(t5) + (({b0_0}) - ({b5_0}))*ramp(t0))
bcode1 code1_held 0 v = v(vdd)*(({b15_1}) + (({b10_1}) - ({b15_1}))*ramp(t10) + (({b5_1}) - ({b10_1}))*ramp(t5) + (({b0_1}) - ({b5_1}))*ramp(t0))
bcode2 code2_held 0 v = v(vdd)*(({b15_2}) + (({b10_2}) - ({b15_2}))*ramp(t10) + (({b5_2}) - ({b10_2}))*ramp(t5) + (({b0_2}) - ({b5_2}))*ramp(t0))
bcode3 code3_held 0 v = v(vdd)*(({b15_3}) + (({b10_3}) - ({b15_3}))*ramp(t10) + (({b5_3}) - ({b10_3}))*ramp(t5) + (({b0_3}) - ({b5_3}))*ramp(t0))
bcode4 code4_held 0 v = v(vdd)*(({b15_4}) + (({b10_4}) - ({b15_4}))*ramp(t10) + (({b5_4}) - ({b10_4}))*ramp(t5) + (({b0_4}) - ({b5_4}))*ramp(t0))
bcode5 code5_held 0 v = v(vdd)*(({b15_5}) + (({b10_5}) - ({b15_5}))*ramp(t10) + (({b5_5}) - ({b10_5}))*ramp(t5) + (({b0_5}) - ({b5_5}))*ramp(t0))
bcode6 code6_held 0 v = v(vdd)*(({b15_6}) + (({b10_6}) - ({b15_6}))*ramp(t10) + (({b5_6}) - ({b10_6}))*ramp(t5) + (({b0_6}) - ({b5_6}))*ramp(t0))
bcode7 code7_held 0 v = v(vdd)*(({b15_7}) + (({b10_7}) - ({b15_7}))*ramp(t10) + (({b5_7}) - ({b10_7}))*ramp(t5) + (({b0_7}) - ({b5_7}))*ramp(t0))
rlogic_code0 code0_held code0 500
rlogic_code1 code1_held code1 500
rlogic_code2 code2_held code2 500
rlogic_code3 code3_held code3 500
rlogic_code4 code4_held code4 500
rlogic_code5 code5_held code5 500
rlogic_code6 code6_held code6 500
rlogic_code7 code7_held code7 500

* Drive 0 dBm from 50 ohm
bsource source 0 v = 0.632*sin(6.2832*fband*time)
rsource source source_50 50

.include benches/pa_pads.inc

* Load with 50 ohm
rload rfout 0 50

.save v(rfout) v(xdut.vddpa_reg)
.options method=gear reltol=1e-3
