# ----------------------------------------------------------------------------
# loop_post.test  --  whole-loop figures from a synthetic run
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches loop_tran_post.tcl]

# A 60-cycle run sampled every 50 ps: reference edges crossing half supply at
# 10.05 + 20 k ns, reset released at 35 ns, hold falling at 215 ns (after the
# edges at 50 ... 210 ns, so 9 calibration cycles), and a 2.5 GHz LO. The
# feedback is 2 ns late at the first edge after the hold and decays by e
# every decay cycles, so it is inside 100 ps from edge 1 + decay ln 20 (6 for
# 1.5, 12 for 3.5). vctrl settles from +40 mV with a 100 ns constant under a
# 30 mV, 5 GHz ripple; its period mean, taken at the period's middle, is
# inside 5 mV from the period that starts at edge 11 (4.2 mV there, 5.2 mV
# one period earlier).
# Pulse with 100 ps ramps, rising at phase 0 and falling at 10 ns.
proc trapezoid {phase vdd} {
    if {$phase < 0 || $phase > 10.1e-9} {
        return 0.0
    }
    expr {$vdd * min(1.0, $phase / 100e-12, (10.1e-9 - $phase) / 100e-12)}
}

proc synthetic_run {folder {order {ref fb}} {decay 1.5}} {
    set pi [expr {acos(-1)}]
    set vdd 1.2
    set step 50e-12
    set stop 1.2e-6
    set hold_fall 215e-9
    set channel [open [file join $folder loop.dat] w]
    puts $channel " time ref_ck xpll.fb xpll.vctrl lo_p lo_n hold rst_n"
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set cycle [expr {floor(($t - 10e-9) / 20e-9)}]
        set ref [trapezoid [expr {$t - 10e-9 - $cycle * 20e-9}] $vdd]

        # feedback edge error of the reference edge that starts this cycle
        set after [expr {$cycle - 11}]
        set late [expr {$after >= 0 ? 2e-9 * exp(-$after / $decay) : 0.0}]
        set fb [trapezoid [expr {$t - 10e-9 - $cycle * 20e-9 - $late}] $vdd]

        set settle [expr {$t < $hold_fall ? 0.04 : 0.04 * exp(-($t - $hold_fall) / 100e-9)}]
        set vctrl [expr {0.55 + $settle + 0.03 * sin(2 * $pi * 5e9 * $t)}]
        set lo [expr {0.2 * sin(2 * $pi * 2.5e9 * $t)}]
        set hold [expr {$t < $hold_fall ? $vdd : 0.0}]
        set rst [expr {$t < 35e-9 ? 0.0 : $vdd}]
        set columns [dict create ref $ref fb $fb]
        puts $channel [format "%.6e %.4f %.4f %.6f %.6f %.6f %.2f %.2f" $t \
                [dict get $columns [lindex $order 0]] [dict get $columns [lindex $order 1]] \
                $vctrl [expr {1.0 + $lo}] [expr {1.0 - $lo}] $hold $rst]
    }
    close $channel
    set channel [open [file join $folder wall.txt] w]
    puts $channel "1000.0\n1090.0"
    close $channel
}

proc run_post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set text [exec tclsh $::post]
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set folder [makeDirectory loop_post]
synthetic_run $folder
set figures [run_post $folder]

test post-1 {calibration cycles from reset release to the hold edge} -body {
    dict get $figures cal_cycles
} -result 9

test post-2 {lock set by the period means of vctrl} -body {
    dict get $figures lock_cycles
} -result 11

test post-2b {lock set by the feedback edges} -body {
    set slow [makeDirectory loop_post_slow]
    synthetic_run $slow {ref fb} 3.5
    dict get [run_post $slow] lock_cycles
} -result 12

test post-3 {first error is the late feedback, in ns} -body {
    expr {abs([dict get $figures first_error_ns] - 2.0) < 0.01}
} -result 1

test post-4 {LO frequency over the last 20 cycles} -body {
    expr {abs([dict get $figures fout_mhz] - 2500.0) < 0.01}
} -result 1

test post-5 {settled vctrl is the mean, not a ripple sample} -body {
    expr {abs([dict get $figures vctrl_v] - 0.55) < 1e-3}
} -result 1

test post-6 {wall time in minutes} -body {
    dict get $figures wall_min
} -result 1.5

test post-7 {hold error over the first settling cycle} -body {
    expr {abs([dict get $figures hold_error_mv] - 40.0) < 0.5}
} -result 1

test post-8 {swapped reference and feedback columns turn the first error round} -body {
    set swapped [makeDirectory loop_post_swapped]
    synthetic_run $swapped {fb ref}
    expr {[dict get [run_post $swapped] first_error_ns] < 0}
} -result 1

test post-9 {a missing column fails the post} -body {
    set broken [makeDirectory loop_post_broken]
    set channel [open [file join $broken loop.dat] w]
    puts $channel " time ref_ck xpll.fb"
    puts $channel "0 0 0"
    close $channel
    run_post $broken
} -returnCodes error -match glob -result {*header names 3 columns, expected 8*}

test post-10 {no file fails the post} -body {
    run_post [makeDirectory loop_post_empty]
} -returnCodes error -match glob -result {*no readable file*}

removeDirectory loop_post
removeDirectory loop_post_swapped
removeDirectory loop_post_slow
removeDirectory loop_post_broken
removeDirectory loop_post_empty
cleanupTests
