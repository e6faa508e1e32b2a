# ----------------------------------------------------------------------------
# cp_stab_post.tcl  --  replica amplifier and follower loop margins
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

proc margin {folder name} {
    lassign [table::read [file join $folder $name] 3] freq real imag
    return [measure::phase_margin $freq $real $imag]
}

# replica loop at mid-range, for its crossover
set middle [margin $folder cp_loop.dat]

# least margin of each loop over the output range
foreach loop {replica follower} {
    set least ""
    foreach level {0.3 0.55 0.8} {
        set pm [dict get [margin $folder cp_loop_${loop}_$level.dat] pm_deg]
        if {$least eq "" || $pm < $least} {
            set least $pm
        }
    }
    dict set worst $loop $least
}

puts [format "pm_deg = %.6g" [dict get $worst replica]]
puts [format "crossover_mhz = %.6g" [expr {[dict get $middle crossover_hz] / 1e6}]]
puts [format "follower_pm_deg = %.6g" [dict get $worst follower]]
