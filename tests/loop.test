# ----------------------------------------------------------------------------
# loop.test  --  loop gain, margin, noise weights and filter
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl loop.tcl]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc sweep {start stop per_decade} {
    set freqs {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend freqs [expr {$start * 10.0 ** ($index / double($per_decade))}]
    }
    return $freqs
}

# Second-order loop, Z = R + 1/(jwC), no delay: |G| = 1 where
# w^2 = (K^2 R^2 + sqrt(K^4 R^4 + 4 K^2 / C^2)) / 2 with K = Icp Kvco / N,
# and the margin is atan(w R C).
proc second_order {} {
    set icp 300e-6
    set kvco 250e6
    set divide 50
    set r 5.6e3
    set c 85e-12
    set freqs [sweep 1e4 1e8 100]
    set gains {}
    foreach f $freqs {
        set w [expr {2 * acos(-1) * $f}]
        lappend gains [loop::gain $icp $kvco $divide 0.0 $f [list $r [expr {-1.0 / ($w * $c)}]]]
    }
    set k [expr {$icp * $kvco / $divide}]
    set x [expr {($k * $k * $r * $r + sqrt($k ** 4 * $r ** 4 + 4 * $k * $k / ($c * $c))) / 2}]
    set w [expr {sqrt($x)}]
    return [list $freqs $gains [expr {$w / (2 * acos(-1))}] [expr {atan($w * $r * $c) * 180 / acos(-1)}]]
}

test loop-1 {second-order loop: crossover and margin} -body {
    lassign [second_order] freqs gains crossover pm
    set result [loop::margin $freqs $gains]
    list [within [dict get $result crossover_hz] $crossover 0.005] [expr {abs([dict get $result pm_deg] - $pm) < 0.2}]
} -result {1 1}

test loop-2 {half-period delay costs 360 f Tref / 2 degrees} -body {
    lassign [second_order] freqs gains crossover pm
    set delayed {}
    foreach f $freqs gain $gains {
        lassign $gain re im
        set angle [expr {-acos(-1) * $f * 20e-9}]
        lappend delayed [list [expr {$re * cos($angle) - $im * sin($angle)}] [expr {$re * sin($angle) + $im * cos($angle)}]]
    }
    set result [loop::margin $freqs $delayed]
    expr {abs([dict get $result pm_deg] - ($pm - 180.0 * $crossover * 20e-9)) < 0.2}
} -result 1

test loop-3 {the gain's own delay matches the explicit one} -body {
    set one [loop::gain 300e-6 250e6 50 20e-9 1e6 {5600 -1000}]
    set two [loop::mul [loop::gain 300e-6 250e6 50 0.0 1e6 {5600 -1000}] \
            [list [expr {cos(acos(-1) * 1e6 * 20e-9)}] [expr {-sin(acos(-1) * 1e6 * 20e-9)}]]]
    list [within [lindex $one 0] [lindex $two 0] 1e-12] [within [lindex $one 1] [lindex $two 1] 1e-12]
} -result {1 1}

test loop-4 {weights: inside the loop the reference is multiplied by N} -body {
    lassign [loop::weights 50 {-1e4 -10}] closed error
    list [within $closed 2500.0 0.001] [expr {$error < 1e-7}]
} -result {1 1}

test loop-5 {weights: outside the loop the VCO is free} -body {
    lassign [loop::weights 50 {-1e-4 -1e-3}] closed error
    list [expr {$closed < 0.01}] [within $error 1.0 0.01]
} -result {1 1}

test loop-6 {filter reduces to R1 + 1/(jwC2) without C1, R2 and C3} -body {
    set z [loop::filter_z 1e6 5.6e3 1e-21 85e-12 0.0 1e-21]
    set w [expr {2 * acos(-1) * 1e6}]
    list [within [lindex $z 0] 5.6e3 1e-6] [within [lindex $z 1] [expr {-1.0 / ($w * 85e-12)}] 1e-6]
} -result {1 1}

test loop-7 {filter is the total capacitance at low frequency} -body {
    set z [loop::filter_z 10.0 5.6e3 0.6e-12 85e-12 1e3 2.5e-12]
    set w [expr {2 * acos(-1) * 10.0}]
    within [expr {sqrt([loop::abs2 $z]) * $w * 88.1e-12}] 1.0 1e-4
} -result 1

test loop-8 {R2 and C3 roll off the high end} -body {
    set high [loop::filter_z 1e9 5.6e3 1e-21 85e-12 1e3 2.5e-12]
    set w [expr {2 * acos(-1) * 1e9}]
    within [expr {sqrt([loop::abs2 $high])}] [expr {5.6e3 / sqrt(1 + ($w * 6.6e3 * 2.5e-12) ** 2)}] 0.05
} -result 1

test loop-9 {a loop below unity from the start fails} -body {
    loop::margin {1e3 1e4} {{-0.5 0} {-0.1 0}}
} -returnCodes error -match glob -result {*below 1 at the lowest*}

cleanupTests
