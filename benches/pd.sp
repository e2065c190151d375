AAF power-down current
*------------------------------------------------------------------------------
* pd.sp              supply current with enable low
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm}
Rsrc    src     in      500
Ven     en_drv  0       DC 0
Ren     en_drv  en      100
Vcode0  c0_drv  0       DC {vdd}
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       DC 0
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}

.control
set num_threads=1

* code 1 leaves every gate of the decoder in a static state
tran 10n 5u 0 50n

* current out of the supply into vdda
let idd = -i(vdd)
let current = -1
let spread = -1
meas tran current avg idd from=4u to=5u
meas tran spread pp idd from=4u to=5u
let last = length(time) - 1
let parked = (v(out)[last] lt 0.05) and (v(xdut.pc)[last] gt vdd / 2) and (v(xdut.rdy)[last] lt vdd / 2)

* The current is printed with its simulated sign. One that flows into the
* supply beyond its own spread and the solver's 1 pA is a bench or circuit
* fault, and gives no figure.
let least = -(spread + 1e-12)
if parked and (spread ge 0) and (current ge least)
  let current_ua = current * 1e6
  echo "ipd_ua = $&current_ua"
else
  echo "pd: the filter is not parked, or the supply current reads $&current A, no figure"
end
.endc
.end
