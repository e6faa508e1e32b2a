# ----------------------------------------------------------------------------
# leeson.tcl  --  power-law noise fit and the Leeson VCO estimate
# ----------------------------------------------------------------------------
namespace eval leeson {
    variable boltzmann       1.380649e-23
    variable minimum_points  8
    variable worst_db_limit  6.0
}

# ----------------------------------------------------------------------------
# Least squares on a few columns
# ----------------------------------------------------------------------------
# Solves min |A x - y| by modified Gram-Schmidt. A is a list of columns.
proc leeson::least_squares {columns target} {
    set count [llength $columns]
    set q {}
    set r [lrepeat $count [lrepeat $count 0.0]]
    for {set j 0} {$j < $count} {incr j} {
        set v [lindex $columns $j]
        for {set i 0} {$i < $j} {incr i} {
            set dot 0.0
            foreach a [lindex $q $i] b $v {
                set dot [expr {$dot + $a * $b}]
            }
            lset r $i $j $dot
            set next {}
            foreach a [lindex $q $i] b $v {
                lappend next [expr {$b - $dot * $a}]
            }
            set v $next
        }
        set norm 0.0
        foreach a $v {
            set norm [expr {$norm + $a * $a}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-12} {
            error "leeson: the spectrum cannot separate the noise terms"
        }
        lset r $j $j $norm
        set unit {}
        foreach a $v {
            lappend unit [expr {$a / $norm}]
        }
        lappend q $unit
    }
    set qty {}
    for {set i 0} {$i < $count} {incr i} {
        set dot 0.0
        foreach a [lindex $q $i] b $target {
            set dot [expr {$dot + $a * $b}]
        }
        lappend qty $dot
    }
    set x [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $qty $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $r $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $r $i $i]}]
    }
    return $x
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# Fits S(f) = k3/f^3 + k2/f^2 + k1/f + k0 with every k >= 0, minimising the
# relative error. Every subset of terms is solved, and the best one whose
# terms are all non-negative is kept, which is exact for four unknowns. The
# fit fails where any point lies more than worst_db_limit from it.
proc leeson::fit {freqs values} {
    variable minimum_points
    variable worst_db_limit
    set count [llength $freqs]
    if {$count != [llength $values]} {
        error "leeson: frequency and value columns differ in length ($count and [llength $values])"
    }
    if {$count < $minimum_points} {
        error "leeson: too few points ($count) to fit four terms, need $minimum_points"
    }
    set previous 0.0
    foreach f $freqs s $values {
        foreach value [list $f $s] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "leeson: spectrum holds a value that is not a finite number: $value"
            }
        }
        if {$f <= 0} {
            error "leeson: frequency $f is not positive"
        }
        if {$f <= $previous} {
            error "leeson: frequencies are not strictly ascending at $f"
        }
        if {$s <= 0} {
            error "leeson: spectral density $s at $f Hz is not positive"
        }
        set previous $f
    }

    # Weighted and scaled columns for k3, k2, k1, k0
    set columns {}
    set scales {}
    foreach power {3 2 1 0} {
        set column {}
        set norm 0.0
        foreach f $freqs s $values {
            set a [expr {1.0 / (double($f) ** $power) / $s}]
            lappend column $a
            set norm [expr {$norm + $a * $a}]
        }
        set norm [expr {sqrt($norm)}]
        set scaled {}
        foreach a $column {
            lappend scaled [expr {$a / $norm}]
        }
        lappend columns $scaled
        lappend scales $norm
    }
    set target [lrepeat $count 1.0]

    set best {}
    set best_residual Inf
    for {set mask 1} {$mask < 16} {incr mask} {
        set chosen {}
        for {set term 0} {$term < 4} {incr term} {
            if {$mask & (1 << $term)} {
                lappend chosen $term
            }
        }
        set subset {}
        foreach term $chosen {
            lappend subset [lindex $columns $term]
        }
        if {[catch {leeson::least_squares $subset $target} solution]} {
            continue
        }
        if {[lsearch -exact -not [lmap value $solution {expr {$value >= 0}}] 1] >= 0} {
            continue
        }
        set coefficients [lrepeat 4 0.0]
        foreach term $chosen value $solution {
            lset coefficients $term $value
        }
        set residual 0.0
        for {set i 0} {$i < $count} {incr i} {
            set model 0.0
            for {set term 0} {$term < 4} {incr term} {
                set model [expr {$model + [lindex $coefficients $term] * [lindex $columns $term $i]}]
            }
            set residual [expr {$residual + ($model - 1.0) ** 2}]
        }
        if {$residual < $best_residual} {
            set best_residual $residual
            set best $coefficients
        }
    }
    if {$best eq ""} {
        error "leeson: no non-negative fit found"
    }
    set result {}
    foreach name {k3 k2 k1 k0} value $best scale $scales {
        dict set result $name [expr {$value / $scale}]
    }
    dict set result rms_relative_error [expr {sqrt($best_residual / $count)}]

    # Deviation in dB
    # A measured spectrum misses a power-law fit by a few dB at single points,
    # while one that the four terms cannot represent (reversed or shuffled)
    # misses by tens of dB. The bound is in dB because a relative rms error
    # does not separate the two.
    set worst 0.0
    set worst_freq 0.0
    set sum 0.0
    foreach f $freqs s $values {
        set model [leeson::evaluate $result $f]
        if {$model <= 0} {
            error "leeson: the fit is zero at $f Hz, so it cannot represent the spectrum"
        }
        set deviation [expr {10.0 * log10($model / $s)}]
        set sum [expr {$sum + $deviation ** 2}]
        if {abs($deviation) > $worst} {
            set worst [expr {abs($deviation)}]
            set worst_freq $f
        }
    }
    dict set result worst_db $worst
    dict set result rms_db [expr {sqrt($sum / $count)}]
    if {$worst > $worst_db_limit} {
        error [format "leeson: the fit misses the spectrum by %.1f dB at %.4g Hz, more than %.1f dB,\
                so the spectrum is not of the form k3/f^3 + k2/f^2 + k1/f + k0" $worst $worst_freq $worst_db_limit]
    }
    return $result
}

# Value of a fitted spectrum at f.
proc leeson::evaluate {fit f} {
    dict with fit {
        return [expr {$k3 / $f ** 3 + $k2 / $f ** 2 + $k1 / $f + $k0}]
    }
}

# ----------------------------------------------------------------------------
# VCO estimate
# ----------------------------------------------------------------------------
# L(offset) in dBc/Hz = 10 log[(2 F k T / Ps)(1 + (f0 / (2 Q offset))^2)(1 + fc / offset)]
proc leeson::vco_dbc {noise_factor kelvin power_w f0 q corner offset} {
    variable boltzmann
    foreach {name value} [list F $noise_factor T $kelvin Ps $power_w f0 $f0 Q $q offset $offset] {
        if {$value <= 0} {
            error "leeson: $name must be positive, got $value"
        }
    }
    if {$corner < 0} {
        error "leeson: flicker corner must not be negative, got $corner"
    }
    set floor [expr {2.0 * $noise_factor * $boltzmann * $kelvin / $power_w}]
    set resonator [expr {1.0 + ($f0 / (2.0 * $q * $offset)) ** 2}]
    set flicker [expr {1.0 + $corner / $offset}]
    return [expr {10.0 * log10($floor * $resonator * $flicker)}]
}
