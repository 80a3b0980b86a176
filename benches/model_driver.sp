Gate drive of the model

* Hold the supply and pins
.param fband=900e6 band_level=0 level_dbm=0
.param per={1/fband}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vband band 0 {band_level}

* Drive the input from 50 ohm through its bondwire
vsource source 0 sin(0 {2*sqrt(0.1)*pwr(10, level_dbm/20)} {fband})
rsource source source_50 50
lbond_rfin source_50 bond_rfin 1n
rbond_rfin bond_rfin rfin {6.2832*fband*1e-9/30}
.include cells/bias_buffer.spice
.include cells/pa_driver.spice
xbuffer rfin band en x g3 g4 en_drv vb3 vb4 vdd 0 bias_buffer
xdriver x en_drv g1 vdd 0 pa_driver

* Load g1 with the stack
* The drain is fed through feed_ohm, the real part that the network presents at the carrier, so
* that the stack's Miller charge reaches g1 as in the whole circuit. The model bench sets it, and
* the deck has no default, so that a run without it fails.
rfeed vdd drain {feed_ohm}
xcore drain g1 g3 vb3 vdd 0 pa_core

.tran {per/100} {30*per}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "model_driver: 30 cycles"
run
linearize v(g1)
wrdata driver.txt v(g1)
.endc
.end
