# ----------------------------------------------------------------------------
# bands.tcl  --  VCO band table figures
# ----------------------------------------------------------------------------
namespace eval bands {
    variable vlow    0.30
    variable vmid    0.55
    variable vhigh   0.80
    variable target  2.5e9
}

# Frequency of one band's curve at vctrl v, linear between points.
proc bands::at {curve v} {
    set previous {}
    foreach point $curve {
        lassign $point vc f
        if {abs($vc - $v) < 1e-6} {
            return $f
        }
        if {$previous ne "" && $vc > $v} {
            lassign $previous v0 f0
            return [expr {$f0 + ($f - $f0) * ($v - $v0) / ($vc - $v0)}]
        }
        set previous $point
    }
    error "bands: vctrl $v lies outside the swept range"
}

# Points of a curve {{vctrl f} ...} where it passes frequency f, each as
# {vctrl slope} with the slope of the segment that holds it.
proc bands::crossings {curve f} {
    set found {}
    set previous {}
    foreach point $curve {
        if {$previous ne ""} {
            lassign $previous v0 f0
            lassign $point v1 f1
            if {($f0 - $f) * ($f1 - $f) <= 0 && $f1 != $f0} {
                lappend found [list [expr {$v0 + ($f - $f0) * ($v1 - $v0) / ($f1 - $f0)}] \
                        [expr {($f1 - $f0) / ($v1 - $v0)}]]
            }
        }
        set previous $point
    }
    return $found
}

# Tuning of one band from columns vctrl and f, swept from vlow to vhigh: the
# vctrl where it passes the target with the local Kvco there (Hz/V), and the
# steepest local Kvco of the band.
proc bands::tuning {vctrl_column freq_column} {
    variable vlow
    variable vhigh
    variable target
    set curves [bands::curves [lrepeat [llength $vctrl_column] 0] $vctrl_column $freq_column 1]
    set curve [dict get $curves 0]
    set steepest 0.0
    set previous {}
    foreach point $curve {
        if {$previous ne ""} {
            set slope [expr {([lindex $point 1] - [lindex $previous 1]) / ([lindex $point 0] - [lindex $previous 0])}]
            if {$slope <= 0} {
                error "bands: the band does not rise with vctrl at [lindex $point 0] V"
            }
            set steepest [expr {max($steepest, $slope)}]
        }
        set previous $point
    }
    set crossings [bands::crossings $curve $target]
    if {[llength $crossings] == 0} {
        error "bands: the band does not pass [expr {$target / 1e9}] GHz between $vlow and $vhigh V"
    }
    lassign [lindex $crossings 0] vctrl kvco
    return [dict create vctrl $vctrl kvco $kvco kvco_max $steepest]
}

# Curves by band from columns band, vctrl, f. Every band of 0 .. count-1 must
# be swept from vlow to vhigh.
proc bands::curves {band_column vctrl_column freq_column {count 16}} {
    variable vlow
    variable vhigh
    set curves [dict create]
    foreach band $band_column vc $vctrl_column f $freq_column {
        if {$band != round($band) || $band < 0 || $band >= $count} {
            error "bands: band $band is not a code from 0 to [expr {$count - 1}]"
        }
        if {$f <= 0} {
            error "bands: band $band at $vc V has no frequency ($f)"
        }
        dict lappend curves [expr {int(round($band))}] [list $vc $f]
    }
    for {set band 0} {$band < $count} {incr band} {
        if {![dict exists $curves $band]} {
            error "bands: band $band is missing"
        }
        set curve [lsort -real -index 0 [dict get $curves $band]]
        if {[llength $curve] < 3} {
            error "bands: band $band has fewer than three points"
        }
        if {abs([lindex $curve 0 0] - $vlow) > 1e-6 || abs([lindex $curve end 0] - $vhigh) > 1e-6} {
            error "bands: band $band is not swept from $vlow to $vhigh V"
        }
        dict set curves $band $curve
    }
    return $curves
}

# Figures of the band table. A higher code holds more capacitance, so band
# b + 1 lies below band b; spacing is taken at vmid.
proc bands::figures {curves} {
    variable vlow
    variable vmid
    variable vhigh
    variable target
    set count [dict size $curves]
    set fmin Inf
    set fmax 0.0
    set overlap Inf
    set down_min Inf
    set up_min Inf
    set down_ratio Inf
    set spacing_max 0.0
    set kvco_max 0.0
    set kvco_min Inf

    for {set band 0} {$band < $count} {incr band} {
        set curve [dict get $curves $band]
        set low [bands::at $curve $vlow]
        set mid [bands::at $curve $vmid]
        set high [bands::at $curve $vhigh]
        foreach point $curve {
            set fmin [expr {min($fmin, [lindex $point 1])}]
            set fmax [expr {max($fmax, [lindex $point 1])}]
        }
        set tuning [expr {$high - $low}]
        if {$tuning <= 0} {
            error "bands: band $band does not rise with vctrl"
        }
        set down_min [expr {min($down_min, $mid - $low)}]
        set up_min [expr {min($up_min, $high - $mid)}]

        # Spacing to the band below; the last band compares with the one above.
        set other [expr {$band < $count - 1 ? $band + 1 : $band - 1}]
        set spacing [expr {abs($mid - [bands::at [dict get $curves $other] $vmid])}]
        if {$band < $count - 1 && [bands::at [dict get $curves $other] $vmid] >= $mid} {
            error "bands: band [expr {$band + 1}] is not below band $band at $vmid V"
        }
        set spacing_max [expr {max($spacing_max, $spacing)}]
        set overlap [expr {min($overlap, $tuning / $spacing)}]
        if {$band < $count - 1} {
            set down_ratio [expr {min($down_ratio, ($mid - $low) / $spacing)}]
        }

        # Local slope where the curve passes the target
        foreach crossing [bands::crossings $curve $target] {
            set slope [lindex $crossing 1]
            set kvco_max [expr {max($kvco_max, $slope)}]
            set kvco_min [expr {min($kvco_min, $slope)}]
        }
    }
    if {$kvco_max == 0.0} {
        error "bands: no band passes [expr {$target / 1e9}] GHz between $vlow and $vhigh V"
    }
    return [dict create \
        overlap_min           $overlap \
        fmin_ghz              [expr {$fmin / 1e9}] \
        fmax_ghz              [expr {$fmax / 1e9}] \
        tune_down_min_mhz     [expr {$down_min / 1e6}] \
        tune_up_min_mhz       [expr {$up_min / 1e6}] \
        down_over_spacing_min $down_ratio \
        spacing_max_mhz       [expr {$spacing_max / 1e6}] \
        kvco_max_mhz_v        [expr {$kvco_max / 1e6}] \
        kvco_min_mhz_v        [expr {$kvco_min / 1e6}]]
}
