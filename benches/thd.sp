AAF distortion at a fifth of each corner
*------------------------------------------------------------------------------
* thd.sp             200 mV peak tone, one transient a code
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}
.csparam vcm = {vcm}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm} SIN({vcm} 0.2 400k)
Rsrc    src     in      500
Ven     en_drv  0       DC {vdd}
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

* one run a code, step fitted to its tone
foreach code 0 1 2 3
  let level0 = vdd * (($code eq 1) or ($code eq 3))
  let level1 = vdd * ($code ge 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  let tone = 2e6 * (2 ^ $code) / 5
  alter @vsrc[sin] = [ $&vcm 0.2 $&tone ]
  let period = 1 / tone
  let step = period / 500
  let stop = 4 * period
  tran $&step $&stop 0 $&step
  let vout = v(out)
  if (v(xdut.rdy)[length(time) - 1] > vdd / 2) and (v(xdut.pc)[length(time) - 1] < vdd / 2)
    wrdata thd_code{$code}.dat vout
  else
    echo "thd: code $code not running, no table"
  end
end
.endc
.end
