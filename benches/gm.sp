AAF VDTA transconductances with the filter nodes held
*------------------------------------------------------------------------------
* gm.sp              gm1, gm2 and the unit current of the VDTA
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}

*------------------------------------------------------------------------------
* the VDTA and its bias, filter nodes held at the common mode
*------------------------------------------------------------------------------
* Each filter node is held by its own source, so that the current a source
* takes is the VDTA's transfer admittance into that node.
Vdd     vdda    0       DC {vdd}
Vena    ena     0       DC {vdd}
Venb    enb     0       DC 0
Vin     in      0       DC {vcm} AC 1
Vbp     bp      0       DC {vcm} AC 0
Vlp     lp      0       DC {vcm} AC 0
Xbias   vdda 0 ena enb pb nb vcn vcnt vcp nbuf rdy bias
Xvdta   vdda 0 in lp bp lp lp bp pb nb vcn vcnt vcp vdta

* one finger of the nb reference, copied at its own drain voltage, reads the
* unit current without probing a device that extraction renames
Erep    repd    0       xvdta.nr 0      1
Vrep    repd    rep     DC 0
Xrep    rep     nb      0       0       sg13_hv_nmos w=20u l=2u ng=1

* one bank unit, for the corner that these gm give at code 0
Vunit   unit    0       DC 0 AC 0
Xunit   unit    0       cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
op
let unit = i(vrep)
let running = (v(rdy) gt vdd / 2) and (unit gt 1e-6)
let unit_ua = unit * 1e6
set unit_value = "$&unit_ua"

* gm1 from in into bp, gm2 from bp into lp
ac lin 1 100k 100k
let gm1 = real(i(vbp))
set gm1_value = "$&gm1"
alter vin ac = 0
alter vbp ac = 1
alter vunit ac = 1
ac lin 1 100k 100k
let gm2 = real(i(vlp))
let cunit = abs(imag(i(vunit))) / (2 * pi * 100e3)

if op1.running and ($gm1_value gt 0) and (gm2 gt 0)
  let gm1_us = $gm1_value * 1e6
  let gm2_us = gm2 * 1e6
  let ratio = $gm1_value / gm2
  echo "unit_ua = $unit_value"
  echo "gm1_us = $&gm1_us"
  echo "gm2_us = $&gm2_us"
  echo "gm_ratio = $&ratio"
  let corner = sqrt($gm1_value * gm2) / (2 * pi * 8 * cunit)
  let corner_ratio = corner / 2e6
  echo "fc0_block_ratio = $&corner_ratio"
else
  echo "gm: core not running or a transconductance has the wrong sign, no figure"
end
.endc
.end
