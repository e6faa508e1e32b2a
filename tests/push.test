# ----------------------------------------------------------------------------
# push.test  --  pushing from the FM of a supply tone
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl push.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Rising edges of a carrier f0 + deviation sin(w (t - t0) + lag), found by
# Newton steps on its phase
proc fm_edges {f0 deviation tone t0 lag duration} {
    set omega [expr {2.0 * acos(-1) * $tone}]
    set edges {}
    set t [expr {0.5 / $f0}]
    for {set cycle 1} {$cycle < $f0 * $duration} {incr cycle} {
        for {set step 0} {$step < 6} {incr step} {
            set phase [expr {$f0 * $t - $deviation / $omega * (cos($omega * ($t - $t0) + $lag) - cos($lag))}]
            set freq [expr {$f0 + $deviation * sin($omega * ($t - $t0) + $lag)}]
            set t [expr {$t - ($phase - $cycle) / $freq}]
        }
        lappend edges $t
    }
    return $edges
}

# Differential sine of the carrier sampled every step, for the post script
proc fm_wave {path f0 deviation tone t0 duration step} {
    set omega [expr {2.0 * acos(-1) * $tone}]
    set channel [open $path w]
    set count [expr {int($duration / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set phase [expr {$f0 * $t - $deviation / $omega * (cos($omega * ($t - $t0)) - 1.0)}]
        puts $channel [format "%.6e %.6e" $t [expr {sin(2.0 * acos(-1) * $phase)}]]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test push-1 {a tone in phase with the supply gives its deviation per volt} -body {
    set edges [fm_edges 2.5e9 2e6 50e6 40e-9 0.0 180e-9]
    set result [push::at_tone $edges 50e6 40e-9 0.01 100e-9 180e-9]
    list [near [dict get $result pushing] 200.0 0.5] \
        [near [dict get $result quadrature] 0.0 0.5] \
        [near [dict get $result mean_mhz] 2500.0 0.01]
} -result {1 1 1}

test push-2 {a lagging tone of falling frequency keeps its size and sign} -body {
    set edges [fm_edges 2.5e9 -1e6 50e6 40e-9 -0.6 180e-9]
    set result [push::at_tone $edges 50e6 40e-9 0.01 100e-9 180e-9]
    list [near [dict get $result pushing] -100.0 0.5] \
        [near [dict get $result in_phase] [expr {-100.0 * cos(0.6)}] 0.5] \
        [near [dict get $result quadrature] [expr {100.0 * sin(0.6)}] 0.5]
} -result {1 1 1}

test push-3 {a steady carrier has no pushing} -body {
    set edges [fm_edges 2.5e9 0.0 50e6 40e-9 0.0 180e-9]
    near [dict get [push::at_tone $edges 50e6 40e-9 0.01 100e-9 180e-9] pushing] 0.0 0.01
} -result 1

test push-4 {a fit of sine, cosine and a ramp recovers each} -body {
    set times {}
    set freqs {}
    for {set index 0} {$index < 200} {incr index} {
        set t [expr {$index * 0.5e-9}]
        lappend times $t
        lappend freqs [expr {1e9 + 3e14 * $t + 5e5 * sin(2 * acos(-1) * 50e6 * $t) \
            - 2e5 * cos(2 * acos(-1) * 50e6 * $t)}]
    }
    set fit [push::tone_fit $times $freqs 50e6 0.0]
    list [near [dict get $fit in_phase] 5e5 1.0] [near [dict get $fit quadrature] -2e5 1.0] \
        [near [dict get $fit slope] 3e14 1e9]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
test push-5 {a lost edge fails} -body {
    set edges [fm_edges 2.5e9 2e6 50e6 40e-9 0.0 180e-9]
    set edges [lreplace $edges 300 300]
    push::at_tone $edges 50e6 40e-9 0.01 100e-9 180e-9
} -returnCodes error -match glob -result {push: a period of * strays from the median*}

test push-6 {a window shorter than two tone cycles fails} -body {
    set edges [fm_edges 2.5e9 2e6 50e6 40e-9 0.0 180e-9]
    push::at_tone $edges 50e6 40e-9 0.01 100e-9 130e-9
} -returnCodes error -match glob -result {push: the window holds 1.* tone cycles*}

test push-7 {edges out of order fail} -body {
    push::instantaneous {1e-9 2e-9 1.5e-9 3e-9}
} -returnCodes error -match glob -result {push: edges are not in time order*}

test push-8 {a zero tone amplitude fails} -body {
    push::at_tone {1e-9 2e-9 3e-9} 50e6 0 0 0 1
} -returnCodes error -result {push: the tone amplitude must be positive, got 0}

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
proc post_folder {} {
    set folder [makeDirectory push_post]
    set channel [open [file join $folder tone.dat] w]
    puts $channel "50e6 40e-9 0.01 100e-9 180e-9"
    close $channel
    fm_wave [file join $folder ripple.dat] 2.5e9 -1.5e6 50e6 40e-9 180e-9 10e-12
    fm_wave [file join $folder ripple_held.dat] 2.5e9 0.5e6 50e6 40e-9 180e-9 10e-12
    return $folder
}

test push-post-1 {the post script prints both figures from written waves} -body {
    set ::env(SIGNOFF_DIR) [post_folder]
    set text [exec tclsh [file join $root benches vco_push_post.tcl]]
    regexp -line {^pushing_50m_mhz_v = (\S+)$} $text -> whole
    regexp -line {^core_50m_mhz_v = (\S+)$} $text -> core
    list [near $whole -150.0 1.0] [near $core 50.0 1.0]
} -cleanup {
    removeDirectory push_post
} -result {1 1}

test push-post-2 {a garbled wave fails} -body {
    set folder [post_folder]
    set channel [open [file join $folder ripple.dat] a]
    puts $channel "1.9e-7 nan"
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches vco_push_post.tcl]
} -cleanup {
    removeDirectory push_post
} -returnCodes error -match glob -result {*not a finite number: nan*}

cleanupTests
