# ----------------------------------------------------------------------------
# vco_noise.tcl  --  Leeson estimate of the VCO at 1 MHz offset
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl leeson.tcl]
source [file join $root tcl tank.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "vco_noise: $name is not set; run this through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set kelvin [expr {273.15 + $env(SIGNOFF_TEMP)}]
set boltzmann 1.380649e-23
set target 2.5e9
set offset 1e6

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each step is a deck body from benches/vco_noise, run under the corner's
# header and netlist with the band set last, so that it wins.
proc simulate {step band} {
    global root folder env
    set channel [open [file join $root benches vco_noise $step.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend body $line
        }
    }
    set deck [file join $folder run_$step.sp]
    set channel [open $deck w]
    puts $channel "* vco_noise step $step"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel [join $body "\n"]
    puts $channel ".param band=$band"
    puts $channel ".end"
    close $channel

    set log [file join $folder run_$step.log]
    set failed [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|simulation\(s\) aborted.*} $text bad]} {
        error "vco_noise: ngspice failed in step $step: [expr {$failed ? $message : $bad}]; see $log"
    }
}

cd $folder

# ----------------------------------------------------------------------------
# Tank: band nearest 2.5 GHz, its Q and loss
# ----------------------------------------------------------------------------
simulate tank_ac 0
lassign [table::read tank.dat 4] bands freqs reals imags
set best {}
foreach band [lsort -integer -unique [lmap value $bands {expr {int($value)}}]] {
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
    if {$best eq "" || abs([dict get $tank f0] - $target) < abs([dict get $best f0] - $target)} {
        set best [dict replace $tank band $band]
    }
}
set band [dict get $best band]
set q [dict get $best q]
set rp [dict get $best rp]
set f0 [dict get $best f0]

# ----------------------------------------------------------------------------
# Noise factor from the biased pair
# ----------------------------------------------------------------------------
simulate pair_noise $band
lassign [table::read pair.dat 2] noise_freqs noise_values
set fit_freqs {}
set fit_values {}
foreach f $noise_freqs value $noise_values {
    if {$f <= 100e6} {
        lappend fit_freqs $f
        lappend fit_values $value
    }
}
set fit [leeson::fit $fit_freqs $fit_values]
set tank_noise [expr {4.0 * $boltzmann * $kelvin / $rp}]
set noise_factor [expr {1.0 + [dict get $fit k0] / $tank_noise}]
set corner [expr {[dict get $fit k0] > 0 ? [dict get $fit k1] / [dict get $fit k0] : 0.0}]

# ----------------------------------------------------------------------------
# Amplitude and power
# ----------------------------------------------------------------------------
simulate amp_tran $band
lassign [table::read amp.dat 2] times vdiff
set amplitude [tank::amplitude $vdiff]
set power [expr {$amplitude ** 2 / (2.0 * $rp)}]

# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
set pn [leeson::vco_dbc $noise_factor $kelvin $power $f0 $q $corner $offset]
foreach {name value} [list \
        pn_1mhz_dbc      $pn \
        band             $band \
        f0_ghz           [expr {$f0 / 1e9}] \
        tank_q           $q \
        rp_ohm           $rp \
        noise_factor     $noise_factor \
        flicker_khz      [expr {$corner / 1e3}] \
        amplitude_v      $amplitude \
        ps_mw            [expr {$power * 1e3}] \
        fit_error_pct    [expr {100.0 * [dict get $fit rms_relative_error]}]] {
    puts [format "%s = %.6g" $name $value]
}
