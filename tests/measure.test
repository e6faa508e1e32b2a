# ----------------------------------------------------------------------------
# measure.test  --  edges, frequency, lock, mismatch, margin, spur
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc sine {frequency step duration {amplitude 1.0} {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set count [expr {int(round($duration / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $t)}]
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
test table-1 {a clean table reads into columns} -body {
    table::parse "# t v\n0 1\n1e-9 2.5\n" 2
} -result {{0.0 1e-9} {1.0 2.5}}

test table-2 {a missing file fails} -body {
    table::read /nonexistent/bands.dat 3
} -returnCodes error -match glob -result {table: no readable file*}

test table-3 {a missing column fails} -body {
    table::parse "0 1 2\n1 2\n" 3
} -returnCodes error -match glob -result {*line 2 has 2 fields, expected 3}

test table-4 {NaN fails} -body {
    table::parse "0 1\n1 nan\n" 2
} -returnCodes error -match glob -result {*not a finite number: nan}

test table-5 {an empty table fails} -body {
    table::parse "# only a comment\n" 2
} -returnCodes error -match glob -result {*holds no data}

test table-6 {unsorted axis fails} -body {
    table::ascending {1 2 2.5 2.4} frequency
} -returnCodes error -match glob -result {*not strictly ascending at 2.4}

# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------
test crossings-1 {rising and falling edges of a 30% pulse are told apart} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 11}
    set values {0 1 1 1 0 0 0 0 0 0 1 1}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {{0.5 9.5} 3.5}

test crossings-2 {an unknown edge name fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test frequency-1 {2.5 GHz sine sampled at 20 ps} -body {
    lassign [sine 2.5e9 20e-12 400e-9] times values
    set f [measure::frequency [measure::crossings $times $values 0.0 rise]]
    near $f 2.5e9 2.5e3
} -result 1

test frequency-2 {a window keeps only its edges} -body {
    lassign [sine 1e9 10e-12 100e-9] times values
    set edges [measure::window [measure::crossings $times $values 0.0 rise] 20e-9 60e-9]
    list [llength $edges] [near [measure::frequency $edges] 1e9 1e3]
} -result {40 1}

test frequency-3 {one edge is not a frequency} -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {*two edges or more*}

# ----------------------------------------------------------------------------
# Period means and lock
# ----------------------------------------------------------------------------
test means-1 {a ramp averages to its midpoint in each period} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {0.3 + 0.01 * $index}]
    }
    set means [measure::period_means $times $values {10e-9 30e-9 70e-9}]
    list [near [lindex $means 0] 0.5 1e-9] [near [lindex $means 1] 0.8 1e-9]
} -result {1 1}

test means-2 {an edge outside the waveform fails} -body {
    measure::period_means {0 1 2} {0 0 0} {0.5 3}
} -returnCodes error -match glob -result {*outside the waveform}

# A settling control voltage with a 50 mV, 5 GHz ripple whose phase drifts by
# 50 ps over the run. The period means fall inside 5 mV of the final value at
# period 15 (0.1 V exp(-t/100 ns) reaches 5 mV at 299.6 ns, and a period
# mean sits at its middle), so lock is the 16th edge. The feedback error
# decays as error0 exp(-k/decay).
proc settling_case {error0 decay} {
    set pi [expr {acos(-1)}]
    set period 20e-9
    set first 10e-9
    set step 10e-12
    set stop [expr {$first + 60 * $period}]
    set times {}
    set vctrl {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set drift [expr {50e-12 * $t / $stop}]
        set settle [expr {$t < $first ? 0.1 : 0.1 * exp(-($t - $first) / 100e-9)}]
        lappend times $t
        lappend vctrl [expr {0.55 + $settle + 0.05 * sin(2 * $pi * 5e9 * ($t + $drift))}]
    }
    set ref {}
    set fb {}
    for {set k 0} {$k < 60} {incr k} {
        set edge [expr {$first + $k * $period}]
        lappend ref $edge
        lappend fb [expr {$edge + $error0 * exp(-$k / $decay) * ($k % 2 ? -1 : 1)}]
    }
    return [list $ref $fb $times $vctrl]
}

test lock-1 {ripple on vctrl does not move the lock edge (period means)} -body {
    lassign [settling_case 2e-9 2.5] ref fb times vctrl
    set result [measure::lock_cycle $ref $fb $times $vctrl 5e-9]
    list [dict get $result cycles] [dict get $result locked] [near [dict get $result final] 0.55 1e-3]
} -result {16 1 1}

test lock-2 {slow phase settling sets the lock edge} -body {
    lassign [settling_case 3e-9 7.0] ref fb times vctrl
    dict get [measure::lock_cycle $ref $fb $times $vctrl 5e-9] cycles
} -result 25

test lock-3 {first error keeps its sign} -body {
    lassign [settling_case -2e-9 2.5] ref fb times vctrl
    near [dict get [measure::lock_cycle $ref $fb $times $vctrl 5e-9] first_error] -2e-9 1e-15
} -result 1

test lock-4 {no feedback edge fails} -body {
    lassign [settling_case 2e-9 2.5] ref fb times vctrl
    measure::lock_cycle $ref {} $times $vctrl 5e-9
} -returnCodes error -match glob -result {*no feedback edge}

