# The model's block decks held constants from tt

## Symptom
The model took C_sh from shunt_cap over a drain range typed from pa_900 and pa_1800 at tt (0.1 to 2.3 vdd and 0.1 to 2.5 vdd), and its driver deck fed the stack's drain through 12 ohm at every corner. The network presents 16.4 ohm at 900 MHz and 43.9 ohm at 1.8 GHz, so g1 was loaded with the wrong Miller charge, and at the other corners C_sh came from a range that the drain does not use.

## Cause
A constant taken from one corner's whole-circuit run was left in a block deck. Nothing failed, because the error was small at tt, where the constants came from.

## Fix
The model bench now runs pa_900 and pa_1800 first. It drives shunt_cap over each band's own drain trough and peak from those runs, through .param lines placed before the deck's control block, so shunt_cap's own defaults still serve the shunt_ratio rows. The driver deck has no default feed, and the bench sets it to the real part of the drain impedance at the carrier from model_network. At ss_hot these moved the model by at most 0.04 dB and 0.6 points, so you will find the larger corrections in the notes on the switch law and on M3.
