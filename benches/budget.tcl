# ----------------------------------------------------------------------------
# budget.tcl  --  superposed phase-noise budget and integrated jitter
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {table measure leeson tank runs vco loop jitter} {
    source [file join $root tcl $file.tcl]
}

runs::require {SIGNOFF_DIR SIGNOFF_TEMP}
cd $env(SIGNOFF_DIR)
set kelvin [expr {273.15 + $env(SIGNOFF_TEMP)}]
set pi [expr {acos(-1)}]

set fref         50e6
set tref         [expr {1.0 / $fref}]
set divide       50
set carrier      [expr {$divide * $fref}]
set reference_l  -150.0
set low          1e4
set high         1e7

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
set vco [vco::estimate $root $kelvin]
set band [dict get $vco band]

set text [runs::simulate $root budget vco_tune [list band $band]]
set kvco [expr {([runs::value $text f_high] - [runs::value $text f_low]) / 0.1}]
set cin [runs::value $text cin_f]
if {$kvco <= 0} {
    error "budget: Kvco is not positive ($kvco Hz/V)"
}

set text [runs::simulate $root budget cp_noise]
set icp [expr {0.5 * ([runs::value $text icp_up] + [runs::value $text icp_down])}]
lassign [table::read cp_noise.dat 2] cp_freqs cp_density

set text [runs::simulate $root budget pfd_on]
set on_time [expr {0.5 * ([runs::value $text up_on_s] + [runs::value $text down_on_s])}]

runs::simulate $root budget lpf_noise [list cvco $cin]
lassign [table::read lpf_z.dat 3] freqs z_real z_imag
lassign [table::read lpf_noise.dat 2] r_freqs r_density

set text [runs::simulate $root budget refbuf_noise]
set ref_sigma_t 0.0
foreach stage {first second} {
    set ref_sigma_t [expr {hypot($ref_sigma_t, [runs::value $text sigma_v_$stage] / [runs::value $text slope_$stage])}]
}

set text [runs::simulate $root budget div_noise]
set div_sigma_t 0.0
foreach {name stage} {div2 div2 cml2cmos cml2cmos div5 div5a div5 div5b} {
    set sigma [runs::value $text sigma_v_$stage]
    set slope [runs::value $text slope_$stage]
    set div_sigma_t [expr {hypot($div_sigma_t, $sigma / $slope)}]
}

# ----------------------------------------------------------------------------
# Sources, as one-sided phase spectra in rad^2/Hz
# ----------------------------------------------------------------------------
# Edge noise is sampled once a reference period, so the integrated voltage
# noise at the switching point over the slope gives a white phase floor.
proc edge_floor {sigma_t} {
    global pi fref
    expr {(2 * $pi * $fref) ** 2 * 2.0 * $sigma_t ** 2 / $fref}
}

set reference_floor [expr {2.0 * 10.0 ** ($reference_l / 10.0) + [edge_floor $ref_sigma_t]}]
set divider_floor [edge_floor $div_sigma_t]
set duty [expr {$on_time / $tref}]

proc interpolate {xs ys x} {
    set previous {}
    foreach xi $xs yi $ys {
        if {$xi >= $x} {
            if {$previous eq ""} {
                return $yi
            }
            lassign $previous x0 y0
            return [expr {exp(log($y0) + (log($yi) - log($y0)) * (log($x) - log($x0)) / (log($xi) - log($x0)))}]
        }
        set previous [list $xi $yi]
    }
    error "budget: $x lies beyond the data"
}

# ----------------------------------------------------------------------------
# Superposition through the loop
# ----------------------------------------------------------------------------
set offsets {}
set totals {}
set gains {}
foreach name {reference divider pump vco resistors} {
    set part($name) {}
}
foreach f $freqs zr $z_real zi $z_imag {
    if {$f < 1e3 || $f > 1e8} {
        continue
    }
    set gain [loop::gain $icp $kvco $divide $tref $f [list $zr $zi]]
    lappend gains $gain
    lassign [loop::weights $divide $gain] closed open

    set pump_density [interpolate $cp_freqs $cp_density $f]
    set resistor_density [interpolate $r_freqs $r_density $f]
    set terms [dict create \
        reference [expr {$closed * $reference_floor}] \
        divider   [expr {$closed * $divider_floor}] \
        pump      [expr {$closed * (2 * $pi / $icp) ** 2 * $pump_density ** 2 * $duty}] \
        vco       [expr {$open * 2.0 * 10.0 ** ([vco::dbc $vco $kelvin $f] / 10.0)}] \
        resistors [expr {$open * ($kvco / $f) ** 2 * $resistor_density ** 2}]]
    set total 0.0
    dict for {name value} $terms {
        lappend part($name) [expr {10.0 * log10($value / 2.0)}]
        set total [expr {$total + $value}]
    }
    lappend offsets $f
    lappend totals [expr {10.0 * log10($total / 2.0)}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set margin [loop::margin $offsets $gains]
set channel [open budget.dat w]
puts $channel "# f_hz total reference divider pump vco resistors (dBc/Hz)"
foreach f $offsets total $totals r $part(reference) d $part(divider) p $part(pump) v $part(vco) s $part(resistors) {
    puts $channel [format "%.6e %.3f %.3f %.3f %.3f %.3f %.3f" $f $total $r $d $p $v $s]
}
close $channel

puts [format "jitter_ps = %.6g" [expr {1e12 * [jitter::rms $offsets $totals $carrier $low $high]}]]
foreach name {reference divider pump vco resistors} {
    puts [format "jitter_%s_ps = %.6g" $name [expr {1e12 * [jitter::rms $offsets $part($name) $carrier $low $high]}]]
}
set at_1mhz [interpolate $offsets [lmap value $totals {expr {10.0 ** ($value / 10.0)}}] 1e6]
puts [format "pn_1mhz_dbc = %.6g" [expr {10.0 * log10($at_1mhz)}]]
foreach {name value} [list \
        pm_deg          [dict get $margin pm_deg] \
        crossover_mhz   [expr {[dict get $margin crossover_hz] / 1e6}] \
        icp_ua          [expr {$icp * 1e6}] \
        kvco_mhz_v      [expr {$kvco / 1e6}] \
        cin_pf          [expr {$cin * 1e12}] \
        pump_on_ps      [expr {$on_time * 1e12}] \
        vco_band        $band] {
    puts [format "%s = %.6g" $name $value]
}
