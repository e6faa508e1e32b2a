# ----------------------------------------------------------------------------
# loop_tran_post.tcl  --  figures of the whole-loop run
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} {
    error "loop_tran_post: SIGNOFF_VDD is not set"
}
set vdd $env(SIGNOFF_VDD)
set fref 50e6
set tref [expr {1.0 / $fref}]
set divide 50
set vcal 0.55
set tail_cycles 20

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
lassign [table::read [file join $folder loop.dat] 8 1] time ref fb vctrl lo_p lo_n hold rst_n
table::ascending $time time
set lo {}
foreach p $lo_p n $lo_n {
    lappend lo [expr {$p - $n}]
}
set half [expr {$vdd / 2.0}]
set ref_edges [measure::crossings $time $ref $half rise]
set fb_edges [measure::crossings $time $fb $half rise]
set t_end [lindex $time end]

# Each figure is printed only when it can be measured; a missing one fails its row.
proc report {name script} {
    if {[catch {uplevel 1 $script} value]} {
        puts "note: $name not measured: $value"
    } else {
        puts [format "%s = %.10g" $name $value]
    }
}

# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
set t_release [lindex [measure::crossings $time $rst_n $half rise] 0]
if {$t_release eq ""} {
    error "loop_tran_post: rst_n never rises"
}
set t_cal_end [lindex [measure::window [measure::crossings $time $hold $half fall] $t_release $t_end] 0]

report cal_cycles {
    if {$t_cal_end eq ""} {
        error "hold never falls after reset"
    }
    llength [measure::window $ref_edges $t_release $t_cal_end]
}

# vctrl over the settling cycle of the first step, against vcal
report hold_error_mv {
    set first [lrange [measure::window $ref_edges $t_release $t_end] 0 1]
    if {[llength $first] < 2} {
        error "no reference edge after reset"
    }
    expr {1e3 * ([lindex [measure::period_means $time $vctrl $first] 0] - $vcal)}
}

# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------
set tail_edges [lrange $ref_edges end-$tail_cycles end]
set t_tail [lindex $tail_edges 0]

report vctrl_v {
    set mean 0.0
    foreach value [measure::period_means $time $vctrl $tail_edges] {
        set mean [expr {$mean + $value / $tail_cycles}]
    }
    set mean
}

if {$t_cal_end ne ""} {
    if {[catch {measure::lock_cycle $ref_edges $fb_edges $time $vctrl $t_cal_end} lock]} {
        puts "note: lock_cycles not measured: $lock"
    } else {
        puts [format "first_error_ns = %.6g" [expr {1e9 * [dict get $lock first_error]}]]
        if {[dict get $lock locked]} {
            puts "lock_cycles = [dict get $lock cycles]"
        } else {
            puts "note: lock_cycles not measured: the last reference edge is still out of lock"
        }
    }
}

report fout_mhz {
    set edges [measure::window [measure::crossings $time $lo 0.0 rise] $t_tail [lindex $tail_edges end]]
    expr {[measure::frequency $edges] / 1e6}
}

report spur_dbc {
    measure::spur $time $lo [expr {$divide * $fref}] $fref $t_tail [lindex $tail_edges end]
}

# ----------------------------------------------------------------------------
# Wall time
# ----------------------------------------------------------------------------
report wall_min {
    set channel [open [file join $folder wall.txt] r]
    set stamps [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $stamps] != 2} {
        error "wall.txt holds [llength $stamps] stamps"
    }
    expr {([lindex $stamps 1] - [lindex $stamps 0]) / 60.0}
}
