*------------------------------------------------------------------------------
* vdta.sp            degenerated floating current sources and constant-gm core
*------------------------------------------------------------------------------
* Mirror units are 40u/2u (PMOS, on pb) and 20u/2u (NMOS, on nb), 4.6 uA each
* at typical. The 2 um length gives the core and its references, whose
* mismatch moves every gm at once, the area that holds the corner's spread
* near 0.4 % at fast and cold (sigma over mean, 30 samples).

.subckt vdta vdda vssa p n z zr xp xn pb nb vcn vcnt vcp

*------------------------------------------------------------------------------
* FCS1, gm1 from p and n into z
*------------------------------------------------------------------------------

* PMOS pair, sources split by r1p, each device in a well on its own source
xp1taili  tp1i  pb    vdda  vdda  sg13_hv_pmos w=160u l=2u   ng=4  ; 4 units, 18 uA
xp1tailo  tp1o  pb    vdda  vdda  sg13_hv_pmos w=160u l=2u   ng=4  ; 4 units, 18 uA
xp1casti  sp1i  vcp   tp1i  vdda  sg13_hv_pmos w=40u  l=0.5u ng=4  ; tail cascode, weak inversion for a low Vdsat
xp1casto  sp1o  vcp   tp1o  vdda  sg13_hv_pmos w=40u  l=0.5u ng=4  ; matches xp1casti
xr1p      sp1i  sp1o  vssa        rppd         w=1u   l=27u  b=0   ; 7.0 kohm, degeneration factor about 2
xp1in     dp1   p     sp1i  sp1i  sg13_hv_pmos w=80u  l=0.5u ng=16 ; short for a low gate load
xp1out    z     n     sp1o  sp1o  sg13_hv_pmos w=80u  l=0.5u ng=16 ; matches xp1in

* NMOS pair, sources split by r1n
xn1taili  tn1i  nb    vssa  vssa  sg13_hv_nmos w=80u  l=2u   ng=4  ; 4 units, 18 uA
xn1tailo  tn1o  nb    vssa  vssa  sg13_hv_nmos w=80u  l=2u   ng=4  ; 4 units, 18 uA
xn1casti  sn1i  vcnt  tn1i  vssa  sg13_hv_nmos w=20u  l=0.6u ng=2  ; tail cascode on vcnt at 4 times xncasr's density
xn1casto  sn1o  vcnt  tn1o  vssa  sg13_hv_nmos w=20u  l=0.6u ng=2  ; matches xn1casti
xr1n      sn1i  sn1o  vssa        rppd         w=1u   l=27u  b=0   ; 7.0 kohm, degeneration factor about 2
xn1in     dn1   p     sn1i  vssa  sg13_hv_nmos w=60u  l=1u   ng=4  ; 1 um tracks the core over temperature within 2 %
xn1out    z     n     sn1o  vssa  sg13_hv_nmos w=60u  l=1u   ng=4  ; matches xn1in

* The dumped drains return to the rails through cascodes gated by the
* opposite source node, so both branches see the same Vds.
xp1cas    vssa  sn1i  dp1   dp1   sg13_hv_pmos w=20u  l=0.5u ng=4  ; low Vsg, holds dp1 near z
xn1cas    vdda  sp1i  dn1   vssa  sg13_hv_nmos w=10u  l=0.6u ng=2  ; drain to body reaches 3.6 V

*------------------------------------------------------------------------------
* FCS2, floating conductance gm2 between xn and xp
*------------------------------------------------------------------------------

* PMOS pair, half of FCS1 with twice its degeneration
xp2tailn  tp2n  pb    vdda  vdda  sg13_hv_pmos w=80u  l=2u   ng=2  ; 2 units, 9 uA
xp2tailp  tp2p  pb    vdda  vdda  sg13_hv_pmos w=80u  l=2u   ng=2  ; 2 units, 9 uA
xp2castn  sp2n  vcp   tp2n  vdda  sg13_hv_pmos w=20u  l=0.5u ng=2  ; half of xp1casti
xp2castp  sp2p  vcp   tp2p  vdda  sg13_hv_pmos w=20u  l=0.5u ng=2  ; half of xp1casti
xr2p      sp2n  sp2p  vssa        rppd         w=1u   l=54u  b=0   ; 13.9 kohm
xp2neg    xn    z     sp2n  sp2n  sg13_hv_pmos w=40u  l=0.5u ng=8  ; half of xp1in
xp2pos    xp    zr    sp2p  sp2p  sg13_hv_pmos w=40u  l=0.5u ng=8  ; half of xp1in

* NMOS pair
xn2tailn  tn2n  nb    vssa  vssa  sg13_hv_nmos w=40u  l=2u   ng=2  ; 2 units, 9 uA
xn2tailp  tn2p  nb    vssa  vssa  sg13_hv_nmos w=40u  l=2u   ng=2  ; 2 units, 9 uA
xn2castn  sn2n  vcnt  tn2n  vssa  sg13_hv_nmos w=10u  l=0.6u ng=2  ; half of xn1casti
xn2castp  sn2p  vcnt  tn2p  vssa  sg13_hv_nmos w=10u  l=0.6u ng=2  ; half of xn1casti
xr2n      sn2n  sn2p  vssa        rppd         w=1u   l=54u  b=0   ; 13.9 kohm
xn2neg    xn    z     sn2n  vssa  sg13_hv_nmos w=30u  l=1u   ng=2  ; half of xn1in
xn2pos    xp    zr    sn2p  vssa  sg13_hv_nmos w=30u  l=1u   ng=2  ; half of xn1in

*------------------------------------------------------------------------------
* constant-gm core, drives pb and nb
*------------------------------------------------------------------------------
* K = 8 is set by the current densities of the two NMOS, the nb branch
* carrying twelve units in twelve and the resistor branch two in sixteen. The
* nb branch is twelve units wide because its devices' noise reaches every FCS
* tail through nb, and a wider reference divides that noise by its width.
* The NMOS cascodes fix both core NMOS drains, which removes the supply term
* from the unit current.
xnref     nr    nb    vssa  vssa  sg13_hv_nmos w=240u l=2u   ng=12 ; 12 units, nb reference
xncasr    nb    vcn   nr    vssa  sg13_hv_nmos w=240u l=0.6u ng=12 ; nb diode through the cascode
xnres     nl    nb    degen vssa  sg13_hv_nmos w=320u l=2u   ng=16 ; K = 8
xncasl    pb    vcn   nl    vssa  sg13_hv_nmos w=80u  l=0.6u ng=2  ; wide, leaves xnres its headroom
xres      degen vssa  vssa        rppd         w=2u   l=71u  b=0   ; 9.2 kohm, sets the unit current and centres the corner
xpref     pb    pb    vdda  vdda  sg13_hv_pmos w=80u  l=2u   ng=2  ; 2 units, pb reference
xpmir     nb    pb    vdda  vdda  sg13_hv_pmos w=480u l=2u   ng=12 ; 12 units into the nb branch

.ends vdta
