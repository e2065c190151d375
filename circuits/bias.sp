*------------------------------------------------------------------------------
* bias.sp            bias start-up, ready flag and power-down clamps
*------------------------------------------------------------------------------

.subckt bias vdda vssa ena enb pb nb vcn rdy

* Every device sees up to the full supply, so the NMOS keep l=0.6u or longer
* and the PMOS l=0.5u or longer, the shortest gates that the kit rates.

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------

* kick from pb into nb while dead is high, switched off in power-down
xkick      pb       dead     kick   vssa  sg13_hv_nmos w=0.5u l=4u   ng=1 ; off once dead falls
xkicken    kick     ena      nb     vssa  sg13_hv_nmos w=1u   l=0.6u ng=1

* dead sensing
* The weak loads are single long devices with their gates on the rails. A
* stack of 10 um devices gated by ena and enb left series nodes of 0.15 fF
* against 4 to 6 fF of channel coupling, and every edge drove them to between
* -10 V and +11 V.
xsense     dead     nb       vssa   vssa  sg13_hv_nmos w=10u  l=1u   ng=1 ; one unit, outruns the pull-up
xweakp     dead     vssa     vdda   vdda  sg13_hv_pmos w=0.3u l=40u  ng=1 ; under 1 uA, dead high in power-down

*------------------------------------------------------------------------------
* Ready flag
*------------------------------------------------------------------------------

* core current sensing
xsensen    sense    nb       vssa   vssa  sg13_hv_nmos w=10u  l=1u   ng=1 ; one unit of nb
xsensep    sense    sense    vdda   vdda  sg13_hv_pmos w=20u  l=1u   ng=1 ; local diode
xalive     alive    sense    vdda   vdda  sg13_hv_pmos w=20u  l=1u   ng=1 ; one unit against the weak sink

* weak sink and clear
xweakn     alive    vdda     vssa   vssa  sg13_hv_nmos w=0.3u l=80u  ng=1 ; about 1.3 uA
xaliveclr  alive    enb      vssa   vssa  sg13_hv_nmos w=1u   l=0.6u ng=1

* The channel charge of xaliveclr, released as it turns off, pulled alive
* 28 mV under vssa until the core ran. A half-width dummy on ena takes it back.
xalivedum  alive    ena      alive  vssa  sg13_hv_nmos w=0.5u l=0.6u ng=1

* The drain-to-well capacitance of xalive lifts alive during a fast supply
* ramp while the weak sink is still off. An accumulation-mode load holds it
* below the inverter threshold until the core carries current.
xaliveload vssa     alive    vssa   vssa  sg13_hv_pmos w=8u   l=4u   ng=1 ; about 150 fF, well at vssa

* output inverters
xinv1p     alivebar alive    vdda   vdda  sg13_hv_pmos w=1u   l=0.5u ng=1
xinv1n     alivebar alive    vssa   vssa  sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv2p     rdy      alivebar vdda   vdda  sg13_hv_pmos w=2u   l=0.5u ng=1
xinv2n     rdy      alivebar vssa   vssa  sg13_hv_nmos w=1u   l=0.6u ng=1

*------------------------------------------------------------------------------
* Core cascode line
*------------------------------------------------------------------------------

* The diode is cut from vssa in power-down, so that the clamp can hold vcn at
* vdda and keep the core cascodes on. The core nodes under them are then
* defined, and the power-down operating point converges.
xcasnsrc   vcn      pb       vdda   vdda  sg13_hv_pmos w=20u  l=2u   ng=1 ; half a pb unit
xcasn      vcn      vcn      casns  vssa  sg13_hv_nmos w=1.2u l=3u   ng=1 ; vcn near 1.0 V, 50 mV or more of margin on every core NMOS
xcasnsw    casns    ena      vssa   vssa  sg13_hv_nmos w=2u   l=0.6u ng=1

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------

xclampp    pb       ena      vdda   vdda  sg13_hv_pmos w=2u   l=0.5u ng=1
xclampn    nb       enb      vssa   vssa  sg13_hv_nmos w=2u   l=0.6u ng=1
xclampcn   vcn      ena      vdda   vdda  sg13_hv_pmos w=1u   l=0.5u ng=1

.ends bias
