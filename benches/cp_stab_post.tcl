# ----------------------------------------------------------------------------
# cp_stab_post.tcl  --  replica amplifier loop margin
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [table::read [file join $folder cp_loop.dat] 3] freq real imag
set margin [measure::phase_margin $freq $real $imag]
puts [format "pm_deg = %.6g" [dict get $margin pm_deg]]
puts [format "crossover_mhz = %.6g" [expr {[dict get $margin crossover_hz] / 1e6}]]
