eskdualbandpa at the ends of the input range, -3 dBm and +3 dBm in both bands

.param fband=900e6 band_high=0 dbm=-3
.param per={1/fband}
.param rbond={6.2832*fband*1e-9/30}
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

* Hold the static pins
vband band 0 {band_high*vdd}
lbond_band band bond_band 1n
rbond_band bond_band band_pad {rbond}
ven en 0 {vdd}
lbond_en en bond_en 1n
rbond_en bond_en en_pad {rbond}

* Drive dbm from 50 ohm; the open-circuit amplitude is twice the matched one
bsource source 0 v = 2*sqrt(0.1*pwr(10, dbm/10))*sin(6.2832*fband*time)
rsource source source_50 50
lbond_rfin source_50 bond_rfin 1n
rbond_rfin bond_rfin rfin_pad {rbond}

* Load with 50 ohm
lbond_rfout rfout_pad bond_rfout 1n
rbond_rfout bond_rfout rfout {rbond}
rload rfout 0 50

xdut rfin_pad rfout_pad band_pad en_pad vdd_pad vddpa_pad vss_pad eskdualbandpa

.save v(rfout)
.options method=gear reltol=1e-3

.control
set num_threads=1

* Run 900 MHz at -3 dBm
echo "pa_drive_range: 900 MHz, -3 dBm"
let step = 1/(200*900e6)
tran $&step 80n
let omega = 6.2832*900e6
let start = 80e-9 - 10/900e6
let in_phase = v(rfout)*cos(omega*time)
let quadrature = v(rfout)*sin(omega*time)
meas tran cosine_vs integ in_phase from=$&start to=80n
meas tran sine_vs integ quadrature from=$&start to=80n
let amplitude = 2*sqrt(cosine_vs^2 + sine_vs^2)/(80e-9 - start)
let pout_900_low_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
print pout_900_low_dbm

* Run 1.8 GHz at -3 dBm
echo "pa_drive_range: 1.8 GHz, -3 dBm"
alterparam fband=1.8e9
alterparam band_high=1
reset
let step = 1/(200*1.8e9)
tran $&step 80n
let omega = 6.2832*1.8e9
let start = 80e-9 - 10/1.8e9
let in_phase = v(rfout)*cos(omega*time)
let quadrature = v(rfout)*sin(omega*time)
meas tran cosine_vs integ in_phase from=$&start to=80n
meas tran sine_vs integ quadrature from=$&start to=80n
let amplitude = 2*sqrt(cosine_vs^2 + sine_vs^2)/(80e-9 - start)
let pout_1800_low_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
print pout_1800_low_dbm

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
echo "pa_drive_range: 1.8 GHz, +3 dBm"
alterparam fband=1.8e9
alterparam band_high=1
reset
let step = 1/(200*1.8e9)
tran $&step 80n
set stress_runs = ( $stress_runs $curplot )
.endc

.include benches/stress_probes.inc
.end
