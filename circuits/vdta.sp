*------------------------------------------------------------------------------
* vdta.sp            floating current sources and their constant-gm core
*------------------------------------------------------------------------------

.subckt vdta vdda vssa p n z zr xp xn pb nb

*------------------------------------------------------------------------------
* FCS1, gm1 from p and n into z
*------------------------------------------------------------------------------

* tails
xp1tail   sp1   pb    vdda  vdda  sg13_hv_pmos w=120u  l=1u    ng=6 ; 6 units, 30 uA
xn1tail   sn1   nb    vssa  vssa  sg13_hv_nmos w=60u   l=1u    ng=6 ; 6 units, 30 uA

* input branch
xp1in     dp1   p     sp1   sp1   sg13_hv_pmos w=7u    l=0.5u  ng=4 ; sets gm1, short for a low gate load
xn1in     dn1   p     sn1   vssa  sg13_hv_nmos w=3.5u  l=0.5u  ng=2 ; sets gm1, short for a low gate load

* The dumped drains go to the rails through cascodes gated by the opposite
* source node. This holds dp1 and dn1 near z, so both branches see the same
* Vds and the pair has no offset from channel-length modulation.
xp1cas    vssa  sn1   dp1   dp1   sg13_hv_pmos w=20u   l=0.5u  ng=4 ; low Vsg, keeps dp1 near z
xn1cas    vdda  sp1   dn1   vssa  sg13_hv_nmos w=10u   l=0.5u  ng=2 ; low Vgs, keeps dn1 near z

* output branch
xp1out    z     n     sp1   sp1   sg13_hv_pmos w=7u    l=0.5u  ng=4 ; matches xp1in
xn1out    z     n     sn1   vssa  sg13_hv_nmos w=3.5u  l=0.5u  ng=2 ; matches xn1in

*------------------------------------------------------------------------------
* FCS2, floating conductance gm2 between xn and xp
*------------------------------------------------------------------------------

* tails
xp2tail   sp2   pb    vdda  vdda  sg13_hv_pmos w=60u   l=1u    ng=3 ; 3 units, half of FCS1
xn2tail   sn2   nb    vssa  vssa  sg13_hv_nmos w=30u   l=1u    ng=3 ; 3 units, half of FCS1

* branches, each returning its drains to its own gate node
xp2neg    xn    z     sp2   sp2   sg13_hv_pmos w=3.5u  l=0.5u  ng=2 ; half of xp1in
xn2neg    xn    z     sn2   vssa  sg13_hv_nmos w=1.75u l=0.5u  ng=1 ; half of xn1in
xp2pos    xp    zr    sp2   sp2   sg13_hv_pmos w=3.5u  l=0.5u  ng=2 ; half of xp1in
xn2pos    xp    zr    sn2   vssa  sg13_hv_nmos w=1.75u l=0.5u  ng=1 ; half of xn1in

*------------------------------------------------------------------------------
* constant-gm core, drives pb and nb
*------------------------------------------------------------------------------

xnref      nb       nb       vssa   vssa  sg13_hv_nmos w=40u  l=1u   ng=4 ; four units, defines nb at a quarter of the impedance
xnres      pb       nb       degen  vssa  sg13_hv_nmos w=40u  l=1u   ng=4 ; K = 4 units
xres       degen    vssa     vssa         rppd         w=2u   l=105.5u b=0  ; 13.7 kohm, trimmed for the corner at 0.94 of nominal
xpref      pb       pb       vdda   vdda  sg13_hv_pmos w=20u  l=1u   ng=1 ; unit source, defines pb
xpmir      nb       pb       vdda   vdda  sg13_hv_pmos w=80u  l=1u   ng=4 ; four units into xnref

.ends vdta
