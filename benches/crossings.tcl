# ----------------------------------------------------------------------------
# crossings.tcl  --  short benches at the corner crossings
# ----------------------------------------------------------------------------
# Each crossing runs every bench but loop_tran and lpf_ac (passives alone, no
# supply) once, without mismatch, from
# the corner whose transistors it keeps, with vdd and temp set and the
# passives moved by an include where they differ from that corner's.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

#   name            corner  vdd   temp  passives
set crossings {
    ff_low_hot      fast    1.08  85    {}
    ff_hot          fast    1.32  85    {}
    ff_wcs_cold     fast    1.32  -40   wcs
    ss_bcs_cold     cold    1.08  -40   bcs
    ss_high_hot     slow    1.32  85    {}
}

set channel [open signoff/pll.toml r]
set config [read $channel]
close $channel
set benches {}
foreach {- name} [regexp -all -inline -line {^name\s*=\s*"([a-z_0-9]+)"} $config] {
    if {$name ni {loop_tran lpf_ac} && [regexp "\\\[\\\[bench\\\]\\\]\\s*\\nname\\s*=\\s*\"$name\"" $config]} {
        lappend benches $name
    }
}
if {$argc > 0} {
    set benches $argv
}
if {[llength $benches] == 0} {
    puts stderr "crossings: no benches found in signoff/pll.toml"
    exit 1
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
set status 0
set table [dict create]
foreach {name corner vdd temp passives} $crossings {
    set folder build/crossings/$name
    file delete -force $folder
    file mkdir $folder
    set crossing_config $config
    if {$passives ne ""} {
        set include "benches/crossings/passives_$passives.inc"
        if {![regsub {(\[spice\]\s*\ninclude\s*=\s*\[)} $crossing_config "\\1\"$include\", " crossing_config]} {
            puts stderr "crossings: no \[spice\] include list in signoff/pll.toml"
            exit 1
        }
    }
    set channel [open $folder/pll.toml w]
    puts -nonewline $channel $crossing_config
    close $channel

    puts "crossings: $name ($corner transistors, $vdd V, $temp C, passives [expr {$passives eq {} ? "of $corner" : $passives}])"
    if {[catch {exec signoff sim $folder/pll.toml {*}$benches --corner $corner \
                    --at vdd=$vdd --at temp=$temp --samples 0 -j 3 --out $folder/run \
                    > $folder/sim.log 2>@1} message]} {
        puts "crossings: $name: signoff sim failed, see $folder/sim.log"
        set status 1
    }
    set values $folder/run/spec/values.csv
    if {![file exists $values]} {
        puts "crossings: $name gave no values.csv"
        set status 1
        continue
    }
    set channel [open $values r]
    gets $channel
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] row where value unit
        dict set table $row $name [format "%.4g" $value]
        dict set units $row $unit
    }
    close $channel
    set channel [open $folder/sim.log r]
    foreach line [split [read $channel] "\n"] {
        if {[string match "row *" $line] && ![regexp {^row [^,]+, met:? } $line]} {
            puts "  $line"
            set status 1
        }
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
set names {}
foreach {name - - - -} $crossings { lappend names $name }
puts [format "%-22s %-7s [join [lrepeat [llength $names] %13s] { }]" row unit {*}$names]
dict for {row columns} $table {
    set cells {}
    foreach name $names {
        lappend cells [expr {[dict exists $columns $name] ? [dict get $columns $name] : "-"}]
    }
    puts [format "%-22s %-7s [join [lrepeat [llength $names] %13s] { }]" $row [dict get $units $row] {*}$cells]
}
exit $status
