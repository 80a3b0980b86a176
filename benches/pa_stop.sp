eskdualbandpa at 1.8 GHz, drive stop and enable fall swept over a cycle

.param fband=1.8e9
.param per={1/fband}
.param sweep=1 slot=30n hold=20n edge=30p stops=8 falls=8
.include cells/eskdualbandpa.spice

* Hold the supplies
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}

* Hold band high
vband band 0 {vdd}

* Pull en low for 12 ns once a slot in the enable sweep, each slot an eighth of a period later, with 1 ns edges
.func slot_time() {time - slot*floor(time/slot)}
.func fall_time() {hold + per*floor(time/slot)/falls}
ben en 0 v = sweep == 2 ? {vdd}*min(1, max(0, abs(slot_time() - (fall_time() + 6.5n)) - 5.5n)/1n) : {vdd}

* Drive 0 dBm from 50 ohm, stopped over 30 ps once a slot in the stop sweep, each slot an eighth of a period later
.func stop_time() {hold + per*floor(time/slot)/stops}
bsource source 0 v = 0.632*sin(6.2832*fband*time)*(sweep == 1 ? min(1, max(0, 1 - (slot_time() - stop_time())/edge)) : 1)
rsource source source_50 50

.include benches/pa_pads.inc
.include benches/pa_logic_held.inc

* Load with 50 ohm
rload rfout 0 50

.options method=gear reltol=1e-3

.control
set num_threads=1
let step = 1/(200*1.8e9)

* Scan eight phases of a cycle, one a slot
foreach sweep 1 2
  if $sweep eq 1
    echo "pa_stop: drive stops at eight phases"
    set figure = stop
    set event = "stop at"
    tran $&step 240n
    set stress_runs = ( $curplot )
    let slot = 30e-9
  else
    echo "pa_stop: en falls at eight phases"
    set figure = fall
    set event = "en falls at"
    alterparam sweep=2
    alterparam slot=38n
    alterparam hold=20n
    reset
    tran $&step 304n
    set stress_runs = ( $stress_runs $curplot )
    let slot = 38e-9
  end
  let period = 1/1.8e9
  let hold = 20e-9
  let phases = 8

  * Take the worst drain-gate peak of M2, M3 and M4
  let vdg_m2 = v(xdut.drain) - v(xdut.xcore.cg)
  let vdg_m3 = v(xdut.xcore.n3) - v(xdut.xcore.gate3)
  let vdg_m4 = v(xdut.xswitch.n4) - v(xdut.xswitch.gate4)
  let vdg_m23 = (vdg_m2 + vdg_m3 + abs(vdg_m2 - vdg_m3))/2
  let vdg = (vdg_m23 + vdg_m4 + abs(vdg_m23 - vdg_m4))/2
  let worst_vdg_v = 0
  let worst_phase = 0
  let k = 0
  while k lt phases
    let phase = k/phases
    let start = k*slot + hold + phase*period
    let window = (time ge start) * (time lt (k + 1)*slot)
    let peak = vecmax(window*vdg)
    echo "pa_stop: $event phase $&phase, drain-gate peak $&peak V"
    if peak gt worst_vdg_v
      let worst_vdg_v = peak
      let worst_phase = phase
    end
    let k = k + 1
  end
  let {$figure}_worst_vdg_v = worst_vdg_v
  let {$figure}_worst_phase = worst_phase
  print {$figure}_worst_vdg_v {$figure}_worst_phase
end
.endc

.include benches/stress_probes.inc
.end
