# ----------------------------------------------------------------------------
# model.test  --  loop model parameters, cases, lock and margin
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {table measure runs bands loop model} {
    source [file join $root tcl $file.tcl]
}
set cases [file join $root tests cases]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the model in Icarus with the given top, parameters and sources, in the
# folder of the test cases. Returns what it printed.
proc icarus {top parameters sources} {
    global root cases
    set image [file join [temporaryDirectory] $top.vvp]
    set options {}
    dict for {name value} $parameters {
        lappend options -P$top.$name=$value
    }
    exec iverilog -g2012 -s $top -o $image {*}$options \
            [file join $root model pll_rnm.sv] {*}$sources [file join $root rtl cal_ctrl.sv]
    set here [pwd]
    cd $cases
    set failed [catch {exec vvp -n $image} text]
    cd $here
    file delete $image
    if {$failed} {
        error "vvp: $text"
    }
    return $text
}

proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Filter elements from admittances
# ----------------------------------------------------------------------------
# model_filter_good.dat holds the admittances at 1 MHz of R1 5.6 kohm,
# C1 0.6 pF, C2 85 pF, R2 1 kohm and C3 1.5 pF.
test model-1 {filter elements from the admittances at 1 MHz} -body {
    set values [model::filter_values [read_text [file join $cases model_filter_good.dat]] 1e6]
    lmap {name expected} {r1 5.6e3 c1 0.6e-12 c2 85e-12 r2 1e3 c3 1.5e-12} {
        within [dict get $values $name] $expected 1e-6
    }
} -result {1 1 1 1 1}

test model-2 {a swapped conductance and susceptance fail} -body {
    model::filter_values [read_text [file join $cases model_filter_garbled.dat]] 1e6
} -returnCodes error -match glob -result {*Re Y(vc2, vc2)*}

test model-3 {a missing node fails} -body {
    set lines [split [string trim [read_text [file join $cases model_filter_good.dat]]] "\n"]
    model::filter_values [join [lrange $lines 0 1] "\n"] 1e6
} -returnCodes error -match glob -result {*of vct are missing*}

test model-4 {a filter read at the wrong frequency gives other capacitors} -body {
    set values [model::filter_values [read_text [file join $cases model_filter_good.dat]] 2e6]
    within [dict get $values c2] 42.5e-12 1e-6
} -result 1

# ----------------------------------------------------------------------------
# Pump table
# ----------------------------------------------------------------------------
test model-5 {a pump sweep short of 0.8 V fails} -body {
    model::pump_check {0.2 0.5 0.7} {3e-4 3e-4 3e-4} {3e-4 3e-4 3e-4}
} -returnCodes error -match glob -result {*does not span*}

test model-6 {a down current of the wrong sign fails} -body {
    model::pump_check {0.3 0.55 0.8} {3e-4 3e-4 3e-4} {3e-4 -3e-4 3e-4}
} -returnCodes error -match glob -result {*not positive at 0.55*}

test model-7 {interpolation holds the ends} -body {
    list [model::interpolate {0.3 0.8} {1.0 2.0} 0.55] [model::interpolate {0.3 0.8} {1.0 2.0} 0.1] \
            [model::interpolate {0.3 0.8} {1.0 2.0} 0.9]
} -result {1.5 1.0 2.0}

