Load network of the model

* Hold the supplies and pins
* bias_buffer drives M4's gate and the Csw-M4 bias from band, as in the whole circuit.
.param fband=900e6 band_level=0
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
ven en 0 0
vband band 0 {band_level}
rsource rfin 0 50
.include cells/bias_buffer.spice
xbuffer rfin band en x g3 g4 en_drv vb3 vb4 vdd 0 bias_buffer
xswitch b g4 vb4 0 c2_switch
xnetwork vddpa drain b rfout 0 output_network

* Load the port as the whole-circuit benches do
lbond_rfout rfout bond_rfout 1n
rbond_rfout bond_rfout load {6.2832*fband*1e-9/30}
rload load 0 50

* Drive the drain with 1 A
iprobe 0 drain dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the harmonics of 900 MHz with M4 off
echo "model_network: 900 MHz band, harmonics 1 to 12"
ac lin 12 0.9e9 10.8e9
let z_re = real(v(drain))
let z_im = imag(v(drain))
let load_mag = mag(v(load))
wrdata network_900.txt z_re z_im load_mag
ac lin 1 1e3 1e3
let rdc_900_ohm = real(v(drain))
print rdc_900_ohm

* Sweep the harmonics of 1.8 GHz with M4 on
alterparam fband=1.8e9
alterparam band_level={vdd}
reset
echo "model_network: 1.8 GHz band, harmonics 1 to 12"
ac lin 12 1.8e9 21.6e9
let z_re = real(v(drain))
let z_im = imag(v(drain))
let load_mag = mag(v(load))
wrdata network_1800.txt z_re z_im load_mag
ac lin 1 1e3 1e3
let rdc_1800_ohm = real(v(drain))
print rdc_1800_ohm
.endc
.end
