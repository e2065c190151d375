*------------------------------------------------------------------------------
* buffer.sp          NMOS-input OTA driving the sampling capacitor
*------------------------------------------------------------------------------

.subckt buffer vdda vssa inp inn out nb enb

*------------------------------------------------------------------------------
* Tail
*------------------------------------------------------------------------------
* 38 units, 190 uA at typical. At least 0.19 V over vdss at slow-cold, 1.15 V in
Xtail      tail    nb      vssa    vssa    sg13_hv_nmos  w=380u  l=1u    ng=38

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* gm 1.6 mS for 100 MHz into 2 pF. 0.7u for 37 dB of gain
Xinp       mirror  inp     tail    vssa    sg13_hv_nmos  w=160u  l=0.7u  ng=16
Xinn       out     inn     tail    vssa    sg13_hv_nmos  w=160u  l=0.7u  ng=16

*------------------------------------------------------------------------------
* Mirror load
*------------------------------------------------------------------------------
* Long and narrow for low noise and offset. Mirror pole near 250 MHz
Xdiode     mirror  mirror  vdda    vdda    sg13_hv_pmos  w=20u   l=1u    ng=2
Xmirror    out     mirror  vdda    vdda    sg13_hv_pmos  w=20u   l=1u    ng=2

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
* The tail is shut off by the bias clamping nb to vssa. This switch only holds out
* Rail-to-rail gate, so 0.6u. Small to keep its drain off the output node
Xpulldown  out     enb     vssa    vssa    sg13_hv_nmos  w=1u    l=0.6u  ng=1

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
* Mirror gate line across both PMOS, about 50 um
Cwire_mirror  mirror  vssa  5f
* Tail strap across 38 sink and 32 pair fingers, about 100 um
Cwire_tail    tail    vssa  10f

.ends buffer
