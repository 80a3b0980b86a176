* Pads and bondwires of the whole-circuit benches
* A deck that includes this sets fband, drives vdd, vddpa, source_50 and the logic's nets band_pa, en_pa,
* code0 to code7 (benches/pa_logic_held.inc or ramp_ctrl), and loads rfout and reg_low.

.param rbond={6.2832*fband*1e-9/30}

* Bond each supply with two wires
lbond_vdd1 vdd bond_vdd1 1n
rbond_vdd1 bond_vdd1 vdd_pad {rbond}
lbond_vdd2 vdd bond_vdd2 1n
rbond_vdd2 bond_vdd2 vdd_pad {rbond}
lbond_vddpa1 vddpa bond_vddpa1 1n
rbond_vddpa1 bond_vddpa1 vddpa_pad {rbond}
lbond_vddpa2 vddpa bond_vddpa2 1n
rbond_vddpa2 bond_vddpa2 vddpa_pad {rbond}

* Bond ground with six wires
lbond_vss1 vss_pad bond_vss1 1n
rbond_vss1 bond_vss1 0 {rbond}
lbond_vss2 vss_pad bond_vss2 1n
rbond_vss2 bond_vss2 0 {rbond}
lbond_vss3 vss_pad bond_vss3 1n
rbond_vss3 bond_vss3 0 {rbond}
lbond_vss4 vss_pad bond_vss4 1n
rbond_vss4 bond_vss4 0 {rbond}
lbond_vss5 vss_pad bond_vss5 1n
rbond_vss5 bond_vss5 0 {rbond}
lbond_vss6 vss_pad bond_vss6 1n
rbond_vss6 bond_vss6 0 {rbond}

* Bond the input
lbond_rfin source_50 bond_rfin 1n
rbond_rfin bond_rfin rfin_pad {rbond}

* Bond the output
lbond_rfout rfout_pad bond_rfout 1n
rbond_rfout bond_rfout rfout {rbond}

xdut rfin_pad rfout_pad band_pa en_pa code0 code1 code2 code3 code4 code5 code6 code7 reg_low vdd_pad vddpa_pad vss_pad eskdualbandpa
