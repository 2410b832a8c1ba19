* ==============================================================================
* column_fixture.spice   one column against the reference, with logic
* ==============================================================================
* Shared by the column and rank decks, which add their own stimulus.
.include ../ip/treslide_cell.spice
.include ../ip/treslide_trim.spice
.include ../ip/treslide_latch.spice
.include ../ip/treslide_column.spice
.include ../ip/treslide_refcol.spice
.include ../ip/treslide_ramp.spice
.include ../ip/treslide_bias.spice
.include ../ip/treslide_inhibit.spice
.include ../ip/treslide_wires.spice
.include ctrl_io.spice


* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
XB    vdda 0 ibias boost treslide_bias
XR    vdda 0 ibias pre ramp treslide_ramp
XI    vdda 0 ibias rst cal inh drv treslide_inhibit
XC0   vdda 0 ibias ramp pre rst inh drv sum0 win0 det0 trim0 trim1 trim2 trim3 bl0 blb0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 treslide_column
XREF  vdda 0 ibias ramp pre rst inh half sumref winref detref bl8 blb8
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 treslide_refcol
XW    0 ramp ibias inh drv sumref
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8
+ treslide_wires

* missing columns
* The seven absent sinks load the ramp as in the IP, each on a summing line
* fed by five units, so the slope and every crossing match the whole IP.
XMS1  sum1 ramp 0 0 sg13_lv_nmos w=1.5u l=20u ng=1
XMU10 sum1 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU11 sum1 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU12 sum1 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU13 sum1 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU14 sum1 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMS2  sum2 ramp 0 0 sg13_lv_nmos w=1.5u l=20u ng=1
XMU20 sum2 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU21 sum2 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU22 sum2 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU23 sum2 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU24 sum2 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMS3  sum3 ramp 0 0 sg13_lv_nmos w=1.5u l=20u ng=1
XMU30 sum3 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU31 sum3 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU32 sum3 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU33 sum3 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU34 sum3 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMS4  sum4 ramp 0 0 sg13_lv_nmos w=1.5u l=20u ng=1
XMU40 sum4 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU41 sum4 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU42 sum4 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU43 sum4 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU44 sum4 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMS5  sum5 ramp 0 0 sg13_lv_nmos w=1.5u l=20u ng=1
XMU50 sum5 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU51 sum5 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU52 sum5 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU53 sum5 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU54 sum5 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMS6  sum6 ramp 0 0 sg13_lv_nmos w=1.5u l=20u ng=1
XMU60 sum6 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU61 sum6 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU62 sum6 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU63 sum6 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU64 sum6 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMS7  sum7 ramp 0 0 sg13_lv_nmos w=1.5u l=20u ng=1
XMU70 sum7 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU71 sum7 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU72 sum7 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU73 sum7 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMU74 sum7 ibias vdda vdda sg13_lv_pmos w=2u l=4u ng=1

* Wiring of each stand-in summing line, as extracted from the drawn column
* (27.5 fF with its coupling to the column's other nets).
Csum1 sum1 0 27.5f
Csum2 sum2 0 27.5f
Csum3 sum3 0 27.5f
Csum4 sum4 0 27.5f
Csum5 sum5 0 27.5f
Csum6 sum6 0 27.5f
Csum7 sum7 0 27.5f

* The rest of each absent column's unit gates on vbp (five more cells, the
* fifteen trim units), as one gate of the same area with its drain at vdda.
* Without them vbp carries 40% of its load in the IP, and every summing line
* that swings after its trip kicks it twice as far.
XMG1  vdda ibias vdda vdda sg13_lv_pmos w=40u l=4u ng=1
XMG2  vdda ibias vdda vdda sg13_lv_pmos w=40u l=4u ng=1
XMG3  vdda ibias vdda vdda sg13_lv_pmos w=40u l=4u ng=1
XMG4  vdda ibias vdda vdda sg13_lv_pmos w=40u l=4u ng=1
XMG5  vdda ibias vdda vdda sg13_lv_pmos w=40u l=4u ng=1
XMG6  vdda ibias vdda vdda sg13_lv_pmos w=40u l=4u ng=1
XMG7  vdda ibias vdda vdda sg13_lv_pmos w=40u l=4u ng=1

* ------------------------------------------------------------------------------
* logic, the absent columns never fire
* ------------------------------------------------------------------------------
XIO   vddd clk rst_n cal_start rank
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9
+ win0 0 0 0 0 0 0 0 winref
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ pre rst cal boost half
+ trim0 trim1 trim2 trim3 nc_trim4 nc_trim5 nc_trim6 nc_trim7 nc_trim8 nc_trim9 nc_trim10 nc_trim11
+ nc_trim12 nc_trim13 nc_trim14 nc_trim15 nc_trim16 nc_trim17 nc_trim18 nc_trim19 nc_trim20 nc_trim21
+ nc_trim22 nc_trim23 nc_trim24 nc_trim25 nc_trim26 nc_trim27 nc_trim28 nc_trim29 nc_trim30 nc_trim31
+ cal_done cal_fail winner0 winner1 winner2 valid none fault ctrl_io

* ------------------------------------------------------------------------------
* run and measure
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdda) v(pre) v(ramp) v(ibias) v(win0) v(winref) v(trim0) v(trim1) v(trim2) v(trim3)
cd $ROOT
tran 100n 96.5u
meas tran r_vdd find v(vdda) at=70u
let vh = r_vdd/2

* low column against the high reference
meas tran r_t_race_a when v(pre)=$&vh fall=1 td=76u
let t_a = r_t_race_a + 7.9u
meas tran r_win0_a find v(win0) at=$&t_a
meas tran r_winref_a find v(winref) at=$&t_a
let r_t_early = r_t_race_a + 0.5u
let r_t_late = r_t_race_a + 4u
echo "r_t_early = $&r_t_early"
echo "r_t_late = $&r_t_late"
meas tran r_ramp_early find v(ramp) at=$&r_t_early
meas tran r_ramp_late find v(ramp) at=$&r_t_late
meas tran r_trim0 find v(trim0) at=$&r_t_race_a
meas tran r_trim1 find v(trim1) at=$&r_t_race_a
meas tran r_trim2 find v(trim2) at=$&r_t_race_a
meas tran r_trim3 find v(trim3) at=$&r_t_race_a

* unit gate line over the race
meas tran r_vbp_start find v(ibias) at=$&r_t_race_a
meas tran r_vbp_max max v(ibias) from=$&r_t_race_a to=$&t_a
meas tran r_vbp_min min v(ibias) from=$&r_t_race_a to=$&t_a

* high column against the low reference
meas tran r_t_race_b when v(pre)=$&vh fall=1 td=86u
let t_b = r_t_race_b + 7.9u
meas tran r_win0_b find v(win0) at=$&t_b
meas tran r_winref_b find v(winref) at=$&t_b

shell sh bench/cpu_time.sh
rusage all
.endc
