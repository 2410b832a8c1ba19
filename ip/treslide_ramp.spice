* ==============================================================================
* treslide_ramp.spice   shared ramp: replica sink, follower precharge, discharge
* ==============================================================================
.subckt treslide_ramp vdda vssa vbp pre ramp

* ------------------------------------------------------------------------------
* replica, fed all period
* ------------------------------------------------------------------------------
* twelve units
XU1    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU2    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU3    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU4    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU5    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU6    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU7    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU8    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU9    fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU10   fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU11   fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XU12   fcas   vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1

* one follower copy, diode-connected, over the replica sink
* The copy puts fgate one follower drop above rep and fcas one cascode drop
* above fgate, so the followers below reproduce rep on the ramp. W/L = 16 on
* the cascode keeps it saturated at ff (Vgs 0.10 V) and fcas at 0.93 V at ss,
* 1.08 V, 0 C, which leaves the units 0.15 V. W/L = 24 over W/L = 0.25 gives
* the lower device 0.10 to 0.13 V of Vds, 4 U_T or more at every corner.
XRC    fcas   fcas   fgate  vssa  sg13_lv_nmos w=8u   l=0.5u ng=1
XRT    fgate  fgate  rmid   vssa  sg13_lv_nmos w=12u  l=0.5u ng=1
XRB    rmid   fgate  rep    vssa  sg13_lv_nmos w=1u   l=4u   ng=1
XR     rep    rep    vssa   vssa  sg13_lv_nmos w=1.5u l=20u  ng=1

* ------------------------------------------------------------------------------
* precharge follower
* ------------------------------------------------------------------------------
* Each copy is a self-cascode under a cascode. The cascode holds the
* self-cascode's drain at fgate, as in the replica, and the self-cascode
* absorbs what is left, so fout sits within 0.2 mV of rep at every corner. A
* self-cascode alone on vdda sits 0.5 mV off at tt and 1.1 mV at ff.
* The devices are short and small to keep the gate load on fgate and fcas
* low. Each copy kicks these nodes when pre rises, and with larger devices the
* ramp is still settling at the end of precharge.
XFC1   vdda   fcas   fdrn1  vssa  sg13_lv_nmos w=8u   l=0.5u ng=1
XFT1   fdrn1  fgate  fmid1  vssa  sg13_lv_nmos w=12u  l=0.5u ng=1
XFB1   fmid1  fgate  fout   vssa  sg13_lv_nmos w=1u   l=4u   ng=1
XFC2   vdda   fcas   fdrn2  vssa  sg13_lv_nmos w=8u   l=0.5u ng=1
XFT2   fdrn2  fgate  fmid2  vssa  sg13_lv_nmos w=12u  l=0.5u ng=1
XFB2   fmid2  fgate  fout   vssa  sg13_lv_nmos w=1u   l=4u   ng=1
XFC3   vdda   fcas   fdrn3  vssa  sg13_lv_nmos w=8u   l=0.5u ng=1
XFT3   fdrn3  fgate  fmid3  vssa  sg13_lv_nmos w=12u  l=0.5u ng=1
XFB3   fmid3  fgate  fout   vssa  sg13_lv_nmos w=1u   l=4u   ng=1

* follower bias, precharge only
* Three replica-sink copies carry exactly 3 x 120 nA when fout equals rep,
* since their Vds then equals the replica's. 360 nA gives the follower about
* 9 uS on 3.3 pF. Two copies leave the ramp 0.4 mV (tt) to 0.8 mV (ff) short
* at the end of precharge.
XK1    fbias  rep    vssa   vssa  sg13_lv_nmos w=1.5u l=20u  ng=1
XK2    fbias  rep    vssa   vssa  sg13_lv_nmos w=1.5u l=20u  ng=1
XK3    fbias  rep    vssa   vssa  sg13_lv_nmos w=1.5u l=20u  ng=1
XSK    fout   pre    fbias  vssa  sg13_lv_nmos w=1u   l=0.13u ng=1

* precharge switch and capacitor
* The ramp is tied to the follower rather than to the replica diode. The
* diode's 120 nA alone leaves the loaded ramp about 50 mV low after 3 us.
XSP    ramp   pre    fout   vssa  sg13_lv_nmos w=1u   l=0.13u ng=1
XC     ramp   vssa   cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* discharge, 57 nA all period
* ------------------------------------------------------------------------------
* four units into a 7:10 mirror
* The ratio gives the loaded ramp 20 mV/us for 40 nA in the input branch.
XD1    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XD2    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XD3    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1
XD4    dgate  vbp    vdda   vdda  sg13_lv_pmos w=2u   l=4u   ng=1

* About 6 nA in W/L = 0.3u/20u holds the diode near 4 U_T (0.11 V) at ff,
* 70 C, so the input stays saturated. A W = 1 um, L = 8 um device would run
* the output 15 to 20 % high at ff. The output stays saturated to the end of
* the race at tt (0.12 V). At ff, 1.32 V, 70 C the ramp falls below 4 U_T
* about 5.2 us into the race, and the current ends about 12 % below its
* saturated value.
XMI1   dgate  dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMI2   dgate  dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMI3   dgate  dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMI4   dgate  dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMI5   dgate  dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMI6   dgate  dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMI7   dgate  dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO1   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO2   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO3   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO4   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO5   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO6   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO7   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO8   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO9   dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1
XMO10  dout   dgate  vssa   vssa  sg13_lv_nmos w=0.3u l=20u  ng=1

* steering: ramp in the race, vdda in precharge
XSR    ramp   preb   dout   vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XSD    vdda   pre    dout   vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XIP    preb   pre    vdda   vdda  sg13_lv_pmos w=0.15u l=0.13u ng=1
XIN    preb   pre    vssa   vssa  sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends
