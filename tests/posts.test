# ----------------------------------------------------------------------------
# posts.test  --  bench post scripts on written cases
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Runs a post script on one case file, copied under the name it reads.
proc post {script case name} {
    set folder [makeDirectory post_[file rootname $case]]
    file copy -force [file join $::cases $case] [file join $folder $name]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec tclsh [file join $::root benches $script]]
    } finally {
        removeDirectory post_[file rootname $case]
    }
}

test cp-post-1 {mismatch of the written sweep} -body {
    regexp -line {^mismatch_pct = (\S+)$} [post cp_dc_post.tcl cp_dc_good.dat cp_dc.dat] -> value
    expr {abs($value - 2.0) < 1e-6}
} -result 1

test cp-post-2 {a sweep short of 0.8 V fails} -body {
    post cp_dc_post.tcl cp_dc_short.dat cp_dc.dat
} -returnCodes error -match glob -result {*does not span 0.3 to 0.8 V*}

test cp-post-3 {a garbled line fails} -body {
    post cp_dc_post.tcl cp_dc_garbled.dat cp_dc.dat
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test stab-post-1 {a loop gain of the wrong sign fails} -body {
    post cp_stab_post.tcl cp_loop_wrong_sign.dat cp_loop.dat
} -returnCodes error -match glob -result {*sign is wrong*}

test bands-post-1 {a table with one band fails} -body {
    post vco_bands_post.tcl bands_one_band.dat bands.dat
} -returnCodes error -match glob -result {*band 1 is missing*}

cleanupTests
