AAF small-signal response at each code
*------------------------------------------------------------------------------
* ac.sp              corner, peaking and corner ratios
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm} AC 1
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

* codes 0 to 3, decoder driven
foreach code 0 1 2 3
  set fc$code = 0
  let level0 = vdd * (($code eq 1) or ($code eq 3))
  let level1 = vdd * ($code ge 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1

  * the filter must be running at its operating point
  op
  set running = 0
  if (v(xdut.rdy) > vdd / 2) and (v(xdut.pc) < vdd / 2)
    set running = 1
  end

  ac dec 50 10k 200Meg
  let gain = db(v(out) / v(in))
  let base = gain[0]
  let relative = gain - base
  let corner = 0
  let peak = -1
  meas ac corner when relative = -3 cross=1
  meas ac peak max relative
  * a DC gain off by more than the passband limit is a filter not doing its job
  if $running and (abs(base) < 1) and (corner > 0) and (peak >= 0)
    let corner_mhz = corner / 1e6
    set fc$code = "$&corner_mhz"
    echo "fc_code{$code}_mhz = $&corner_mhz"
    echo "peaking_code{$code}_db = $&peak"
  else
    echo "ac: code $code not running, or gain $&base dB, no figure"
  end
end

* adjacent ratios, only when every code ran
if ($fc0 > 0) and ($fc1 > 0) and ($fc2 > 0) and ($fc3 > 0)
  let ratio = $fc1 / $fc0
  echo "ratio_1_0 = $&ratio"
  let ratio = $fc2 / $fc1
  echo "ratio_2_1 = $&ratio"
  let ratio = $fc3 / $fc2
  echo "ratio_3_2 = $&ratio"
end
.endc
.end
