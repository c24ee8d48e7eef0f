# ==============================================================================
# slack.tcl                              routed counter timed at one corner
# ==============================================================================

# One corner a session, as sign-off reads it, so that clock latencies of the
# two corners never mix.
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
source $::env(COUNTER_SDC)

set report [open $::env(SLACK_REPORT) w]

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
set die   [$block getDieArea]
set units [$block getDbUnitsPerMicron]
puts $report [format "die_um %.3f %.3f %.3f %.3f" \
    [expr {double([$die xMin]) / $units}] [expr {double([$die yMin]) / $units}] \
    [expr {double([$die xMax]) / $units}] [expr {double([$die yMax]) / $units}]]

set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![$master isFiller] && [$master getType] != "CORE_WELLTAP"} {
    incr cells
  }
}
puts $report "cells $cells"

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

close $report

sta::redirect_file_append_begin $::env(SLACK_REPORT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -digits 4
check_setup -verbose
sta::redirect_file_end
