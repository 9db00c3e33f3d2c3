# ==========================================================================
# slack.tcl  worst setup and hold slack at one Liberty corner
# ==========================================================================

foreach name {SEQ_LIBERTY SEQ_ODB SEQ_SPEF SEQ_SDC SEQ_FIGURE SEQ_FIGURES SEQ_REPORT} {
  if { ![info exists ::env($name)] } {
    error "slack.tcl: $name is not set"
  }
}

# --------------------------------------------------------------------------
# Routed design with its parasitics
# --------------------------------------------------------------------------

read_liberty $::env(SEQ_LIBERTY)
read_db      $::env(SEQ_ODB)
read_spef    $::env(SEQ_SPEF)
read_sdc     $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

with_output_to_variable annotation { report_parasitic_annotation }
if { ![regexp {Found 0 unannotated drivers} $annotation]
     || ![regexp {Found 0 partially unannotated drivers} $annotation] } {
  error "slack.tcl: nets without parasitics\n$annotation"
}

with_output_to_variable unchecked { check_setup -verbose }
if { [string trim $unchecked] ne "" } {
  error "slack.tcl: constraints leave paths untimed\n$unchecked"
}

# --------------------------------------------------------------------------
# Worst slack
# --------------------------------------------------------------------------
# Setup here covers recovery and the bounds on the asynchronous inputs, hold
# covers removal. A slack beyond 1e20 means that no path was timed.

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e20 } {
    error "slack.tcl: no timed path ($setup setup, $hold hold)"
  }
}
set worst [expr {min($setup, $hold)}]

# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

with_output_to_variable paths {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
set report [open $::env(SEQ_REPORT) w]
puts $report [format "setup %.4f ns, hold %.4f ns\n" $setup $hold]
puts $report $paths
close $report

set figures [open $::env(SEQ_FIGURES) w]
puts $figures [format "%s = %.4f" $::env(SEQ_FIGURE) $worst]
close $figures
