treslide ramp loaded by nine column sinks
* ==============================================================================
* ramp.sp   loaded ramp slope, start, settling and supply current
* ==============================================================================

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdda      vdda       0      {vdd}
Vdd_ramp  vdda_ramp  0      {vdd}
Vssa      vssa       0      0

* 20 nA sunk from the ibias pin through the pin's impedance
Rpin      vbp        pin    10k
Iref      pin        0      20n
Rref      pin        0      10G
Cpin      pin        0      2p

* other unit gates of the IP
Cvbp      vbp        vdda   2p

* ------------------------------------------------------------------------------
* controls: boost held low, pre 3 us high in every 10 us
* ------------------------------------------------------------------------------
Vboost    boost_src  0      0
Rboost    boost_src  boost  1k
Vpre      pre_src    0      pwl(0 {vdd} 3u {vdd} 3.001u 0 10u 0 10.001u {vdd}
+                               13u {vdd} 13.001u 0 20u 0 20.001u {vdd}
+                               23u {vdd} 23.001u 0)
Rpre      pre_src    pre    1k

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
Xbias     vdda       vssa   vbp   boost  treslide_bias
Xramp     vdda_ramp  vssa   vbp   pre    ramp  treslide_ramp

* ------------------------------------------------------------------------------
* ramp load: nine column sinks, each on a summing line fed by five units
* ------------------------------------------------------------------------------
.subckt column_load vdda vssa vbp ramp
Xsink     line   ramp  vssa  vssa  sg13_lv_nmos w=1.5u l=20u ng=1
Xunit1    line   vbp   vdda  vdda  sg13_lv_pmos w=2u l=4u  ng=1
Xunit2    line   vbp   vdda  vdda  sg13_lv_pmos w=2u l=4u  ng=1
Xunit3    line   vbp   vdda  vdda  sg13_lv_pmos w=2u l=4u  ng=1
Xunit4    line   vbp   vdda  vdda  sg13_lv_pmos w=2u l=4u  ng=1
Xunit5    line   vbp   vdda  vdda  sg13_lv_pmos w=2u l=4u  ng=1
.ends

Xload1    vdda  vssa  vbp  ramp  column_load
Xload2    vdda  vssa  vbp  ramp  column_load
Xload3    vdda  vssa  vbp  ramp  column_load
Xload4    vdda  vssa  vbp  ramp  column_load
Xload5    vdda  vssa  vbp  ramp  column_load
Xload6    vdda  vssa  vbp  ramp  column_load
Xload7    vdda  vssa  vbp  ramp  column_load
Xload8    vdda  vssa  vbp  ramp  column_load
Xload9    vdda  vssa  vbp  ramp  column_load

* estimated ramp wiring
Cwire     ramp       vssa   50f

* ------------------------------------------------------------------------------
* run: three periods, figures from the third
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(ramp) v(xramp.rep) i(vdd_ramp)
tran 10n 30u

meas tran race_early find v(ramp) at=23.5u
meas tran race_late  find v(ramp) at=27u
let slope = (race_early - race_late) / 3.5e-6 * 1e-3
echo "slope_mv_us = $&slope"

meas tran ramp_start_v find v(ramp) at=23u
meas tran ramp_end_v   find v(ramp) at=30u

meas tran precharge_ramp    find v(ramp)       at=22.999u
meas tran precharge_replica find v(xramp.rep)  at=22.999u
let settle = (precharge_ramp - precharge_replica) * 1e3
echo "settle_mv = $&settle"

meas tran ramp_supply avg i(vdd_ramp) from=20u to=30u
let idd = -ramp_supply * 1e9
echo "idd_ramp_na = $&idd"
cd $ROOT
shell sh bench/cpu_time.sh
rusage all
.endc

.end
