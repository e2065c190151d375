*------------------------------------------------------------------------------
* aaf.sp             anti-alias filter top level
*------------------------------------------------------------------------------
.include vdta.sp
.include bias.sp
.include bank.sp
.include buffer.sp
.include decoder.sp

.subckt aaf vdda vssa in out code0 code1 en

*------------------------------------------------------------------------------
* control and bias
*------------------------------------------------------------------------------
xdecoder vdda vssa code0 code1 en rdy sw1 sw2 sw4 pc pcb ena enb decoder
xbias    vdda vssa ena enb pb nb vcn vcnt vcp nbuf rdy bias

*------------------------------------------------------------------------------
* biquad core
*------------------------------------------------------------------------------
xvdta    vdda vssa in lp bp lp lp bp pb nb vcn vcnt vcp vdta
xbank2   bp in vdda vssa pc pcb sw1 sw2 sw4 bank
xbank1   lp in vdda vssa pc pcb sw1 sw2 sw4 bank

*------------------------------------------------------------------------------
* output buffer, unity feedback
*------------------------------------------------------------------------------
xbuffer  vdda vssa lp out out nbuf enb buffer

*------------------------------------------------------------------------------
* estimated top-level wire loads
*------------------------------------------------------------------------------
* Filter nodes run from the VDTA to both banks and the buffer, so they carry
* the longest wires. Each estimate is about 0.1 fF/um of Metal2 to Metal4.
cwire_in   in   vssa 25f
cwire_bp   bp   vssa 20f
cwire_lp   lp   vssa 30f
cwire_out  out  vssa 20f
cwire_pb   pb   vssa 15f
cwire_nb   nb   vssa 25f
cwire_vcn  vcn  vssa 10f
cwire_vcnt vcnt vssa 10f
cwire_vcp  vcp  vssa 10f
cwire_nbuf nbuf vssa 15f
cwire_sw1  sw1  vssa 15f
cwire_sw2  sw2  vssa 15f
cwire_sw4  sw4  vssa 15f
cwire_pc   pc   vssa 15f
cwire_pcb  pcb  vssa 15f

*------------------------------------------------------------------------------
* estimated well junctions of the drawn VDTA
*------------------------------------------------------------------------------
* Each FCS PMOS sits in a well on its own source, and the kit's extraction
* gives no well capacitance. The kit's well diode is therefore placed here on
* those source nets, one per well island of the layout (7.7 um tall). The
* nets are reached by their names inside xvdta, which ngspice joins when it
* flattens the hierarchy.
xwell_sp1ia  xvdta.sp1i  vssa  ddnwpsub  w=7.7u  l=13.16u
xwell_sp1ib  xvdta.sp1i  vssa  ddnwpsub  w=7.7u  l=13.16u
xwell_sp1oa  xvdta.sp1o  vssa  ddnwpsub  w=7.7u  l=13.16u
xwell_sp1ob  xvdta.sp1o  vssa  ddnwpsub  w=7.7u  l=13.16u
xwell_sp2na  xvdta.sp2n  vssa  ddnwpsub  w=7.7u  l=9.64u
xwell_sp2nb  xvdta.sp2n  vssa  ddnwpsub  w=7.7u  l=9.64u
xwell_sp2pa  xvdta.sp2p  vssa  ddnwpsub  w=7.7u  l=9.64u
xwell_sp2pb  xvdta.sp2p  vssa  ddnwpsub  w=7.7u  l=9.64u
xwell_dp1    xvdta.dp1   vssa  ddnwpsub  w=7.7u  l=11.22u

.ends aaf
