AAF output offset, DC gain and response at each code
*------------------------------------------------------------------------------
* response.sp        offset, DC gain and response per code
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
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3
  let level0 = vdd * (($code eq 1) or ($code eq 3))
  let level1 = vdd * ($code ge 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1

  * offset at the operating point, filter running
  op
  set running = 0
  if (v(xdut.rdy) > vdd / 2) and (v(xdut.pc) < vdd / 2)
    set running = 1
  end
  let offset_mv = (v(out) - v(in)) * 1e3
  set offset = "$&offset_mv"

  * gain at 1 kHz stands for the DC gain
  ac dec 20 1k 200Meg
  let gain = db(v(out) / v(in))
  let phase = 180 / pi * cph(v(out) / v(in))
  let dc_gain = gain[0]
  if $running
    echo "offset_code{$code}_mv = $offset"
    echo "gain_code{$code}_db = $&dc_gain"
    wrdata response_code{$code}.dat gain phase
  else
    echo "response: code $code not running, no figure"
  end
end
.endc
.end
