supply_reg loop gain at levels 0 and 14, and code steps with the stage switching

.param fband=900e6
.param per={1/fband}
.param carrier=0
.param code_from=180 code_to=203 tstep=200n edge=200p rstep=1e9
.include cells/eskdualbandpa.spice

* Hold the supplies
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}

* Hold band low and en high
vband band 0 0
ven en 0 {vdd}

* Drive 0 dBm from 50 ohm, or nothing for the AC cases
bsource source 0 v = {carrier}*0.632*sin(6.2832*fband*time)
rsource source source_50 50

.include benches/pa_pads.inc
.include benches/pa_logic_held.inc
.param code=8

* Load with 50 ohm
rload rfout 0 50

* Step the code through a copy of the logic's drive
* The copy is disconnected for the AC cases and takes over from the held drive for the steps.
* Each bit's expression is wrapped in parentheses, since a brace in a B source is pasted in as text.
.param from0={floor(code_from/1)-2*floor(code_from/2)} to0={floor(code_to/1)-2*floor(code_to/2)}
.param from1={floor(code_from/2)-2*floor(code_from/4)} to1={floor(code_to/2)-2*floor(code_to/4)}
.param from2={floor(code_from/4)-2*floor(code_from/8)} to2={floor(code_to/4)-2*floor(code_to/8)}
.param from3={floor(code_from/8)-2*floor(code_from/16)} to3={floor(code_to/8)-2*floor(code_to/16)}
.param from4={floor(code_from/16)-2*floor(code_from/32)} to4={floor(code_to/16)-2*floor(code_to/32)}
.param from5={floor(code_from/32)-2*floor(code_from/64)} to5={floor(code_to/32)-2*floor(code_to/64)}
.param from6={floor(code_from/64)-2*floor(code_from/128)} to6={floor(code_to/64)-2*floor(code_to/128)}
.param from7={floor(code_from/128)-2*floor(code_from/256)} to7={floor(code_to/128)-2*floor(code_to/256)}
bstep0 step0 0 v = v(vdd)*(({from0}) + (({to0}) - ({from0}))*min(1, max(0, (time - {tstep})/{edge})))
bstep1 step1 0 v = v(vdd)*(({from1}) + (({to1}) - ({from1}))*min(1, max(0, (time - {tstep})/{edge})))
bstep2 step2 0 v = v(vdd)*(({from2}) + (({to2}) - ({from2}))*min(1, max(0, (time - {tstep})/{edge})))
bstep3 step3 0 v = v(vdd)*(({from3}) + (({to3}) - ({from3}))*min(1, max(0, (time - {tstep})/{edge})))
bstep4 step4 0 v = v(vdd)*(({from4}) + (({to4}) - ({from4}))*min(1, max(0, (time - {tstep})/{edge})))
bstep5 step5 0 v = v(vdd)*(({from5}) + (({to5}) - ({from5}))*min(1, max(0, (time - {tstep})/{edge})))
bstep6 step6 0 v = v(vdd)*(({from6}) + (({to6}) - ({from6}))*min(1, max(0, (time - {tstep})/{edge})))
bstep7 step7 0 v = v(vdd)*(({from7}) + (({to7}) - ({from7}))*min(1, max(0, (time - {tstep})/{edge})))
rstep_code0 step0 code0 {rstep}
rstep_code1 step1 code1 {rstep}
rstep_code2 step2 code2 {rstep}
rstep_code3 step3 code3 {rstep}
rstep_code4 step4 code4 {rstep}
rstep_code5 step5 code5 {rstep}
rstep_code6 step6 code6 {rstep}
rstep_code7 step7 code7 {rstep}

.save v(xdut.vddpa_reg) v(xdut.xreg.sense) v(xdut.xreg.gate)
.options method=gear reltol=1e-3

.control
set num_threads=1

* Break the loop at vfb and inject there, at level 0 and level 14 with no carrier
foreach level 0 14
  if $level eq 0
    alterparam code=8
  else
    alterparam code=203
  end
  reset
  echo "reg_loop: loop gain at level $level, no carrier"
  op
  let vout_v = v(xdut.vddpa_reg)
  let gate_v = v(xdut.xreg.gate)
  print vout_v gate_v
  alter @v.xdut.xreg.vfb[acmag] = 1
  ac dec 40 1e3 1e9
  let loop = -v(xdut.vddpa_reg)/v(xdut.xreg.sense)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_gain_db = loop_db[0]
  meas ac ugf_hz when loop_db=0
  meas ac phase_at_ugf find loop_deg at=ugf_hz
  let pm_deg = 180 + phase_at_ugf
  if $level eq 0
    let ugf_level0_hz = ugf_hz
    let pm_level0_deg = pm_deg
    print dc_gain_db ugf_level0_hz pm_level0_deg
    set pm_low = "$&pm_deg"
  else
    let ugf_level14_hz = ugf_hz
    let pm_level14_deg = pm_deg
    print dc_gain_db ugf_level14_hz pm_level14_deg
    set pm_high = "$&pm_deg"
  end
end

* Take the worse case
let pm_low = $pm_low
let pm_high = $pm_high
let phase_margin_deg = (pm_low + pm_high - abs(pm_low - pm_high))/2
print phase_margin_deg

* Step the code while the stage switches
* Each figure is read on vddpa_reg averaged over whole carrier cycles, so the ripple does not count.
alterparam carrier=1
alterparam rstep=500
foreach level 14 0
  if $level eq 14
    alterparam code_from=180
    alterparam code_to=203
  else
    alterparam code_from=6
    alterparam code_to=8
  end
  reset
  alter rlogic_code0 = 1e9
  alter rlogic_code1 = 1e9
  alter rlogic_code2 = 1e9
  alter rlogic_code3 = 1e9
  alter rlogic_code4 = 1e9
  alter rlogic_code5 = 1e9
  alter rlogic_code6 = 1e9
  alter rlogic_code7 = 1e9
  echo "reg_loop: code step at level $level with the stage switching"
  tran 20p 400n
  let period = 1/900e6
  let first = 200e-9
  let last = 400e-9
  meas tran before_v avg v(xdut.vddpa_reg) from=180n to=200n
  meas tran final_v avg v(xdut.vddpa_reg) from=380n to=400n
  let band = 0.005*final_v
  let peak_v = before_v
  let settled_s = 0
  let k = 0
  let cycles = floor((last - first)/period)
  while k lt cycles
    let start = first + k*period
    let stop = start + period
    meas tran cycle_v avg v(xdut.vddpa_reg) from=$&start to=$&stop
    if cycle_v gt peak_v
      let peak_v = cycle_v
    end
    if abs(cycle_v - final_v) gt band
      let settled_s = stop - first
    end
    let k = k + 1
  end
  let overshoot = 1000*(peak_v - final_v)
  if $level eq 14
    let overshoot_level14_mv = overshoot
    let settle_level14_ns = 1e9*settled_s
    print before_v final_v overshoot_level14_mv settle_level14_ns
    set step_high = "$&overshoot"
  else
    let overshoot_level0_mv = overshoot
    print before_v final_v overshoot_level0_mv
    set step_low = "$&overshoot"
  end
end

* Take the worse step
let step_high = $step_high
let step_low = $step_low
let overshoot_mv = (step_high + step_low + abs(step_high - step_low))/2
print overshoot_mv
.endc
.end
