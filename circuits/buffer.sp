*------------------------------------------------------------------------------
* buffer.sp          NMOS-input OTA driving the sampling capacitor
*------------------------------------------------------------------------------

.subckt buffer vdda vssa inp inn out nbuf enb

*------------------------------------------------------------------------------
* tail
*------------------------------------------------------------------------------
Xtail      tail    nbuf    vssa    vssa    sg13_hv_nmos  w=500u  l=1u    ng=50  $ about 150 uA from nbuf; 1 um for area, the ratio is not matched

*------------------------------------------------------------------------------
* input pair
*------------------------------------------------------------------------------
Xinp       mirror  inp     tail    vssa    sg13_hv_nmos  w=160u  l=0.7u  ng=16  $ 95 MHz into 2 pF at typical, 0.7u for 37 dB
Xinn       out     inn     tail    vssa    sg13_hv_nmos  w=160u  l=0.7u  ng=16  $ matches Xinp

*------------------------------------------------------------------------------
* mirror load
*------------------------------------------------------------------------------
Xdiode     mirror  mirror  vdda    vdda    sg13_hv_pmos  w=20u   l=1u    ng=2   $ long and narrow for noise and offset, pole near 250 MHz
Xmirror    out     mirror  vdda    vdda    sg13_hv_pmos  w=20u   l=1u    ng=2   $ matches Xdiode

*------------------------------------------------------------------------------
* power-down
*------------------------------------------------------------------------------
* The tail is shut off by the bias clamping nbuf to vssa, so this switch only
* holds out.
Xpulldown  out     enb     vssa    vssa    sg13_hv_nmos  w=1u    l=0.6u  ng=1   $ rail-to-rail gate; small drain on out

*------------------------------------------------------------------------------
* estimated wire loads
*------------------------------------------------------------------------------
Cwire_mirror  mirror  vssa  5f                                                  $ mirror gate line, about 50 um
Cwire_tail    tail    vssa  10f                                                 $ tail strap over 38 sink and 32 pair fingers

.ends buffer
