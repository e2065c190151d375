AAF bias lines' transfer from lp at code 3's corner
*------------------------------------------------------------------------------
* lines.sp           each bias line over lp at the top corner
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
Vcode0  c0_drv  0       DC {vdd}
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       DC {vdd}
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}
Inbuf   0       xdut.nbuf DC 0 AC 0

.control
set num_threads=1
op
set running = 0
if (v(xdut.rdy) > vdd / 2) and (v(xdut.pc) < vdd / 2)
  set running = 1
end

* code 3's corner, as the ac bench finds it
ac dec 50 10k 200Meg
let gain = db(v(out) / v(in))
let relative = gain - gain[0]
let corner = 0
meas ac corner when relative = -3 cross=1

* each line's size over lp there
let lp = v(xdut.lp)
let over_pb   = db(v(xdut.pb) / lp)
let over_nb   = db(v(xdut.nb) / lp)
let over_vcn  = db(v(xdut.vcn) / lp)
let over_vcnt = db(v(xdut.vcnt) / lp)
let over_vcp  = db(v(xdut.vcp) / lp)
let over_nbuf = db(v(xdut.nbuf) / lp)
if $running and (corner > 0) and (abs(gain[0]) < 1)
  foreach line pb nb vcn vcnt vcp nbuf
    let at = 999
    meas ac at find over_$line at=corner
    if at < 900
      echo "lines_{$line}_db = $&at"
    else
      echo "lines: no transfer to $line at the corner"
    end
  end

  * nbuf's own conductance there, from a test current into the line. The
  * buffer tail's gate capacitance sets nbuf's transfer from lp, so only the
  * real part of the line's admittance tells how strongly its leg holds it.
  set corner_hz = "$&corner"
  alter vsrc ac = 0
  alter inbuf ac = 1
  ac dec 50 10k 200Meg
  let held = real(1 / v(xdut.nbuf)) * 1e6
  let at = -1
  meas ac at find held at=$corner_hz
  if at > 0
    echo "lines_nbuf_us = $&at"
  else
    echo "lines: no conductance of nbuf at the corner"
  end
else
  echo "lines: code 3 not running, no figure"
end
.endc
.end
