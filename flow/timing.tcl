source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# ROUTED BLOCK
# The committed SDC is read again, with its derate, on the parasitics that
# the flow extracted from the routed block.
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/altzin_timing.rpt
set paths $::env(REPORTS_DIR)/altzin_paths.rpt

proc section { file title } {
  set stream [open $file a]
  puts $stream "== $title"
  close $stream
}

close [open $report w]
close [open $paths w]

# CONSTRAINTS
# EN is bounded by a maximum delay and has no input delay, so only that check is left out.
section $report "check_setup"
check_setup -verbose -no_output_delay -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks >> $report

# WORST SLACK AT EACH CORNER
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    section $report "$corner $delay"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    section $paths "$corner $delay"
    report_checks -path_delay $delay -scenes $corner -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $paths
  }
}

# ELECTRICAL RULES
# The fanout count crashes the timer unless a fanout report has run first.
section $paths "electrical"
report_check_types -max_slew -max_capacitance -max_fanout -format end -digits 4 >> $paths

section $report "electrical"
set stream [open $report a]
puts $stream "max_slew [sta::max_slew_violation_count]"
puts $stream "max_capacitance [sta::max_capacitance_violation_count]"
puts $stream "max_fanout [sta::max_fanout_violation_count]"
close $stream
