# The wiring run mixed its netlists

## Symptom
The first `make wires` gave exactly the same Pout and efficiency at 1.8 GHz with and without the strap ladders.

## Cause
scripts/classe.py took pa_core's netlist from a module-wide setting, and scripts/wires.py changed that setting from four threads at once, so two runs could pick up the same netlist.

## Fix
classe.whole_circuit and classe.cells_text take the core netlist as an argument, and wires.py passes it for each run.
