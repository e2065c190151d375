AAF transconductor headroom with a 200 mV peak input
*------------------------------------------------------------------------------
* swing.sp           Vds - Vdsat of every VDTA device, each code
*------------------------------------------------------------------------------
.include circuits/aaf.sp
.csparam vdd = {vdd}
.csparam vcm = {vcm}

*------------------------------------------------------------------------------
* supply, input and pins
*------------------------------------------------------------------------------
Vdd     vdda    0       DC {vdd}
Vsrc    src     0       DC {vcm} SIN({vcm} 0.2 400k)
Rsrc    src     in      500
Ven     en_drv  0       DC {vdd}
Ren     en_drv  en      100
Vcode0  c0_drv  0       DC 0
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       DC 0
Rcode1  c1_drv  code1   100

Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       {cload}

*------------------------------------------------------------------------------
* saturation replicas
*------------------------------------------------------------------------------
* Each replica copies the gate, source and body voltages of one VDTA device
* from the named nets, with its drain held 1 V into saturation, and gives the
* kit's Vdsat at that bias. Sizes must follow circuits/vdta.sp.
.subckt nreplica g s b w=1u l=1u ng=1
Egate   gate    0       g       0       1
Esource source  0       s       0       1
Ebody   body    0       b       0       1
Vdrain  drain   source  DC 1
Xdevice drain   gate    source  body    sg13_hv_nmos w={w} l={l} ng={ng}
.ends nreplica

.subckt preplica g s b w=1u l=1u ng=1
Egate   gate    0       g       0       1
Esource source  0       s       0       1
Ebody   body    0       b       0       1
Vdrain  drain   source  DC -1
Xdevice drain   gate    source  body    sg13_hv_pmos w={w} l={l} ng={ng}
.ends preplica

