# ----------------------------------------------------------------------------
# vco.tcl  --  Leeson parameters of the VCO from block runs
# ----------------------------------------------------------------------------
namespace eval vco {
    variable target 2.5e9
}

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

# Leeson parameters of the band that the search picks at vctrl 0.55 V: Q
# and the loss from its tank with the pair unbiased, F from the biased pair's
# noise, and the power from the oscillation amplitude.
proc vco::estimate {root kelvin} {
    variable target
    set boltzmann 1.380649e-23

    lassign [vco::search [list vco::oscillate $root]] band f0 amplitude

    runs::simulate $root vco_noise tank_ac {band 0}
    lassign [table::read tank.dat 4] bands freqs reals imags
    set f {}
    set re {}
    set im {}
    foreach b $bands freq $freqs real $reals imag $imags {
        if {int($b) == $band} {
            lappend f $freq
            lappend re $real
            lappend im $imag
        }
    }
    set tank [tank::resonance $f $re $im]
    set rp [dict get $tank rp]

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
    set white [leeson::evaluate $fit $f0]
    set noise_factor [expr {1.0 + $white / (4.0 * $boltzmann * $kelvin / $rp)}]
    set corner [expr {[dict get $fit k1] / $white}]

    return [dict create band $band f0 $f0 tank_f0 [dict get $tank f0] q [dict get $tank q] rp $rp \
            noise_factor $noise_factor corner $corner amplitude $amplitude \
            power [expr {$amplitude ** 2 / (2.0 * $rp)}] \
            fit_error [dict get $fit rms_relative_error]]
}

# Free-running phase noise in dBc/Hz at an offset.
proc vco::dbc {parameters kelvin offset} {
    dict with parameters {
        return [leeson::vco_dbc $noise_factor $kelvin $power $f0 $q $corner $offset]
    }
}
