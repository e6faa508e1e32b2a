# ----------------------------------------------------------------------------
# measure.tcl  --  waveform and sweep measurements for the benches
# ----------------------------------------------------------------------------
namespace eval measure {}

proc measure::same_length {args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "measure: columns of unequal length ([llength $list] and $length)"
        }
    }
    if {$length == 0} {
        error "measure: no data"
    }
    return $length
}

# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------
# Times at which v crosses level, interpolated, for edge rise or fall.
proc measure::crossings {times values level {edge rise}} {
    set count [measure::same_length $times $values]
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        set v1 [lindex $values $index]
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Edges that lie in the window [from, to].
proc measure::window {edges from to} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    return $kept
}

# Mean frequency from whole periods between the first and last edge.
proc measure::frequency {edges} {
    set count [llength $edges]
    if {$count < 2} {
        error "measure: frequency needs two edges or more, got $count"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "measure: edges are not in time order"
    }
    return [expr {($count - 1) / $span}]
}

# ----------------------------------------------------------------------------
# Means over reference periods
# ----------------------------------------------------------------------------
# Integral of v from the first sample to each sample, by trapezoids.
proc measure::running_integral {times values} {
    set total 0.0
    set integral [list 0.0]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set dt [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set total [expr {$total + 0.5 * $dt * ([lindex $values $index] + [lindex $values $index-1])}]
        lappend integral $total
    }
    return $integral
}

# Integral from the first sample up to time t, with v linear between samples.
proc measure::integral_at {times values integral t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error "measure: time $t lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    set dt [expr {$t - $t0}]
    set slope [expr {$t1 > $t0 ? ($v1 - $v0) / ($t1 - $t0) : 0.0}]
    return [expr {[lindex $integral $low] + $dt * ($v0 + 0.5 * $slope * $dt)}]
}

# Mean of v over each interval between successive edges.
proc measure::period_means {times values edges} {
    measure::same_length $times $values
    set integral [measure::running_integral $times $values]
    set means {}
    set previous {}
    foreach edge $edges {
        set here [measure::integral_at $times $values $integral $edge]
        if {$previous ne ""} {
            lassign $previous start area
            if {$edge <= $start} {
                error "measure: edges are not in time order"
            }
            lappend means [expr {($here - $area) / ($edge - $start)}]
        }
        set previous [list $edge $here]
    }
    return $means
}

# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------
# Pairs each reference edge with the nearest feedback edge; returns the
# signed errors fb - ref.
proc measure::edge_errors {ref_edges fb_edges} {
    if {[llength $fb_edges] == 0} {
        error "measure: no feedback edge"
    }
    set errors {}
    set index 0
    set last [expr {[llength $fb_edges] - 1}]
    foreach ref $ref_edges {
        while {$index < $last && abs([lindex $fb_edges $index+1] - $ref) <= abs([lindex $fb_edges $index] - $ref)} {
            incr index
        }
        lappend errors [expr {[lindex $fb_edges $index] - $ref}]
    }
    return $errors
}

# The reference cycle, counted from 1 at the first edge after start, from
# which every later edge has |fb - ref| <= time_tolerance and every later
# period mean lies within voltage_tolerance of the final value (the mean of
# the last final_periods period means). Returns a dict: cycles, final, and
# locked (0 where the last edge still fails).
proc measure::lock_cycle {ref_edges fb_edges times vctrl start \
        {time_tolerance 100e-12} {voltage_tolerance 5e-3} {final_periods 5}} {
    set edges [measure::window $ref_edges $start [lindex $times end]]
    if {[llength $edges] < $final_periods + 2} {
        error "measure: too few reference edges after calibration ([llength $edges])"
    }
    set errors [measure::edge_errors $edges $fb_edges]
    set means [measure::period_means $times $vctrl $edges]
    set final 0.0
    foreach mean [lrange $means end-[expr {$final_periods - 1}] end] {
        set final [expr {$final + $mean / $final_periods}]
    }

    # Scan back from the last edge to the first that fails.
    set lock [llength $means]
    for {set index [expr {[llength $means] - 1}]} {$index >= 0} {incr index -1} {
        set good [expr {abs([lindex $errors $index]) <= $time_tolerance \
                && abs([lindex $means $index] - $final) <= $voltage_tolerance}]
        if {!$good} {
            break
        }
        set lock $index
    }
    set locked [expr {$lock < [llength $means]}]
    return [dict create cycles [expr {$lock + 1}] final $final locked $locked \
            first_error [lindex $errors 0]]
}

# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------
# Worst |up - down| over their mean, in percent, across the output sweep.
proc measure::mismatch {vout iup idn} {
    measure::same_length $vout $iup $idn
    set worst 0.0
    foreach v $vout up $iup down $idn {
        if {$up <= 0 || $down <= 0} {
            error "measure: pump current not positive at $v V (up $up, down $down)"
        }
        set error [expr {200.0 * abs($up - $down) / ($up + $down)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
# Phase margin in degrees of a loop gain T (T large and positive at low
# frequency), at the first frequency where |T| falls through 1.
proc measure::phase_margin {freqs reals imags} {
    set count [measure::same_length $freqs $reals $imags]
    table::ascending $freqs frequency
    if {[lindex $reals 0] <= 0} {
        error "measure: loop gain is not positive at the lowest frequency, so its sign is wrong"
    }
    set pi [expr {acos(-1)}]
    set phase_last [expr {atan2([lindex $imags 0], [lindex $reals 0])}]
    set unwrapped $phase_last
    set magnitude_last [expr {hypot([lindex $reals 0], [lindex $imags 0])}]
    if {$magnitude_last <= 1.0} {
        error "measure: loop gain is below 1 at the lowest frequency"
    }
    for {set index 1} {$index < $count} {incr index} {
        set phase [expr {atan2([lindex $imags $index], [lindex $reals $index])}]
        set step [expr {$phase - $phase_last}]
        set step [expr {$step - 2 * $pi * round($step / (2 * $pi))}]
        set unwrapped_next [expr {$unwrapped + $step}]
        set magnitude [expr {hypot([lindex $reals $index], [lindex $imags $index])}]
        if {$magnitude <= 1.0} {
            set f0 [expr {log([lindex $freqs $index-1])}]
            set f1 [expr {log([lindex $freqs $index])}]
            set m0 [expr {log($magnitude_last)}]
            set m1 [expr {log($magnitude)}]
            set share [expr {$m0 == $m1 ? 0.0 : $m0 / ($m0 - $m1)}]
            set phase_cross [expr {$unwrapped + $share * ($unwrapped_next - $unwrapped)}]
            set crossover [expr {exp($f0 + $share * ($f1 - $f0))}]
            return [dict create pm_deg [expr {180.0 + $phase_cross * 180.0 / $pi}] crossover_hz $crossover]
        }
        set phase_last $phase
        set unwrapped $unwrapped_next
        set magnitude_last $magnitude
    }
    error "measure: loop gain never falls to 1 in the sweep"
}

# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------
# Hann-windowed Fourier amplitude of v at frequency f over [from, to].
proc measure::tone {times values frequency from to} {
    set pi [expr {acos(-1)}]
    set real 0.0
    set imag 0.0
    set weight 0.0
    set count [llength $times]
    set span [expr {$to - $from}]
    for {set index 1} {$index < $count} {incr index} {
        set t [lindex $times $index]
        if {$t <= $from || $t > $to} {
            continue
        }
        set dt [expr {$t - [lindex $times $index-1]}]
        set w [expr {0.5 - 0.5 * cos(2 * $pi * ($t - $from) / $span)}]
        set v [lindex $values $index]
        set real [expr {$real + $dt * $w * $v * cos(2 * $pi * $frequency * $t)}]
        set imag [expr {$imag - $dt * $w * $v * sin(2 * $pi * $frequency * $t)}]
        set weight [expr {$weight + $dt * $w}]
    }
    if {$weight <= 0} {
        error "measure: no samples between $from and $to"
    }
    return [expr {2.0 * hypot($real, $imag) / $weight}]
}

# Larger reference sideband relative to the carrier, in dBc.
proc measure::spur {times values carrier offset from to} {
    measure::same_length $times $values
    set main [measure::tone $times $values $carrier $from $to]
    set lower [measure::tone $times $values [expr {$carrier - $offset}] $from $to]
    set upper [measure::tone $times $values [expr {$carrier + $offset}] $from $to]
    if {$main <= 0} {
        error "measure: no carrier at $carrier Hz"
    }
    set side [expr {max($lower, $upper)}]
    if {$side <= 0} {
        return -300.0
    }
    return [expr {20.0 * log10($side / $main)}]
}
