treslide bias start-up with boost
* ==============================================================================
* bias.sp   vbp recovery after boost at power-up
* ==============================================================================

* ------------------------------------------------------------------------------
* supply ramp and reference
* ------------------------------------------------------------------------------
Vdda      vdda       0      pwl(0 0 5u {vdd})
Vssa      vssa       0      0

* The reference rises with the supply, so nothing pulls vbp down during the
* ramp. A small pin capacitance is the harder case: a larger one to ground holds
* vbp low at power-up by itself.
Rpin      vbp        pin    10k
Iref      pin        0      pwl(0 0 5u 20n)
Rref      pin        0      10G
Cpin      pin        0      0.5p

* about 240 unit gates of the IP
Cunits    vbp        vdda   4p

* ------------------------------------------------------------------------------
* boost: 1 us from 10 us
* ------------------------------------------------------------------------------
Vboost    boost_src  0      pwl(0 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0)
Rboost    boost_src  boost  1k

* ------------------------------------------------------------------------------
* bias and one unit copy into a summing line held low
* ------------------------------------------------------------------------------
Xbias     vdda       vssa   vbp   boost  treslide_bias
Xunit     line       vbp    vdda  vdda   sg13_lv_pmos w=2u l=4u ng=1
Vline     line       0      0

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save i(vline)
tran 10n 60u

let unit = i(vline)
meas tran unit_final find unit at=60u
let error = abs(unit / unit_final - 1)
meas tran last_miss when error=0.01 cross=LAST
let ready = (last_miss - 11u) * 1e6
echo "bias_ready_us = $&ready"

let unit_na = unit_final * 1e9
echo "unit_current_na = $&unit_na"
.endc

.end
