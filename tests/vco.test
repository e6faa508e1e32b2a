# ----------------------------------------------------------------------------
# vco.test  --  band search and Leeson parameters of the VCO estimate
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl leeson.tcl]
source [file join $root tcl vco.tcl]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Band b runs at 2.80 GHz - b * 40 MHz; the amplitude tags the band.
proc even_bands {band} {
    list [expr {2.80e9 - $band * 40e6}] "amplitude$band"
}

proc tried {band} {
    lappend ::tried $band
    even_bands $band
}

test search-1 {the highest band at or above 2.5 GHz is kept} -body {
    vco::search even_bands
} -result {7 2520000000.0 amplitude7}

test search-2 {bits are tried from the MSB down, as the calibration does} -body {
    set ::tried {}
    vco::search tried
    set ::tried
} -result {8 4 6 7}

test search-3 {exactly 2.5 GHz keeps the bit} -body {
    proc exact {band} { list [expr {$band <= 5 ? 2.5e9 + (5 - $band) * 1e6 : 2.4e9}] 0.6 }
    lindex [vco::search exact] 0
} -result 5

test search-4 {every band below 2.5 GHz falls back to band 0} -body {
    proc low {band} { list [expr {2.4e9 - $band * 1e6}] 0.7 }
    vco::search low
} -result {0 2400000000.0 0.7}

test search-5 {every band above 2.5 GHz ends at band 15} -body {
    proc high {band} { list [expr {2.9e9 - $band * 1e6}] 0.7 }
    lindex [vco::search high] 0
} -result 15

# ----------------------------------------------------------------------------
# Leeson parameters
# ----------------------------------------------------------------------------
# Slow corner case, 358 K, Rp 362.6 ohm: 4kT/Rp = 5.4525e-23 A^2/Hz, so a
# core noise of 2.8828e-22 A^2/Hz gives F = 1 + 5.287 = 6.287.
test params-1 {noise factor} -body {
    within [vco::noise_factor 2.8828e-22 358.0 362.6] 6.287 2e-4
} -result 1

test params-2 {a noiseless core has F 1} -body {
    within [vco::noise_factor 1e-40 358.0 362.6] 1.0 1e-9
} -result 1

# 0.78 V peak across 362.6 ohm: 0.78^2 / (2 * 362.6) = 0.8390 mW
test params-3 {tank power} -body {
    within [vco::power 0.78 362.6] 0.8390e-3 2e-4
} -result 1

test params-4 {zero amplitude fails} -body {
    vco::power 0.0 362.6
} -returnCodes error -match glob -result {*must be positive*}

# k1 9.250e-16, k0 2.8704e-22 at 2.5365 GHz: 9.250e-16 / (2.8704e-22 + 3.647e-25) = 3.2185 MHz
test params-5 {flicker corner} -body {
    within [vco::flicker_corner {k3 0 k2 0 k1 9.250e-16 k0 2.8704e-22} 2.5365e9] 3.2185e6 1e-4
} -result 1

# F 6.287, Ps 0.839 mW, Q 9.553, corner 3.218 MHz, 358 K and f0 2.5365 GHz
# (slow corner, band 6): 2FkT/Ps = 7.4076e-17, (f0 / 2 Q df)^2 = 17626 and
# 1 + fc/df = 4.218, so -112.59 dBc/Hz at 1 MHz.
test params-6 {hand estimate at 1 MHz} -body {
    set parameters {noise_factor 6.287 power 0.839e-3 f0 2.5365e9 q 9.553 corner 3.218e6}
    expr {abs([vco::dbc $parameters 358.0 1e6] + 112.59) < 0.005}
} -result 1

# The same case without flicker through vco::parameters: -112.59 - 10 log 4.218
test params-7 {parameters from the tank, the noise fit and the amplitude} -body {
    set parameters [vco::parameters 2.5365e9 0.78 {rp 362.6 q 9.553 resonance 2.6e9} \
            {k3 0 k2 0 k1 0 k0 2.8828e-22} 358.0]
    list [within [dict get $parameters noise_factor] 6.287 2e-4] \
        [within [dict get $parameters power] 0.8390e-3 2e-4] [dict get $parameters q] \
        [expr {abs([vco::dbc $parameters 358.0 1e6] + 118.84) < 0.005}]
} -result {1 1 9.553 1}

cleanupTests
