# Drive stop overstressed M2

## Symptom
Bench pa_stop runs a 1.8 GHz burst, stops the drive at 40 ns and takes en low at 60 ns. With a 100 nH choke the drain rang to more than twice its Class-E peak after the drive stopped. The peak drain-gate voltage was 7.69 V at ff_cold and 6.98 V at tt, against 5.5 V. Note that the steady-state rows, taken over the last ten cycles, do not see this.

## Cause
When g1 stays low, the choke's current (about 70 mA at ff_cold) has no path but the drain capacitance and the load network. The energy in the choke rings into a few pF through a characteristic impedance above 100 ohm, and the peak grows as the square root of L.

## Fix
The choke was cut to 47 nH, just above the 42 nH (20 R / omega at 900 MHz) that the shunt ratio needs. pa_stop then gave 5.22 V at ff_cold with Pout and efficiency unchanged in both bands, and 4.86 V once the network had been searched again for the smaller choke. The row vdg_hv_drive_stop, in the project's own configuration, keeps every burst end in the sign-off. If you need more margin, a ramp-down at the end of each burst would add it, and that belongs in the burst controller.

The figures above are those of the first cut. The later network search cut the choke to 21.1 nH, and you will find the sweep over the stop phase in the note on the drive stop at its worst phase.
