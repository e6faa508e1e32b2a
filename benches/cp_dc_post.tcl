# ----------------------------------------------------------------------------
# cp_dc_post.tcl  --  pump mismatch over the output range
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [table::read [file join $folder cp_dc.dat] 3] vout iup idn
table::ascending $vout "output voltage"
if {[lindex $vout 0] > 0.3 + 1e-6 || [lindex $vout end] < 0.8 - 1e-6} {
    error "cp_dc_post: sweep [lindex $vout 0] to [lindex $vout end] V does not span 0.3 to 0.8 V"
}
puts [format "mismatch_pct = %.6g" [measure::mismatch $vout $iup $idn]]
set sum 0.0
foreach up $iup down $idn {
    set sum [expr {$sum + ($up + $down) / 2.0}]
}
puts [format "icp_ua = %.6g" [expr {1e6 * $sum / [llength $iup]}]]
