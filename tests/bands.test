# ----------------------------------------------------------------------------
# bands.test  --  VCO band table figures
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl bands.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Band b at 0.55 V sits at 2.80 GHz - b * 40 MHz and tunes 200 MHz/V, unless
# a band is given its own slope or centre.
proc table_of {{slopes {}} {centres {}}} {
    set bands {}
    set vctrls {}
    set freqs {}
    for {set band 0} {$band < 16} {incr band} {
        set slope [expr {[dict exists $slopes $band] ? [dict get $slopes $band] : 200e6}]
        set centre [expr {[dict exists $centres $band] ? [dict get $centres $band] : 2.80e9 - $band * 40e6}]
        for {set step 0} {$step <= 10} {incr step} {
            set v [expr {0.30 + 0.05 * $step}]
            lappend bands $band
            lappend vctrls $v
            lappend freqs [expr {$centre + $slope * ($v - 0.55)}]
        }
    }
    return [list $bands $vctrls $freqs]
}

proc figures_of {table} {
    lassign $table bands vctrls freqs
    bands::figures [bands::curves $bands $vctrls $freqs]
}

test bands-1 {even bands} -body {
    set fig [figures_of [table_of]]
    list [near [dict get $fig overlap_min] 2.5 1e-9] [near [dict get $fig fmin_ghz] 2.15 1e-9] \
        [near [dict get $fig fmax_ghz] 2.85 1e-9] [near [dict get $fig tune_down_min_mhz] 50 1e-6] \
        [near [dict get $fig tune_up_min_mhz] 50 1e-6] [near [dict get $fig down_over_spacing_min] 1.25 1e-9] \
        [near [dict get $fig kvco_max_mhz_v] 200 1e-6] [near [dict get $fig kvco_min_mhz_v] 200 1e-6]
} -result {1 1 1 1 1 1 1 1}

test bands-2 {narrow band early} -body {
    dict get [figures_of [table_of {3 150e6}]] overlap_min
} -match glob -result 1.87*

test bands-3 {narrow band late} -body {
    dict get [figures_of [table_of {12 150e6}]] overlap_min
} -match glob -result 1.87*

test bands-4 {wide gap early sets overlap and down ratio} -body {
    set centres {}
    for {set band 0} {$band <= 2} {incr band} {
        dict set centres $band [expr {2.82e9 - $band * 40e6}]
    }
    set fig [figures_of [table_of {} $centres]]
    list [near [dict get $fig overlap_min] [expr {100.0 / 60.0}] 1e-9] \
        [near [dict get $fig down_over_spacing_min] [expr {50.0 / 60.0}] 1e-9] \
        [near [dict get $fig spacing_max_mhz] 60 1e-6]
} -result {1 1 1}

test bands-5 {wide gap late sets overlap and down ratio} -body {
    set centres {}
    for {set band 14} {$band <= 15} {incr band} {
        dict set centres $band [expr {2.78e9 - $band * 40e6}]
    }
    set fig [figures_of [table_of {} $centres]]
    list [near [dict get $fig overlap_min] [expr {100.0 / 60.0}] 1e-9] \
        [near [dict get $fig down_over_spacing_min] [expr {50.0 / 60.0}] 1e-9]
} -result {1 1}

test bands-6 {steepest and flattest slope at 2.5 GHz} -body {
    set fig [figures_of [table_of {7 300e6 8 160e6}]]
    list [near [dict get $fig kvco_max_mhz_v] 300 1e-6] [near [dict get $fig kvco_min_mhz_v] 160 1e-6]
} -result {1 1}

test bands-7 {bands out of order fail} -body {
    figures_of [table_of {} {5 2.70e9}]
} -returnCodes error -match glob -result {*band 5 is not below band 4*}

test bands-8 {a band falling with vctrl fails} -body {
    figures_of [table_of {4 -200e6}]
} -returnCodes error -match glob -result {*band 4 does not rise*}

test bands-9 {a missing band fails} -body {
    lassign [table_of] bands vctrls freqs
    bands::curves [lrange $bands 0 end-11] [lrange $vctrls 0 end-11] [lrange $freqs 0 end-11]
} -returnCodes error -match glob -result {*band 15 is missing}

test bands-10 {a short sweep fails} -body {
    lassign [table_of] bands vctrls freqs
    bands::curves [lrange $bands 0 end-1] [lrange $vctrls 0 end-1] [lrange $freqs 0 end-1]
} -returnCodes error -match glob -result {*band 15 is not swept*}

test bands-11 {no band at 2.5 GHz fails} -body {
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        dict set centres $band [expr {3.6e9 - $band * 40e6}]
    }
    figures_of [table_of {} $centres]
} -returnCodes error -match glob -result {*no band passes*}

# ----------------------------------------------------------------------------
# Tuning of one band
# ----------------------------------------------------------------------------
# One band from 2.445 GHz at 0.30 V, rising by the given slope (MHz/V) in
# each 50 mV segment.
proc band_of {slopes {start 2.445e9}} {
    set vctrls {0.30}
    set freqs [list $start]
    set f $start
    set step 0
    foreach slope $slopes {
        incr step
        set f [expr {$f + $slope * 1e6 * 0.05}]
        lappend vctrls [expr {0.30 + 0.05 * $step}]
        lappend freqs $f
    }
    return [list $vctrls $freqs]
}

# 2.4925 GHz at 0.55 V and 250 MHz/V up to 0.60 V, so 2.5 GHz at 0.58 V.
test tuning-1 {local Kvco where the band passes 2.5 GHz} -body {
    set tuning [bands::tuning {*}[band_of {150 150 200 200 250 250 300 250 200 150}]]
    list [near [dict get $tuning vctrl] 0.58 1e-9] [near [dict get $tuning kvco] 250e6 1e-3] \
        [near [dict get $tuning kvco_max] 300e6 1e-3]
} -result {1 1 1}

test tuning-2 {the steepest segment early is found too} -body {
    set tuning [bands::tuning {*}[band_of {300 150 200 200 250 250 250 250 200 150} 2.4375e9]]
    list [near [dict get $tuning vctrl] 0.58 1e-9] [near [dict get $tuning kvco_max] 300e6 1e-3]
} -result {1 1}

test tuning-3 {a band that misses 2.5 GHz fails} -body {
    bands::tuning {*}[band_of {150 150 200 200 250 250 300 250 200 150} 2.3e9]
} -returnCodes error -match glob -result {*does not pass 2.5 GHz*}

test tuning-4 {a band that falls at one step fails} -body {
    bands::tuning {*}[band_of {150 150 200 -200 250 250 300 250 200 150}]
} -returnCodes error -match glob -result {*does not rise with vctrl at 0.5 V}

test tuning-5 {a curve short of 0.80 V fails} -body {
    lassign [band_of {150 150 200 200 250 250 300 250 200 150}] vctrls freqs
    bands::tuning [lrange $vctrls 0 end-1] [lrange $freqs 0 end-1]
} -returnCodes error -match glob -result {*not swept from 0.30 to 0.80 V}

cleanupTests
