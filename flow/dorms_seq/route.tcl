# ==========================================================================
# route.tcl  routing and antenna violations of the final layout
# ==========================================================================

foreach name {SEQ_ODB SEQ_DRC_REPORT SEQ_FIGURE SEQ_FIGURES} {
  if { ![info exists ::env($name)] } {
    error "route.tcl: $name is not set"
  }
}

read_db $::env(SEQ_ODB)

# --------------------------------------------------------------------------
# Detailed-route DRC
# --------------------------------------------------------------------------
# The router leaves its last markers both in the database and in its report.
# Both are counted, and a difference between them stops the measurement.

set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category eq "NULL" || $category eq "" } {
  error "route.tcl: the database holds no DRC markers from the detailed route"
}
set markers [$category getMarkerCount]

if { ![file readable $::env(SEQ_DRC_REPORT)] } {
  error "route.tcl: cannot read $::env(SEQ_DRC_REPORT)"
}
set handle [open $::env(SEQ_DRC_REPORT) r]
set listed [regexp -all -line {^violation type:} [read $handle]]
close $handle

if { $markers != $listed } {
  error "route.tcl: $markers DRC markers in the database, $listed in the report"
}

# --------------------------------------------------------------------------
# Antennas
# --------------------------------------------------------------------------

set antennas [check_antennas]
if { ![string is integer -strict $antennas] } {
  error "route.tcl: check_antennas gave '$antennas'"
}

set figures [open $::env(SEQ_FIGURES) w]
puts $figures "$::env(SEQ_FIGURE) = [expr {$markers + $antennas}]"
close $figures
