# ----------------------------------------------------------------------------
# model.tcl  --  block runs and figures of the loop model
# ----------------------------------------------------------------------------
namespace eval model {
    variable target   2.5e9
    variable vcal     0.55
    variable divide   50
    variable fref     50e6
    variable count_hz 31.25e6
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
# Writes deck body NAME (benches/model/NAME.sp, title line and .end dropped)
# into folder under the corner's header and netlist, with the extra
# includes and the parameters after the body. Returns the deck's path.
proc model::compose {root folder name {parameters {}} {includes {}}} {
    runs::require {SIGNOFF_HEADER SIGNOFF_NETLIST}
    set channel [open [file join $root benches model $name.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* model step $name"
    puts $channel ".include \"$::env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
    foreach include $includes {
        puts $channel ".include \"$include\""
    }
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} {
            puts $channel $line
        }
    }
    dict for {key value} $parameters {
        puts $channel ".param $key=$value"
    }
    puts $channel ".end"
    close $channel
    return [file normalize $deck]
}

# Runs each command {folder log program args...} in its folder, at most jobs
# at once. Returns a dict of log texts by folder, and fails when a command
# exits non-zero or its log reports an error.
proc model::run_all {commands jobs} {
    variable running
    variable finished
    set running 0
    set finished [dict create]
    set queue $commands
    set here [pwd]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue command]
            set command [lassign $command folder log]
            cd $folder
            set failed [catch {open |[list {*}$command 2>@1] r} channel]
            cd $here
            if {$failed} {
                error "model: cannot start [lindex $command 0] in $folder: $channel"
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list model::collect $channel $folder $log]
            dict set finished $folder {}
            incr running
        }
        vwait model::running
    }

    set failures {}
    dict for {folder result} $finished {
        lassign $result status text
        set bad ""
        if {$status != 0 || [regexp -line {^\s*(Error|ERROR|Fatal|FATAL)\y.*|Timestep too small.*|simulation\(s\) aborted.*|^.*failed!$} $text bad]} {
            lappend failures "[file tail $folder]: [expr {$bad ne "" ? $bad : "exit status $status"}]"
        }
    }
    if {[llength $failures] > 0} {
        error "model: [llength $failures] run(s) failed: [join $failures {; }]"
    }
    set texts [dict create]
    dict for {folder result} $finished {
        dict set texts $folder [lindex $result 1]
    }
    return $texts
}

proc model::collect {channel folder log} {
    variable running
    variable finished
    variable partial
    if {![info exists partial($channel)]} {
        set partial($channel) ""
    }
    append partial($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set text $partial($channel)
    unset partial($channel)
    set handle [open [file join $folder $log] w]
    puts -nonewline $handle $text
    close $handle
    dict set finished $folder [list $status $text]
    incr running -1
}

# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------
# Filter elements from the admittance columns of filter_ac, one line per
# driven node (vcp, vc2, vct) with Re and Im of the current into vcp, vc2
# and vctrl at frequency f. Y(vc2, vcp) is -1/R1 and Y(vctrl, vcp) is
# -1/R2, and each node's own susceptance is its capacitance. The
# conductances seen from vc2 and vctrl must agree with them, which a garbled
# table does not.
proc model::filter_values {text f} {
    set rows [dict create]
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 7 || [lindex $fields 0] ni {vcp vc2 vct}} {
            error "model: filter line is not 'node and six admittance parts': $line"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "model: filter line holds a value that is no number: $line"
            }
        }
        dict set rows [lindex $fields 0] [lrange $fields 1 end]
    }
    foreach node {vcp vc2 vct} {
        if {![dict exists $rows $node]} {
            error "model: filter admittances of $node are missing"
        }
    }
    set w [expr {2 * acos(-1) * $f}]
    lassign [dict get $rows vcp] g11 b11 g21 b21 g31 b31
    lassign [dict get $rows vc2] g12 b12 g22 b22 g32 b32
    lassign [dict get $rows vct] g13 b13 g23 b23 g33 b33
    if {$g21 >= 0 || $g31 >= 0} {
        error "model: the filter resistors do not conduct from vcp (Y21 $g21, Y31 $g31)"
    }
    set r1 [expr {-1.0 / $g21}]
    set r2 [expr {-1.0 / $g31}]
    foreach {name value expected} [list \
            "Re Y(vc2, vc2)" $g22 [expr {1.0 / $r1}] \
            "Re Y(vctrl, vctrl)" $g33 [expr {1.0 / $r2}] \
            "Re Y(vcp, vcp)" $g11 [expr {1.0 / $r1 + 1.0 / $r2}]] {
        if {abs($value - $expected) > 0.01 * abs($expected)} {
            error "model: $name is $value S against $expected S from the resistors"
        }
    }
    set values [dict create r1 $r1 r2 $r2 \
            c1 [expr {$b11 / $w}] c2 [expr {$b22 / $w}] c3 [expr {$b33 / $w}]]
    foreach name {c1 c2 c3} {
        if {[dict get $values $name] <= 0} {
            error "model: filter $name is not positive ([dict get $values $name] F)"
        }
    }
    return $values
}

