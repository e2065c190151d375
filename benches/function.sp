AAF whole-filter function with the code walking 0 3 1 2
*------------------------------------------------------------------------------
* function.sp        passband and stopband tones per code
*------------------------------------------------------------------------------
.include circuits/aaf.sp

*------------------------------------------------------------------------------
* schedule
*------------------------------------------------------------------------------
* Each code gets a settling gap, then three periods of a tone at a fifth of
* its corner and twenty periods of a tone at five times its corner. Tones
* start at zero phase and last whole periods, so the input has no step.
.param amp  = 0.2
.param ton  = 0.2u
.param gap  = 0.5u
.param f0p = 400k       f0s = 10Meg
.param f3p = 3.2Meg     f3s = 80Meg
.param f1p = 800k       f1s = 20Meg
.param f2p = 1.6Meg     f2s = 40Meg
.param s0p = 2.5u               s0s = {s0p + 3 / f0p}   t3 = {s0s + 20 / f0s}
.param s3p = {t3 + gap}         s3s = {s3p + 3 / f3p}   t1 = {s3s + 20 / f3s}
.param s1p = {t1 + gap}         s1s = {s1p + 3 / f1p}   t2 = {s1s + 20 / f1s}
.param s2p = {t2 + gap}         s2s = {s2p + 3 / f2p}   tend = {s2s + 20 / f2s}
.csparam f0p = {f0p}  f0s = {f0s}  s0p = {s0p}  s0s = {s0s}
.csparam f3p = {f3p}  f3s = {f3s}  s3p = {s3p}  s3s = {s3s}
.csparam f1p = {f1p}  f1s = {f1s}  s1p = {s1p}  s1s = {s1s}
.csparam f2p = {f2p}  f2s = {f2s}  s2p = {s2p}  s2s = {s2s}
.csparam tend = {tend}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Bsrc    src     0       V = {vcm} + {amp} * (
+   (u(time - {s0p}) - u(time - {s0s})) * sin(2 * pi * {f0p} * (time - {s0p}))
+ + (u(time - {s0s}) - u(time - {t3}))  * sin(2 * pi * {f0s} * (time - {s0s}))
+ + (u(time - {s3p}) - u(time - {s3s})) * sin(2 * pi * {f3p} * (time - {s3p}))
+ + (u(time - {s3s}) - u(time - {t1}))  * sin(2 * pi * {f3s} * (time - {s3s}))
+ + (u(time - {s1p}) - u(time - {s1s})) * sin(2 * pi * {f1p} * (time - {s1p}))
+ + (u(time - {s1s}) - u(time - {t2}))  * sin(2 * pi * {f1s} * (time - {s1s}))
+ + (u(time - {s2p}) - u(time - {s2s})) * sin(2 * pi * {f2p} * (time - {s2p}))
+ + (u(time - {s2s}) - u(time - {tend})) * sin(2 * pi * {f2s} * (time - {s2s})))
Rsrc    src     in      500
Ven     en_drv  0       PULSE(0 {vdd} {ton} 2n 2n 1 2)
Ren     en_drv  en      100
* code 0, then 3, 1 and 2; the last step moves both bits at once
Vcode0  c0_drv  0       PWL(0 0 {t3} 0 {t3 + 2n} {vdd} {t2} {vdd} {t2 + 2n} 0)
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       PWL(0 0 {t3} 0 {t3 + 2n} {vdd} {t1} {vdd} {t1 + 2n} 0 {t2} 0 {t2 + 2n} {vdd})
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* measured windows: the last two passband and the last ten stopband periods
echo -n "" > function_windows.txt
foreach code 0 3 1 2
  let first_pass = s{$code}p + 1 / f{$code}p
  let first_stop = s{$code}s + 10 / f{$code}s
  let tone_pass = f{$code}p
  let tone_stop = f{$code}s
  echo "$code pass $&tone_pass $&first_pass 2" >> function_windows.txt
  echo "$code stop $&tone_stop $&first_stop 10" >> function_windows.txt
end

* the step resolves the fastest stopband tone
let step = 1 / (40 * f3s)
tran $&step $&tend 0 $&step
let vin = v(in)
let vout = v(out)
wrdata function.dat vin vout
.endc
.end
