# A copy of specs/sar10.tcl with some edits, written to the test folder: each
# pattern must match exactly one line, which is replaced.
proc spec_variant {name args} {
    set channel [open [file join $::root specs sar10.tcl] r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {[regsub -all -line -- $pattern $text $replacement text] != 1} {
            error "spec_variant $name: '$pattern' does not match exactly one line"
        }
    }
    set path [file join [tcltest::temporaryDirectory] $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lappend ::spec_variants $path
    return $path
}

# remove the copies, before cleanupTests
proc spec_variants_cleanup {} {
    if {[info exists ::spec_variants]} {
        file delete -- {*}$::spec_variants
        unset ::spec_variants
    }
}
