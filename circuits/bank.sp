*------------------------------------------------------------------------------
* bank.sp            switched cap_cmim bank with precharge gate
*------------------------------------------------------------------------------
.subckt bank top pre vdda vssa pc pcb sw1 sw2 sw4

*------------------------------------------------------------------------------
* capacitors
*------------------------------------------------------------------------------
* Each segment is drawn as k units plus Cp_k, the load it leaves on top when its
* switch is off (plate estimate and switch drain in series with the segment).
* The fixed unit gives up those loads, the precharge gate's 3.5 fF and 175 fF
* for the rest of the node (VDTA gates and drains, buffer input, wiring), the
* mean of bp and lp taken from the whole filter's corner ratios at typical.
* Every code then sees 1, 2, 4 or 8 units at typical.

* fixed unit
xfixed   top  vssa  cap_cmim  w=22.71u   l=22.71u    $ 1 pF less 223 fF of node loads

* segment 1
xseg1    top  bot1  cap_cmim  w=25.87u   l=25.875u   $ 1 pF plus Cp1 of 8.1 fF

* segment 2
xseg2a   top  bot2  cap_cmim  w=25.85u   l=25.85u    $ half of 2 pF plus Cp2 of 13.2 fF
xseg2b   top  bot2  cap_cmim  w=25.85u   l=25.85u    $ half of 2 pF plus Cp2 of 13.2 fF

* segment 4
xseg4a   top  bot4  cap_cmim  w=25.84u   l=25.845u   $ quarter of 4 pF plus Cp4 of 23.4 fF
xseg4b   top  bot4  cap_cmim  w=25.84u   l=25.845u   $ quarter of 4 pF plus Cp4 of 23.4 fF
xseg4c   top  bot4  cap_cmim  w=25.84u   l=25.845u   $ quarter of 4 pF plus Cp4 of 23.4 fF
xseg4d   top  bot4  cap_cmim  w=25.84u   l=25.845u   $ quarter of 4 pF plus Cp4 of 23.4 fF

* bottom-plate loads
* These are estimated plate loads, not devices. They take 7 aF/um2 from the
* Metal5 plate to substrate over each plate with its 0.6 um enclosure, and
* leave the schematic once the bank is extracted.
cplate1  bot1  vssa  5.1f                                $ estimated plate load, one plate
cplate2  bot2  vssa  10.2f                               $ estimated plate load, two plates
cplate4  bot4  vssa  20.5f                               $ estimated plate load, four plates

*------------------------------------------------------------------------------
* segment switches
*------------------------------------------------------------------------------
* Every segment serves a corner where Ron C w0 = 0.02 at 400 ohm. The drain sits
* on the shared finger to keep the off-state junction near 3 fF.
xsw1     bot1  sw1  vssa  vssa  sg13_hv_nmos  w=6u  l=0.6u  ng=2  $ 290 ohm at slow-cold, 390 at fast-hot
xsw2     bot2  sw2  vssa  vssa  sg13_hv_nmos  w=6u  l=0.6u  ng=2  $ 290 ohm at slow-cold, 390 at fast-hot
xsw4     bot4  sw4  vssa  vssa  sg13_hv_nmos  w=6u  l=0.6u  ng=2  $ 290 ohm at slow-cold, 390 at fast-hot

*------------------------------------------------------------------------------
* precharge gate
*------------------------------------------------------------------------------
* The NMOS is weakest with pre at 1.55 V, where the gate settles the whole bank
* (8.8 pF) from 0 V to within 1 mV in 144 ns at slow-cold. Top is on the drain
* side, the shared finger.
xpcn     top  pc   pre   vssa  sg13_hv_nmos  w=4u  l=0.6u  ng=2  $ carries the low end of the range
xpcp     top  pcb  pre   vdda  sg13_hv_pmos  w=6u  l=0.5u  ng=2  $ carries the high end, where the NMOS fades

.ends bank
