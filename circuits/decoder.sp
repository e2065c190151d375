*------------------------------------------------------------------------------
* decoder.sp         corner code to bank switches and precharge
*------------------------------------------------------------------------------
.subckt decoder vdda vssa code0 code1 en rdy sw1 sw2 sw4 pc pcb ena enb

* Every device sees up to the full supply of 3.6 V. The kit rates sg13_hv MOS
* at 3.3 V maximum at 27 C, for l=0.6u and longer (NMOS) or l=0.5u and longer
* (PMOS), and its own IO library runs them at 3.6 V, as the filter does. A
* longer gate does not raise that rating and a shorter gate has none, so the
* NMOS keep l=0.6u and the PMOS l=0.5u. Widths stay small to keep power-down
* leakage low. The loads still switch in 3 ns.

*------------------------------------------------------------------------------
* enable buffers
*------------------------------------------------------------------------------
xenbn    enb   en     vssa   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ drives clamp gates, about 100 fF
xenbp    enb   en     vdda   vdda  sg13_hv_pmos  w=2u    l=0.5u  $ matches the NMOS edge
xenan    ena   enb    vssa   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ drives enable gates, about 100 fF
xenap    ena   enb    vdda   vdda  sg13_hv_pmos  w=2u    l=0.5u  $ matches the NMOS edge

*------------------------------------------------------------------------------
* run = en and rdy
*------------------------------------------------------------------------------
* En sits at the foot of the stack. Power-down then turns it off first, mid0
* follows nrun up through the rdy device, and mid0 is left near vdda rather
* than charged below vssa when rdy falls.
xnrunn1  nrun  rdy    mid0   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ internal, small
xnrunn2  mid0  en     vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ internal, small
xnrunp1  nrun  en     vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.5u  $ internal, small
xnrunp2  nrun  rdy    vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.5u  $ internal, small
* Run is driven hard because a code edge couples into it through the inner
* nodes of the switch stacks. A driver of 1 um let it rise 0.1 V above vdda.
xrunn    run   nrun   vssa   vssa  sg13_hv_nmos  w=1.5u  l=0.6u  $ fans out to eight gates
xrunp    run   nrun   vdda   vdda  sg13_hv_pmos  w=3u    l=0.5u  $ fans out to eight gates

*------------------------------------------------------------------------------
* precharge gate drive
*------------------------------------------------------------------------------
xpcn     pc    run    vssa   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ two precharge NMOS gates, about 40 fF
xpcp     pc    run    vdda   vdda  sg13_hv_pmos  w=2u    l=0.5u  $ matches the NMOS edge
xpcbn    pcb   nrun   vssa   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ two precharge PMOS gates, about 45 fF
xpcbp    pcb   nrun   vdda   vdda  sg13_hv_pmos  w=2u    l=0.5u  $ matches the NMOS edge

*------------------------------------------------------------------------------
* code decode
*------------------------------------------------------------------------------
* any = code1 or code0, as a pass gate with a pull-up. A NOR had two PMOS in
* series whose shared node was left above vdda when both codes rose at once.
xcode1bn code1b code1  vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ internal, small
xcode1bp code1b code1  vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ internal, small
xpassn   any   code1b code0  vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ passes code0 while code1 is low
xpassp   any   code1  code0  vdda  sg13_hv_pmos  w=1u    l=0.5u  $ passes code0 while code1 is low
xanyp    any   code1b vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.5u  $ holds any high while code1 is high

*------------------------------------------------------------------------------
* switch drive
*------------------------------------------------------------------------------
* Each output drives one switch in each bank, about 55 fF with wiring. Codes
* 01 and 10 differ in both bits, so skew between code0 and code1 passes through
* 00 or 11 for as long as the skew lasts.

* While run is low the node under each stack's run device would float, and
* the supply ramp left it below vssa, so a keeper on nrun holds it at vssa.
xkeep2   mid2  nrun   vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ smallest: carries only junction leakage
xkeep4   mid4  nrun   vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ smallest: carries only junction leakage
xkeep5   mid5  nrun   vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ smallest: carries only junction leakage

* sw1 = not (run and code1 and code0)
xsw1n1   sw1   run    mid2   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ stack of three, 55 fF in 3 ns
xsw1n2   mid2  code1  mid3   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ stack of three, 55 fF in 3 ns
xsw1n3   mid3  code0  vssa   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ stack of three, 55 fF in 3 ns
xsw1p1   sw1   run    vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ 55 fF in 3 ns
xsw1p2   sw1   code1  vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ 55 fF in 3 ns
xsw1p3   sw1   code0  vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ 55 fF in 3 ns

* sw2 = not (run and code1)
xsw2n1   sw2   run    mid4   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ stack of two, 55 fF in 3 ns
xsw2n2   mid4  code1  vssa   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ stack of two, 55 fF in 3 ns
xsw2p1   sw2   run    vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ 55 fF in 3 ns
xsw2p2   sw2   code1  vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ 55 fF in 3 ns

* sw4 = not (run and (code1 or code0))
xsw4n1   sw4   run    mid5   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ stack of two, 55 fF in 3 ns
xsw4n2   mid5  any    vssa   vssa  sg13_hv_nmos  w=1u    l=0.6u  $ stack of two, 55 fF in 3 ns
xsw4p1   sw4   run    vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ 55 fF in 3 ns
xsw4p2   sw4   any    vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ 55 fF in 3 ns

.ends decoder
