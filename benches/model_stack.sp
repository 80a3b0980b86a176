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

.csparam vdd_volts={vdd}

.control
set num_threads=1

* Read the stack's current at a drain of vdd and its resistance at 50 mV
echo "model_stack: stack on"
op
let isat_ma = -1e3*i(vdrain)
print isat_ma
alter vdrain dc = 0.05
op
let ron_ohm = -0.05/i(vdrain)
print ron_ohm

* Read the leakage with the stack off
echo "model_stack: stack off"
alter vg1 dc = 0
alter vdrain dc = $&vdd_volts
op
let idle_ma = -1e3*i(vdrain)
print idle_ma
.endc
.end
