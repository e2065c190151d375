Row soa_over, attempt 1: decoder stacks reordered
=================================================

Change: en moved to the foot of the run stack, and the NOR for sw4 replaced
by a pass gate with a pull-up, so no series node is left above the supply.

Run: soa bench at slow and hot and at fast and hot, 3.6 V, schematic (AAF
Design Notes, section 1.14).

Result: mid0 and the NOR's series node no longer hold 3.98 V and 3.83 V for
microseconds. The row stayed missed, set by the nodes under the run devices
and by the bank switches.