*            gate               source             body
Xp1taili     xdut.pb            vdda               vdda               preplica w=160u  l=2u    ng=4
Xp1tailo     xdut.pb            vdda               vdda               preplica w=160u  l=2u    ng=4
Xp1casti     xdut.vcp           xdut.xvdta.tp1i    vdda               preplica w=40u   l=0.5u  ng=4
Xp1casto     xdut.vcp           xdut.xvdta.tp1o    vdda               preplica w=40u   l=0.5u  ng=4
Xp1in        in                 xdut.xvdta.sp1i    xdut.xvdta.sp1i    preplica w=80u   l=0.5u  ng=16
Xp1out       xdut.lp            xdut.xvdta.sp1o    xdut.xvdta.sp1o    preplica w=80u   l=0.5u  ng=16
Xn1taili     xdut.nb            0                  0                  nreplica w=80u   l=2u    ng=4
Xn1tailo     xdut.nb            0                  0                  nreplica w=80u   l=2u    ng=4
Xn1casti     xdut.vcnt          xdut.xvdta.tn1i    0                  nreplica w=20u   l=0.6u  ng=2
Xn1casto     xdut.vcnt          xdut.xvdta.tn1o    0                  nreplica w=20u   l=0.6u  ng=2
Xn1in        in                 xdut.xvdta.sn1i    0                  nreplica w=60u   l=1u    ng=4
Xn1out       xdut.lp            xdut.xvdta.sn1o    0                  nreplica w=60u   l=1u    ng=4
Xp1cas       xdut.xvdta.sn1i    xdut.xvdta.dp1     xdut.xvdta.dp1     preplica w=20u   l=0.5u  ng=4
Xn1cas       xdut.xvdta.sp1i    xdut.xvdta.dn1     0                  nreplica w=10u   l=0.6u  ng=2
Xp2tailn     xdut.pb            vdda               vdda               preplica w=80u   l=2u    ng=2
Xp2tailp     xdut.pb            vdda               vdda               preplica w=80u   l=2u    ng=2
Xp2castn     xdut.vcp           xdut.xvdta.tp2n    vdda               preplica w=20u   l=0.5u  ng=2
Xp2castp     xdut.vcp           xdut.xvdta.tp2p    vdda               preplica w=20u   l=0.5u  ng=2
Xp2neg       xdut.bp            xdut.xvdta.sp2n    xdut.xvdta.sp2n    preplica w=40u   l=0.5u  ng=8
Xp2pos       xdut.lp            xdut.xvdta.sp2p    xdut.xvdta.sp2p    preplica w=40u   l=0.5u  ng=8
Xn2tailn     xdut.nb            0                  0                  nreplica w=40u   l=2u    ng=2
Xn2tailp     xdut.nb            0                  0                  nreplica w=40u   l=2u    ng=2
Xn2castn     xdut.vcnt          xdut.xvdta.tn2n    0                  nreplica w=10u   l=0.6u  ng=2
Xn2castp     xdut.vcnt          xdut.xvdta.tn2p    0                  nreplica w=10u   l=0.6u  ng=2
Xn2neg       xdut.bp            xdut.xvdta.sn2n    0                  nreplica w=30u   l=1u    ng=2
Xn2pos       xdut.lp            xdut.xvdta.sn2p    0                  nreplica w=30u   l=1u    ng=2
Xnref        xdut.nb            0                  0                  nreplica w=240u  l=2u    ng=12
Xncasr       xdut.vcn           xdut.xvdta.nr      0                  nreplica w=240u  l=0.6u  ng=12
Xnres        xdut.nb            xdut.xvdta.degen   0                  nreplica w=320u  l=2u    ng=16
Xncasl       xdut.vcn           xdut.xvdta.nl      0                  nreplica w=80u   l=0.6u  ng=2
Xpref        xdut.pb            vdda               vdda               preplica w=80u   l=2u    ng=2
Xpmir        xdut.pb            vdda               vdda               preplica w=480u  l=2u    ng=12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Vdsat of the replicas at every point
* A device parameter is kept over a transient only when it is saved, and an
* unsaved @...[vdss] reads its last point for the whole run.
save all
save @n.xp1taili.xdevice.nsg13_hv_pmos[vdss]     @n.xp1tailo.xdevice.nsg13_hv_pmos[vdss]
save @n.xp1casti.xdevice.nsg13_hv_pmos[vdss]     @n.xp1casto.xdevice.nsg13_hv_pmos[vdss]
save @n.xp1in.xdevice.nsg13_hv_pmos[vdss]        @n.xp1out.xdevice.nsg13_hv_pmos[vdss]
save @n.xn1taili.xdevice.nsg13_hv_nmos[vdss]     @n.xn1tailo.xdevice.nsg13_hv_nmos[vdss]
save @n.xn1casti.xdevice.nsg13_hv_nmos[vdss]     @n.xn1casto.xdevice.nsg13_hv_nmos[vdss]
save @n.xn1in.xdevice.nsg13_hv_nmos[vdss]        @n.xn1out.xdevice.nsg13_hv_nmos[vdss]
save @n.xp1cas.xdevice.nsg13_hv_pmos[vdss]       @n.xn1cas.xdevice.nsg13_hv_nmos[vdss]
save @n.xp2tailn.xdevice.nsg13_hv_pmos[vdss]     @n.xp2tailp.xdevice.nsg13_hv_pmos[vdss]
save @n.xp2castn.xdevice.nsg13_hv_pmos[vdss]     @n.xp2castp.xdevice.nsg13_hv_pmos[vdss]
save @n.xp2neg.xdevice.nsg13_hv_pmos[vdss]       @n.xp2pos.xdevice.nsg13_hv_pmos[vdss]
save @n.xn2tailn.xdevice.nsg13_hv_nmos[vdss]     @n.xn2tailp.xdevice.nsg13_hv_nmos[vdss]
save @n.xn2castn.xdevice.nsg13_hv_nmos[vdss]     @n.xn2castp.xdevice.nsg13_hv_nmos[vdss]
save @n.xn2neg.xdevice.nsg13_hv_nmos[vdss]       @n.xn2pos.xdevice.nsg13_hv_nmos[vdss]
save @n.xnref.xdevice.nsg13_hv_nmos[vdss]        @n.xncasr.xdevice.nsg13_hv_nmos[vdss]
save @n.xnres.xdevice.nsg13_hv_nmos[vdss]        @n.xncasl.xdevice.nsg13_hv_nmos[vdss]
save @n.xpref.xdevice.nsg13_hv_pmos[vdss]        @n.xpmir.xdevice.nsg13_hv_pmos[vdss]

