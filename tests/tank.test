# ----------------------------------------------------------------------------
# tank.test  --  tank loss, Q and resonance at the oscillation frequency
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl tank.tcl]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Differential impedance of 2 nH with a series loss r = 2.618 ohm (Q 12 at
# 2.5 GHz) across c, with an extra conductance g, swept like tank_ac.
proc sweep {c {g 0.0} {start 1.5e9} {stop 4.0e9} {points 1251}} {
    set pi [expr {acos(-1)}]
    set l 2e-9
    set r [expr {2 * $pi * 2.5e9 * $l / 12.0}]
    set freqs {}
    set reals {}
    set imags {}
    for {set index 0} {$index < $points} {incr index} {
        set f [expr {$start + ($stop - $start) * $index / ($points - 1.0)}]
        set w [expr {2 * $pi * $f}]
        set d [expr {$r * $r + $w * $w * $l * $l}]
        set conductance [expr {$r / $d + $g}]
        set susceptance [expr {$w * $c - $w * $l / $d}]
        set m [expr {$conductance ** 2 + $susceptance ** 2}]
        lappend freqs $f
        lappend reals [expr {$conductance / $m}]
        lappend imags [expr {-$susceptance / $m}]
    }
    return [list $freqs $reals $imags]
}

# Pair off: 1.40 pF, resonance 3.0005 GHz, where Rp is 545.7 ohm and Q 14.33.
# Pair biased: 2.03 pF and -4 mS, resonance 2.4891 GHz. At f0 the loss is
# Rp = (r^2 + (w L)^2) / r and Q = w Rp / 2 (C + L (w^2 L^2 - r^2) / (r^2 + w^2 L^2)^2):
# 364.68 ohm and 11.494 at 2.45 GHz, 379.61 ohm and 11.970 at 2.5 GHz.
set off [sweep 1.40e-12]
set biased [sweep 2.03e-12 -4e-3]

test tank-1 {loss and Q at an oscillation 1.6% below the biased resonance} -body {
    set result [tank::at_oscillation 2.45e9 $off $biased]
    list [within [dict get $result rp] 364.68 1e-3] [within [dict get $result q] 11.494 3e-3] \
        [within [dict get $result resonance] 2.4891e9 1e-4]
} -result {1 1 1}

test tank-2 {loss and Q at 2.5 GHz} -body {
    set result [tank::at_oscillation 2.5e9 $off $biased]
    list [within [dict get $result rp] 379.61 1e-3] [within [dict get $result q] 11.970 3e-3]
} -result {1 1}

test tank-3 {an oscillation within 5% of the biased resonance passes} -body {
    format %.4f [tank::check_offset 2.45e9 2.4891e9]
} -result 0.0160

test tank-4 {an oscillation 5.9% below the biased resonance fails} -body {
    set result [tank::at_oscillation 2.35e9 $off $biased]
    tank::check_offset 2.35e9 [dict get $result resonance]
} -returnCodes error -match glob -result {*resonates at 2.4891 GHz, 5.9% from the oscillation at 2.3500 GHz*}

test tank-5 {an oscillation 6.1% above the biased resonance fails} -body {
    tank::check_offset 2.65e9 2.4891e9
} -returnCodes error -match glob -result {*6.1% from the oscillation*}

test tank-6 {f0 outside the sweep fails} -body {
    tank::at_oscillation 4.2e9 $off $biased
} -returnCodes error -match glob -result {*outside the sweep*}

test tank-7 {a pair-off sweep without loss fails} -body {
    tank::at_oscillation 2.45e9 $biased $biased
} -returnCodes error -match glob -result {*has no loss at f0*}

test tank-8 {a biased sweep with no resonance fails} -body {
    tank::at_oscillation 2.45e9 $off [sweep 2.03e-12 -4e-3 2.0e9 2.48e9 241]
} -returnCodes error -match glob -result {*no resonance*}

test tank-9 {unsorted frequencies fail} -body {
    lassign $off freqs reals imags
    lset freqs 3 1e9
    tank::at_oscillation 2.45e9 [list $freqs $reals $imags] $biased
} -returnCodes error -match glob -result {*not strictly ascending*}

test tank-10 {columns of unequal length fail} -body {
    lassign $biased freqs reals imags
    tank::at_oscillation 2.45e9 $off [list $freqs $reals [lrange $imags 1 end]]
} -returnCodes error -match glob -result {*unequal length*}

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
