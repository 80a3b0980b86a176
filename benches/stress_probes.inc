* Terminal-voltage probes, written by scripts/stress_probes.py from cells/*.spice

.save v(code0)
.save v(code1)
.save v(code2)
.save v(code3)
.save v(code4)
.save v(code5)
.save v(code6)
.save v(code7)
.save v(en_pa)
.save v(reg_low)
.save v(vdd_pad)
.save v(vddpa_pad)
.save v(vss_pad)
.save v(xdut.drain)
.save v(xdut.en_drv)
.save v(xdut.g1)
.save v(xdut.g1_driver)
.save v(xdut.g3)
.save v(xdut.g4)
.save v(xdut.vddpa_reg)
.save v(xdut.vref)
.save v(xdut.x)
.save v(xdut.xbuffer.band_b)
.save v(xdut.xbuffer.band_buf)
.save v(xdut.xbuffer.band_filt)
.save v(xdut.xbuffer.det)
.save v(xdut.xbuffer.det_b)
.save v(xdut.xbuffer.en_b)
.save v(xdut.xbuffer.en_filt)
.save v(xdut.xbuffer.en_stack1)
.save v(xdut.xbuffer.en_stack2)
.save v(xdut.xbuffer.in)
.save v(xdut.xbuffer.sense_n)
.save v(xdut.xbuffer.sense_p)
.save v(xdut.xbuffer.supply_ok)
.save v(xdut.xbuffer.supply_raw)
.save v(xdut.xbuffer.tail)
.save v(xdut.xcore.cg)
.save v(xdut.xcore.gate3)
.save v(xdut.xcore.mid)
.save v(xdut.xcore.n3)
.save v(xdut.xdac.code_b0)
.save v(xdut.xdac.code_b1)
.save v(xdut.xdac.code_b2)
.save v(xdut.xdac.code_b3)
.save v(xdut.xdac.code_b4)
.save v(xdut.xdac.code_b5)
.save v(xdut.xdac.code_b6)
.save v(xdut.xdac.code_b7)
.save v(xdut.xdac.drive0)
.save v(xdut.xdac.drive1)
.save v(xdut.xdac.drive2)
.save v(xdut.xdac.drive3)
.save v(xdut.xdac.drive4)
.save v(xdut.xdac.drive5)
.save v(xdut.xdac.drive6)
.save v(xdut.xdac.drive7)
.save v(xdut.xdac.drive_term)
.save v(xdut.xdriver.n1)
.save v(xdut.xdriver.n2)
.save v(xdut.xdriver.n3)
.save v(xdut.xdriver.stack)
.save v(xdut.xreg.bias_top)
.save v(xdut.xreg.boost_dn)
.save v(xdut.xreg.boost_up)
.save v(xdut.xreg.det_div)
.save v(xdut.xreg.det_foot)
.save v(xdut.xreg.det_high)
.save v(xdut.xreg.det_mir)
.save v(xdut.xreg.det_out)
.save v(xdut.xreg.det_tail)
.save v(xdut.xreg.dn_q)
.save v(xdut.xreg.drain_fb)
.save v(xdut.xreg.drain_ref)
.save v(xdut.xreg.drop)
.save v(xdut.xreg.drop_b)
.save v(xdut.xreg.en_b)
.save v(xdut.xreg.gate)
.save v(xdut.xreg.hold)
.save v(xdut.xreg.low_bias)
.save v(xdut.xreg.low_load)
.save v(xdut.xreg.low_sense)
.save v(xdut.xreg.nb)
.save v(xdut.xreg.nboost)
.save v(xdut.xreg.pt)
.save v(xdut.xreg.sink_ref)
.save v(xdut.xreg.up)
.save v(xdut.xreg.up_foot)
.save v(xdut.xreg.up_q)
.save v(xdut.xswitch.gate4)
.save v(xdut.xswitch.n4)

.control
if $?stress_runs = 0
set stress_runs = ( $curplot )
end
let vdg_hv_max_v = 0
let vpair_lv_max_v = 0
foreach run $stress_runs
let probe = vecmax(abs({$run}.v(xdut.drain)-{$run}.v(xdut.xcore.cg)))
if probe > vdg_hv_max_v
let vdg_hv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.vddpa_reg)-{$run}.v(xdut.xreg.hold)))
if probe > vdg_hv_max_v
let vdg_hv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xcore.n3)-{$run}.v(xdut.xcore.gate3)))
if probe > vdg_hv_max_v
let vdg_hv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xswitch.n4)-{$run}.v(xdut.xswitch.gate4)))
if probe > vdg_hv_max_v
let vdg_hv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code0)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code0)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code0)-{$run}.v(xdut.xdac.code_b0)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code1)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code1)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code1)-{$run}.v(xdut.xdac.code_b1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code2)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code2)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code2)-{$run}.v(xdut.xdac.code_b2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code3)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code3)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code3)-{$run}.v(xdut.xdac.code_b3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code4)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code4)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code4)-{$run}.v(xdut.xdac.code_b4)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code5)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code5)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code5)-{$run}.v(xdut.xdac.code_b5)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code6)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code6)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code6)-{$run}.v(xdut.xdac.code_b6)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code7)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code7)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(code7)-{$run}.v(xdut.xdac.code_b7)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(vddpa_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(xdut.xreg.bias_top)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(xdut.xreg.det_foot)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(xdut.xreg.en_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(xdut.xreg.gate)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(xdut.xreg.hold)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(en_pa)-{$run}.v(xdut.xreg.nb)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(reg_low)-{$run}.v(vdd_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(reg_low)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(reg_low)-{$run}.v(xdut.xreg.low_sense)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(vss_pad)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.en_drv)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.g1_driver)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.g3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.g4)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.x)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.band_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.band_buf)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.band_filt)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.det)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.det_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.en_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.en_filt)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.in)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.sense_p)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.supply_ok)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.supply_raw)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xbuffer.tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.code_b0)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.code_b1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.code_b2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.code_b3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.code_b4)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.code_b5)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.code_b6)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.code_b7)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive0)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive4)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive5)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive6)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive7)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdac.drive_term)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdriver.n1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdriver.n2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdriver.n3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xdriver.stack)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xreg.det_high)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xreg.drop)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xreg.drop_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xreg.en_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vdd_pad)-{$run}.v(xdut.xreg.low_sense)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vddpa_pad)-{$run}.v(xdut.vddpa_reg)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vddpa_pad)-{$run}.v(xdut.xreg.gate)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vddpa_pad)-{$run}.v(xdut.xreg.hold)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.en_drv)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.g1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.g1_driver)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.g3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.g4)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.vddpa_reg)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.vref)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.x)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.band_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.band_buf)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.band_filt)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.det)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.det_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.en_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.en_filt)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.en_stack1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.en_stack2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.in)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.sense_n)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.supply_ok)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.supply_raw)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xbuffer.tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xcore.mid)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.code_b0)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.code_b1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.code_b2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.code_b3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.code_b4)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.code_b5)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.code_b6)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.code_b7)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive0)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive4)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive5)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive6)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive7)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdac.drive_term)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdriver.n1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdriver.n2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdriver.n3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xdriver.stack)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.bias_top)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.boost_dn)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.boost_up)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.det_div)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.det_foot)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.det_high)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.det_mir)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.det_out)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.det_tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.dn_q)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.drain_fb)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.drain_ref)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.drop)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.drop_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.en_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.gate)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.hold)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.low_bias)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.low_load)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.low_sense)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.nb)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.nboost)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.pt)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.sink_ref)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.up)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.up_foot)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(vss_pad)-{$run}.v(xdut.xreg.up_q)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.en_drv)-{$run}.v(xdut.xbuffer.en_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.en_drv)-{$run}.v(xdut.xdriver.n1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.en_drv)-{$run}.v(xdut.xdriver.stack)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.g1)-{$run}.v(xdut.xcore.mid)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.g1_driver)-{$run}.v(xdut.xdriver.n3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.g3)-{$run}.v(xdut.xbuffer.band_buf)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.g4)-{$run}.v(xdut.xbuffer.band_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.vddpa_reg)-{$run}.v(xdut.xreg.gate)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.vddpa_reg)-{$run}.v(xdut.xreg.low_bias)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.vddpa_reg)-{$run}.v(xdut.xreg.low_sense)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.vddpa_reg)-{$run}.v(xdut.xreg.sink_ref)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.vref)-{$run}.v(xdut.xreg.det_out)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.vref)-{$run}.v(xdut.xreg.det_tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.x)-{$run}.v(xdut.xbuffer.in)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.x)-{$run}.v(xdut.xbuffer.tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.x)-{$run}.v(xdut.xdriver.n1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.x)-{$run}.v(xdut.xdriver.stack)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.band_b)-{$run}.v(xdut.xbuffer.band_buf)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.band_b)-{$run}.v(xdut.xbuffer.band_filt)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.det)-{$run}.v(xdut.xbuffer.det_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.det)-{$run}.v(xdut.xbuffer.sense_p)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.det_b)-{$run}.v(xdut.xbuffer.supply_raw)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_b)-{$run}.v(xdut.xbuffer.en_filt)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_b)-{$run}.v(xdut.xbuffer.en_stack1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_b)-{$run}.v(xdut.xbuffer.supply_ok)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_b)-{$run}.v(xdut.xbuffer.supply_raw)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_filt)-{$run}.v(xdut.xbuffer.en_stack1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_stack1)-{$run}.v(xdut.xbuffer.en_stack2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_stack1)-{$run}.v(xdut.xbuffer.supply_raw)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_stack2)-{$run}.v(xdut.xbuffer.supply_ok)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.en_stack2)-{$run}.v(xdut.xbuffer.supply_raw)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xbuffer.in)-{$run}.v(xdut.xbuffer.tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdac.code_b0)-{$run}.v(xdut.xdac.drive0)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdac.code_b1)-{$run}.v(xdut.xdac.drive1)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdac.code_b2)-{$run}.v(xdut.xdac.drive2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdac.code_b3)-{$run}.v(xdut.xdac.drive3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdac.code_b4)-{$run}.v(xdut.xdac.drive4)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdac.code_b5)-{$run}.v(xdut.xdac.drive5)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdac.code_b6)-{$run}.v(xdut.xdac.drive6)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdac.code_b7)-{$run}.v(xdut.xdac.drive7)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdriver.n1)-{$run}.v(xdut.xdriver.n2)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdriver.n1)-{$run}.v(xdut.xdriver.stack)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xdriver.n2)-{$run}.v(xdut.xdriver.n3)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.bias_top)-{$run}.v(xdut.xreg.nb)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.boost_dn)-{$run}.v(xdut.xreg.dn_q)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.boost_dn)-{$run}.v(xdut.xreg.gate)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.boost_dn)-{$run}.v(xdut.xreg.nboost)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.boost_up)-{$run}.v(xdut.xreg.nboost)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.boost_up)-{$run}.v(xdut.xreg.up)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.boost_up)-{$run}.v(xdut.xreg.up_foot)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.boost_up)-{$run}.v(xdut.xreg.up_q)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.det_div)-{$run}.v(xdut.xreg.det_mir)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.det_div)-{$run}.v(xdut.xreg.det_tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.det_high)-{$run}.v(xdut.xreg.drop_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.det_high)-{$run}.v(xdut.xreg.en_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.det_high)-{$run}.v(xdut.xreg.nb)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.det_mir)-{$run}.v(xdut.xreg.det_tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.det_out)-{$run}.v(xdut.xreg.det_tail)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.det_tail)-{$run}.v(xdut.xreg.nb)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.dn_q)-{$run}.v(xdut.xreg.drain_ref)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.dn_q)-{$run}.v(xdut.xreg.en_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.dn_q)-{$run}.v(xdut.xreg.gate)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.drain_fb)-{$run}.v(xdut.xreg.gate)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.drain_fb)-{$run}.v(xdut.xreg.up_q)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.drain_ref)-{$run}.v(xdut.xreg.up)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.drain_ref)-{$run}.v(xdut.xreg.up_foot)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.drop)-{$run}.v(xdut.xreg.drop_b)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.drop)-{$run}.v(xdut.xreg.gate)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.drop_b)-{$run}.v(xdut.xreg.up_foot)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.en_b)-{$run}.v(xdut.xreg.nb)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.en_b)-{$run}.v(xdut.xreg.up_q)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.low_bias)-{$run}.v(xdut.xreg.low_load)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.low_bias)-{$run}.v(xdut.xreg.low_sense)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.nb)-{$run}.v(xdut.xreg.pt)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.nboost)-{$run}.v(xdut.xreg.up_foot)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.up)-{$run}.v(xdut.xreg.up_foot)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
let probe = vecmax(abs({$run}.v(xdut.xreg.up)-{$run}.v(xdut.xreg.up_q)))
if probe > vpair_lv_max_v
let vpair_lv_max_v = probe
end
end
print vdg_hv_max_v vpair_lv_max_v
.endc