# ----------------------------------------------------------------------------
# Band table ends
# ----------------------------------------------------------------------------
# Frequencies at 0.55 V of model_vco_table.txt: band b runs at 2800 - 36 b
# MHz, so band 8 runs at 2512 MHz and band 9 at 2476 MHz.
proc linear_points {{bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    set freqs [dict create]
    foreach band $bands {
        dict set freqs $band [expr {2.8e9 - 36e6 * $band}]
    }
    return $freqs
}

test model-8 {the search keeps the last band at or above 2.5 GHz} -body {
    model::nominal_band [linear_points]
} -result {8 {}}

test model-9 {the shifts put band 8 at each end of the window} -body {
    set shifts [model::end_shifts [linear_points] 8]
    list [within [dict get $shifts low] -40.3203125e6 1e-9] [within [dict get $shifts high] 21.0703125e6 1e-9]
} -result {1 1}

test model-10 {the last band has no neighbour below it} -body {
    model::end_shifts [linear_points] 15
} -returnCodes error -match glob -result {*no band below it*}

test model-10a {a band without its point fails} -body {
    model::end_shifts [linear_points {0 9}] 8
} -returnCodes error -match glob -result {*band 8 has no frequency*}

# ----------------------------------------------------------------------------
# Bands that the cases use
# ----------------------------------------------------------------------------
test model-10b {the exact search tries 8, 12, 10 and 9 and keeps 8} -body {
    model::nominal_band [linear_points {8 9 10 12}]
} -result {8 {}}

test model-10c {the exact search asks for the first band that it lacks} -body {
    model::nominal_band [linear_points {0 8}]
} -result {{} 12}

# Band 9 at 2476 MHz can read 79 or 80, so the search keeps 8 or 9.
test model-10d {both counts of a band within one count below the target} -body {
    model::search_paths [linear_points] 0.0
} -result {tried {8 9 10 12} kept {8 9} missing {}}

# At the low end band 8 runs at 2471.68 MHz and can read either count. When
# it reads 79 the search goes on through 4, 6 and 7, which all read 80 or
# more.
test model-10e {the low end keeps band 8 or band 7} -body {
    model::search_paths [linear_points] -40.3203125e6
} -result {tried {4 6 7 8 9 10 12} kept {7 8} missing {}}

test model-10f {trial bands without a frequency are named} -body {
    dict get [model::search_paths [linear_points {0 8 9 12}] 0.0] missing
} -result 10

# Band 8 moved to 0.05 MHz above the target. Within the guard it may read
# 79, and the search then keeps band 7.
test model-10g {the guard follows both branches beside the target} -body {
    list [dict get [model::search_paths [linear_points] -11.95e6] kept] \
            [dict get [model::search_paths [linear_points] -11.95e6 0.0] kept]
} -result {{7 8} 8}

test model-10h {the first guess places the target from bands 0 and 8, in either order} -body {
    list [model::estimate_band [linear_points {0 8}]] \
            [model::estimate_band [dict create 8 2.512e9 0 2.8e9]]
} -result {8 8}

test model-10i {one band cannot place the target} -body {
    model::estimate_band [linear_points {8}]
} -returnCodes error -match glob -result {*two bands are needed*}

test model-10j {a higher band that runs faster fails} -body {
    model::estimate_band [dict create 0 2.5e9 8 2.6e9]
} -returnCodes error -match glob -result {*does not run below*}

# ----------------------------------------------------------------------------
# Case records
# ----------------------------------------------------------------------------
set record_text {
cal 3 8 74 1865075.000
ref 3 1885000.000
fb 3 1885300.000
mean 3 0.56
ref 3 1905000.000
end 3
}

test model-11 {case records are read in seconds} -body {
    set record [dict get [model::parse_cases $record_text] 3]
    lassign [dict get $record refs] first second
    list [dict get $record band] [dict get $record cal_cycles] [within $first 1.885e-6 1e-12] \
            [within $second 1.905e-6 1e-12] [within [dict get $record fbs] 1.8853e-6 1e-12] \
            [dict get $record means]
} -result {8 74 1 1 1 0.56}

test model-12 {a case that stops early fails} -body {
    model::parse_cases [string map {"end 3" ""} $record_text]
} -returnCodes error -match glob -result {*stopped before its last cycle*}

test model-13 {a line of another kind fails} -body {
    model::parse_cases "$record_text\nVCD info: dumpfile opened\n"
} -returnCodes error -match glob -result {*no case record*}

test model-14 {a case that never calibrated fails} -body {
    model::parse_cases [string map {"cal 3 8 74 1865075.000" ""} $record_text]
} -returnCodes error -match glob -result {*never finished its calibration*}

# ----------------------------------------------------------------------------
# Lock rule
# ----------------------------------------------------------------------------
# 60 periods of 20 ns. The feedback error starts at 2 ns and decays by e
# every 3 cycles, so it is inside 100 ps from index 9 (3 ln 20 = 8.99). The
# period means settle from +40 mV with 5 cycles, so they are inside 5 mV from
# index 11 (5 ln 8 = 10.4). Lock is counted from 1, so cycle 12.
proc settling {{error_scale 1.0} {voltage_scale 1.0}} {
    set refs {}
    set fbs {}
    set means {}
    for {set k 0} {$k <= 60} {incr k} {
        set t [expr {2e-6 + $k * 20e-9}]
        lappend refs $t
        lappend fbs [expr {$t + $error_scale * 2e-9 * exp(-$k / 3.0)}]
        if {$k < 60} {
            lappend means [expr {0.6 + $voltage_scale * 0.04 * exp(-$k / 5.0)}]
        }
    }
    list $refs $fbs $means
}

test model-15 {lock where both the edge and the mean are in} -body {
    dict get [model::lock_cycle {*}[settling]] cycles
} -result 12

test model-16 {an early feedback edge counts as its size} -body {
    dict get [model::lock_cycle {*}[settling -1.0 0.0]] cycles
} -result 10

test model-17 {a run that ends out of lock says so} -body {
    lassign [settling] refs fbs means
    lset fbs end [expr {[lindex $refs end] + 0.2e-9}]
    lset fbs end-1 [expr {[lindex $refs end-1] + 0.2e-9}]
    dict get [model::lock_cycle $refs $fbs $means] locked
} -result 0

test model-18 {means that do not match the edges fail} -body {
    lassign [settling] refs fbs means
    model::lock_cycle $refs $fbs [lrange $means 1 end]
} -returnCodes error -match glob -result {*period means for*}

test model-19 {the worst case is the largest, in either order} -body {
    list [model::worst {1 {lock 40} 2 {lock 70}} lock] [model::worst {2 {lock 70} 1 {lock 40}} lock]
} -result {{70 2} {70 2}}

test model-19a {the typical band is the one most records hold, in either order} -body {
    list [model::typical_band {1 {band 5 lock_cycles 58} 2 {band 6 lock_cycles 45} 3 {band 6 lock_cycles 40}}] \
        [model::typical_band {3 {band 6 lock_cycles 40} 2 {band 6 lock_cycles 45} 1 {band 5 lock_cycles 58}}]
} -result {{6 2 3} {6 2 3}}

test model-19b {a tie goes to the band that locks latest, in either order} -body {
    list [model::typical_band {1 {band 5 lock_cycles 58} 2 {band 6 lock_cycles 45}}] \
        [model::typical_band {2 {band 6 lock_cycles 45} 1 {band 5 lock_cycles 58}}]
} -result {{5 1 2} {5 1 2}}

test model-19c {no records fail} -body {
    model::typical_band {}
} -returnCodes error -match glob -result {*no record*}

# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------
# The first-cut loop: 300 uA, 250 MHz/V, R1 5.6 kohm, C1 0.6 pF, C2 85 pF,
# R2 1 kohm, C3 1.5 pF and 1 pF of control input give 62 deg at 1.3 MHz with
# the half-period delay.
set first_cut [dict create r1 5.6e3 c1 0.6e-12 c2 85e-12 r2 1e3 c3 1.5e-12]

test model-20 {margin of the first-cut loop} -body {
    set margin [model::phase_margin 300e-6 250e6 $first_cut 1e-12]
    list [expr {abs([dict get $margin pm_deg] - 61.98) < 0.05}] [within [dict get $margin crossover_hz] 1.3152e6 0.001]
} -result {1 1}

test model-21 {twice the pump current moves the crossover and costs margin} -body {
    set margin [model::phase_margin 600e-6 250e6 $first_cut 1e-12]
    list [expr {abs([dict get $margin pm_deg] - 56.60) < 0.05}] [within [dict get $margin crossover_hz] 2.4969e6 0.001]
} -result {1 1}

# ----------------------------------------------------------------------------
# VCO and dividers in Icarus
# ----------------------------------------------------------------------------
# Band 10 runs at 2.44 GHz (period 409.836 ps). A quarter-cycle start puts
# the first VCO edge at 307.377 ps and div2's edges 819.672 ps apart, so the
# first counted edge after the 1 ns release is at 1127.049 ps and fb rises 24
# div2 periods later, 19799.180 ps after the release. fb runs at VCO/50.
test model-22 {divider restart and VCO/50 from the band table} -body {
    set text [icarus model_vco_bench {} [list [file join $cases model_vco_bench.sv]]]
    list [printed $text first_fb_ps] [regexp -all -inline {fb_period_ps = \S+} $text] \
            [printed $text held_fb] [printed $text held_div10]
} -result {19799.180 {{fb_period_ps = 20491.803} {fb_period_ps = 20325.203}} 0 0}

test model-23 {a table without band 15 stops the model in band 15} -body {
    icarus model_vco_bench {TABLE {"model_vco_short.txt"} BAND 15} [list [file join $cases model_vco_bench.sv]]
} -returnCodes error -match glob -result {*band 15 has 0 points*}

test model-23a {a table without band 15 runs in band 10} -body {
    set text [icarus model_vco_bench {TABLE {"model_vco_short.txt"}} [list [file join $cases model_vco_bench.sv]]]
    printed $text first_fb_ps
} -result 19799.180

# The point at 0.55 V holds for every vctrl.
test model-23b {a band of one point runs at that point} -body {
    set text [icarus model_vco_bench {TABLE {"model_vco_point.txt"}} [list [file join $cases model_vco_bench.sv]]]
    regexp -all -inline {fb_period_ps = \S+} $text
} -result {{fb_period_ps = 20491.803} {fb_period_ps = 20491.803}}

# ----------------------------------------------------------------------------
# Whole loop in Icarus
# ----------------------------------------------------------------------------
# With equal 300 uA currents and +3 fC at zero error, the loop settles where
# the down pulse outlasts the up pulse by 3 fC / 300 uA, so fb leads by
# 10 ps. With unequal currents and no charge at zero error, it settles with no
# error, because the overlap's own charge is part of the zero-error charge.
proc loop_case {pump} {
    global root cases
    set text [icarus pll_cases [dict create \
            TABLE  "\"[file join $cases model_vco_table.txt]\"" \
            LOOP   "\"[file join $cases model_loop_params.txt]\"" \
            PUMP   "\"[file join $cases $pump]\"" \
            PHASES 1] [list [file join $root model pll_cases.sv]]]
    set record [dict get [model::parse_cases $text] 0]
    model::lock_cycle [dict get $record refs] [dict get $record fbs] [dict get $record means]
}

test model-24 {charge at zero error sets the static phase error} -body {
    set error [dict get [loop_case model_pump_offset.txt] last_error]
    expr {abs($error + 10e-12) < 1e-12}
} -result 1

test model-25 {unequal currents alone leave no static phase error} -body {
    set error [dict get [loop_case model_pump_mismatch.txt] last_error]
    expr {abs($error) < 1e-12}
} -result 1

# The bench runs one window phase at a time. Two rows must print what the
# grid prints, case by case.
test model-25a {window rows print the records of the whole grid} -body {
    set parameters [dict create \
            TABLE  "\"[file join $cases model_vco_table.txt]\"" \
            LOOP   "\"[file join $cases model_loop_params.txt]\"" \
            PUMP   "\"[file join $cases model_pump_offset.txt]\"" \
            PHASES 2]
    set sources [list [file join $root model pll_cases.sv]]
    set grid [icarus pll_cases $parameters $sources]
    set rows ""
    foreach window {0 1} {
        append rows [icarus pll_cases [dict merge $parameters [dict create WINDOW_FIRST $window WINDOWS 1]] $sources] "\n"
    }
    set lines {}
    foreach text [list $grid $rows] {
        lappend lines [lsort [lmap line [split [string trim $text] "\n"] {
            if {[string trim $line] eq ""} continue
            set line
        }]]
    }
    list [llength [lindex $lines 0]] [expr {[lindex $lines 0] eq [lindex $lines 1]}] \
            [dict size [model::parse_cases $rows]]
} -result {1516 1 4}

test model-26 {a parameter file without cin stops the model} -body {
    icarus pll_cases [dict create \
            TABLE  "\"[file join $cases model_vco_table.txt]\"" \
            LOOP   "\"[file join $cases model_loop_short.txt]\"" \
            PUMP   "\"[file join $cases model_pump_offset.txt]\"" \
            PHASES 1] [list [file join $root model pll_cases.sv]]
} -returnCodes error -match glob -result {*holds 10 of the 11 parameters*}

# ----------------------------------------------------------------------------
# Runs at once
# ----------------------------------------------------------------------------
proc shell_runs {scripts} {
    set commands {}
    set index 0
    foreach script $scripts {
        set folder [makeDirectory run_$index]
        lappend commands [list $folder run.log sh -c $script]
        incr index
    }
    model::run_all $commands 2
}

test model-28 {three runs on two slots return their output by folder} -body {
    set texts [shell_runs {{echo one} {sleep 0.2; echo two} {echo three}}]
    lsort [lmap {folder text} $texts {string trim $text}]
} -result {one three two}

test model-29 {a run that exits non-zero fails} -body {
    shell_runs {{echo fine} {echo broken; exit 3}}
} -returnCodes error -match glob -result {*run_1: exit status*}

test model-30 {a run whose log reports an error fails} -body {
    shell_runs {{echo "Error: no such vector"}}
} -returnCodes error -match glob -result {*run_0: Error: no such vector*}

# ----------------------------------------------------------------------------
# Filter modes in Icarus
# ----------------------------------------------------------------------------
# The modal update of model_loop_params.txt (C3 1.5 pF with 1 pF of control
# input) must give the transimpedance of loop::filter_z.
test model-27 {the filter modes follow the transimpedance into vctrl} -body {
    set text [icarus model_filter_bench {} [list [file join $cases model_filter_bench.sv]]]
    set good {}
    foreach f {1e5 1e6 1e7} {
        regexp -line "^z_[expr {int($f / 1e3)}] = (\\S+) (\\S+)$" $text -> re im
        lassign [loop::filter_z $f 5.6e3 0.6e-12 85e-12 1e3 2.5e-12] expected_re expected_im
        lappend good [expr {[within $re $expected_re 1e-3] && [within $im $expected_im 1e-3]}]
    }
    set good
} -result {1 1 1}

cleanupTests
