* Top level with pa_core's g3 held by the bench
* The wiring follows cells/eskdualbandpa.spice. Only pa_core's g3 pin differs: it is driven by
* vg3hold at g3_level, and the buffer's own g3 output drives its wire load alone.

.subckt eskdualbandpa rfin rfout band en vdd vddpa vss

xbuffer rfin band en x g3 g4 en_drv vb3 vb4 vdd vss bias_buffer
xdriver x en_drv g1 vdd vss pa_driver
xcore drain g1 g3_held vb3 vdd vss pa_core
xswitch b g4 vb4 vss c2_switch
xnetwork vddpa drain b rfout vss output_network
vg3hold g3_held vss {g3_level}

* estimated wire loads outside the drawn core
cwire_drain drain vss 40f
cwire_b b vss 30f
cwire_g3 g3 vss 10f
cwire_g4 g4 vss 15f

.ends eskdualbandpa
