# ----------------------------------------------------------------------------
# model.tcl  --  block runs and the real-number model of the loop
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {table measure runs bands loop model} {
    source [file join $root tcl $file.tcl]
}

runs::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
cd $env(SIGNOFF_DIR)
set here [pwd]

# One thread a run, one run at a time. signoff gives each bench and corner
# one of the machine's cores and runs the model's four corners beside the
# four loop runs, so a wider bench would load eight cores with more than
# eight simulations. MODEL_JOBS widens it for a hand run.
set jobs 1
if {[info exists env(MODEL_JOBS)]} {
    set jobs $env(MODEL_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
        puts stderr "model: MODEL_JOBS must be 1, 2 or 3, not $jobs"
        exit 1
    }
}
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set stdcells [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set vcal         0.55
set target       2.5e9
set phases       16

# logic path of loop_tran: the ADC bridge (10 ps), d_cosim (50 ps) and half
# of the DAC bridge's 50 ps edge, before the buffer that div_latency measures
set bridge_delay 85e-12

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# VCO runs
# ----------------------------------------------------------------------------
# The search reads a band only at vcal, and the loop runs only in the bands
# that it keeps. Bands 0 and 8 place the target first. Then each round
# sweeps every band that a case can keep and points every band that a case
# tries, until both sets are known.
proc vco_runs {kind bands} {
    global root here jobs vcal
    set commands {}
    foreach band $bands {
        set folder [file join $here [format ${kind}_%02d $band]]
        set parameters [list band $band]
        if {$kind eq "point"} {
            lappend parameters vcal $vcal
        }
        set deck [model::compose $root $folder vco_$kind $parameters]
        lappend commands [list $folder run.log ngspice -b $deck]
    }
    if {[catch {model::run_all $commands $jobs} logs]} {
        fail $logs
    }
}

proc read_point {band} {
    lassign [table::read [file join [format point_%02d $band] point.dat] 3] codes vctrls freqs
    if {[llength $freqs] != 1 || [lindex $codes 0] != $band} {
        error "band $band: the point run wrote [llength $freqs] frequencies"
    }
    return [lindex $freqs 0]
}

proc read_band {band} {
    set folder [format band_%02d $band]
    lassign [table::read [file join $folder band.dat] 3] codes vctrls freqs
    set curve [dict get [bands::curves [lrepeat [llength $freqs] 0] $vctrls $freqs 1] 0]
    lassign [table::read [file join $folder cin.dat] 3] codes middles charges
    return [list $curve [list $middles $charges]]
}

set points {}
set swept {}
set freqs [dict create]
set curves [dict create]
set next_points {0 8}
set next_sweeps {}
for {set round 0} {$round < 8} {incr round} {
    vco_runs point $next_points
    vco_runs band $next_sweeps
    if {[catch {
        foreach band $next_points {
            dict set freqs $band [read_point $band]
        }
        foreach band $next_sweeps {
            lassign [read_band $band] curve cin_curve($band)
            dict set curves $band $curve
            dict set freqs $band [bands::at $curve $vcal]
        }
    } message]} {
        fail $message
    }
    lappend points {*}$next_points
    lappend swept {*}$next_sweeps
    set next_points {}
    set next_sweeps {}

    if {$round == 0} {
        set guess [model::estimate_band $freqs]
        foreach band [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
            if {$band >= 0 && $band < 16} {
                lappend next_sweeps $band
            }
        }
        continue
    }
    lassign [model::nominal_band $freqs] nominal_band missing
    if {$missing ne ""} {
        set next_points [list $missing]
        continue
    }
    if {$nominal_band == 15} {
        fail "band 15 runs at or above [expr {$target / 1e9}] GHz, so no band lies below it for the high end"
    }
    foreach band [list $nominal_band [expr {$nominal_band + 1}]] {
        if {$band ni $swept} {
            lappend next_sweeps $band
        }
    }
    if {[llength $next_sweeps] > 0} {
        continue
    }
    if {[catch {model::end_shifts $freqs $nominal_band} shifts]} {
        fail $shifts
    }
    dict set shifts nominal 0.0
    set kept {}
    set missing {}
    foreach name {nominal low high} {
        set paths [model::search_paths $freqs [dict get $shifts $name]]
        lappend kept {*}[dict get $paths kept]
        lappend missing {*}[dict get $paths missing]
    }
    set next_points [lsort -integer -unique $missing]
    set next_sweeps [lsort -integer -unique [lmap band $kept {
        if {$band in $swept} continue
        set band
    }]]
    if {[llength $next_points] == 0 && [llength $next_sweeps] == 0} {
        break
    }
}
if {[llength $next_points] > 0 || [llength $next_sweeps] > 0} {
    fail "the bands that the search uses were still not all known after $round rounds"
}
set swept [lsort -integer -unique $swept]

# The table holds each swept band's curve and each other band's point at vcal.
set table [dict create]
dict for {band f} $freqs {
    if {$band in $swept} {
        dict set table $band [dict get $curves $band]
    } else {
        dict set table $band [list [list $vcal $f]]
    }
}
set table [dict create {*}[lsort -integer -stride 2 -index 0 $table]]

# ----------------------------------------------------------------------------
# Pump, filter and divider runs
# ----------------------------------------------------------------------------
set commands {}
foreach {name includes} [list div_latency [list $stdcells] pump_zero {} pump_dc {} filter_ac {}] {
    set folder [file join $here $name]
    set deck [model::compose $root $folder $name {} $includes]
    lappend commands [list $folder run.log ngspice -b $deck]
}
if {[catch {model::run_all $commands $jobs} logs]} {
    fail $logs
}

if {[catch {
    # pump
    lassign [table::read [file join pump_dc pump.dat] 3] pump_v pump_up pump_down
    model::pump_check $pump_v $pump_up $pump_down
    lassign [table::read [file join pump_zero zero.dat] 3] zero_v zero_charge zero_overlap
    set t_reset [model::interpolate $zero_v $zero_overlap $vcal]

    # filter
    set channel [open [file join filter_ac filter.dat] r]
    set filter [model::filter_values [read $channel] 1e6]
    close $channel

    # feedback chain and release path
    set text [dict get $logs [file join $here div_latency]]
    set latency [runs::value $text latency_s]
    set clock_latency [runs::value $text clock_latency_s]
    set logic_delay [expr {$bridge_delay + [runs::value $text buffer_s]}]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
set band_curve [dict get $curves $nominal_band]
if {[catch {bands::tuning [lmap point $band_curve {lindex $point 0}] \
        [lmap point $band_curve {lindex $point 1}]} tuning]} {
    fail "band $nominal_band: $tuning"
}
set cin [model::interpolate {*}$cin_curve($nominal_band) [dict get $tuning vctrl]]

set channel [open loop_params.txt w]
foreach {name value} [list \
        r1            [dict get $filter r1] \
        c1            [dict get $filter c1] \
        c2            [dict get $filter c2] \
        r2            [dict get $filter r2] \
        c3            [dict get $filter c3] \
        cin           $cin \
        vcal          $vcal \
        t_reset       $t_reset \
        latency       $latency \
        clock_latency $clock_latency \
        logic_delay   $logic_delay] {
    puts $channel [format "%-14s %.6e" $name $value]
}
close $channel

set channel [open pump_table.txt w]
foreach v $pump_v up $pump_up down $pump_down {
    puts $channel [format "pump   %.4f %.6e %.6e" $v $up $down]
}
foreach v $zero_v charge $zero_charge {
    puts $channel [format "charge %.4f %.6e" $v $charge]
}
close $channel

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
# The nominal table, and the table moved so that the search keeps a band at
# each end of its window. The window steps cover one div10 period of band 0,
# in which the VCO runs through reset.
set sources [lmap file {pll_rnm.sv pll_cases.sv} {file join $root model $file}]
lappend sources [file join $root rtl cal_ctrl.sv]
set commands {}
set first 0
foreach name {nominal low high} {
    set folder [file join $here model_$name]
    file mkdir $folder
    set shift [dict get $shifts $name]
    model::write_table $table $shift [file join $folder vco_table.txt]
    set f0 [expr {[dict get $freqs 0] + $shift}]
    set step [expr {1e12 * 10.0 / $f0 / $phases}]
    for {set window 0} {$window < $phases} {incr window} {
        set image [file join $folder [format window_%02d.vvp $window]]
        if {[catch {exec -ignorestderr iverilog -g2012 -s pll_cases -o $image \
                -Ppll_cases.TABLE="[file join $folder vco_table.txt]" \
                -Ppll_cases.LOOP="[file join $here loop_params.txt]" \
                -Ppll_cases.PUMP="[file join $here pump_table.txt]" \
                -Ppll_cases.WINDOW_STEP=$step -Ppll_cases.PHASES=$phases -Ppll_cases.FIRST=$first \
                -Ppll_cases.WINDOW_FIRST=$window -Ppll_cases.WINDOWS=1 \
                {*}$sources 2>@1} message]} {
            fail "iverilog: $message"
        }
        set run [file join $folder [format window_%02d $window]]
        file mkdir $run
        lappend commands [list $run run.log vvp -n $image]
    }
    set first_case($name) $first
    incr first [expr {$phases * $phases}]
}
if {[catch {model::run_all $commands $jobs} logs]} {
    fail $logs
}

# ----------------------------------------------------------------------------
# Lock of every case
# ----------------------------------------------------------------------------
set results [dict create]
set unlocked {}
foreach name {nominal low high} {
    set text ""
    for {set window 0} {$window < $phases} {incr window} {
        append text [dict get $logs [file join $here model_$name [format window_%02d $window]]]
    }
    if {[catch {model::parse_cases $text} cases]} {
        fail "$name table: $cases"
    }
    if {[dict size $cases] != $phases * $phases} {
        fail "$name table: [dict size $cases] cases of [expr {$phases * $phases}]"
    }
    dict for {id record} $cases {
        if {[dict get $record band] ni $swept} {
            fail "case $id of the $name table kept band [dict get $record band], which was run at vcal alone"
        }
        set lock [model::lock_cycle [dict get $record refs] [dict get $record fbs] [dict get $record means]]
        if {![dict get $lock locked]} {
            lappend unlocked "$id ($name table, band [dict get $record band])"
        }
        dict set results $id [dict create table $name band [dict get $record band] \
                cal_cycles [dict get $record cal_cycles] \
                lock_cycles [dict get $lock cycles] \
                cal_lock_cycles [expr {[dict get $record cal_cycles] + [dict get $lock cycles]}] \
                vctrl [dict get $lock final] first_error [dict get $lock first_error]]
    }
}

# the end cases must have been reached
set ends [dict create]
foreach name {low high} {
    set ends_here [dict filter $results script {id record} {
        expr {[dict get $record table] eq $name && [dict get $record band] == $nominal_band}
    }]
    if {[dict size $ends_here] == 0} {
        fail "no case of the $name table kept band $nominal_band, so that end of the window was not reached"
    }
    dict set ends $name $ends_here
}
set nominal_cases [dict filter $results script {id record} {expr {[dict get $record table] eq "nominal"}}]

# ----------------------------------------------------------------------------
# Phase margin in each calibrated band
# ----------------------------------------------------------------------------
set pm_worst ""
foreach band [lsort -integer -unique [lmap {id record} $nominal_cases {dict get $record band}]] {
    set curve [dict get $curves $band]
    if {[catch {bands::tuning [lmap point $curve {lindex $point 0}] [lmap point $curve {lindex $point 1}]} band_tuning]} {
        fail "band $band: $band_tuning"
    }
    set v [dict get $band_tuning vctrl]
    set icp [expr {0.5 * ([model::interpolate $pump_v $pump_up $v] + [model::interpolate $pump_v $pump_down $v])}]
    set band_cin [model::interpolate {*}$cin_curve($band) $v]
    if {[catch {model::phase_margin $icp [dict get $band_tuning kvco_max] $filter $band_cin} margin]} {
        fail "band $band: $margin"
    }
    if {$pm_worst eq "" || [dict get $margin pm_deg] < [dict get $pm_worst pm_deg]} {
        set pm_worst [dict merge $margin [dict create band $band icp $icp cin $band_cin \
                kvco [dict get $band_tuning kvco_max] vctrl $v]]
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# A case still out of lock at its last cycle leaves the lock figures
# unprinted, so that their rows fail, and the bench exits non-zero.
if {[llength $unlocked] > 0} {
    puts [format "pm_deg = %.6g" [dict get $pm_worst pm_deg]]
    puts [format "unlocked_cases = %d" [llength $unlocked]]
    fail "[llength $unlocked] case(s) still out of lock at the last cycle, the first [lindex $unlocked 0]"
}

proc range {records key} {
    set values [lmap {id record} $records {dict get $record $key}]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# The lock figure is the worst over the cases of the band that most count
# phases choose on the measured table, the outcome that a run at this corner
# meets most often. The worst over every case is printed beside it.
lassign [model::worst $results cal_lock_cycles] cal_lock cal_lock_case
lassign [model::worst $results lock_cycles] lock_worst lock_case
lassign [model::typical_band $nominal_cases] lock_band lock_band_cases
set typical_cases [dict filter $nominal_cases script {id record} {
    expr {[dict get $record band] == $lock_band}
}]
lassign [model::worst $typical_cases lock_cycles] lock
lassign [model::worst $nominal_cases lock_cycles] lock_nominal
lassign [model::worst [dict get $ends low] lock_cycles] lock_low
lassign [model::worst [dict get $ends high] lock_cycles] lock_high
lassign [range $nominal_cases band] band_first band_last
lassign [range $results vctrl] vctrl_low vctrl_high
lassign [range $results first_error] error_low error_high
lassign [range $results cal_cycles] cal_low cal_high
set here_mid [bands::at $band_curve $vcal]
set below_mid [bands::at [dict get $curves [expr {$nominal_band + 1}]] $vcal]

foreach {name value} [list \
        cal_lock_cycles      $cal_lock \
        lock_cycles          $lock \
        lock_band            $lock_band \
        lock_band_cases      $lock_band_cases \
        lock_cycles_worst    $lock_worst \
        pm_deg               [dict get $pm_worst pm_deg] \
        worst_case           $lock_case \
        worst_case_band      [dict get $results $lock_case band] \
        lock_cycles_nominal  $lock_nominal \
        lock_cycles_low_end  $lock_low \
        lock_cycles_high_end $lock_high \
        end_low_mhz          [expr {($here_mid + [dict get $shifts low] - $target) / 1e6}] \
        end_high_mhz         [expr {($here_mid + [dict get $shifts high] - $target) / 1e6}] \
        cal_cycles           $cal_high \
        band                 $nominal_band \
        band_first           $band_first \
        band_last            $band_last \
        vctrl_low_v          $vctrl_low \
        vctrl_high_v         $vctrl_high \
        first_error_min_ns   [expr {1e9 * $error_low}] \
        first_error_max_ns   [expr {1e9 * $error_high}] \
        pm_band              [dict get $pm_worst band] \
        crossover_mhz        [expr {[dict get $pm_worst crossover_hz] / 1e6}] \
        kvco_max_mhz_v       [expr {[dict get $pm_worst kvco] / 1e6}] \
        icp_ua               [expr {[dict get $pm_worst icp] * 1e6}] \
        cin_pf               [expr {[dict get $pm_worst cin] * 1e12}] \
        vco_mhz              [expr {$here_mid / 1e6}] \
        spacing_mhz          [expr {($here_mid - $below_mid) / 1e6}] \
        r1_kohm              [expr {[dict get $filter r1] / 1e3}] \
        c1_pf                [expr {[dict get $filter c1] * 1e12}] \
        c2_pf                [expr {[dict get $filter c2] * 1e12}] \
        r2_kohm              [expr {[dict get $filter r2] / 1e3}] \
        c3_pf                [expr {[dict get $filter c3] * 1e12}] \
        reset_ps             [expr {$t_reset * 1e12}] \
        zero_charge_fc       [expr {[model::interpolate $zero_v $zero_charge $vcal] * 1e15}] \
        latency_ps           [expr {$latency * 1e12}] \
        clock_latency_ps     [expr {$clock_latency * 1e12}] \
        logic_delay_ps       [expr {$logic_delay * 1e12}] \
        cases                [dict size $results] \
        vco_sweeps           [llength $swept] \
        vco_points           [llength $points]] {
    puts [format "%s = %.6g" $name $value]
}
