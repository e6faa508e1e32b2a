# ----------------------------------------------------------------------------
# vco_noise.tcl  --  Leeson estimate of the VCO at 1 MHz offset
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {table measure leeson tank runs vco} {
    source [file join $root tcl $file.tcl]
}

runs::require {SIGNOFF_DIR SIGNOFF_TEMP}
cd $env(SIGNOFF_DIR)
set kelvin [expr {273.15 + $env(SIGNOFF_TEMP)}]

set vco [vco::estimate $root $kelvin]
set pn [vco::dbc $vco $kelvin 1e6]
set f0 [dict get $vco f0]
set resonance [dict get $vco resonance]

foreach {name value} [list \
        pn_1mhz_dbc     $pn \
        band            [dict get $vco band] \
        f0_ghz          [expr {$f0 / 1e9}] \
        tank_f0_ghz     [expr {$resonance / 1e9}] \
        tank_offset_pct [expr {100.0 * ($resonance - $f0) / $f0}] \
        tank_q          [dict get $vco q] \
        rp_ohm          [dict get $vco rp] \
        noise_factor    [dict get $vco noise_factor] \
        flicker_khz     [expr {[dict get $vco corner] / 1e3}] \
        amplitude_v     [dict get $vco amplitude] \
        ps_mw           [expr {[dict get $vco power] * 1e3}] \
        fit_error_pct   [expr {100.0 * [dict get $vco fit_error]}] \
        fit_worst_db    [dict get $vco fit_worst_db]] {
    puts [format "%s = %.6g" $name $value]
}

# Q and loss hold only near the biased tank's resonance
if {[catch {tank::check_offset $f0 $resonance} message]} {
    puts stderr "vco_noise: $message"
    exit 1
}
