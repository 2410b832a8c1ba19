treslide model: summing line, detector and latch of one column
* ==============================================================================
* sumline.sp   summing-line capacitance, detector trip and latch delay
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@

* ------------------------------------------------------------------------------
* supplies, reference and controls
* ------------------------------------------------------------------------------
Vdda      vdda      0         {vdd}

* 20 nA sunk from the ibias pin through the pin's impedance
Rpin      vbp       pin       10k
Iref      pin       0         20n
Rref      pin       0         10G
Cpin      pin       0         2p

* Two races, from 2 us and 4 us. rst falls 0.5 us before pre, so its kick on
* the line is gone before the line is released.
Vwl       wl_src    0         pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
Rwl       wl_src    wl        1k
Vrst      rst_src   0         pwl(0 {vdd} 1.5u {vdd} 1.502u 0 2.8u 0 2.802u {vdd}
+                                 3.5u {vdd} 3.502u 0)
Rrst      rst_src   rst       1k
Vpre      pre_src   0         pwl(0 {vdd} 2u {vdd} 2.002u 0 2.8u 0 2.802u {vdd}
+                                 4u {vdd} 4.002u 0)
Rpre      pre_src   pre       1k
Vcal      cal_src   0         0
Rcal      cal_src   cal       1k
Vboost    boost_src 0         0
Rboost    boost_src boost     1k
Vhigh     high_src  0         {vdd}
Rhigh     high_src  high      1k
Vlow      low_src   0         0
Rlow      low_src   low       1k
Vramp     ramp_src  0         pwl(0 @V_RAMP_OFF@ 3u @V_RAMP_OFF@ 3.01u @V_DETECT@)
Rramp     ramp_src  ramp      1k

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
* In the first race the sink is held off, so the line charges on the column
* current alone, which gives its capacitance. In the second the sink carries
* five units, so the line approaches the detector about as slowly as in a
* race. The trip level is taken 20 ns before the detector output rises,
* because the line regenerates in those last nanoseconds. Count 5 at trim code 8
* keeps as many switches on the line as in the race.
Xbias     vdda 0 vbp boost treslide_bias
Xinh      vdda 0 vbp rst cal inh drv treslide_inhibit
XC0       vdda 0 vbp ramp pre rst inh drv sum0 win0 det0 high low low low high low
+         wl wl wl wl wl wl wl wl wl wl
+         low low low low low high high high high high  treslide_column

* estimated wiring and the other unit gates of the IP
Cvbp      vbp       vdda      7.5p
Cinh      inh       0         30f
Cdrv      drv       0         30f

.control
set num_threads=1
save v(vdda) v(pre) v(det0) v(win0) v(sum0) v(inh)
tran 2n 6u
meas tran vdd_run find v(vdda) at=1u
let vh = vdd_run/2

* first race: line capacitance
meas tran t_race when v(pre)=$&vh fall=1
meas tran t_low when v(sum0)=@V_LOW@ rise=1 td=1.9u
meas tran t_high when v(sum0)=@V_HIGH@ rise=1 td=1.9u
let line_low = t_low - t_race
let line_high = t_high - t_race
echo "line_t_low_s = $&line_low"
echo "line_t_high_s = $&line_high"

* second race: detector, latch and inhibit
meas tran t_slow when v(pre)=$&vh fall=2
meas tran t_det when v(det0)=$&vh rise=1 td=3.9u
meas tran t_win when v(win0)=$&vh rise=1 td=3.9u
meas tran t_inh when v(inh)=$&vh fall=1 td=3.9u
let t_lead = t_det - @LEAD@
meas tran v_trip find v(sum0) at=$&t_lead
let line_det = t_det - t_slow
let line_win = t_win - t_slow
let line_inh = t_inh - t_slow
echo "line_v_trip = $&v_trip"
echo "line_t_det_s = $&line_det"
echo "line_t_win_s = $&line_win"
echo "line_t_inh_s = $&line_inh"
rusage all
.endc
.end
