eskdualbandpa at the ends of the input range, -3 dBm and +3 dBm in both bands

.param fband=900e6 band_high=0 dbm=-3
.param per={1/fband}
.include cells/eskdualbandpa.spice

* Hold the supplies
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}

* Hold the static pins
vband band 0 {band_high*vdd}
ven en 0 {vdd}

* Drive dbm from 50 ohm; the open-circuit amplitude is twice the matched one
bsource source 0 v = 2*sqrt(0.1*pwr(10, dbm/10))*sin(6.2832*fband*time)
rsource source source_50 50

.include benches/pa_pads.inc
.include benches/pa_logic_held.inc

* Load with 50 ohm
rload rfout 0 50

.save v(rfout)
.options method=gear reltol=1e-3

.control
set num_threads=1

* Run both bands at -3 dBm
foreach band 900 1800
  set frequency = {$band}e6
  if $band eq 1800
    alterparam fband=1.8e9
    alterparam band_high=1
    reset
  end
  echo "pa_drive_range: $band MHz, -3 dBm"
  let step = 1/(200*$frequency)
  tran $&step 80n

  * Take Pout from the fundamental over the last ten cycles
  let omega = 6.2832*$frequency
  let start = 80e-9 - 10/$frequency
  let in_phase = v(rfout)*cos(omega*time)
  let quadrature = v(rfout)*sin(omega*time)
  meas tran cosine_vs integ in_phase from=$&start to=80n
  meas tran sine_vs integ quadrature from=$&start to=80n
  let amplitude = 2*sqrt(cosine_vs^2 + sine_vs^2)/(80e-9 - start)
  let pout_{$band}_low_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
  print pout_{$band}_low_dbm
end

* Run 900 MHz at +3 dBm
echo "pa_drive_range: 900 MHz, +3 dBm"
alterparam fband=900e6
alterparam band_high=0
alterparam dbm=3
reset
let step = 1/(200*900e6)
tran $&step 80n
set stress_runs = ( $curplot )

* Run 1.8 GHz at +3 dBm
echo "pa_drive_range: 1800 MHz, +3 dBm"
alterparam fband=1.8e9
alterparam band_high=1
reset
let step = 1/(200*1.8e9)
tran $&step 80n
set stress_runs = ( $stress_runs $curplot )
.endc

.include benches/stress_probes.inc
.end
