* ==============================================================================
* whole_fixture.spice   the whole IP with its logic
* ==============================================================================
* Shared by the race and trim decks, which add their own stimulus.
.include ../ip/treslide.spice
.include ctrl_io.spice


* ------------------------------------------------------------------------------
* IP and logic
* ------------------------------------------------------------------------------
XIP   vdda 0 ibias
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ pre rst cal boost half
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ win0 win1 win2 win3 win4 win5 win6 win7 winref treslide

XIO   vddd clk rst_n cal_start rank
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9
+ win0 win1 win2 win3 win4 win5 win6 win7 winref
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ pre rst cal boost half
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ cal_done cal_fail winner0 winner1 winner2 valid none fault ctrl_io

