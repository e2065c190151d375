AAF start-up from a supply ramp
*------------------------------------------------------------------------------
* startup.sp         100 ns supply ramp from 0 V, enable tied high
*------------------------------------------------------------------------------
.include circuits/aaf.sp

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
* Enable and the input ramp with the supply, so that no pin drives a
* junction of an unpowered block.
Vdd     vdda    0       PWL(0 0 100n {vdd})
Vsrc    src     0       PWL(0 0 100n {vcm})
Rsrc    src     in      500
Ven     en_drv  0       PWL(0 0 100n {vdd})
Ren     en_drv  en      100
Vcode0  c0_drv  0       DC 0
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       DC 0
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every node from 0 V, window of 10 us after the ramp
tran 2n 10.1u 0 10n uic
let vout = v(out)
let vin = v(in)
let rdy = v(xdut.rdy)
let pc = v(xdut.pc)
let idd = -i(vdd)
wrdata startup.dat vout vin rdy pc idd
.endc
.end
