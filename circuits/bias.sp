*------------------------------------------------------------------------------
* bias.sp            bias start-up, ready flag and power-down clamps
*------------------------------------------------------------------------------

.subckt bias vdda vssa ena enb pb nb vcn vcnt vcp nbuf rdy

* Every device sees up to the full supply, so the NMOS keep l=0.6u or longer
* and the PMOS l=0.5u or longer, the shortest gates that the kit rates.

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------

* kick from pb into nb while dead is high, switched off in power-down
xkick      pb       dead     kick   vssa  sg13_hv_nmos w=0.5u l=4u   ng=1 ; off once dead falls
xkicken    kick     ena      nb     vssa  sg13_hv_nmos w=1u   l=0.6u ng=1

* The core's cascodes hang on vcn, which only the core's own current sets.
* While dead is high this follower lifts vcn, so that the kick into nb finds
* the core's branches open. A second one lifts vcnt, whose 1 pF would
* otherwise charge from 0 V at half a unit after a supply ramp (1.2 us at
* slow and cold); its diode then brings it down in tens of nanoseconds.
xkickcn    vdda     dead     vcn    vssa  sg13_hv_nmos w=0.5u l=4u   ng=1 ; as weak as the kick
xkickcnt   vdda     dead     vcnt   vssa  sg13_hv_nmos w=0.5u l=4u   ng=1 ; as xkickcn

* dead sensing
* Dead and rdy sense nbuf, a diode that only a current out of pb can lift.
* With nb sensed, a state with vcn low, both core cascodes off and nb floating
* at 0.7 V read as running, and the operating point settled there at slow and
* cold. The weak loads are single long devices with their gates on the rails. A
* stack of 10 um devices gated by ena and enb left series nodes of 0.15 fF
* against 4 to 6 fF of channel coupling, and every edge drove them to between
* -10 V and +11 V.
xsense     dead     nbuf     vssa   vssa  sg13_hv_nmos w=10u  l=1u   ng=1 ; one unit, outruns the pull-up
xweakp     dead     vssa     vdda   vdda  sg13_hv_pmos w=0.3u l=40u  ng=1 ; under 1 uA, dead high in power-down

*------------------------------------------------------------------------------
* Ready flag
*------------------------------------------------------------------------------

* core current sensing, through the buffer's line
xsensen    sense    nbuf     vssa   vssa  sg13_hv_nmos w=10u  l=1u   ng=1 ; one unit of nbuf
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
xcasn      vcn      vcn      casns  vssa  sg13_hv_nmos w=2u   l=3u   ng=1 ; vcn near 1.0 V, 45 mV or more of margin on every core NMOS
xcasnsw    casns    ena      vssa   vssa  sg13_hv_nmos w=0.5u l=4u   ng=1 ; weak, see below

* A strong foot let vcn fall from vdda in a few nanoseconds at each wake-up,
* and the gate-drain capacitance of the twelve-unit xncasr pulled nb 0.13 V
* below vssa, 3.73 V across xkicken's gate and source at fast and cold. The
* weak foot slows the fall to about 100 ns. It drops about 50 mV at the
* diode's current, which the wider diode takes back.

*------------------------------------------------------------------------------
* Tail cascode lines
*------------------------------------------------------------------------------

* The NMOS tail cascodes take a copy of vcn rather than vcn itself. On the
* core's line they left the operating point at slow and cold to ngspice's
* transient fallback, and they would carry the signal into the core.
xcasntsrc  vcnt     pb       vdda   vdda  sg13_hv_pmos w=20u  l=2u   ng=1 ; half a pb unit
xcasnt     vcnt     vcnt     casnts vssa  sg13_hv_nmos w=2.6u l=6u   ng=1 ; splits the stack's headroom, area for a 2 mV spread
xcasntsw   casnts   ena      vssa   vssa  sg13_hv_nmos w=2u   l=0.6u ng=1 ; few mV at the diode's current

* The diode's top opens in power-down, so that the clamp can hold vcp at vssa
* and keep the PMOS tail cascodes on, which defines the nodes under them.
xcaspsrc   vcp      nb       vssa   vssa  sg13_hv_nmos w=10u  l=2u   ng=1 ; half an nb unit
xcasp      vcp      vcp      casps  vdda  sg13_hv_pmos w=0.5u l=0.5u ng=1 ; tail Vsd near Vdsat plus 60 mV, at the cascodes' length
xcaspsw    casps    enb      vdda   vdda  sg13_hv_pmos w=4u   l=0.5u ng=1 ; few mV at the diode's current

* The tail cascodes couple the FCS source nodes onto both lines through
* their gate-drain capacitance, and the 50 kohm lines then move the tails'
* drains with the signal. A capacitor on each line holds it. Each diode
* sets its line from the clamped rail with its own strong current, so the
* capacitors do not slow the wake-up.
xdecnt     vcnt     vssa     cap_cmim w=26u l=26u                            ; 1 pF
xdecp      vcp      vssa     cap_cmim w=26u l=26u                            ; 1 pF

*------------------------------------------------------------------------------
* Buffer tail line
*------------------------------------------------------------------------------

* The buffer's tail carries lp onto its gate line through about 140 fF of
* gate-drain capacitance. With a one-unit leg the line moved code 3's corner
* by 0.74 % at typical, with two units by 0.12 %.
xbufsrc    nbuf     pb       vdda   vdda  sg13_hv_pmos w=80u  l=2u   ng=2 ; two pb units
xbufdiode  nbuf     nbuf     vssa   vssa  sg13_hv_nmos w=40u  l=2u   ng=2 ; as xnref

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------

xclampp    pb       ena      vdda   vdda  sg13_hv_pmos w=2u   l=0.5u ng=1
xclampn    nb       enb      vssa   vssa  sg13_hv_nmos w=2u   l=0.6u ng=1
xclampcn   vcn      ena      vdda   vdda  sg13_hv_pmos w=1u   l=0.5u ng=1
xclampcnt  vcnt     ena      vdda   vdda  sg13_hv_pmos w=1u   l=0.5u ng=1 ; as xclampcn
xclampcp   vcp      enb      vssa   vssa  sg13_hv_nmos w=1u   l=0.6u ng=1 ; holds only the cascodes' gates
xclampbuf  nbuf     enb      vssa   vssa  sg13_hv_nmos w=2u   l=0.6u ng=1 ; as xclampn

.ends bias
