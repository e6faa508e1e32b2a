# ----------------------------------------------------------------------------
# all.tcl  --  runs every tcltest suite under tests/
# ----------------------------------------------------------------------------
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -file *.test -singleproc 1 -verbose e

# In one process the counts run on across files; the last cleanup holds the totals.
set totals [dict create Passed 0 Failed 0 Skipped 0]
proc ::tcltest::cleanupTestsHook {} {
    foreach name {Passed Failed Skipped} {
        dict set ::totals $name $::tcltest::numTests($name)
    }
}

::tcltest::runAllTests

set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
puts "tcltest: $passed passed, $failed failed"
if {$failed > 0 || $passed == 0 || [llength $::tcltest::failFiles] > 0} {
    exit 1
}
