* ==============================================================================
* treslide_trim.spice   4-bit binary-weighted trim DAC
* ==============================================================================
.subckt treslide_trim vdda vssa vbp sum b3 b2 b1 b0

* Each branch is a series stack of unit devices on vbp. In weak inversion a
* stack of k units with one gate and one well carries 1/k unit, so the
* weights track the cell sources without a second bias.

* bit 3, one unit
XM30  n3   vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XS3   sum  bn3  n3   vdda sg13_lv_pmos w=0.15u l=0.13u ng=1

* bit 2, half unit
XM20  m20  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XM21  n2   vbp  m20  vdda sg13_lv_pmos w=2u l=4u ng=1
XS2   sum  bn2  n2   vdda sg13_lv_pmos w=0.15u l=0.13u ng=1

* bit 1, quarter unit
XM10  m10  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XM11  m11  vbp  m10  vdda sg13_lv_pmos w=2u l=4u ng=1
XM12  m12  vbp  m11  vdda sg13_lv_pmos w=2u l=4u ng=1
XM13  n1   vbp  m12  vdda sg13_lv_pmos w=2u l=4u ng=1
XS1   sum  bn1  n1   vdda sg13_lv_pmos w=0.15u l=0.13u ng=1

* bit 0, eighth unit
XM00  m00  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XM01  m01  vbp  m00  vdda sg13_lv_pmos w=2u l=4u ng=1
XM02  m02  vbp  m01  vdda sg13_lv_pmos w=2u l=4u ng=1
XM03  m03  vbp  m02  vdda sg13_lv_pmos w=2u l=4u ng=1
XM04  m04  vbp  m03  vdda sg13_lv_pmos w=2u l=4u ng=1
XM05  m05  vbp  m04  vdda sg13_lv_pmos w=2u l=4u ng=1
XM06  m06  vbp  m05  vdda sg13_lv_pmos w=2u l=4u ng=1
XM07  n0   vbp  m06  vdda sg13_lv_pmos w=2u l=4u ng=1
XS0   sum  bn0  n0   vdda sg13_lv_pmos w=0.15u l=0.13u ng=1

* bit inverters, a set bit turns its switch on
XP3   bn3  b3   vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XN3   bn3  b3   vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XP2   bn2  b2   vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XN2   bn2  b2   vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XP1   bn1  b1   vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XN1   bn1  b1   vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XP0   bn0  b0   vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XN0   bn0  b0   vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends treslide_trim
