AAF model wake-up delays from the transistors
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

.control
set num_threads=1
tran 1n $&tend 0 2n
wrdata wake.dat v(out) v(xdut.rdy) v(en)
let half = vdd / 2
meas tran t_en_on  when v(en) = half rise=1
meas tran t_rdy_on when v(xdut.rdy) = half rise=1
meas tran t_pc_off when v(xdut.pc) = half fall=1
meas tran t_en_off when v(en) = half fall=1
meas tran t_rdy_off when v(xdut.rdy) = half fall=1
let t_hold = toff - 10n
meas tran nb_release find v(xdut.nb) at=t_pc_off
meas tran pb_release find v(xdut.pb) at=t_pc_off
meas tran nb_final find v(xdut.nb) at=t_hold
meas tran pb_final find v(xdut.pb) at=t_hold
let dnb = nb_release - nb_final
let dpb = pb_release - pb_final
echo "dnb_release = $&dnb"
echo "dpb_release = $&dpb"

* the core's recovery: nb back to 1/e of its step at release
let level = nb_final + dnb * exp(-1)
meas tran t_core_e when v(xdut.nb) = $&level cross=1 from=$&t_pc_off
let tau_core = t_core_e - t_pc_off
echo "tau_core = $&tau_core"
let t_rdy = t_rdy_on - t_en_on
let t_release = t_pc_off - t_en_on
let t_rdy_fall = t_rdy_off - t_en_off
echo "t_rdy = $&t_rdy"
echo "t_release = $&t_release"
echo "t_rdy_fall = $&t_rdy_fall"
.endc
.end
