*------------------------------------------------------------------------------
* decoder.sp         corner code to bank switches and precharge
*------------------------------------------------------------------------------
.subckt decoder vdda vssa code0 code1 en rdy sw1 sw2 sw4 pc pcb ena enb

* Every gate sees the full supply, so NMOS use l=0.6u and PMOS l=0.5u. Widths
* stay small to keep power-down leakage low. The loads still switch in 3 ns.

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
xnrunn1  nrun  en     mid0   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ internal, small
xnrunn2  mid0  rdy    vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ internal, small
xnrunp1  nrun  en     vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.5u  $ internal, small
xnrunp2  nrun  rdy    vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.5u  $ internal, small
xrunn    run   nrun   vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ fans out to four gates
xrunp    run   nrun   vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ fans out to four gates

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
xnonen1  none  code0  vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ internal, small
xnonen2  none  code1  vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ internal, small
xnonep1  mid1  code0  vdda   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ internal, series pair
xnonep2  none  code1  mid1   vdda  sg13_hv_pmos  w=1u    l=0.5u  $ internal, series pair
xanyn    any   none   vssa   vssa  sg13_hv_nmos  w=0.5u  l=0.6u  $ internal, small
xanyp    any   none   vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.5u  $ internal, small

*------------------------------------------------------------------------------
* switch drive
*------------------------------------------------------------------------------
* Each output drives one switch in each bank, about 55 fF with wiring. Codes
* 01 and 10 differ in both bits, so skew between code0 and code1 passes through
* 00 or 11 for as long as the skew lasts.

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
