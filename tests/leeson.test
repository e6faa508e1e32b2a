# ----------------------------------------------------------------------------
# leeson.test  --  noise fit, VCO estimate and jitter integral
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl leeson.tcl]
source [file join $root tcl jitter.tcl]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Synthetic spectrum: 1 kHz to 1 GHz, 10 points a decade, k3 = 1e6, k2 = 10,
# floor 1e-15, with an optional seeded relative scatter.
proc synthetic {{scatter 0.0} {seed 7}} {
    expr {srand($seed)}
    set freqs {}
    set values {}
    for {set index 0} {$index <= 60} {incr index} {
        set f [expr {10.0 ** (3 + $index / 10.0)}]
        set s [expr {1e6 / $f ** 3 + 10.0 / $f ** 2 + 1e-15}]
        lappend freqs $f
        lappend values [expr {$s * (1.0 + $scatter * (2.0 * rand() - 1.0))}]
    }
    return [list $freqs $values]
}

proc terms_ok {fit} {
    set ok [list [within [dict get $fit k3] 1e6 0.02] [within [dict get $fit k2] 10.0 0.02] \
            [within [dict get $fit k0] 1e-15 0.02]]
    # k1 is zero in the spectrum, so its term must stay under 2% at every offset.
    set worst 0.0
    for {set index 0} {$index <= 60} {incr index} {
        set f [expr {10.0 ** (3 + $index / 10.0)}]
        set s [expr {1e6 / $f ** 3 + 10.0 / $f ** 2 + 1e-15}]
        set worst [expr {max($worst, [dict get $fit k1] / $f / $s)}]
    }
    lappend ok [expr {$worst < 0.02}]
    return $ok
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
test fit-1 {synthetic spectrum: each term within 2%} -body {
    lassign [synthetic] freqs values
    terms_ok [leeson::fit $freqs $values]
} -result {1 1 1 1}

test fit-2 {synthetic spectrum with 1% scatter: each term within 2%} -body {
    lassign [synthetic 0.01] freqs values
    terms_ok [leeson::fit $freqs $values]
} -result {1 1 1 1}

test fit-3 {a 1/f term is found, not folded into its neighbours} -body {
    set freqs {}
    set values {}
    for {set index 0} {$index <= 40} {incr index} {
        set f [expr {10.0 ** (3 + $index / 5.0)}]
        lappend freqs $f
        lappend values [expr {1e-9 / $f + 1e-16}]
    }
    set fit [leeson::fit $freqs $values]
    list [within [dict get $fit k1] 1e-9 0.02] [within [dict get $fit k0] 1e-16 0.02] \
        [expr {[dict get $fit k3] < 1e-3 * 1e-9 * 1e3 * 1e3}]
} -result {1 1 1}

test fit-4 {the evaluated fit reproduces the spectrum} -body {
    lassign [synthetic] freqs values
    set fit [leeson::fit $freqs $values]
    within [leeson::evaluate $fit 1e6] [expr {1e6 / 1e18 + 10.0 / 1e12 + 1e-15}] 0.01
} -result 1

test fit-5 {a missing column fails} -body {
    table::parse "1e3 1e-3\n1e4\n" 2
} -returnCodes error -match glob -result {*has 1 fields, expected 2}

test fit-6 {NaN in the spectrum fails} -body {
    lassign [synthetic] freqs values
    lset values 10 NaN
    leeson::fit $freqs $values
} -returnCodes error -match glob -result {*not a finite number*}

test fit-7 {a negative frequency fails} -body {
    lassign [synthetic] freqs values
    lset freqs 0 -1e3
    leeson::fit $freqs $values
} -returnCodes error -match glob -result {*is not positive}

test fit-8 {unsorted frequencies fail} -body {
    lassign [synthetic] freqs values
    set swap [lindex $freqs 5]
    lset freqs 5 [lindex $freqs 6]
    lset freqs 6 $swap
    leeson::fit $freqs $values
} -returnCodes error -match glob -result {*not strictly ascending*}

test fit-9 {too few points fail} -body {
    lassign [synthetic] freqs values
    leeson::fit [lrange $freqs 0 4] [lrange $values 0 4]
} -returnCodes error -match glob -result {*too few points*}

test fit-10 {a negative density fails} -body {
    lassign [synthetic] freqs values
    lset values 20 -1e-12
    leeson::fit $freqs $values
} -returnCodes error -match glob -result {*not positive}

test fit-11 {columns of unequal length fail} -body {
    lassign [synthetic] freqs values
    leeson::fit $freqs [lrange $values 1 end]
} -returnCodes error -match glob -result {*differ in length*}

# Garbled spectra: the synthetic values reversed and shuffled. Each misses
# its best fit by about 119 dB at its worst point.
test fit-12 {the reversed synthetic spectrum fails} -body {
    lassign [synthetic] freqs values
    leeson::fit $freqs [lreverse $values]
} -returnCodes error -match glob -result {*the fit misses the spectrum by * dB*not of the form*}

test fit-13 {the shuffled synthetic spectrum fails} -body {
    lassign [synthetic] freqs values
    expr {srand(11)}
    for {set index [expr {[llength $values] - 1}]} {$index > 0} {incr index -1} {
        set other [expr {int(rand() * ($index + 1))}]
        set swap [lindex $values $index]
        lset values $index [lindex $values $other]
        lset values $other $swap
    }
    leeson::fit $freqs $values
} -returnCodes error -match glob -result {*the fit misses the spectrum by * dB*}

# Single points 3 dB up at 4 kHz, 2.5 dB down at 1.26 MHz and 3.5 dB up at
# 50 MHz, as a measured spectrum has them. The worst point misses by 3.4 dB.
test fit-14 {single points a few dB off pass} -body {
    lassign [synthetic] freqs values
    foreach {index db} {6 3.0 31 -2.5 47 3.5} {
        lset values $index [expr {[lindex $values $index] * 10.0 ** ($db / 10.0)}]
    }
    set fit [leeson::fit $freqs $values]
    list [within [dict get $fit k3] 1e6 0.10] [within [dict get $fit k2] 10.0 0.10] \
        [within [dict get $fit k0] 1e-15 0.10] [expr {[dict get $fit worst_db] < 4.0}]
} -result {1 1 1 1}

test fit-15 {the worst point is reported in dB} -body {
    lassign [synthetic] freqs values
    lset values 30 [expr {[lindex $values 30] * 2.0}]
    set fit [leeson::fit $freqs $values]
    expr {[dict get $fit worst_db] > 2.0 && [dict get $fit worst_db] < 3.02}
} -result 1

# ----------------------------------------------------------------------------
# VCO estimate
# ----------------------------------------------------------------------------
# F 3, 358 K, Ps = 0.64 / (2 * 377) W, 2.5 GHz, Q 10, no flicker, 1 MHz:
# 2 F k T / Ps = 3.4945e-17 and (f0 / 2 Q df)^2 = 15625, so -122.63 dBc/Hz.
test vco-1 {Leeson form at the slow corner} -body {
    set value [leeson::vco_dbc 3.0 358.15 [expr {0.64 / (2 * 377.0)}] 2.5e9 10.0 0.0 1e6]
    expr {abs($value + 122.63) < 0.02}
} -result 1

test vco-2 {a flicker corner at the offset adds 3 dB} -body {
    set flat [leeson::vco_dbc 3.0 300.0 1e-3 2.5e9 10.0 0.0 1e6]
    set bent [leeson::vco_dbc 3.0 300.0 1e-3 2.5e9 10.0 1e6 1e6]
    expr {abs($bent - $flat - 10.0 * log10(2.0)) < 1e-9}
} -result 1

test vco-3 {a doubled Q is 6 dB better close in} -body {
    set low [leeson::vco_dbc 3.0 300.0 1e-3 2.5e9 10.0 0.0 1e5]
    set high [leeson::vco_dbc 3.0 300.0 1e-3 2.5e9 20.0 0.0 1e5]
    expr {abs($low - $high - 6.02) < 0.01}
} -result 1

test vco-4 {zero power fails} -body {
    leeson::vco_dbc 3.0 300.0 0.0 2.5e9 10.0 0.0 1e6
} -returnCodes error -match glob -result {*Ps must be positive*}

# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------
# Flat -100 dBc/Hz over 10 kHz to 10 MHz at 2.5 GHz:
# sqrt(2 * 1e-10 * 9.99e6) / (2 pi 2.5e9) = 2.8445 ps.
test jitter-1 {flat phase noise} -body {
    set value [jitter::rms {1e3 1e8} {-100 -100} 2.5e9 1e4 1e7]
    within $value 2.8445e-12 1e-3
} -result 1

# -100 dBc/Hz at 1 MHz falling 20 dB a decade:
# sqrt(2 * 100 * (1e-4 - 1e-7)) / (2 pi 2.5e9) = 8.9961 ps.
test jitter-2 {1/f^2 phase noise} -body {
    set value [jitter::rms {1e3 1e6 1e9} {-40 -100 -160} 2.5e9 1e4 1e7]
    within $value 8.9961e-12 1e-3
} -result 1

test jitter-3 {a curve short of the band fails} -body {
    jitter::rms {1e5 1e8} {-100 -100} 2.5e9 1e4 1e7
} -returnCodes error -match glob -result {*does not span*}

test jitter-4 {unsorted offsets fail} -body {
    jitter::rms {1e3 1e6 1e5 1e9} {-100 -100 -100 -100} 2.5e9 1e4 1e7
} -returnCodes error -match glob -result {*not strictly ascending*}

cleanupTests
