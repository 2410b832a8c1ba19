* ==============================================================================
* treslide_cell.spice   weight latch and gated unit source
* ==============================================================================
.subckt treslide_cell vdda vssa vbp sum wl bl blb xb

* weight latch
* pull-down twice the pull-up so that the access devices overwrite it
XMP1  q    qb   vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN1  q    qb   vssa vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMP2  qb   q    vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN2  qb   q    vssa vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* access
XMA1  bl   wl   q    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMA2  blb  wl   qb   vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* unit source
* W/L = 2u/4u gives 10 nA at Vsg near 0.29 V, inversion coefficient about
* 0.05, and 8 um2 holds the unit to about 2.7% sigma
XMU   unit vbp  vdda vdda sg13_lv_pmos w=2u    l=4u    ng=1

* weight and row switches
XMW   mid  qb   unit vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XMR   sum  xb   mid  vdda sg13_lv_pmos w=0.15u l=0.13u ng=1

.ends treslide_cell
