# The network search did not move Csw

## Symptom
After the first `classe.py --tune`, the record gave Csw = 6.37 pF, and the netlist built to it gave 12.5 dBm at 1.8 GHz, although the search itself had reported 15.0 dBm.

## Cause
The stage harness placed the real c2_switch cell, whose own MIM units were 4.33 pF at the time. The Csw under search was never put into the deck, so the search returned its starting value unchanged, and the 15.0 dBm belonged to 4.33 pF.

## Fix
The harness now writes a copy of c2_switch with its four Csw units scaled to the value under search. The search also starts from the recorded network, because it finds only a local optimum. The record and the netlists were rebuilt from a run of the corrected search.

The Csw and Pout figures in this note are those of that time.
