eskdualbandpa into a VSWR 3 load at eight phases in both bands, 0 dBm in

.param fband=900e6 band_high=0 phase=0 gamma_mag=0.5
.include cells/eskdualbandpa.spice

* Hold the supplies
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}

* Hold the static pins
vband band 0 {band_high*vdd}
ven en 0 {vdd}

* Drive 0 dBm from 50 ohm
vsource source 0 sin(0 0.632 {fband})
rsource source source_50 50

.include benches/pa_pads.inc
.include benches/pa_logic_held.inc

* Find the load at the carrier, 50 (1 + gamma) / (1 - gamma)
.param omega={6.2832*fband}
.param gamma_re={gamma_mag*cos(phase*3.14159265/180)}
.param gamma_im={gamma_mag*sin(phase*3.14159265/180)}
.param gamma_den={(1 - gamma_re)**2 + gamma_im**2}
.param r_load={50*(1 - gamma_re**2 - gamma_im**2)/gamma_den}
.param x_load={100*gamma_im/gamma_den}
.csparam r_load_ohm={r_load}
.csparam x_load_ohm={floor(1e3*x_load + 0.5)/1e3}

* Size eight MIM units from the corner's own capacitance per area
* The kit's cap corners move a MIM by about 11 %, and the load must hold its VSWR at every corner.
.param reactance={max(abs(x_load), 10)}
.param mim_unit={1/(8*omega*reactance)}
.param mim_side={sqrt(mim_unit/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

* Hang R and a coil, R and a MIM, and R alone on rfout
* The deck cannot pick one form with .if, because .if makes ngspice evaluate the kit's parameters
* ahead of their definitions. The two forms not in use therefore sit behind 1 Gohm.
* The coil's own loss (Q = 30) is taken off its resistor, so the real part stays r_load.
.param r_open=1e9
.param r_coil={x_load > 1 ? r_load - x_load/30 : r_open}
.param r_mim={x_load < -1 ? r_load : r_open}
.param r_plain={abs(x_load) > 1 ? r_open : r_load}
rload_coil rfout coil_top {r_coil}
lload coil_top coil_bottom {reactance/omega}
rcoil coil_bottom 0 {reactance/30}
rload_mim rfout mim_top {r_mim}
xload1 mim_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xload2 mim_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xload3 mim_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xload4 mim_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xload5 mim_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xload6 mim_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xload7 mim_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xload8 mim_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
rload_plain rfout 0 {r_plain}

.save @rload_coil[i] @rload_mim[i] @rload_plain[i]
.options method=gear reltol=1e-3

.control
set num_threads=1
set stop = 80e-9

* Run eight phases of gamma in each band
foreach band 900 1800
  set frequency = {$band}e6
  if $band eq 900
    alterparam fband=900e6
    alterparam band_high=0
  else
    alterparam fband=1.8e9
    alterparam band_high=1
  end
  foreach phase 0 45 90 135 180 225 270 315
    alterparam phase=$phase
    reset
    let step = 1/(200*$frequency)
    tran $&step $stop
    if $?stress_runs
      set stress_runs = ( $stress_runs $curplot )
    else
      set stress_runs = ( $curplot )
    end

    * Take Pout from the load current's fundamental over the last ten cycles, and the ten before
    let omega = 6.2832*$frequency
    let ten_cycles = 10/$frequency
    let last = time ge ($stop - ten_cycles)
    let before = (time ge ($stop - 2*ten_cycles))*(1 - last)
    let current = @rload_coil[i] + @rload_mim[i] + @rload_plain[i]
    let last_cosine = integ(last*current*cos(omega*time))
    let last_sine = integ(last*current*sin(omega*time))
    let before_cosine = integ(before*current*cos(omega*time))
    let before_sine = integ(before*current*sin(omega*time))
    let final = length(time) - 1
    let last_amplitude = 2*sqrt(last_cosine[final]^2 + last_sine[final]^2)/ten_cycles
    let before_amplitude = 2*sqrt(before_cosine[final]^2 + before_sine[final]^2)/ten_cycles
    let pout_dbm = 10*log10(last_amplitude^2*r_load_ohm/2/1e-3)
    let settling_db = 20*log10(last_amplitude/before_amplitude)
    echo "pa_vswr: $band MHz, phase $phase deg, load $&r_load_ohm ohm, reactance $&x_load_ohm ohm, Pout $&pout_dbm dBm, $&settling_db dB on the ten cycles before"
    if $?pout_runs
      set pout_runs = ( $pout_runs $&pout_dbm )
    else
      set pout_runs = ( $&pout_dbm )
    end
  end
end

* Take the lowest Pout of the sixteen runs
let pout_min_dbm = 1e3
foreach pout $pout_runs
  let candidate = $pout
  if candidate lt pout_min_dbm
    let pout_min_dbm = candidate
  end
end
print pout_min_dbm
.endc

.include benches/stress_probes.inc
.end
