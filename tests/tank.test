# ----------------------------------------------------------------------------
# tank.test  --  tank resonance, Q and amplitude
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl tank.tcl]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Parallel R, L, C: f0 = 1 / (2 pi sqrt(LC)), Q = R sqrt(C / L).
proc rlc {r l c {start 1.5e9} {stop 3.5e9} {points 401}} {
    set pi [expr {acos(-1)}]
    set freqs {}
    set reals {}
    set imags {}
    for {set index 0} {$index < $points} {incr index} {
        set f [expr {$start + ($stop - $start) * $index / ($points - 1.0)}]
        set w [expr {2 * $pi * $f}]
        set g [expr {1.0 / $r}]
        set b [expr {$w * $c - 1.0 / ($w * $l)}]
        set d [expr {$g * $g + $b * $b}]
        lappend freqs $f
        lappend reals [expr {$g / $d}]
        lappend imags [expr {-$b / $d}]
    }
    return [list $freqs $reals $imags]
}

test tank-1 {2 nH, 2.03 pF, 377 ohm: 2.497 GHz, Q 12} -body {
    set l 2e-9
    set c 2.03e-12
    set r 377.0
    lassign [rlc $r $l $c] freqs reals imags
    set result [tank::resonance $freqs $reals $imags]
    set f0 [expr {1.0 / (2 * acos(-1) * sqrt($l * $c))}]
    list [within [dict get $result f0] $f0 1e-4] [within [dict get $result q] [expr {$r * sqrt($c / $l)}] 0.01] \
        [within [dict get $result rp] $r 0.01]
} -result {1 1 1}

test tank-2 {halving R halves Q} -body {
    lassign [rlc 188.5 2e-9 2.03e-12] freqs reals imags
    within [dict get [tank::resonance $freqs $reals $imags] q] [expr {188.5 * sqrt(2.03e-12 / 2e-9)}] 0.01
} -result 1

test tank-3 {a sweep below resonance fails} -body {
    lassign [rlc 377.0 2e-9 2.03e-12 1.0e9 2.0e9] freqs reals imags
    tank::resonance $freqs $reals $imags
} -returnCodes error -match glob -result {*no resonance*}

test tank-4 {unsorted frequencies fail} -body {
    lassign [rlc 377.0 2e-9 2.03e-12] freqs reals imags
    lset freqs 3 1e9
    tank::resonance $freqs $reals $imags
} -returnCodes error -match glob -result {*not strictly ascending*}

test amplitude-1 {0.8 V peak differential sine} -body {
    set values {}
    for {set index 0} {$index < 500} {incr index} {
        lappend values [expr {0.1 + 0.8 * sin(2 * acos(-1) * $index / 37.0)}]
    }
    within [tank::amplitude $values] 0.8 0.002
} -result 1

test amplitude-2 {no swing fails} -body {
    tank::amplitude [lrepeat 50 0.6]
} -returnCodes error -match glob -result {*no swing*}

cleanupTests