# Pump table from columns vout, iup, idn: both currents must be positive
# over 0.3 to 0.8 V.
proc model::pump_check {vout iup idn} {
    measure::same_length $vout $iup $idn
    table::ascending $vout "pump output voltage"
    if {[lindex $vout 0] > 0.3 || [lindex $vout end] < 0.8} {
        error "model: the pump sweep does not span 0.3 to 0.8 V"
    }
    foreach v $vout up $iup down $idn {
        if {$v >= 0.3 && $v <= 0.8 && ($up <= 0 || $down <= 0)} {
            error "model: pump current not positive at $v V (up $up, down $down)"
        }
    }
}

# Linear interpolation in an ascending column, held beyond its ends.
proc model::interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x1 [lindex $xs $index]
        if {$x <= $x1} {
            set x0 [lindex $xs $index-1]
            set y0 [lindex $ys $index-1]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# ----------------------------------------------------------------------------
# Band table and its end cases
# ----------------------------------------------------------------------------
# Shifts of the whole table that put the search at each end of its window,
# from the frequencies at vcal by band (freqs). One count is count_hz at the
# VCO, so a band reads 80 in a share of the window phases equal to the
# fraction of a count by which it lies above target - count_hz. A share of
# 1.5/16 of the 16 phases keeps one or two of them at each end:
#   low   band b runs 1.5/16 count above target - count_hz and reads 80 there
#   high  band b + 1 runs 1.5/16 count below target and reads 79 there, so b
#         is kept at one spacing above it
proc model::end_shifts {freqs band} {
    variable target
    variable count_hz
    set share [expr {1.5 / 16}]
    if {![dict exists $freqs $band]} {
        error "model: band $band has no frequency at vcal"
    }
    set here [dict get $freqs $band]
    set low [expr {$target - $count_hz * (1.0 - $share) - $here}]
    if {![dict exists $freqs [expr {$band + 1}]]} {
        error "model: band $band has no band below it for the high end"
    }
    set below [dict get $freqs [expr {$band + 1}]]
    set high [expr {$target - $count_hz * $share - $below}]
    return [dict create low $low high $high]
}

# ----------------------------------------------------------------------------
# Bands that the cases use
# ----------------------------------------------------------------------------
# Band that the search keeps on counts free of quantization, from the
# frequencies at vcal by band: the same four trials as cal_ctrl, keeping a
# bit where the band runs at or above the target. Returns {band {}}, or
# {{} trial} when a trial band has no frequency yet.
proc model::nominal_band {freqs} {
    variable target
    set code 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $freqs $trial]} {
            return [list {} $trial]
        }
        if {[dict get $freqs $trial] >= $target} {
            set code $trial
        }
    }
    return [list $code {}]
}

