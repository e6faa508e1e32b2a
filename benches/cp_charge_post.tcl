# ----------------------------------------------------------------------------
# cp_charge_post.tcl  --  pump gain error and zero-error charge
# ----------------------------------------------------------------------------
namespace eval charge {}

# Reads "charge OUT LAG DELTA Q" and "current OUT LAG I" lines, LAG in ps,
# the rest in SI units. Returns a dict keyed by output voltage.
proc charge::parse {text} {
    set levels [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set kind [lindex $fields 0]
        if {![dict exists {charge 5 current 4} $kind]
                || [llength $fields] != [dict get {charge 5 current 4} $kind]} {
            error "cp_charge_post: line $number is not a charge or current record: $line"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "cp_charge_post: line $number has a field that is no number: $line"
            }
        }
        set level [format %.3f [lindex $fields 1]]
        set lag [expr {round([lindex $fields 2])}]
        dict set levels $level $kind $lag [lrange $fields 3 end]
    }
    return $levels
}

# Mean of the up and down currents of one output voltage
proc charge::pump_current {level records} {
    if {![dict exists $records current]} {
        error "cp_charge_post: no pump current at $level V"
    }
    set up ""
    set down ""
    dict for {lag values} [dict get $records current] {
        if {$lag > 0} {
            set up [lindex $values 0]
        } elseif {$lag < 0} {
            set down [lindex $values 0]
        }
    }
    if {$up eq "" || $down eq ""} {
        error "cp_charge_post: up or down current missing at $level V"
    }
    if {$up <= 0 || $down >= 0} {
        error "cp_charge_post: pump current sign is wrong at $level V (up $up A, down $down A)"
    }
    return [expr {($up - $down) / 2.0}]
}

# Worst gain error over 50 ps to 1 ns of either sign and the zero-error
# charge of largest magnitude, over every output voltage.
proc charge::figures {levels} {
    if {[dict size $levels] < 3} {
        error "cp_charge_post: [dict size $levels] output voltages, 3 expected"
    }
    set worst -1.0
    set worst_level ""
    set worst_lag ""
    set zero ""
    set currents {}
    dict for {level records} $levels {
        set icp [pump_current $level $records]
        lappend currents $icp
        if {![dict exists $records charge 0]} {
            error "cp_charge_post: no zero-error case at $level V"
        }
        set signs {}
        dict for {lag values} [dict get $records charge] {
            lassign $values delta charge
            if {abs($delta - 1e-12 * $lag) > 10e-12} {
                error "cp_charge_post: error of [expr {$delta * 1e12}] ps at the $lag ps case, $level V"
            }
            if {$lag == 0} {
                if {$zero eq "" || abs($charge) > abs($zero)} {
                    set zero $charge
                }
                continue
            }
            if {abs($lag) < 50 || abs($lag) > 1000} {
                continue
            }
            dict set signs [expr {$lag > 0}] 1
            set ideal [expr {$icp * $delta}]
            set error [expr {100.0 * abs($charge - $ideal) / abs($ideal)}]
            if {$error > $worst} {
                set worst $error
                set worst_level $level
                set worst_lag $lag
            }
        }
        if {[dict size $signs] < 2} {
            error "cp_charge_post: errors of one sign only at $level V"
        }
    }
    set sum 0.0
    foreach icp $currents {
        set sum [expr {$sum + $icp}]
    }
    return [dict create gain_error_pct $worst gain_error_out_v $worst_level \
        gain_error_lag_ps $worst_lag zero_charge_fc [expr {1e15 * $zero}] \
        zero_charge_abs_fc [expr {1e15 * abs($zero)}] \
        icp_ua [expr {1e6 * $sum / [llength $currents]}]]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [file join $folder cp_charge.dat]
if {![file readable $path]} {
    error "cp_charge_post: $path is missing"
}
set handle [open $path]
set text [read $handle]
close $handle

dict for {name value} [charge::figures [charge::parse $text]] {
    puts [format "%s = %.6g" $name $value]
}
