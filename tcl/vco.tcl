# ----------------------------------------------------------------------------
# vco.tcl  --  Leeson parameters of the VCO from block runs
# ----------------------------------------------------------------------------
namespace eval vco {
    variable target 2.5e9
}

# ----------------------------------------------------------------------------
# Leeson parameters
# ----------------------------------------------------------------------------
# Noise factor: 1 plus the active core's differential noise current density
# (A^2/Hz) over that of the tank loss, 4 k T / rp.
proc vco::noise_factor {white kelvin rp} {
    foreach {name value} [list white $white kelvin $kelvin rp $rp] {
        if {$value <= 0} {
            error "vco: $name must be positive, got $value"
        }
    }
    return [expr {1.0 + $white * $rp / (4.0 * $leeson::boltzmann * $kelvin)}]
}

# Tank power of a sine of peak amplitude across rp.
proc vco::power {amplitude rp} {
    if {$amplitude <= 0 || $rp <= 0} {
        error "vco: amplitude ($amplitude V) and rp ($rp ohm) must be positive"
    }
    return [expr {$amplitude ** 2 / (2.0 * $rp)}]
}

# 1/f corner of the core's noise current: its 1/f term over the white
# density at f0.
proc vco::flicker_corner {fit f0} {
    set white [leeson::evaluate $fit $f0]
    if {$white <= 0} {
        error "vco: the noise fit is not positive at f0"
    }
    return [expr {[dict get $fit k1] / $white}]
}

# Parameters of vco::dbc from the oscillation frequency and amplitude, the
# tank read at f0 (tank::at_oscillation) and the fit of the core's noise.
proc vco::parameters {f0 amplitude tank fit kelvin} {
    set rp [dict get $tank rp]
    set white [leeson::evaluate $fit $f0]
    return [dict create f0 $f0 q [dict get $tank q] rp $rp \
            noise_factor [vco::noise_factor $white $kelvin $rp] \
            corner [vco::flicker_corner $fit $f0] \
            amplitude $amplitude power [vco::power $amplitude $rp]]
}

# Free-running phase noise in dBc/Hz at an offset.
proc vco::dbc {parameters kelvin offset} {
    dict with parameters {
        return [leeson::vco_dbc $noise_factor $kelvin $power $f0 $q $corner $offset]
    }
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
# Oscillation frequency of one band at vctrl 0.55 V, with its amplitude.
proc vco::oscillate {root band} {
    runs::simulate $root vco_noise amp_tran [list band $band]
    lassign [table::read amp.dat 2] times vdiff
    set f [measure::frequency [measure::crossings $times $vdiff 0.0 rise]]
    return [list $f [tank::amplitude $vdiff]]
}

# Band search as the calibration does it: from the MSB down, a bit is kept
# while the band still runs at or above 2.5 GHz. oscillate is a command
# prefix that takes a band and returns its frequency and amplitude. Returns
# the band with its frequency and amplitude.
proc vco::search {oscillate} {
    variable target
    set band 0
    set found {}
    foreach bit {8 4 2 1} {
        set trial [expr {$band | $bit}]
        lassign [{*}$oscillate $trial] f amplitude
        if {$f >= $target} {
            set band $trial
            set found [list $f $amplitude]
        }
    }
    if {$found eq ""} {
        set found [{*}$oscillate 0]
    }
    return [list $band {*}$found]
}

# Leeson parameters of the band that the search picks at vctrl 0.55 V: the
# loss with the pair held off and the Q with it biased, both at the
# oscillation frequency, F from the biased pair's noise, and the power from
# the oscillation amplitude.
proc vco::estimate {root kelvin} {
    lassign [vco::search [list vco::oscillate $root]] band f0 amplitude

    runs::simulate $root vco_noise tank_ac [list band $band]
    set off [table::read tank.dat 3]
    runs::simulate $root vco_noise tank_bias [list band $band]
    set biased [table::read tank_bias.dat 3]
    set tank [tank::at_oscillation $f0 $off $biased]

    runs::simulate $root vco_noise pair_noise [list band $band]
    lassign [table::read pair.dat 2] noise_freqs noise_values

    # The white noise that the tank folds down lies around f0, and the
    # flicker that it turns into 1/f^3 lies at low offsets; the band between
    # holds bias-network roll-offs that are neither, so it is left out.
    set fit_freqs {}
    set fit_values {}
    foreach freq $noise_freqs value $noise_values {
        if {$freq <= 100e3 || ($freq >= 0.4 * $f0 && $freq <= 1.6 * $f0)} {
            lappend fit_freqs $freq
            lappend fit_values $value
        }
    }
    set fit [leeson::fit $fit_freqs $fit_values]

    set result [vco::parameters $f0 $amplitude $tank $fit $kelvin]
    dict set result band $band
    dict set result resonance [dict get $tank resonance]
    dict set result fit_worst_db [dict get $fit worst_db]
    dict set result fit_error [dict get $fit rms_relative_error]
    return $result
}
