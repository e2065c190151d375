Row soa_over, attempt 2: keepers under the run devices
======================================================

Change: a keeper NMOS of 0.5u/0.6u on nrun holds each node under a run
device (mid2, mid4, mid5) at vssa while run is low.

Run: soa bench at slow and cold and at slow and hot, 3.6 V, VDTA extracted
(AAF Design Notes, section 1.27).

Result: the figure at slow and hot fell from 244.4 to 131.1 ns, kept. The
longest time above the supply moved to the bank switch xsw2. The CI runs on
commits dd1d341 and 3e5b9cf give 73.5 to 131.1 ns against 20 ns over the
five corners.
