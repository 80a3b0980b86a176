eskdualbandpa at 1.8 GHz, drive stop and enable fall swept over a cycle

.param fband=1.8e9
.param per={1/fband}
.param rbond={6.2832*fband*1e-9/30}
.param sweep=1 slot=30n hold=20n edge=30p stops=8 falls=8
.include cells/eskdualbandpa.spice

* Hold the supplies
vvdd vdd 0 {vdd}
lbond_vdd1 vdd bond_vdd1 1n
rbond_vdd1 bond_vdd1 vdd_pad {rbond}
lbond_vdd2 vdd bond_vdd2 1n
rbond_vdd2 bond_vdd2 vdd_pad {rbond}
vvddpa vddpa 0 {vdd}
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

* Hold band high
vband band 0 {vdd}
lbond_band band bond_band 1n
rbond_band bond_band band_pad {rbond}

* Pull en low for 12 ns once a slot in the enable sweep, each slot an eighth of a period later, with 1 ns edges
.func slot_time() {time - slot*floor(time/slot)}
.func fall_time() {hold + per*floor(time/slot)/falls}
ben en 0 v = sweep == 2 ? {vdd}*min(1, max(0, abs(slot_time() - (fall_time() + 6.5n)) - 5.5n)/1n) : {vdd}
lbond_en en bond_en 1n
rbond_en bond_en en_pad {rbond}

* Drive 0 dBm from 50 ohm, stopped over 30 ps once a slot in the stop sweep, each slot an eighth of a period later
.func stop_time() {hold + per*floor(time/slot)/stops}
bsource source 0 v = 0.632*sin(6.2832*fband*time)*(sweep == 1 ? min(1, max(0, 1 - (slot_time() - stop_time())/edge)) : 1)
rsource source source_50 50
lbond_rfin source_50 bond_rfin 1n
rbond_rfin bond_rfin rfin_pad {rbond}

* Load with 50 ohm
lbond_rfout rfout_pad bond_rfout 1n
rbond_rfout bond_rfout rfout {rbond}
rload rfout 0 50

xdut rfin_pad rfout_pad band_pad en_pad vdd_pad vddpa_pad vss_pad eskdualbandpa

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
