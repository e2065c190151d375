AAF model wake-up delays and the core's recovery from the transistors
*------------------------------------------------------------------------------
* wake.sp            enable to ready, to precharge release, and back
*------------------------------------------------------------------------------
.param edge  = 2n
.param ton   = 0.2u
.param toff  = 2.3u
.param tend  = 2.7u
.csparam vdd  = {vdd}
.csparam ton  = {ton}
.csparam toff = {toff}
.csparam tend = {tend}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm}
Rsrc    src     in      500
Ven     en_drv  0       PWL(0 0 {ton} 0 {ton + edge} {vdd} {toff} {vdd} {toff + edge} 0)
Ren     en_drv  en      100
Vcode0  c0_drv  0       DC 0
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       DC 0
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}

* filter node holds, open in the first run
Vbp     bp_hold 0       DC {vcm}
Rbp     bp_hold xdut.bp 1T
Vlp     lp_hold 0       DC {vcm}
Rlp     lp_hold xdut.lp 1T

.control
set num_threads=1

*------------------------------------------------------------------------------
* free filter
*------------------------------------------------------------------------------
tran 1n $&tend 0 2n
wrdata wake.dat v(out) v(xdut.rdy) v(en)
let half = vdd / 2
meas tran t_en_on  when v(en) = half rise=1
meas tran t_rdy_on when v(xdut.rdy) = half rise=1
meas tran t_pc_off when v(xdut.pc) = half fall=1
meas tran t_en_off when v(en) = half fall=1
meas tran t_rdy_off when v(xdut.rdy) = half fall=1
let t_rdy = t_rdy_on - t_en_on
let t_release = t_pc_off - t_en_on
let t_rdy_fall = t_rdy_off - t_en_off
echo "t_rdy = $&t_rdy"
echo "t_release = $&t_release"
echo "t_rdy_fall = $&t_rdy_fall"

* The precharge leaves both nodes off the input, since the core's start-up
* currents flow through its switches and the source resistance.
let t_open = t_pc_off + 2n
meas tran bp_open find v(xdut.bp) at=$&t_open
meas tran lp_open find v(xdut.lp) at=$&t_open
meas tran in_open find v(in) at=$&t_open
let dbp = bp_open - in_open
let dlp = lp_open - in_open
echo "bp_release = $&dbp"
echo "lp_release = $&dlp"

*------------------------------------------------------------------------------
* filter nodes held
*------------------------------------------------------------------------------
* With both nodes held at the input, the currents that the holds take after
* the precharge opens are the FCS outputs still settling with the core.
alter rbp = 1
alter rlp = 1
tran 1n $&toff 0 2n
wrdata release.dat i(vbp) i(vlp) v(xdut.pc)
.endc
.end