test lock-5 {an unsettled run reports no lock} -body {
    set times {}
    set vctrl {}
    for {set index 0} {$index <= 2000} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend vctrl [expr {0.3 + 0.001 * $index}]
    }
    set ref {}
    for {set k 0} {$k < 90} {incr k} {
        lappend ref [expr {10e-9 + $k * 20e-9}]
    }
    dict get [measure::lock_cycle $ref $ref $times $vctrl 0] locked
} -result 0

# ----------------------------------------------------------------------------
# Pump mismatch
# ----------------------------------------------------------------------------
test mismatch-1 {worst point first} -body {
    near [measure::mismatch {0.3 0.55 0.8} {310e-6 300e-6 300e-6} {290e-6 301e-6 299e-6}] 6.6667 1e-3
} -result 1

test mismatch-2 {worst point last, down above up} -body {
    near [measure::mismatch {0.3 0.55 0.8} {300e-6 300e-6 290e-6} {301e-6 300e-6 310e-6}] 6.6667 1e-3
} -result 1

test mismatch-3 {a dead pump fails} -body {
    measure::mismatch {0.3 0.8} {300e-6 0} {300e-6 300e-6}
} -returnCodes error -match glob -result {*not positive*}

test mismatch-4 {unequal columns fail} -body {
    measure::mismatch {0.3 0.8} {300e-6} {300e-6 300e-6}
} -returnCodes error -match glob -result {*unequal length*}

# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------
# T = 1000 / ((1 + s/p1)(1 + s/p2)); |T| = 1 solves a quadratic in f^2.
proc two_pole {sign} {
    set p1 1e3
    set p2 1e6
    set freqs {}
    set reals {}
    set imags {}
    for {set index 0} {$index <= 120} {incr index} {
        set f [expr {10.0 ** (1 + $index / 20.0)}]
        set a [expr {1.0 - $f * $f / ($p1 * $p2)}]
        set b [expr {$f / $p1 + $f / $p2}]
        set scale [expr {$sign * 1000.0 / ($a * $a + $b * $b)}]
        lappend freqs $f
        lappend reals [expr {$scale * $a}]
        lappend imags [expr {-$scale * $b}]
    }
    set qa [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set qb [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set qc [expr {1.0 - 1e6}]
    set u [expr {(-$qb + sqrt($qb * $qb - 4 * $qa * $qc)) / (2 * $qa)}]
    set crossover [expr {sqrt($u)}]
    set pm [expr {180.0 - (atan($crossover / $p1) + atan($crossover / $p2)) * 180.0 / acos(-1)}]
    return [list $freqs $reals $imags $crossover $pm]
}

test margin-1 {two-pole loop} -body {
    lassign [two_pole 1] freqs reals imags crossover pm
    set result [measure::phase_margin $freqs $reals $imags]
    list [near [dict get $result pm_deg] $pm 0.5] [near [dict get $result crossover_hz] $crossover [expr {0.02 * $crossover}]]
} -result {1 1}

test margin-2 {a loop gain of the wrong sign fails} -body {
    lassign [two_pole -1] freqs reals imags
    measure::phase_margin $freqs $reals $imags
} -returnCodes error -match glob -result {*sign is wrong}

test margin-3 {a loop that never reaches unity fails} -body {
    lassign [two_pole 1] freqs reals imags
    measure::phase_margin [lrange $freqs 0 40] [lrange $reals 0 40] [lrange $imags 0 40]
} -returnCodes error -match glob -result {*never falls to 1*}

test margin-4 {unsorted frequencies fail} -body {
    measure::phase_margin {1 3 2} {10 5 1} {0 -1 -1}
} -returnCodes error -match glob -result {*not strictly ascending*}

# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
# Phase modulation of index 0.002 gives sidebands at J1/J0 = -60.0 dBc.
proc modulated {beta extra_offset extra_amplitude} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 20000} {incr index} {
        set t [expr {$index * 20e-12}]
        lappend times $t
        lappend values [expr {sin(2 * $pi * 2.5e9 * $t + $beta * sin(2 * $pi * 50e6 * $t)) \
                + $extra_amplitude * sin(2 * $pi * (2.5e9 + $extra_offset) * $t)}]
    }
    return [list $times $values]
}

test spur-1 {phase-modulated carrier at -60 dBc} -body {
    lassign [modulated 0.002 0 0] times values
    near [measure::spur $times $values 2.5e9 50e6 0 400e-9] -60.0 0.2
} -result 1

test spur-2 {larger upper sideband is taken} -body {
    lassign [modulated 0.0 50e6 0.01] times values
    near [measure::spur $times $values 2.5e9 50e6 0 400e-9] -40.0 0.2
} -result 1

test spur-3 {larger lower sideband is taken} -body {
    lassign [modulated 0.0 -50e6 0.01] times values
    near [measure::spur $times $values 2.5e9 50e6 0 400e-9] -40.0 0.2
} -result 1

test spur-4 {an empty window fails} -body {
    lassign [modulated 0.002 0 0] times values
    measure::spur $times $values 2.5e9 50e6 500e-9 600e-9
} -returnCodes error -match glob -result {*no samples*}

cleanupTests
