AAF model parameters from the transistors, filter nodes held
*------------------------------------------------------------------------------
* blocks.sp          node admittances per code, buffer and FCS transfer
*------------------------------------------------------------------------------
.csparam vdd = {vdd}
.csparam vcm = {vcm}

*------------------------------------------------------------------------------
* supply, pins and held nodes
*------------------------------------------------------------------------------
* Each filter node is held at the common mode by its own source, so the
* current that a source takes is the admittance into that node with the
* banks, wiring, bias lines and buffer input in place.
Vdd     vdda    0       DC {vdd}
Vin     in      0       DC {vcm} AC 0
Ven     en_drv  0       DC {vdd}
Ren     en_drv  en      100
Vcode0  c0_drv  0       DC 0
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       DC 0
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}
Vbp     xdut.bp 0       DC {vcm} AC 0
Vlp     xdut.lp 0       DC {vcm} AC 0

.control
set num_threads=1

foreach code 0 1 2 3
  let level0 = vdd * (($code eq 1) or ($code eq 3))
  let level1 = vdd * ($code ge 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  let fnom = 2e6 * 2 ^ $code
  set fnom = "$&fnom"

  * currents into the held nodes at the operating point
  op
  let running = (v(xdut.rdy) gt vdd / 2) and (v(xdut.pc) lt vdd / 2)
  let i_bp = i(vbp)
  let i_lp = i(vlp)
  let vos_buf = v(out) - v(xdut.lp)
  echo "running_$code = $&running"
  echo "i0_bp_$code = $&i_bp"
  echo "i0_lp_$code = $&i_lp"
  echo "vos_buf_$code = $&vos_buf"

  * conductance at 100 kHz, and capacitance and conductance at the nominal
  * corner, from each driven node into both held nodes
  foreach drive 1 2 3
    set name = bp
    if $drive eq 2
      set name = lp
    end
    if $drive eq 3
      set name = in
    end
    alter vbp ac = ($drive eq 1)
    alter vlp ac = ($drive eq 2)
    alter vin ac = ($drive eq 3)
    ac lin 1 100k 100k
    let y_bp = real(i(vbp))
    let y_lp = real(i(vlp))
    echo "g_bp_{$name}_$code = $&y_bp"
    echo "g_lp_{$name}_$code = $&y_lp"
    ac lin 1 $fnom $fnom
    let y_bp = imag(i(vbp)) / (2 * pi * $fnom)
    let y_lp = imag(i(vlp)) / (2 * pi * $fnom)
    echo "c_bp_{$name}_$code = $&y_bp"
    echo "c_lp_{$name}_$code = $&y_lp"
    let y_bp = real(i(vbp))
    let y_lp = real(i(vlp))
    echo "gf_bp_{$name}_$code = $&y_bp"
    echo "gf_lp_{$name}_$code = $&y_lp"
  end
  alter vbp ac = 0
  alter vlp ac = 0
  alter vin ac = 0
end

* buffer in unity feedback into the load
alter vlp ac = 1
ac dec 40 100k 2G
let gain = abs(v(out))
let a_buf = gain[0]
let half = a_buf / sqrt(2)
meas ac f_buf when gain = half fall=1
echo "a_buf = $&a_buf"
echo "f_buf = $&f_buf"
alter vlp ac = 0

* large-signal transfer of each FCS, 300 mV either side of the common mode
let from = vcm - 0.3
let to = vcm + 0.3
set from = "$&from"
set to = "$&to"
dc vin $from $to 0.01
wrdata fcs1.dat i(vbp)
alter vin dc = $&vcm
dc vbp $from $to 0.01
wrdata fcs2.dat i(vlp)
.endc
.end
