# ----------------------------------------------------------------------------
# tank.tcl  --  loss, Q and resonance of tank impedance sweeps
# ----------------------------------------------------------------------------
namespace eval tank {
    variable offset_limit 0.05
}

# Conductance and susceptance columns of an impedance sweep re + j im.
proc tank::admittance {freqs reals imags} {
    set count [llength $freqs]
    if {$count != [llength $reals] || $count != [llength $imags]} {
        error "tank: columns of unequal length"
    }
    if {$count < 5} {
        error "tank: too few points ($count)"
    }
    table::ascending $freqs frequency
    set conductances {}
    set susceptances {}
    foreach re $reals im $imags {
        set magnitude [expr {$re * $re + $im * $im}]
        if {$magnitude <= 0} {
            error "tank: impedance is zero"
        }
        lappend conductances [expr {$re / $magnitude}]
        lappend susceptances [expr {-$im / $magnitude}]
    }
    return [list $conductances $susceptances]
}

# Index of the sweep interval that holds f, with one point to spare on each
# side for a central difference.
proc tank::bracket {freqs f} {
    set count [llength $freqs]
    for {set index 2} {$index < $count - 1} {incr index} {
        if {[lindex $freqs $index-1] <= $f && $f <= [lindex $freqs $index]} {
            return $index
        }
    }
    error [format "tank: %.4g Hz lies outside the sweep or at its edge" $f]
}

# Loss, Q and resonance at the oscillation frequency f0. off and biased are
# {freqs reals imags} sweeps of the differential tank impedance, one with the
# pair held off and one at the pair's bias point. The loss is Re Y of the
# pair-off sweep at f0, because the biased pair cancels it. The susceptance
# slope comes from the biased sweep, which holds the pair's capacitance:
# Q = f0 (dB/df) / (2 G). The biased resonance is where B rises through 0.
proc tank::at_oscillation {f0 off biased} {
    if {![string is double -strict $f0] || $f0 <= 0} {
        error "tank: oscillation frequency $f0 is not positive"
    }

    # Loss from the pair-off sweep
    lassign $off freqs reals imags
    set conductances [lindex [tank::admittance $freqs $reals $imags] 0]
    set index [tank::bracket $freqs $f0]
    set f1 [lindex $freqs $index-1]
    set f2 [lindex $freqs $index]
    set share [expr {($f0 - $f1) / ($f2 - $f1)}]
    set g1 [lindex $conductances $index-1]
    set g2 [lindex $conductances $index]
    set conductance [expr {$g1 + $share * ($g2 - $g1)}]
    if {$conductance <= 0} {
        error "tank: the pair-off tank has no loss at f0 (G $conductance S)"
    }

    # Slope from the biased sweep
    lassign $biased freqs reals imags
    set susceptances [lindex [tank::admittance $freqs $reals $imags] 1]
    set index [tank::bracket $freqs $f0]
    set slope [expr {([lindex $susceptances $index+1] - [lindex $susceptances $index-2]) \
            / ([lindex $freqs $index+1] - [lindex $freqs $index-2])}]
    if {$slope <= 0} {
        error "tank: the biased tank's susceptance does not rise at f0"
    }

    # Biased resonance
    set resonance {}
    set count [llength $freqs]
    for {set index 1} {$index < $count} {incr index} {
        set b1 [lindex $susceptances $index-1]
        set b2 [lindex $susceptances $index]
        if {$b1 < 0 && $b2 >= 0} {
            set f1 [lindex $freqs $index-1]
            set f2 [lindex $freqs $index]
            set resonance [expr {$f1 + $b1 / ($b1 - $b2) * ($f2 - $f1)}]
            break
        }
    }
    if {$resonance eq ""} {
        error "tank: the biased tank has no resonance in the sweep"
    }

    return [dict create f0 $f0 rp [expr {1.0 / $conductance}] \
            q [expr {$f0 * $slope / (2.0 * $conductance)}] resonance $resonance]
}

# The small-signal tank must resonate near the oscillation, or its Q is read
# at the wrong frequency.
proc tank::check_offset {f0 resonance} {
    variable offset_limit
    set offset [expr {abs($resonance - $f0) / $f0}]
    if {$offset > $offset_limit} {
        error [format "tank: the biased tank resonates at %.4f GHz, %.1f%% from the oscillation at\
                %.4f GHz (limit %.0f%%), so its Q does not hold at f0" \
                [expr {$resonance / 1e9}] [expr {100.0 * $offset}] [expr {$f0 / 1e9}] [expr {100.0 * $offset_limit}]]
    }
    return $offset
}

# Peak of a differential swing: half its peak-to-peak value.
proc tank::amplitude {values} {
    if {[llength $values] < 10} {
        error "tank: too few samples for an amplitude"
    }
    set low Inf
    set high -Inf
    foreach value $values {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$high <= $low} {
        error "tank: no swing"
    }
    return [expr {0.5 * ($high - $low)}]
}
