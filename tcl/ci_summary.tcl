# ----------------------------------------------------------------------------
# ci_summary.tcl  --  final count line of a CI run
# ----------------------------------------------------------------------------
package require json

lassign $argv report log configurations
set passed 0
set failed 0

# tcltest cases
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp -line {^tcltest: (\d+) passed, (\d+) failed} $text -> ok bad]} {
    incr passed $ok
    incr failed $bad
} else {
    puts "ci: the tcltest suites printed no count"
    incr failed
}

# one test a configuration: PASS, or OPEN with every failure on the pending list
set verdicts [regexp -all -inline -line {^SIGNOFF \w+} $text]
if {[llength $verdicts] != $configurations} {
    puts "ci: [llength $verdicts] sign-off verdicts for $configurations configurations"
    incr failed [expr {max(1, $configurations - [llength $verdicts])}]
}
foreach line $verdicts {
    if {[lindex $line 1] in {PASS OPEN}} {
        incr passed
    } else {
        puts "ci: a sign-off run ended $line"
        incr failed
    }
}

# wall time of the whole-loop run at each corner
if {[file readable $report]} {
    set channel [open $report r]
    set data [json::json2dict [read $channel]]
    close $channel
    set found 0
    foreach path [lsort [glob -nocomplain [file join [file dirname $report] spec loop_tran * post.log]]] {
        set channel [open $path r]
        set post [read $channel]
        close $channel
        if {[regexp -line {^wall_min = (\S+)} $post -> minutes]} {
            puts [format "ci: loop_tran at %s took %.1f minutes" [file tail [file dirname $path]] $minutes]
            set found 1
        }
    }
    if {!$found} {
        puts "ci: no loop_tran wall time was found"
        incr failed
    }

    # planted faults, each rebuilt and rerun in a copy
    if {[dict exists $data checks faults seconds]} {
        puts [format "ci: the faults stage took %.1f minutes" [expr {[dict get $data checks faults seconds] / 60.0}]]
    } else {
        puts "ci: the report holds no faults stage"
        incr failed
    }
} else {
    puts "ci: no sign-off report at $report"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
