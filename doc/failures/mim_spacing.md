# MIM spacing rules in the redrawn core

## Symptom
The first drawing of the redrawn core failed DRC on capm.2b_a (1.2 um from a MIM bottom plate to other metal3) under the decoupling row, and on capm.11 (1.34 um from a MIM to unrelated metal3) beside the M3 gate bypass, at the n3 bus and between the C3 row and the ground strap.

## Cause
The cascode gate's via landings under the decoupling row, the via stacks at the ends of the M3 gate rail, the n3 bus and the ground strap below C3 were placed at ordinary metal3 spacing from the MIM units.

## Fix
The decoupling row sits 1.2 um above the rail, the rail's via stacks keep 1.5 um from the bypass units, and the n3 bus and the C3 row keep 1.2 and 1.3 um from the neighbouring metal3. Magic applies capm.11 between plates of the same net as well, which the first layout had already met.
