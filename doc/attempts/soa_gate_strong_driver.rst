Row soa_gate, attempt 3: stronger run driver
============================================

Change: run driven by 2u/4u devices in place of 1.5u/3u.

Run: idd bench at typical, code 3 (AAF Design Notes, section 1.24).

Result: the simulator stopped with "timestep too small" at node in, at the
edge where rdy rises and the precharge opens, so 1.5u/3u was kept. With it,
the CI runs on commits dd1d341 and 3e5b9cf give 3.644 to 3.657 V against
3.6 V over the five corners (AAF Design Notes, section 1.27).
