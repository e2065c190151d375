AAF supply current at each code
*------------------------------------------------------------------------------
* idd.sp             supply current from a transient
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}
.csparam vcm = {vcm}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm}
Rsrc    src     in      500
Ven     en_drv  0       DC 0 PULSE(0 {vdd} 0.5u 2n 2n 1 2)
Ren     en_drv  en      100
Vcode0  c0_drv  0       DC 0
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       DC 0
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}

.control
set num_threads=1

* wake from power-down, then average over the last microsecond
foreach code 0 1 2 3
  let level0 = vdd * (($code eq 1) or ($code eq 3))
  let level1 = vdd * ($code ge 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  tran 5n 6u 0 20n
  let idd = -i(vdd)
  let current = -1
  meas tran current avg idd from=5u to=6u
  let last = length(time) - 1
  let settled = abs(v(out)[last] - vcm) lt 0.03
  let running = (v(xdut.rdy)[last] gt vdd / 2) and (v(xdut.pc)[last] lt vdd / 2)
  if settled and running and (current > 0)
    let current_ua = current * 1e6
    echo "idd_code{$code}_ua = $&current_ua"
  else
    echo "idd: code $code did not settle running, no figure"
  end
end
.endc
.end
