AAF model wake-up delays from the transistors
*------------------------------------------------------------------------------
* wake.sp            enable to ready, to precharge release, and back
*------------------------------------------------------------------------------
.param edge  = 2n
.param ton   = 0.2u
.param toff  = 2.2u
.param tend  = 2.6u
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
.endc
.end
