# ----------------------------------------------------------------------------
# tank.tcl  --  resonance, Q and loss of a tank impedance sweep
# ----------------------------------------------------------------------------
namespace eval tank {}

# Resonance of a parallel tank from its impedance re + j im against f: the
# frequency where the phase falls through zero, Q = (f0 / 2) |d phase / d f|
# there, and the parallel loss resistance rp = Re Z(f0).
proc tank::resonance {freqs reals imags} {
    set count [llength $freqs]
    if {$count != [llength $reals] || $count != [llength $imags]} {
        error "tank: columns of unequal length"
    }
    if {$count < 5} {
        error "tank: too few points ($count)"
    }
    table::ascending $freqs frequency
    set phases {}
    foreach re $reals im $imags {
        lappend phases [expr {atan2($im, $re)}]
    }
    for {set index 1} {$index < $count - 1} {incr index} {
        set p0 [lindex $phases $index-1]
        set p1 [lindex $phases $index]
        if {$p0 > 0 && $p1 <= 0 && [lindex $reals $index] > 0} {
            set f0 [lindex $freqs $index-1]
            set f1 [lindex $freqs $index]
            set share [expr {$p0 / ($p0 - $p1)}]
            set resonance [expr {$f0 + $share * ($f1 - $f0)}]
            set rp [expr {[lindex $reals $index-1] + $share * ([lindex $reals $index] - [lindex $reals $index-1])}]
            set slope [expr {($p1 - $p0) / ($f1 - $f0)}]
            if {$index >= 2} {
                # central difference where the neighbours allow it
                set slope [expr {([lindex $phases $index+1] - [lindex $phases $index-2]) \
                        / ([lindex $freqs $index+1] - [lindex $freqs $index-2])}]
            }
            return [dict create f0 $resonance q [expr {0.5 * $resonance * abs($slope)}] rp $rp]
        }
    }
    error "tank: no resonance in the sweep"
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
