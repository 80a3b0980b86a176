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

.options method=gear reltol=1e-3

.control
set num_threads=1
let step = 1/(200*1.8e9)

* Stop the drive at eight phases of a cycle, one a slot
echo "pa_stop: drive stops at eight phases"
tran $&step 240n
let period = 1/1.8e9
let slot = 30e-9
let hold = 20e-9
let stops = 8
let vdg_m2 = v(xdut.drain) - v(xdut.xcore.cg)
let vdg_m3 = v(xdut.xcore.n3) - v(xdut.xcore.gate3)
let vdg_m4 = v(xdut.xswitch.n4) - v(xdut.xswitch.gate4)
let vdg_m23 = (vdg_m2 + vdg_m3 + abs(vdg_m2 - vdg_m3))/2
let vdg = (vdg_m23 + vdg_m4 + abs(vdg_m23 - vdg_m4))/2
let stop_worst_vdg_v = 0
let stop_worst_phase = 0
let k = 0
while k lt stops
  let phase = k/stops
  let start = k*slot + hold + phase*period
  let window = (time ge start) * (time lt (k + 1)*slot)
  let peak = vecmax(window*vdg)
  echo "pa_stop: stop at phase $&phase, drain-gate peak $&peak V"
  if peak gt stop_worst_vdg_v
    let stop_worst_vdg_v = peak
    let stop_worst_phase = phase
  end
  let k = k + 1
end
print stop_worst_vdg_v stop_worst_phase
set stress_runs = ( $curplot )

* Pull en low at eight phases of a cycle with the carrier on, one a slot
echo "pa_stop: en falls at eight phases"
alterparam sweep=2
alterparam slot=38n
alterparam hold=20n
reset
tran $&step 304n
let period = 1/1.8e9
let slot = 38e-9
let hold = 20e-9
let falls = 8
let vdg_m2 = v(xdut.drain) - v(xdut.xcore.cg)
let vdg_m3 = v(xdut.xcore.n3) - v(xdut.xcore.gate3)
let vdg_m4 = v(xdut.xswitch.n4) - v(xdut.xswitch.gate4)
let vdg_m23 = (vdg_m2 + vdg_m3 + abs(vdg_m2 - vdg_m3))/2
let vdg = (vdg_m23 + vdg_m4 + abs(vdg_m23 - vdg_m4))/2
let fall_worst_vdg_v = 0
let fall_worst_phase = 0
let k = 0
while k lt falls
  let phase = k/falls
  let start = k*slot + hold + phase*period
  let window = (time ge start) * (time lt (k + 1)*slot)
  let peak = vecmax(window*vdg)
  echo "pa_stop: en falls at phase $&phase, drain-gate peak $&peak V"
  if peak gt fall_worst_vdg_v
    let fall_worst_vdg_v = peak
    let fall_worst_phase = phase
  end
  let k = k + 1
end
print fall_worst_vdg_v fall_worst_phase
set stress_runs = ( $stress_runs $curplot )
.endc

.include benches/stress_probes.inc
.end
