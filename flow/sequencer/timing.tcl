# ------------------------------------------------------------------------------
# timing.tcl               Slow and fast slack of the routed sequencer
# ------------------------------------------------------------------------------

# Views and constraints
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(FINAL_ODB)
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# The flow extracts once, so both corners carry the same parasitics.
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)

# Worst paths
foreach corner {slow fast} {
    puts "#### setup $corner"
    report_checks -path_delay max -corner $corner -fields {slew cap} -digits 4
    puts "#### hold $corner"
    report_checks -path_delay min -corner $corner -fields {slew cap} -digits 4
}
puts "#### end"
