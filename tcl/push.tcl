# ----------------------------------------------------------------------------
# push.tcl  --  supply pushing from the FM of a supply tone
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] leeson.tcl]

namespace eval push {
    variable least_cycles 2.0
    variable period_spread 0.2
}

# ----------------------------------------------------------------------------
# Instantaneous frequency
# ----------------------------------------------------------------------------
# One sample a period, at the middle of the period between two edges.
proc push::instantaneous {edges} {
    set count [llength $edges]
    if {$count < 3} {
        error "push: the frequency needs three edges or more, got $count"
    }
    set times {}
    set freqs {}
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        if {$t1 <= $t0} {
            error "push: edges are not in time order at $t1"
        }
        lappend times [expr {($t0 + $t1) / 2.0}]
        lappend freqs [expr {1.0 / ($t1 - $t0)}]
    }
    return [list $times $freqs]
}

# Periods that stray from the median by more than period_spread come from a
# lost or doubled edge, not from the tone, so they fail the fit.
proc push::check_spread {freqs} {
    variable period_spread
    set sorted [lsort -real $freqs]
    set median [lindex $sorted [expr {[llength $sorted] / 2}]]
    foreach f $freqs {
        if {abs($f - $median) > $period_spread * $median} {
            error "push: a period of [format %.4g $f] Hz strays from the median [format %.4g $median] Hz"
        }
    }
    return $median
}

# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------
# Fits f(t) = mean + slope (t - tm) + a sin(w (t - t0)) + b cos(w (t - t0)),
# where t0 is the start of the supply tone, so a is the part in phase with
# it. The slope takes up what is left of the settling.
proc push::tone_fit {times freqs tone t0} {
    variable least_cycles
    if {[llength $times] != [llength $freqs]} {
        error "push: [llength $times] times against [llength $freqs] frequencies"
    }
    if {$tone <= 0} {
        error "push: the tone frequency must be positive, got $tone"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span * $tone < $least_cycles} {
        error "push: the window holds [format %.2f [expr {$span * $tone}]] tone cycles, fewer than $least_cycles"
    }
    set middle [expr {([lindex $times end] + [lindex $times 0]) / 2.0}]
    set omega [expr {2.0 * acos(-1) * $tone}]
    set ones {}
    set ramp {}
    set sines {}
    set cosines {}
    foreach t $times {
        lappend ones 1.0
        lappend ramp [expr {($t - $middle) / $span}]
        lappend sines [expr {sin($omega * ($t - $t0))}]
        lappend cosines [expr {cos($omega * ($t - $t0))}]
    }
    lassign [leeson::least_squares [list $ones $ramp $sines $cosines] $freqs] mean slope a b
    return [dict create mean $mean slope [expr {$slope / $span}] in_phase $a quadrature $b]
}

# ----------------------------------------------------------------------------
# Pushing
# ----------------------------------------------------------------------------
# Pushing at the tone from rising edges in [from, to], in MHz/V. The signed
# figure is the magnitude with the sign of the in-phase part, so that a
# filter's phase lag cannot hide a sideband.
proc push::at_tone {edges tone t0 amplitude from to} {
    if {$amplitude <= 0} {
        error "push: the tone amplitude must be positive, got $amplitude"
    }
    set kept {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    lassign [push::instantaneous $kept] times freqs
    push::check_spread $freqs
    set fit [push::tone_fit $times $freqs $tone $t0]
    set scale [expr {1e-6 / $amplitude}]
    set in_phase [expr {$scale * [dict get $fit in_phase]}]
    set quadrature [expr {$scale * [dict get $fit quadrature]}]
    set size [expr {hypot($in_phase, $quadrature)}]
    return [dict create \
        pushing [expr {$in_phase < 0 ? -$size : $size}] \
        in_phase $in_phase \
        quadrature $quadrature \
        mean_mhz [expr {1e-6 * [dict get $fit mean]}] \
        periods [llength $freqs]]
}
