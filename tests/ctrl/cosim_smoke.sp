treslide_ctrl through d_cosim, calibration and one read-out
* ==============================================================================
* cosim_smoke.sp   Control logic run through d_cosim
* ==============================================================================
.param vdd=1.2
.options reltol=1e-4 abstol=1e-15 method=gear

* stimulus
* The clock rises at 0.5 us, 2.5 us and so on. Reset lets go at 3 us, so periods
* start at 12.5 us and every 10 us after. Column 3 always beats the reference
* during calibration and ends at code 0000, every other column ends at 1111, so
* fault rises with cal_done. At 85 us the race turns into a single win for
* column 5 and row 3 is driven.
vclk      clk_a      0  pulse(0 {vdd} 0.5u 1n 1n 1u 2u)
vrst      rst_n_a    0  pwl(0 0 3u 0 3.001u {vdd})
vstart    start_a    0  pwl(0 0 15u 0 15.001u {vdd} 19.2u {vdd} 19.201u 0)
vlow      low_a      0  0
vref      ref_a      0  pwl(0 {vdd} 85u {vdd} 85.001u 0)
vcolumn3  column3_a  0  pwl(0 {vdd} 85u {vdd} 85.001u 0)
vcolumn5  column5_a  0  pwl(0 0 85u 0 85.001u {vdd})
vrow3     row3_a     0  pwl(0 0 85u 0 85.001u {vdd})

aenter [clk_a rst_n_a start_a low_a ref_a column3_a column5_a row3_a]
+      [clk rst_n cal_start low win8 win3 win5 x3] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}

* control logic
adut [clk rst_n cal_start low
+     low low low low low low x3 low low low
+     win8 low low win5 low win3 low low low]
+    [xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 pre rst cal boost half
+     trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24
+     trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16
+     trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8
+     trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+     cal_done cal_fail winner2 winner1 winner0 valid none fault]
+    ctrl
.model ctrl d_cosim simulation="build/cosim/treslide_cosim.so"

* read-back
aleave [pre cal boost cal_done cal_fail xb3 xb2 trim0 trim1 trim2 trim3
+       trim12 trim13 trim14 trim15 winner2 winner1 winner0 valid none fault]
+      [pre_a cal_a boost_a cal_done_a cal_fail_a xb3_a xb2_a t0_a t1_a t2_a t3_a
+       t12_a t13_a t14_a t15_a winner2_a winner1_a winner0_a valid_a none_a fault_a]
+      to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd}

.save v(pre_a) v(cal_a) v(boost_a) v(cal_done_a) v(cal_fail_a) v(xb3_a) v(xb2_a)
+     v(t0_a) v(t1_a) v(t2_a) v(t3_a) v(t12_a) v(t13_a) v(t14_a) v(t15_a)
+     v(winner2_a) v(winner1_a) v(winner0_a) v(valid_a) v(none_a) v(fault_a)

.tran 0.1u 100u

* period and precharge
.meas tran pre_period   trig v(pre_a) val={vdd/2} rise=2 targ v(pre_a) val={vdd/2} rise=3
.meas tran pre_high     trig v(pre_a) val={vdd/2} rise=2 targ v(pre_a) val={vdd/2} fall=2

* calibration
.meas tran cal_rise     when v(cal_a)={vdd/2} rise=1
.meas tran boost_high   trig v(boost_a) val={vdd/2} rise=1 targ v(boost_a) val={vdd/2} fall=1
.meas tran cal_done_rise when v(cal_done_a)={vdd/2} rise=1
.meas tran cal_fall     when v(cal_a)={vdd/2} fall=1
.meas tran cal_fail_end find v(cal_fail_a) at=99u

* trim codes, MSB first
.meas tran t0  find v(t0_a)  at=90u
.meas tran t1  find v(t1_a)  at=90u
.meas tran t2  find v(t2_a)  at=90u
.meas tran t3  find v(t3_a)  at=90u
.meas tran t12 find v(t12_a) at=90u
.meas tran t13 find v(t13_a) at=90u
.meas tran t14 find v(t14_a) at=90u
.meas tran t15 find v(t15_a) at=90u
.meas tran code0 param='(8*t0 + 4*t1 + 2*t2 + t3) / vdd'
.meas tran code3 param='(8*t12 + 4*t13 + 2*t14 + t15) / vdd'

* read-out
.meas tran w2 find v(winner2_a) at=95u
.meas tran w1 find v(winner1_a) at=95u
.meas tran w0 find v(winner0_a) at=95u
.meas tran winner     param='(4*w2 + 2*w1 + w0) / vdd'
.meas tran valid_end  find v(valid_a) at=95u
.meas tran none_end   find v(none_a)  at=95u
.meas tran fault_rise when v(fault_a)={vdd/2} rise=1
.meas tran fault_end  find v(fault_a) at=95u
.meas tran xb3_fall   when v(xb3_a)={vdd/2} fall=2
.meas tran xb2_end    find v(xb2_a) at=95u

.control
set num_threads=1
.endc

.end
