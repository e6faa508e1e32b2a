# ----------------------------------------------------------------------------
# vco_bands_post.tcl  --  band table figures of vco_bands
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl table.tcl]
source [file join $root tcl bands.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [table::read [file join $folder bands.dat] 3] band vctrl freq
set figures [bands::figures [bands::curves $band $vctrl $freq]]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
