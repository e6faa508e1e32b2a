# ----------------------------------------------------------------------------
# merge_fingers.tcl  --  one device per transistor in Magic's extraction
# ----------------------------------------------------------------------------
# Magic writes one MOS line a finger, which slows a VCO transient many times.
# Fingers that share model, length, gate, bulk and diffusion nets become one
# device with summed width, finger count, areas and perimeters.

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> value unit]} {
        error "not a number: $text"
    }
    if {$unit eq ""} { return $value }
    return [expr {$value * [dict get $scale [string tolower $unit]]}]
}

lassign $argv source target
set nets [lrange $argv 2 end]
if {$source eq "" || $target eq ""} {
    puts stderr "usage: tclsh merge_fingers.tcl IN.spice OUT.spice \[NET ...\]"
    exit 2
}
set handle [open $source]
set text [read $handle]
close $handle

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
set kept   {}
set order  {}
set fingers 0
set dropped 0
array set cap {}
foreach line [split [string map {"\n+" " "} $text] \n] {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {[string match X* [lindex $words 0]] && [string match sg13_*mos $model]} {
        lassign $words name drain gate source bulk
        set values [dict create ad 0 as 0 pd 0 ps 0]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set values $key $value
        }
        if {![dict exists $values w] || ![dict exists $values l]} {
            error "no w or l on $name"
        }
        # Shorted dummies carry nothing and are left out
        if {$drain eq $source && $drain eq $gate} {
            incr dropped
            continue
        }
        lassign [lsort [list $drain $source]] first second
        set key [list $model [dict get $values l] $gate $bulk $first $second]
        if {![info exists device($key)]} {
            set device($key) [dict create w 0 ng 0 a1 0 a2 0 p1 0 p2 0]
            lappend order $key
        }
        set swap [expr {$drain ne $first}]
        dict with device($key) {
            set w  [expr {$w + [number [dict get $values w]]}]
            incr ng
            set a1 [expr {$a1 + [number [dict get $values [expr {$swap ? "as" : "ad"}]]]}]
            set a2 [expr {$a2 + [number [dict get $values [expr {$swap ? "ad" : "as"}]]]}]
            set p1 [expr {$p1 + [number [dict get $values [expr {$swap ? "ps" : "pd"}]]]}]
            set p2 [expr {$p2 + [number [dict get $values [expr {$swap ? "pd" : "ps"}]]]}]
        }
        incr fingers
        continue
    }
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> node1 node2 value]} {
        foreach node [list $node1 $node2] {
            if {![info exists cap($node)]} { set cap($node) 0.0 }
            set cap($node) [expr {$cap($node) + [number $value]}]
        }
    }
    lappend kept $line
}
if {$fingers == 0} {
    puts stderr "merge_fingers: no MOS fingers in $source"
    exit 1
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
set lines {}
set index 0
foreach line $kept {
    if {[string match .ends* $line]} {
        foreach key $order {
            lassign $key model length gate bulk first second
            dict with device($key) {
                lappend lines [format "XM%d %s %s %s %s %s w=%.4gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
                    $index $first $gate $second $bulk $model [expr {$w * 1e6}] $length $ng \
                    [expr {$a1 * 1e12}] [expr {$a2 * 1e12}] [expr {$p1 * 1e6}] [expr {$p2 * 1e6}]]
            }
            incr index
        }
    }
    lappend lines $line
}
set handle [open $target w]
puts $handle [join $lines \n]
close $handle

puts [format "merge_fingers: %d fingers into %d devices, %d shorted dummies dropped" \
    $fingers [llength $order] $dropped]
foreach net $nets {
    if {![info exists cap($net)]} {
        puts stderr "merge_fingers: no capacitance on $net"
        exit 1
    }
    puts [format "extracted capacitance on %-6s %7.1f fF" $net [expr {$cap($net) * 1e15}]]
}
