AAF distortion and compression at a tone near each corner
*------------------------------------------------------------------------------
* distortion.sp      200 mV peak tone, small-signal gain beside it
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}
.csparam vcm = {vcm}

* The tone sits at fraction times the nominal corner of each code.
.param fraction = 1
.csparam fraction = {fraction}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm} AC 1 SIN({vcm} 0.2 2Meg)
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

echo -n "" > distortion_tones.txt
foreach code 0 1 2 3
  let level0 = vdd * (($code eq 1) or ($code eq 3))
  let level1 = vdd * ($code ge 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  let tone = fraction * 2e6 * (2 ^ $code)
  set tone_value = "$&tone"

  * small-signal gain at the tone
  op
  ac lin 1 $tone_value $tone_value
  let small = mag(v(out) / v(in))
  set small_value = "$&small"

  * the tone itself, last two of four periods judged
  alter @vsrc[sin] = [ $&vcm 0.2 $tone_value ]
  let period = 1 / $tone_value
  let step = period / 500
  let stop = 4 * period
  tran $&step $&stop 0 $&step
  let vin = v(in)
  let vout = v(out)
  let last = length(time) - 1
  if (v(xdut.rdy)[last] > vdd / 2) and (v(xdut.pc)[last] < vdd / 2)
    wrdata distortion_code{$code}.dat vin vout
    echo "$code $tone_value $small_value" >> distortion_tones.txt
  else
    echo "distortion: code $code not running, no table"
  end
end
.endc
.end
