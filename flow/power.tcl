# =============================================================================
# power.tcl   Power of the routed block, typical and fast
# =============================================================================
set results $::env(RESULTS_DIR)

define_corners typical fast
read_liberty -corner typical $::env(TYPICAL_LIB)
read_liberty -corner fast    $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

foreach corner {typical fast} {
  read_spef -corner $corner $results/6_final.spef
}

read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)
report_activity_annotation

# Each report follows a line naming its corner.
foreach corner {typical fast} {
  puts "power: $corner"
  report_power -scene $corner -digits 6
}
