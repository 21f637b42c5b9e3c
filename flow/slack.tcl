# Worst slack at one corner, with only that corner's Liberty loaded

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# The SDC's load is timed wrongly until the SPEF is read again, so the
# parasitics are read on both sides of it.
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e3} {
    error "no constrained path found"
  }
}
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
