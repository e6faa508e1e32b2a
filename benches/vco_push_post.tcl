# ----------------------------------------------------------------------------
# vco_push_post.tcl  --  pushing at 50 MHz from the supply tone runs
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl push.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# tone.dat: tone frequency, start, amplitude and the counted window
lassign [table::read [file join $folder tone.dat] 5] tone t0 amplitude from to
foreach name {tone t0 amplitude from to} {
    set $name [lindex [set $name] 0]
}

# Whole supply, then the core with the ladder's nodes held
foreach file {ripple.dat ripple_held.dat} prefix {pushing_50m core_50m} {
    lassign [table::read [file join $folder $file] 2] times vd
    table::ascending $times "time of $file"
    set edges [measure::crossings $times $vd 0.0 rise]
    set result [push::at_tone $edges $tone $t0 $amplitude $from $to]
    puts [format "%s_mhz_v = %.6g" $prefix [dict get $result pushing]]
    puts [format "%s_in_phase_mhz_v = %.6g" $prefix [dict get $result in_phase]]
    puts [format "%s_quadrature_mhz_v = %.6g" $prefix [dict get $result quadrature]]
}
