AAF output noise at code 3
*------------------------------------------------------------------------------
* noise.sp           integrated noise over 1 kHz to 100 MHz
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
* The source resistance is kept noiseless, so the figure is the filter's own.
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm} AC 1
Rsrc    src     in      500 noisy=0
Ven     en_drv  0       DC {vdd}
Ren     en_drv  en      100 noisy=0
Vcode0  c0_drv  0       DC {vdd}
Rcode0  c0_drv  code0   100 noisy=0
Vcode1  c1_drv  0       DC {vdd}
Rcode1  c1_drv  code1   100 noisy=0

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}

.control
set num_threads=1
op
set running = 0
if (v(xdut.rdy) > vdd / 2) and (v(xdut.pc) < vdd / 2)
  set running = 1
end

* passband gain at 10 kHz
ac lin 1 10k 10k
let passband = mag(v(out) / v(src))
set gain = "$&passband"

noise v(out) vsrc dec 50 1k 100Meg
setplot noise2
let output_rms = onoise_total
let input_rms = inoise_total
if $running and ($gain > 0.8) and ($gain < 1.2)
  let vn_in = output_rms / $gain * 1e6
  let vn_total = input_rms * 1e6
  echo "vn_in_uvrms = $&vn_in"
  echo "inoise_total_uvrms = $&vn_total"
else
  echo "noise: filter not running, no figure"
end
.endc
.end
