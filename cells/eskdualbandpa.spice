* eskdualbandpa top level

.subckt eskdualbandpa rfin rfout band en vdd vddpa vss

xbuffer rfin band en x g3 g4 en_drv vb3 vb4 vdd vss bias_buffer
xdriver x en_drv g1 vdd vss pa_driver
xcore drain g1 g3 vb3 vdd vss pa_core
xswitch b g4 vb4 vss c2_switch
xnetwork vddpa drain b rfout vss output_network

* estimated wire loads outside the drawn core
cwire_drain drain vss 40f ; drain from the core's edge to the choke and L2
cwire_b b vss 30f
cwire_g3 g3 vss 10f
cwire_g4 g4 vss 15f

.ends eskdualbandpa
