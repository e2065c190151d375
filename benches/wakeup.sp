AAF wake-up from power-down, then after a short power-down pulse
*------------------------------------------------------------------------------
* wakeup.sp          enable edge to settled output, code 0
*------------------------------------------------------------------------------
.include circuits/aaf.sp

*------------------------------------------------------------------------------
* schedule
*------------------------------------------------------------------------------
* Enable rises at 1 us. After the first 10 us window it falls for 200 ns and
* a second 10 us window follows. A pulse of that length left the first cut's
* weak bias stacks forward-biased and stopped the run at the rising edge.
.param edge   = 2n
.param twake  = 1u
.param tdown  = 11.5u
.param tagain = 11.7u
.param tend   = {tagain + 10u}
.csparam tend = {tend}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm}
Rsrc    src     in      500
Ven     en_drv  0       PWL(0 0 {twake} 0 {twake + edge} {vdd}
+                       {tdown} {vdd} {tdown + edge} 0 {tagain} 0 {tagain + edge} {vdd})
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

* both windows
tran 2n $&tend 0 10n
let vout = v(out)
let vin = v(in)
let rdy = v(xdut.rdy)
let pc = v(xdut.pc)
let idd = -i(vdd)
wrdata wakeup.dat vout vin rdy pc idd
.endc
.end
