# ----------------------------------------------------------------------------
# loop_accuracy.tcl  --  whole loop at typical with tight integration
# ----------------------------------------------------------------------------
# Reruns the deck that `make lock` composed for loop_tran at typical, with
# accurate = 1 (5 ps step limit), in its own folder and without the bench's
# time-out, then prints both runs' figures side by side.
set root [file dirname [file dirname [file normalize [info script]]]]
set source_dir [file join $root build signoff pll.sim.loop_tran spec loop_tran tt]
set run_dir [file join $root build loop_accuracy tt]

foreach name {run.sp cells.spice run.log} {
    if {![file exists [file join $source_dir $name]]} {
        puts stderr "loop_accuracy: no $name in $source_dir; run make lock first"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
file delete -force $run_dir
file mkdir $run_dir
file copy [file join $source_dir cells.spice] $run_dir
file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run_dir
foreach link [glob -nocomplain -directory $source_dir -types l cosim*] {
    file link -symbolic [file join $run_dir [file tail $link]] [file readlink $link]
}

# The last definition of a parameter wins, as in the composed deck itself.
set channel [open [file join $source_dir run.sp] r]
set deck [read $channel]
close $channel
set end [string last "\n.end" $deck]
if {$end < 0 || ![string match "*.csparam accurate*" $deck]} {
    puts stderr "loop_accuracy: the composed deck has no accurate switch"
    exit 1
}
set channel [open [file join $run_dir run.sp] w]
puts $channel "[string range $deck 0 $end].param accurate=1\n.end"
close $channel

# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------
set ::env(PDK) ihp-sg13g2
cd $run_dir
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    puts stderr "loop_accuracy: ngspice failed: $message"
    exit 1
}
set ::env(SIGNOFF_DIR) $run_dir
set ::env(SIGNOFF_VDD) 1.2
if {[catch {exec tclsh [file join $root benches loop_tran_post.tcl] > post.log 2>@1} message]} {
    puts stderr "loop_accuracy: post script failed: $message"
    exit 1
}

proc figures {files} {
    set values [dict create]
    foreach file $files {
        set channel [open $file r]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
                dict set values $name $value
            }
        }
        close $channel
    }
    return $values
}

proc wall_minutes {file} {
    set channel [open $file r]
    set stamps [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $stamps] != 2} {
        error "$file holds [llength $stamps] time stamps"
    }
    return [expr {([lindex $stamps 1] - [lindex $stamps 0]) / 60.0}]
}

set loose [figures [list [file join $source_dir run.log] [file join $source_dir post.log]]]
set tight [figures [list [file join $run_dir run.log] [file join $run_dir post.log]]]
dict set loose wall_min [wall_minutes [file join $source_dir wall.txt]]
dict set tight wall_min [wall_minutes [file join $run_dir wall.txt]]

puts [format "%-16s %14s %14s" figure "10 ps limit" "5 ps limit"]
set status 0
foreach name {fout_mhz lock_cycles vctrl_v spur_dbc cal_cycles first_error_ns power_mw wall_min} {
    foreach run {loose tight} {
        set value($run) [expr {[dict exists [set $run] $name] ? [dict get [set $run] $name] : "missing"}]
    }
    puts [format "%-16s %14s %14s" $name $value(loose) $value(tight)]
}
foreach {name bound} {fout_mhz 0.1 lock_cycles 5} {
    if {![dict exists $loose $name] || ![dict exists $tight $name]} {
        puts "loop_accuracy: $name missing from a run"
        set status 1
    } elseif {abs([dict get $loose $name] - [dict get $tight $name]) > $bound} {
        puts "loop_accuracy: $name differs by more than $bound"
        set status 1
    }
}
exit $status
