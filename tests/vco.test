# ----------------------------------------------------------------------------
# vco.test  --  band search of the VCO estimate
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl vco.tcl]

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

cleanupTests
