# ----------------------------------------------------------------------------
# charge.test  --  pump charge post script on written records
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Records of an ideal 300 uA pump at three output voltages, with the
# zero-error charge set per voltage and single charges replaced by
# overrides keyed "OUT LAG".
proc records {{zero {0 0 0}} {overrides {}}} {
    set lines {}
    foreach out {0.3 0.55 0.8} offset $zero {
        foreach step {0 100 -100 400 -400 1000 -1000} {
            set value [expr {300e-6 * $step * 1e-12 + $offset}]
            if {[dict exists $overrides "$out $step"]} {
                set value [dict get $overrides "$out $step"]
            }
            lappend lines [format "charge %s %d %.6g %.6g" $out $step [expr {$step * 1e-12}] $value]
        }
        lappend lines "charge $out 30 3e-11 9e-15"
        lappend lines "current $out 4000 0.0003"
        lappend lines "current $out -4000 -0.0003"
    }
    return [join $lines \n]
}

# Runs the post script on the given text and returns its figures as a dict.
proc post {text} {
    set folder [makeDirectory charge_case]
    set handle [open [file join $folder cp_charge.dat] w]
    puts -nonewline $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    try {
        set output [exec tclsh [file join $::root benches cp_charge_post.tcl]]
    } finally {
        removeDirectory charge_case
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc near {a b} {
    expr {abs($a - $b) < 1e-6 * max(1.0, abs($b))}
}

test charge-1 {an ideal pump has no gain error and no zero-error charge} -body {
    set figures [post [records]]
    list [near [dict get $figures gain_error_pct] 0] \
        [near [dict get $figures zero_charge_fc] 0] \
        [near [dict get $figures icp_ua] 300]
} -result {1 1 1}

test charge-2 {a charge 20% low at -100 ps is the worst case} -body {
    set figures [post [records {0 0 0} {"0.55 -100" -24e-15}]]
    list [near [dict get $figures gain_error_pct] 20] \
        [dict get $figures gain_error_lag_ps] [dict get $figures gain_error_out_v]
} -result {1 -100 0.55}

test charge-3 {the 30 ps case is outside the gain window} -body {
    set figures [post [string map {"9e-15" "18e-15"} [records]]]
    near [dict get $figures gain_error_pct] 0
} -result 1

test charge-4 {zero-error charge of largest magnitude, sign kept, first voltage} -body {
    set figures [post [records {-2e-15 1e-15 0}]]
    list [near [dict get $figures zero_charge_fc] -2] [near [dict get $figures zero_charge_abs_fc] 2]
} -result {1 1}

test charge-5 {zero-error charge of largest magnitude, sign kept, last voltage} -body {
    set figures [post [records {1e-15 0 -2e-15}]]
    list [near [dict get $figures zero_charge_fc] -2] [near [dict get $figures zero_charge_abs_fc] 2]
} -result {1 1}

test charge-6 {worst gain error at the first of two voltages} -body {
    set figures [post [records {0 0 0} {"0.3 400" 108e-15 "0.8 1000" 285e-15}]]
    list [near [dict get $figures gain_error_pct] 10] [dict get $figures gain_error_out_v]
} -result {1 0.3}

test charge-7 {worst gain error at the second of two voltages} -body {
    set figures [post [records {0 0 0} {"0.3 400" 114e-15 "0.8 1000" 270e-15}]]
    list [near [dict get $figures gain_error_pct] 10] [dict get $figures gain_error_out_v]
} -result {1 0.8}

test charge-8 {a down current of the wrong sign fails} -body {
    post [string map {"current 0.3 -4000 -0.0003" "current 0.3 -4000 0.0003"} [records]]
} -returnCodes error -match glob -result {*sign is wrong at 0.300 V*}

test charge-9 {a garbled record fails} -body {
    post [string map {"charge 0.55 400 4e-10" "charge 0.55 400 x4e-10"} [records]]
} -returnCodes error -match glob -result {*no number*}

test charge-10 {a missing output voltage fails} -body {
    post [join [lsearch -all -inline -not [split [records] \n] "* 0.8 *"] \n]
} -returnCodes error -match glob -result {*2 output voltages, 3 expected*}

test charge-11 {a missing zero-error case fails} -body {
    post [join [lsearch -all -inline -not [split [records] \n] "charge 0.55 0 *"] \n]
} -returnCodes error -match glob -result {*no zero-error case at 0.550 V*}

test charge-12 {a feedback edge away from its case fails} -body {
    post [string map {"charge 0.3 400 4e-10" "charge 0.3 400 4.2e-10"} [records]]
} -returnCodes error -match glob -result {*at the 400 ps case*}

test charge-13 {a missing record file fails} -body {
    set folder [makeDirectory charge_empty]
    set ::env(SIGNOFF_DIR) $folder
    try {
        exec tclsh [file join $::root benches cp_charge_post.tcl]
    } finally {
        removeDirectory charge_empty
    }
} -returnCodes error -match glob -result {*cp_charge.dat is missing*}

cleanupTests
