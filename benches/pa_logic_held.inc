* Logic held static: band and en stand for ramp_ctrl's band_pa and en_pa, and the code bits hold
* the parameter code. A deck that includes this drives band and en.

* Drive the logic's outputs as ramp_ctrl holds them, through a standard-cell buffer's output resistance
.param code=255
rlogic_band band band_pa 500
rlogic_en en en_pa 500
* Keep each bit in parentheses: ngspice pastes a brace into a B source's expression as text.
bcode0 code0_held 0 v = ({floor(code/1)-2*floor(code/2)})*v(vdd)
bcode1 code1_held 0 v = ({floor(code/2)-2*floor(code/4)})*v(vdd)
bcode2 code2_held 0 v = ({floor(code/4)-2*floor(code/8)})*v(vdd)
bcode3 code3_held 0 v = ({floor(code/8)-2*floor(code/16)})*v(vdd)
bcode4 code4_held 0 v = ({floor(code/16)-2*floor(code/32)})*v(vdd)
bcode5 code5_held 0 v = ({floor(code/32)-2*floor(code/64)})*v(vdd)
bcode6 code6_held 0 v = ({floor(code/64)-2*floor(code/128)})*v(vdd)
bcode7 code7_held 0 v = ({floor(code/128)-2*floor(code/256)})*v(vdd)
rlogic_code0 code0_held code0 500
rlogic_code1 code1_held code1 500
rlogic_code2 code2_held code2 500
rlogic_code3 code3_held code3 500
rlogic_code4 code4_held code4 500
rlogic_code5 code5_held code5 500
rlogic_code6 code6_held code6 500
rlogic_code7 code7_held code7 500

* Load reg_low with the synchroniser's input
creg_low reg_low 0 2f
