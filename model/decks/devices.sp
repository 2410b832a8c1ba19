treslide model: unit source and column sink at one corner
* ==============================================================================
* devices.sp   unit current and sink law for the model
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdda      vdda    0      {vdd}

* 20 nA sunk from the ibias pin through the pin's impedance
Rpin      vbp     pin    10k
Iref      pin     0      20n
Rref      pin     0      10G

* ------------------------------------------------------------------------------
* unit: one cell, weight held at 1 by its bitlines, row active
* ------------------------------------------------------------------------------
Vboost    boost   0      0
Xbias     vdda    0      vbp    boost  treslide_bias
Vwl       wl      0      {vdd}
Vbl       bl      0      {vdd}
Vblb      blb     0      0
Vxb       xb      0      0
Xcell     vdda    0      vbp    sum    wl  bl  blb  xb  treslide_cell
Vsum      sum     0      @V_SUM@

* ------------------------------------------------------------------------------
* column at count 5 and trim code 8, sink off, line held
* ------------------------------------------------------------------------------
* The line current above six units is the leakage of the open switches and of
* the line's reset device. The sink's own current at this gate is added back
* in the model.
Vlow      low     0      0
Vhigh     high    0      {vdd}
Voff      off     0      @V_RAMP_OFF@
XC0       vdda 0 vbp off low high high high col win det high low low low bl blb
+         wl wl wl wl wl wl wl wl wl wl
+         low low low low low high high high high high  treslide_column
Vcol      col     0      @V_SUM@

* ------------------------------------------------------------------------------
* off cells, lines held
* ------------------------------------------------------------------------------
* weight 1 with its row off leaks through one off switch, weight 0 with its
* row off through two in series
Vone      one     0      {vdd}
Vzero     zero    0      0
XLone     vdda    0      vbp    leak1  wl  one  zero one  treslide_cell
XLtwo     vdda    0      vbp    leak2  wl  zero one  one  treslide_cell
Vleak1    leak1   0      @V_SUM@
Vleak2    leak2   0      @V_SUM@

* ------------------------------------------------------------------------------
* sink alone, sized as the column's
* ------------------------------------------------------------------------------
Xsink     drain   gate   0      0      sg13_lv_nmos w=@SINK_W@ l=@SINK_L@ ng=1
Vdrain    drain   0      @V_SINK_DRAIN@
Vgate     gate    0      0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let unit_a = i(vsum)
let column_a = i(vcol)
let vbp_v = v(vbp)
let leak_one_a = i(vleak1)
let leak_two_a = i(vleak2)
echo "unit_a = $&unit_a"
echo "column_a = $&column_a"
echo "vbp_v = $&vbp_v"
echo "leak_one_a = $&leak_one_a"
echo "leak_two_a = $&leak_two_a"

* column and one off cell against the line voltage
dc Vcol 0 0.6 10m
wrdata column_line.txt i(vcol)
dc Vleak1 0 0.6 10m
wrdata leak_line.txt i(vleak1)

* pFET slope: the reference current swept by 10% either way
dc Iref 18n 22n 1n
wrdata unit_bias.txt v(vbp) i(vsum)

* sink saturation current against its gate
dc Vgate 0 0.45 2m
wrdata sink_gate.txt -i(vdrain)

* gate level of six units
let six = 6 * op1.unit_a
let isink = -i(vdrain)
meas dc v_six find v(gate) when isink=$&six
echo "v_six = $&v_six"

* gate level that leaves the line a race's excess near the trip
let part = 5 * op1.unit_a
meas dc v_detect find v(gate) when isink=$&part
echo "v_detect = $&v_detect"

rusage all
.endc
.end