* one run a code, tone at a fifth of the corner
foreach code 0 1 2 3
  let level0 = vdd * (($code eq 1) or ($code eq 3))
  let level1 = vdd * ($code ge 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  let tone = 2e6 * (2 ^ $code) / 5
  alter @vsrc[sin] = [ $&vcm 0.2 $&tone ]
  let period = 1 / tone
  let step = period / 200
  let stop = 4 * period
  tran $&step $&stop 0 $&step

  * drain-source voltages from the named nets, PMOS counted positive
  let vds_p1taili    = v(vdda) - v(xdut.xvdta.tp1i)
  let vds_p1tailo    = v(vdda) - v(xdut.xvdta.tp1o)
  let vds_p1casti    = v(xdut.xvdta.tp1i) - v(xdut.xvdta.sp1i)
  let vds_p1casto    = v(xdut.xvdta.tp1o) - v(xdut.xvdta.sp1o)
  let vds_p1in       = v(xdut.xvdta.sp1i) - v(xdut.xvdta.dp1)
  let vds_p1out      = v(xdut.xvdta.sp1o) - v(xdut.bp)
  let vds_n1taili    = v(xdut.xvdta.tn1i)
  let vds_n1tailo    = v(xdut.xvdta.tn1o)
  let vds_n1casti    = v(xdut.xvdta.sn1i) - v(xdut.xvdta.tn1i)
  let vds_n1casto    = v(xdut.xvdta.sn1o) - v(xdut.xvdta.tn1o)
  let vds_n1in       = v(xdut.xvdta.dn1) - v(xdut.xvdta.sn1i)
  let vds_n1out      = v(xdut.bp) - v(xdut.xvdta.sn1o)
  let vds_p1cas      = v(xdut.xvdta.dp1)
  let vds_n1cas      = v(vdda) - v(xdut.xvdta.dn1)
  let vds_p2tailn    = v(vdda) - v(xdut.xvdta.tp2n)
  let vds_p2tailp    = v(vdda) - v(xdut.xvdta.tp2p)
  let vds_p2castn    = v(xdut.xvdta.tp2n) - v(xdut.xvdta.sp2n)
  let vds_p2castp    = v(xdut.xvdta.tp2p) - v(xdut.xvdta.sp2p)
  let vds_p2neg      = v(xdut.xvdta.sp2n) - v(xdut.bp)
  let vds_p2pos      = v(xdut.xvdta.sp2p) - v(xdut.lp)
  let vds_n2tailn    = v(xdut.xvdta.tn2n)
  let vds_n2tailp    = v(xdut.xvdta.tn2p)
  let vds_n2castn    = v(xdut.xvdta.sn2n) - v(xdut.xvdta.tn2n)
  let vds_n2castp    = v(xdut.xvdta.sn2p) - v(xdut.xvdta.tn2p)
  let vds_n2neg      = v(xdut.bp) - v(xdut.xvdta.sn2n)
  let vds_n2pos      = v(xdut.lp) - v(xdut.xvdta.sn2p)
  let vds_nref       = v(xdut.xvdta.nr)
  let vds_ncasr      = v(xdut.nb) - v(xdut.xvdta.nr)
  let vds_nres       = v(xdut.xvdta.nl) - v(xdut.xvdta.degen)
  let vds_ncasl      = v(xdut.pb) - v(xdut.xvdta.nl)
  let vds_pref       = v(vdda) - v(xdut.pb)
  let vds_pmir       = v(vdda) - v(xdut.nb)

  * saturation voltages of the replicas
  let vdsat_p1taili  = abs(@n.xp1taili.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p1tailo  = abs(@n.xp1tailo.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p1casti  = abs(@n.xp1casti.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p1casto  = abs(@n.xp1casto.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p1in     = abs(@n.xp1in.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p1out    = abs(@n.xp1out.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_n1taili  = abs(@n.xn1taili.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n1tailo  = abs(@n.xn1tailo.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n1casti  = abs(@n.xn1casti.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n1casto  = abs(@n.xn1casto.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n1in     = abs(@n.xn1in.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n1out    = abs(@n.xn1out.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_p1cas    = abs(@n.xp1cas.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_n1cas    = abs(@n.xn1cas.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_p2tailn  = abs(@n.xp2tailn.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p2tailp  = abs(@n.xp2tailp.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p2castn  = abs(@n.xp2castn.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p2castp  = abs(@n.xp2castp.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p2neg    = abs(@n.xp2neg.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_p2pos    = abs(@n.xp2pos.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_n2tailn  = abs(@n.xn2tailn.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n2tailp  = abs(@n.xn2tailp.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n2castn  = abs(@n.xn2castn.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n2castp  = abs(@n.xn2castp.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n2neg    = abs(@n.xn2neg.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_n2pos    = abs(@n.xn2pos.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_nref     = abs(@n.xnref.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_ncasr    = abs(@n.xncasr.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_nres     = abs(@n.xnres.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_ncasl    = abs(@n.xncasl.xdevice.nsg13_hv_nmos[vdss])
  let vdsat_pref     = abs(@n.xpref.xdevice.nsg13_hv_pmos[vdss])
  let vdsat_pmir     = abs(@n.xpmir.xdevice.nsg13_hv_pmos[vdss])

  * judged only with the filter running
  let last = length(time) - 1
  if (v(xdut.rdy)[last] lt vdd / 2) or (v(xdut.pc)[last] gt vdd / 2)
    echo "swing: code $code not running, no table"
    continue
  end
  wrdata swing_code{$code}.dat vds_p1taili vdsat_p1taili vds_p1tailo vdsat_p1tailo vds_p1casti vdsat_p1casti vds_p1casto vdsat_p1casto vds_p1in vdsat_p1in vds_p1out vdsat_p1out vds_n1taili vdsat_n1taili vds_n1tailo vdsat_n1tailo vds_n1casti vdsat_n1casti vds_n1casto vdsat_n1casto vds_n1in vdsat_n1in vds_n1out vdsat_n1out vds_p1cas vdsat_p1cas vds_n1cas vdsat_n1cas vds_p2tailn vdsat_p2tailn vds_p2tailp vdsat_p2tailp vds_p2castn vdsat_p2castn vds_p2castp vdsat_p2castp vds_p2neg vdsat_p2neg vds_p2pos vdsat_p2pos vds_n2tailn vdsat_n2tailn vds_n2tailp vdsat_n2tailp vds_n2castn vdsat_n2castn vds_n2castp vdsat_n2castp vds_n2neg vdsat_n2neg vds_n2pos vdsat_n2pos vds_nref vdsat_nref vds_ncasr vdsat_ncasr vds_nres vdsat_nres vds_ncasl vdsat_ncasl vds_pref vdsat_pref vds_pmir vdsat_pmir
end
.endc
.end
