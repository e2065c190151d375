*------------------------------------------------------------------------------
* bank.sp            switched cap_cmim bank with precharge gate
*------------------------------------------------------------------------------
.subckt bank top pre vdda vssa pc pcb sw1 sw2 sw4

*------------------------------------------------------------------------------
* capacitors
*------------------------------------------------------------------------------
* Segment 1 is drawn as one unit plus Cp1, the load it leaves on top when its
* switch is off (plate estimate and switch drain in series with the segment).
* The fixed unit and segments 2 and 4 are trimmed on the whole filter at
* typical, with the VDTA extracted, so that every ratio is 2.00. The trim
* takes up the node's parasitics (about 0.24 pF on bp and 0.47 pF on lp at
* code 3, from FCS gates and drains, buffer input, off segments and wiring),
* and the loss of the VDTA's source nodes and the buffer's pole, which grows
* with the corner. The parasitics do not follow cap_cmim's corner, so
* ratio_3_2 moves from 1.96 at fast and cold to 2.04 at slow and hot.

* fixed unit
xfixed   top  vssa  cap_cmim  w=20.227u  l=20.227u  $ 0.62 pF, trimmed

* segment 1
xseg1    top  bot1  cap_cmim  w=25.87u   l=25.875u  $ 1 pF plus Cp1 of 8.1 fF

* segment 2
xseg2a   top  bot2  cap_cmim  w=25.900u  l=25.900u  $ 1.01 pF, trimmed
xseg2b   top  bot2  cap_cmim  w=25.900u  l=25.900u  $ 1.01 pF, trimmed

* segment 4
xseg4a   top  bot4  cap_cmim  w=25.906u  l=25.906u  $ 1.01 pF, trimmed
xseg4b   top  bot4  cap_cmim  w=25.906u  l=25.906u  $ 1.01 pF, trimmed
xseg4c   top  bot4  cap_cmim  w=25.906u  l=25.906u  $ 1.01 pF, trimmed
xseg4d   top  bot4  cap_cmim  w=25.906u  l=25.906u  $ 1.01 pF, trimmed

* bottom-plate loads
* These are estimated plate loads, not devices. They take 7 aF/um2 from the
* Metal5 plate to substrate over each plate with its 0.6 um enclosure, and
* leave the schematic once the bank is extracted.
cplate1  bot1  vssa  5.1f                                $ estimated plate load, one plate
cplate2  bot2  vssa  10.9f                               $ estimated plate load, two plates
cplate4  bot4  vssa  21.8f                               $ estimated plate load, four plates

*------------------------------------------------------------------------------
* segment switches
*------------------------------------------------------------------------------
* Each switch keeps Ron C w0 at 0.02 or less at the highest corner that its
* segment serves, which needs 400 ohm at slow and hot, where Ron is highest.
* The drain sits on the shared finger to keep the off-state junction small.
xsw1     bot1  sw1  vssa  vssa  sg13_hv_nmos  w=10u l=0.6u  ng=2  $ 330 ohm at slow-hot, 130 at fast-cold
xsw2     bot2  sw2  vssa  vssa  sg13_hv_nmos  w=10u l=0.6u  ng=2  $ 330 ohm at slow-hot, 130 at fast-cold
xsw4     bot4  sw4  vssa  vssa  sg13_hv_nmos  w=10u l=0.6u  ng=2  $ 330 ohm at slow-hot, 130 at fast-cold

*------------------------------------------------------------------------------
* precharge gate
*------------------------------------------------------------------------------
* The NMOS is weakest with pre at 1.55 V, where the gate settles the whole bank
* (8.8 pF) from 0 V to within 1 mV in 144 ns at slow-cold. Top is on the drain
* side, the shared finger.
xpcn     top  pc   pre   vssa  sg13_hv_nmos  w=4u  l=0.6u  ng=2  $ carries the low end of the range
xpcp     top  pcb  pre   vdda  sg13_hv_pmos  w=6u  l=0.5u  ng=2  $ carries the high end, where the NMOS fades

.ends bank
