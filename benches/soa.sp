AAF device voltages through power-up, wake-up, code walk and power-down
*------------------------------------------------------------------------------
* soa.sp             terminal voltages of every MOS at full supply
*------------------------------------------------------------------------------
.include circuits/aaf.sp

*------------------------------------------------------------------------------
* schedule
*------------------------------------------------------------------------------
* The supply ramps with enable high, the filter powers down and wakes once,
* then a passband tone runs through the code walk 0 3 1 2 and a final
* power-down. Segments open on a tone peak and close on a trough, so that an
* off segment's bottom plate is as far below ground as the tone can take it
* when its switch closes.
.param amp    = 0.2
.param tone   = 400k
.param ramp   = 100n
.param edge   = 2n
.param tdown1 = 1.5u
.param tup    = 2.0u
.param tstart = 2.5u
.param t3     = {tstart + 0.25 / tone}
.param t1     = {tstart + 0.75 / tone}
.param t2     = {tstart + 1.25 / tone}
.param tdown2 = {tstart + 1.75 / tone}
.param tend   = {tdown2 + 0.6u}
.csparam tend = {tend}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       PWL(0 0 {ramp} {vdd})
Bsrc    src     0       V = {vcm} * min(time / {ramp}, 1)
+                       + {amp} * u(time - {tstart}) * sin(2 * pi * {tone} * (time - {tstart}))
Rsrc    src     in      500
Ven     en_drv  0       PWL(0 0 {ramp} {vdd} {tdown1} {vdd} {tdown1 + edge} 0
+                       {tup} 0 {tup + edge} {vdd} {tdown2} {vdd} {tdown2 + edge} 0)
Ren     en_drv  en      100
* code 0, then 3, 1 and 2; the last step moves both bits at once
Vcode0  c0_drv  0       PWL(0 0 {t3} 0 {t3 + edge} {vdd} {t2} {vdd} {t2 + edge} 0)
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       PWL(0 0 {t3} 0 {t3 + edge} {vdd} {t1} {vdd} {t1 + edge} 0 {t2} 0 {t2 + edge} {vdd})
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every node voltage goes to the table, because the devices are found
* afterwards in the netlist as simulated. Device-internal nodes are left out.
save nointernals

* every node from 0 V
tran 0.5n $&tend 0 2n uic
wrdata soa.dat all
.endc
.end
