# ----------------------------------------------------------------------------
# table.tcl  --  reads whitespace-separated numeric tables
# ----------------------------------------------------------------------------
namespace eval table {
    namespace export read columns
}

# Returns a list of columns, each a list of doubles. Every line must hold
# exactly ncols finite numbers; lines starting with '#' are skipped, and so is
# the first line where header is set (ngspice's wrdata names its vectors).
proc table::read {path ncols {header 0}} {
    if {![file readable $path]} {
        error "table: no readable file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [table::parse $text $ncols $path $header]
}

proc table::parse {text ncols {source "table"} {header 0}} {
    set columns [lrepeat $ncols {}]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header} {
            set header 0
            if {[llength $line] != $ncols} {
                error "table: $source header names [llength $line] columns, expected $ncols"
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            error "table: $source line $number has [llength $fields] fields, expected $ncols"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] \
                    || [string match -nocase *inf* $field]} {
                error "table: $source line $number holds a value that is not a finite number: $field"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }
    if {[llength [lindex $columns 0]] == 0} {
        error "table: $source holds no data"
    }
    return $columns
}

# Checks that a column rises strictly, as a time or frequency axis must.
proc table::ascending {values {what "axis"}} {
    set previous {}
    foreach value $values {
        if {$previous ne "" && $value <= $previous} {
            error "table: $what is not strictly ascending at $value"
        }
        set previous $value
    }
}
