AAF output buffer loop gain into the sampling capacitor
*------------------------------------------------------------------------------
* buffer.sp          unity-feedback loop opened at inn
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}

*------------------------------------------------------------------------------
* buffer with its own bias, loop broken at inn
*------------------------------------------------------------------------------
* The feedback reaches inn through 1 GH, which closes the loop for the
* operating point only; the test signal enters inn through 1 F.
Vdd     vdda    0       DC {vdd}
Vena    ena     0       DC {vdd}
Venb    enb     0       DC 0
Vinp    inp_drv 0       DC {vcm}
Rinp    inp_drv inp     500
Vnode   node    0       DC {vcm}
Xbias   vdda 0 ena enb pb nb vcn vcnt vcp nbuf rdy bias
* the VDTA holds the constant-gm core and loads nb as in the filter
Xvdta   vdda 0 node node node node node node pb nb vcn vcnt vcp vdta
Xbuffer vdda 0 inp inn out nbuf enb buffer
Lloop   out     inn     1G
Cinject inject  inn     1
Vtest   inject  0       DC 0 AC 1
Cload   out     0       {cload}
* top-level wire on out, as in the filter
Cwire   out     0       20f

.control
set num_threads=1
op
set running = 0
if v(rdy) > vdd / 2
  set running = 1
end
ac dec 100 100k 2G
let loop = -v(out) / v(inn)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let ugb = 0
meas ac ugb when magnitude = 0 fall=1
let phase_at = -360
meas ac phase_at find phase at=ugb
let margin = 180 + phase_at
if $running and (ugb > 0) and (magnitude[0] > 20)
  let ugb_mhz = ugb / 1e6
  echo "ugb_mhz = $&ugb_mhz"
  echo "pm_deg = $&margin"
else
  echo "buffer: bias not running or no unity crossing, no figure"
end
.endc
.end
