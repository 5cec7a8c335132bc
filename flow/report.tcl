set corner $::env(SEQUENCER_CORNER)
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# FIGURES
# An unconstrained design reports infinite slack, which must not pass as a figure.
foreach {side name} {max setup min hold} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} { error "no constrained $name path at $corner" }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}

if {$corner eq "slow"} {
  set cells 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
  }
  puts "cells = $cells"
}
