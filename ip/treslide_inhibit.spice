* ==============================================================================
* treslide_inhibit.spice   wired-OR inhibit precharge, keeper and drive enable
* ==============================================================================
.subckt treslide_inhibit vdda vssa vbp rst cal inh drv

* reset inverter
XMrp     rstb    rst     vdda    vdda    sg13_lv_pmos w=0.15u l=0.13u ng=1
XMrn     rstb    rst     vssa    vssa    sg13_lv_nmos w=0.15u l=0.13u ng=1

* precharge
XMpre    inh     rstb    vdda    vdda    sg13_lv_pmos w=0.3u  l=0.13u ng=1

* keeper, one unit
XMkeep   inh     vbp     vdda    vdda    sg13_lv_pmos w=2u    l=4u    ng=1

* drive enable
XMdp     drv     cal     vdda    vdda    sg13_lv_pmos w=0.15u l=0.13u ng=1
XMdn     drv     cal     vssa    vssa    sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends
