* ==============================================================================
* treslide_bias.spice   unit bias diode with start-up pull-down
* ==============================================================================
.subckt treslide_bias vdda vssa vbp boost

* ------------------------------------------------------------------------------
* diode, two unit copies for the 20 nA reference
* ------------------------------------------------------------------------------
XD1    vbp     vbp    vdda     vdda  sg13_lv_pmos w=2u    l=4u    ng=1
XD2    vbp     vbp    vdda     vdda  sg13_lv_pmos w=2u    l=4u    ng=1

* ------------------------------------------------------------------------------
* start-up pull-down, on while boost is high
* ------------------------------------------------------------------------------
XIP    boostb  boost  vdda     vdda  sg13_lv_pmos w=0.15u l=0.13u ng=1
XIN    boostb  boost  vssa     vssa  sg13_lv_nmos w=0.15u l=0.13u ng=1

* The pull-down returns to boostb, not to vssa. With boost low boostb sits at
* vdda and the gate is far below both terminals, so nothing leaks into vbp. A
* grounded lv nFET at Vgs = 0 leaks 0.3 to 3.6 nA at ff, 70 C for any L up to
* 30 um.
* L = 10 um limits the pull to 0.5 to 2.5 uA over the corners, so vbp lands
* below its final value at every corner and recovers on the diode from below.
XPD    vbp     boost  boostb   vssa  sg13_lv_nmos w=0.15u l=10u   ng=1

.ends
