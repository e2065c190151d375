Row soa_gate, attempt 1: run driver widened
===========================================

Change: the driver of run in the decoder widened from 1 um to 4 um (PMOS),
because a code edge coupled through the switch stacks' inner nodes into run.

Run: soa bench at fast and hot, 3.6 V, schematic (AAF Design Notes, section
1.14).

Result: run's overshoot fell from 0.1 V to 27 mV above the supply. The row
stayed missed, set by the other gates that the decoder and the ready flag
drive.