# Every path of the search on the frequencies at vcal moved by shift. A
# count over the window is the floor or the ceiling of f / count_hz, so a
# band can read 80 when it runs above target - count_hz and 79 when it runs
# below target, and both branches are followed in between. The guard widens
# that band against rounding. Returns a dict of the bands tried, the bands
# kept at the end and the trial bands that have no frequency yet.
proc model::search_paths {freqs shift {guard 0.1e6}} {
    variable target
    variable count_hz
    set tried {}
    set kept {}
    set missing {}
    set open [list {0 3}]
    while {[llength $open] > 0} {
        set open [lassign $open node]
        lassign $node code bit
        if {$bit < 0} {
            lappend kept $code
            continue
        }
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $freqs $trial]} {
            lappend missing $trial
            continue
        }
        lappend tried $trial
        set f [expr {[dict get $freqs $trial] + $shift}]
        if {$f > $target - $count_hz - $guard} {
            lappend open [list $trial [expr {$bit - 1}]]
        }
        if {$f < $target + $guard} {
            lappend open [list $code [expr {$bit - 1}]]
        }
    }
    return [dict create tried [lsort -integer -unique $tried] \
            kept [lsort -integer -unique $kept] missing [lsort -integer -unique $missing]]
}

# First guess of band b from two or more bands at vcal. 1/f^2 is close to
# linear in the code of a binary-weighted bank, within about 1 MHz over
# bands 0 to 8 at typical, which places the target to a band.
proc model::estimate_band {freqs} {
    variable target
    if {[dict size $freqs] < 2} {
        error "model: two bands are needed to place the target"
    }
    set codes [lsort -integer [dict keys $freqs]]
    set first [lindex $codes 0]
    set last [lindex $codes end]
    set a [expr {[dict get $freqs $first] ** -2}]
    set slope [expr {([dict get $freqs $last] ** -2 - $a) / ($last - $first)}]
    if {$slope <= 0} {
        error "model: band $last does not run below band $first"
    }
    set chosen 0
    for {set band 0} {$band < 16} {incr band} {
        if {($a + $slope * ($band - $first)) ** -0.5 >= $target} {
            set chosen $band
        }
    }
    return $chosen
}

