# ----------------------------------------------------------------------------
# loop.tcl  --  PLL loop gain and noise transfer
# ----------------------------------------------------------------------------
namespace eval loop {}

# ----------------------------------------------------------------------------
# Complex helpers, as {re im}
# ----------------------------------------------------------------------------
proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc loop::abs2 {a} {
    lassign $a ar ai
    expr {$ar * $ar + $ai * $ai}
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
# G(f) = Icp Z(f) Kvco / (N j 2 pi f) exp(-j pi f Tref), with Z the pump's
# transimpedance to vctrl, Kvco in Hz/V and the PFD's half-period delay.
proc loop::gain {icp kvco divide tref f z} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $f}]
    set scale [list 0.0 [expr {-$icp * $kvco / ($divide * $w)}]]
    set delay [list [expr {cos($pi * $f * $tref)}] [expr {-sin($pi * $f * $tref)}]]
    loop::mul [loop::mul $scale $z] $delay
}

# Phase margin of a type-2 loop gain (phase near -180 deg at low frequency):
# 180 + the unwrapped phase at the first frequency where |G| falls through 1.
proc loop::margin {freqs gains} {
    set pi [expr {acos(-1)}]
    set count [llength $freqs]
    if {$count != [llength $gains] || $count < 2} {
        error "loop: need two or more frequencies with a gain each"
    }
    lassign [lindex $gains 0] re im
    set phase [expr {atan2($im, $re)}]
    if {$phase > 0} {
        set phase [expr {$phase - 2 * $pi}]
    }
    set magnitude [expr {sqrt([loop::abs2 [lindex $gains 0]])}]
    if {$magnitude <= 1} {
        error "loop: loop gain is below 1 at the lowest frequency"
    }
    for {set index 1} {$index < $count} {incr index} {
        lassign [lindex $gains $index] re im
        set next [expr {atan2($im, $re)}]
        set step [expr {$next - $phase}]
        set step [expr {$step - 2 * $pi * round($step / (2 * $pi))}]
        set next [expr {$phase + $step}]
        set next_magnitude [expr {sqrt([loop::abs2 [lindex $gains $index]])}]
        if {$next_magnitude <= 1} {
            set m0 [expr {log($magnitude)}]
            set m1 [expr {log($next_magnitude)}]
            set share [expr {$m0 / ($m0 - $m1)}]
            set f0 [expr {log([lindex $freqs $index-1])}]
            set f1 [expr {log([lindex $freqs $index])}]
            return [dict create \
                pm_deg [expr {180.0 + ($phase + $share * ($next - $phase)) * 180.0 / $pi}] \
                crossover_hz [expr {exp($f0 + $share * ($f1 - $f0))}]]
        }
        set phase $next
        set magnitude $next_magnitude
    }
    error "loop: loop gain never falls to 1 in the sweep"
}

# Weights of the output phase noise: |N G / (1 + G)|^2 for sources at the
# phase detector input, and |1 / (1 + G)|^2 for sources at the VCO.
proc loop::weights {divide gain} {
    set one_plus [list [expr {1.0 + [lindex $gain 0]}] [lindex $gain 1]]
    set closed [loop::div $gain $one_plus]
    set error [loop::div {1.0 0.0} $one_plus]
    list [expr {$divide * $divide * [loop::abs2 $closed]}] [loop::abs2 $error]
}

# Filter transimpedance of the loop's third-order network:
# C1 at the pump node, R1 in series with C2, then R2 into C3.
proc loop::filter_z {f r1 c1 c2 r2 c3} {
    set w [expr {2 * acos(-1) * $f}]
    set series [loop::div [list 1.0 [expr {$w * $r1 * $c2}]] [list 0.0 [expr {$w * $c2}]]]
    set y_c1 [list 0.0 [expr {$w * $c1}]]
    set y_series [loop::div {1.0 0.0} $series]
    set z_c3 [loop::div {1.0 0.0} [list 0.0 [expr {$w * $c3}]]]
    set tail [list [expr {$r2 + [lindex $z_c3 0]}] [lindex $z_c3 1]]
    set y_tail [loop::div {1.0 0.0} $tail]
    set y_node [list [expr {[lindex $y_c1 0] + [lindex $y_series 0] + [lindex $y_tail 0]}] \
            [expr {[lindex $y_c1 1] + [lindex $y_series 1] + [lindex $y_tail 1]}]]
    set v_node [loop::div {1.0 0.0} $y_node]
    loop::mul $v_node [loop::div $z_c3 $tail]
}
