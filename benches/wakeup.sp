AAF wake-up from power-down
*------------------------------------------------------------------------------
* wakeup.sp          enable edge to settled output, code 0
*------------------------------------------------------------------------------
.include circuits/aaf.sp

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm}
Rsrc    src     in      500
Ven     en_drv  0       DC 0 PULSE(0 {vdd} 1u 2n 2n 1 2)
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

* enable rises at 1 us, window of 10 us
tran 2n 11u 0 10n
let vout = v(out)
let vin = v(in)
let rdy = v(xdut.rdy)
let pc = v(xdut.pc)
let idd = -i(vdd)
wrdata wakeup.dat vout vin rdy pc idd
.endc
.end
