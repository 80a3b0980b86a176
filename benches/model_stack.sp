Power stack of the model

* Hold the supply and pins at 900 MHz
vvdd vdd 0 {vdd}
ven en 0 0
vband band 0 0
rsource rfin 0 50
.include cells/bias_buffer.spice
xbuffer rfin band en x g3 g4 en_drv vb3 vb4 vdd 0 bias_buffer

* Drive the stack's gate from the core supply
vg1 g1 0 {vdd}
vdrain drain 0 {vdd}
xcore drain g1 g3 vb3 vdd 0 pa_core

* Sweep the drain a quarter past vdd, in 100 steps
.dc vdrain 0 {1.25*vdd} {0.0125*vdd}
.csparam vdd_volts={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the stack's current with g1 at vdd
echo "model_stack: stack on, drain swept from 0 to 1.25 vdd"
run
let stack_a = -i(vdrain)
wrdata stack_sweep.txt stack_a

* Read the leakage with the stack off
echo "model_stack: stack off"
alter vg1 dc = 0
alter vdrain dc = $&vdd_volts
op
let idle_ma = -1e3*i(vdrain)
print idle_ma
.endc
.end
