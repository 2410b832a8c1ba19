* ==============================================================================
* treslide_ramp.spice   shared ramp: replica sink, follower precharge, discharge
* ==============================================================================
.subckt treslide_ramp vdda vssa vbp pre ramp

* ------------------------------------------------------------------------------
* replica, fed all period
* ------------------------------------------------------------------------------
* twelve units
XU1    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU2    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU3    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU4    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU5    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU6    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU7    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU8    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU9    fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU10   fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU11   fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XU12   fgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1

* one follower copy, diode-connected, over the replica sink
* The copy puts fgate exactly one follower drop above rep, so the followers
* below reproduce rep on the ramp.
XRT    fgate  fgate  rmid   vssa  sg13_lv_nmos w=32u l=1u  ng=1
XRB    rmid   fgate  rep    vssa  sg13_lv_nmos w=2u  l=8u  ng=1
XR     rep    rep    vssa   vssa  sg13_lv_nmos w=1u  l=32u ng=1

* ------------------------------------------------------------------------------
* precharge follower
* ------------------------------------------------------------------------------
* Each copy is a self-cascode. The wide upper device takes up the drain swing,
* so the lower device's Vds differs by about 20 mV between the replica (drain on
* fgate) and the follower (drain on vdda). That leaves an offset of about 0.4 mV,
* where a single L = 8 um device would sit about 10 mV off through DIBL.
XFT1   vdda   fgate  fmid1  vssa  sg13_lv_nmos w=32u l=1u  ng=1
XFB1   fmid1  fgate  fout   vssa  sg13_lv_nmos w=2u  l=8u  ng=1
XFT2   vdda   fgate  fmid2  vssa  sg13_lv_nmos w=32u l=1u  ng=1
XFB2   fmid2  fgate  fout   vssa  sg13_lv_nmos w=2u  l=8u  ng=1
XFT3   vdda   fgate  fmid3  vssa  sg13_lv_nmos w=32u l=1u  ng=1
XFB3   fmid3  fgate  fout   vssa  sg13_lv_nmos w=2u  l=8u  ng=1

* follower bias, precharge only
* Three replica-sink copies carry exactly 3 x 120 nA when fout equals rep,
* since their Vds then equals the replica's. 360 nA gives the follower about
* 8 uS, enough to settle the 4 pF ramp well inside 3 us.
XK1    fbias  rep    vssa   vssa  sg13_lv_nmos w=1u  l=32u ng=1
XK2    fbias  rep    vssa   vssa  sg13_lv_nmos w=1u  l=32u ng=1
XK3    fbias  rep    vssa   vssa  sg13_lv_nmos w=1u  l=32u ng=1
XSK    fout   pre    fbias  vssa  sg13_lv_nmos w=1u  l=0.13u ng=1

* precharge switch and capacitor
* The ramp is tied to the follower rather than to the replica diode. The
* diode's 120 nA alone leaves the loaded ramp about 85 mV short after 3 us.
XSP    ramp   pre    fout   vssa  sg13_lv_nmos w=1u  l=0.13u ng=1
XC     ramp   vssa   cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* discharge, 72 nA all period
* ------------------------------------------------------------------------------
* six units into a 5:6 mirror
XD1    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XD2    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XD3    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XD4    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XD5    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1
XD6    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u  l=4u  ng=1

* 12 nA a device keeps the mirror in weak inversion, so the output holds its
* current down to the ramp's lowest end, about 0.12 V at ff, 1.32 V, 70 C.
XMI1   dgate  dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMI2   dgate  dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMI3   dgate  dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMI4   dgate  dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMI5   dgate  dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMO1   dout   dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMO2   dout   dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMO3   dout   dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMO4   dout   dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMO5   dout   dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1
XMO6   dout   dgate  vssa   vssa  sg13_lv_nmos w=1u  l=8u  ng=1

* steering: ramp in the race, vdda in precharge
XSR    ramp   preb   dout   vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XSD    vdda   pre    dout   vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XIP    preb   pre    vdda   vdda  sg13_lv_pmos w=0.15u l=0.13u ng=1
XIN    preb   pre    vssa   vssa  sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends
