*------------------------------------------------------------------------------
* bias.sp            bias start-up, ready flag and power-down clamps
*------------------------------------------------------------------------------

.subckt bias vdda vssa ena enb pb nb rdy

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------

* kick from pb into nb while dead is high
xkick      pb       dead     nb     vssa  sg13_hv_nmos w=1u   l=1u   ng=1 ; off once dead falls

* dead sensing
xsense     dead     nb       vssa   vssa  sg13_hv_nmos w=10u  l=1u   ng=1 ; one unit, outruns the pull-up
xweakp1    pullup1  enb      vdda   vdda  sg13_hv_pmos w=0.3u l=10u  ng=1 ; stack of four, under 1 uA
xweakp2    pullup2  enb      pullup1 vdda sg13_hv_pmos w=0.3u l=10u  ng=1
xweakp3    pullup3  enb      pullup2 vdda sg13_hv_pmos w=0.3u l=10u  ng=1
xweakp4    dead     enb      pullup3 vdda sg13_hv_pmos w=0.3u l=10u  ng=1
xdeadclr   dead     enb      vssa   vssa  sg13_hv_nmos w=1u   l=0.6u ng=1 ; rail-to-rail gate

*------------------------------------------------------------------------------
* Ready flag
*------------------------------------------------------------------------------

* core current sensing
xsensen    sense    nb       vssa   vssa  sg13_hv_nmos w=10u  l=1u   ng=1 ; one unit of nb
xsensep    sense    sense    vdda   vdda  sg13_hv_pmos w=20u  l=1u   ng=1 ; local diode
xalive     alive    sense    vdda   vdda  sg13_hv_pmos w=20u  l=1u   ng=1 ; one unit against the weak sink

* weak sink
xweakn1    pulldn1  ena      vssa   vssa  sg13_hv_nmos w=0.3u l=10u  ng=1 ; stack of eight, about 1.3 uA
xweakn2    pulldn2  ena      pulldn1 vssa sg13_hv_nmos w=0.3u l=10u  ng=1
xweakn3    pulldn3  ena      pulldn2 vssa sg13_hv_nmos w=0.3u l=10u  ng=1
xweakn4    pulldn4  ena      pulldn3 vssa sg13_hv_nmos w=0.3u l=10u  ng=1
xweakn5    pulldn5  ena      pulldn4 vssa sg13_hv_nmos w=0.3u l=10u  ng=1
xweakn6    pulldn6  ena      pulldn5 vssa sg13_hv_nmos w=0.3u l=10u  ng=1
xweakn7    pulldn7  ena      pulldn6 vssa sg13_hv_nmos w=0.3u l=10u  ng=1
xweakn8    alive    ena      pulldn7 vssa sg13_hv_nmos w=0.3u l=10u  ng=1
xaliveclr  alive    enb      vssa   vssa  sg13_hv_nmos w=1u   l=0.6u ng=1 ; rail-to-rail gate

* The drain-to-well capacitance of xalive lifts alive during a fast supply
* ramp while the weak sink is still off. An accumulation-mode load holds it
* below the inverter threshold until the core carries current.
xaliveload vssa     alive    vssa   vssa  sg13_hv_pmos w=8u   l=4u   ng=1 ; about 150 fF, well at vssa

* output inverters
xinv1p     alivebar alive    vdda   vdda  sg13_hv_pmos w=1u   l=0.5u ng=1 ; rail-to-rail gate
xinv1n     alivebar alive    vssa   vssa  sg13_hv_nmos w=0.5u l=0.6u ng=1 ; rail-to-rail gate
xinv2p     rdy      alivebar vdda   vdda  sg13_hv_pmos w=2u   l=0.5u ng=1 ; rail-to-rail gate
xinv2n     rdy      alivebar vssa   vssa  sg13_hv_nmos w=1u   l=0.6u ng=1 ; rail-to-rail gate

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------

xclampp    pb       ena      vdda   vdda  sg13_hv_pmos w=2u   l=0.5u ng=1 ; rail-to-rail gate
xclampn    nb       enb      vssa   vssa  sg13_hv_nmos w=2u   l=0.6u ng=1 ; rail-to-rail gate

.ends bias