# Writes the table 'band vctrl_V freq_Hz' with every frequency moved by shift.
proc model::write_table {curves shift path} {
    set channel [open $path w]
    dict for {band curve} $curves {
        foreach point $curve {
            lassign $point v f
            puts $channel [format "%d %.4f %.6f" $band $v [expr {$f + $shift}]]
        }
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------
# Reads the case records of pll_rnm:
#   cal CASE BAND CYCLES T_PS    hold falls
#   ref CASE T_PS                reference edge at the PFD
#   mean CASE V                  mean vctrl since the previous reference edge
#   fb CASE T_PS                 feedback edge at the PFD
#   end CASE                     the run reached its last cycle
# Returns a dict by case of band, cal_cycles, t_cal, refs, means, fbs (times
# in seconds). Every case must have calibrated and ended.
proc model::parse_cases {text} {
    set sizes {cal 5 ref 3 mean 3 fb 3 end 2}
    set ids {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set kind [lindex $fields 0]
        if {![dict exists $sizes $kind] || [llength $fields] != [dict get $sizes $kind]} {
            error "model: output line $number is no case record: $line"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "model: output line $number has a field that is no number: $line"
            }
        }
        set id [lindex $fields 1]
        if {![info exists seen($id)]} {
            set seen($id) 1
            lappend ids $id
            set refs($id) {}
            set means($id) {}
            set fbs($id) {}
        }
        switch -- $kind {
            cal  {set cal($id) [lrange $fields 2 end]}
            ref  {lappend refs($id) [expr {1e-12 * [lindex $fields 2]}]}
            mean {lappend means($id) [lindex $fields 2]}
            fb   {lappend fbs($id) [expr {1e-12 * [lindex $fields 2]}]}
            end  {set ended($id) 1}
        }
    }
    if {[llength $ids] == 0} {
        error "model: the run printed no case"
    }
    set cases [dict create]
    foreach id $ids {
        if {![info exists cal($id)]} {
            error "model: case $id never finished its calibration"
        }
        if {![info exists ended($id)]} {
            error "model: case $id stopped before its last cycle"
        }
        if {[llength $means($id)] != [llength $refs($id)] - 1} {
            error "model: case $id has [llength $means($id)] period means for [llength $refs($id)] reference edges"
        }
        lassign $cal($id) band cycles t_cal
        dict set cases $id [dict create band $band cal_cycles $cycles \
                t_cal [expr {1e-12 * $t_cal}] refs $refs($id) means $means($id) fbs $fbs($id)]
    }
    return $cases
}

# Lock by the rule of the whole-loop run (measure::lock_cycle) on edges and
# period means: the reference cycle, counted from 1 at the first edge after
# calibration, from which every feedback edge lies within time_tolerance of
# its reference edge and every period mean within voltage_tolerance of the
# final value, the mean of the last final_periods means.
proc model::lock_cycle {refs fbs means {time_tolerance 100e-12} {voltage_tolerance 5e-3} {final_periods 5}} {
    if {[llength $means] != [llength $refs] - 1} {
        error "model: [llength $means] period means for [llength $refs] reference edges"
    }
    if {[llength $means] < $final_periods + 1} {
        error "model: too few reference edges after calibration ([llength $refs])"
    }
    set errors [measure::edge_errors $refs $fbs]
    set final 0.0
    foreach mean [lrange $means end-[expr {$final_periods - 1}] end] {
        set final [expr {$final + $mean / $final_periods}]
    }
    set lock [llength $means]
    for {set index [expr {[llength $means] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $errors $index]) > $time_tolerance \
                || abs([lindex $means $index] - $final) > $voltage_tolerance} {
            break
        }
        set lock $index
    }
    return [dict create cycles [expr {$lock + 1}] final $final \
            locked [expr {$lock < [llength $means]}] first_error [lindex $errors 0] \
            last_error [lindex $errors end]]
}

# Largest value of key over a dict of records, as {value id}.
proc model::worst {records key} {
    set best ""
    set chosen ""
    dict for {id record} $records {
        set value [dict get $record $key]
        if {$best eq "" || $value > $best} {
            set best $value
            set chosen $id
        }
    }
    if {$best eq ""} {
        error "model: no record holds $key"
    }
    return [list $best $chosen]
}

# Band that the most records hold, as {band count total}. A tie goes to the
# band whose records lock latest, so that the figure stays on the slow side.
proc model::typical_band {records} {
    set counts [dict create]
    set latest [dict create]
    dict for {id record} $records {
        set band [dict get $record band]
        dict incr counts $band
        set lock [dict get $record lock_cycles]
        if {![dict exists $latest $band] || $lock > [dict get $latest $band]} {
            dict set latest $band $lock
        }
    }
    if {[dict size $counts] == 0} {
        error "model: no record to take a band from"
    }
    set chosen ""
    dict for {band count} $counts {
        if {$chosen eq "" || $count > [dict get $counts $chosen]
                || ($count == [dict get $counts $chosen]
                    && [dict get $latest $band] > [dict get $latest $chosen])} {
            set chosen $band
        }
    }
    return [list $chosen [dict get $counts $chosen] [dict size $records]]
}

# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------
# Margin and crossover of the loop gain with the PFD's half-period delay,
# for the filter elements (cin added to c3) over 1 kHz to 1 GHz.
proc model::phase_margin {icp kvco filter cin} {
    variable divide
    variable fref
    dict with filter {}
    set freqs {}
    set gains {}
    for {set index 0} {$index <= 240} {incr index} {
        set f [expr {1e3 * 10.0 ** ($index / 40.0)}]
        set z [loop::filter_z $f $r1 $c1 $c2 $r2 [expr {$c3 + $cin}]]
        lappend freqs $f
        lappend gains [loop::gain $icp $kvco $divide [expr {1.0 / $fref}] $f $z]
    }
    return [loop::margin $freqs $gains]
}
