package require tcltest 2.5
namespace import -force ::tcltest::*

set post_script [file join $root benches comparator_noise.tcl]
set records [file join $root tests cases comparator_noise]

# exit code, stdout and stderr of the post script on one record
proc run_post {path} {
    set errors [file join [temporaryDirectory] comparator_noise.stderr]
    set code [catch {exec [info nameofexecutable] $::post_script $path 2> $errors} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "post script did not run: $output"
        }
        set code [lindex $status 2]
        set output ""
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    file delete $errors
    return [list $code $output $message]
}

test comparator-noise-exact {a record of exactly the requested decisions gives the four figures} -body {
    lassign [run_post [file join $records exact.txt]] code output message
    set names {}
    foreach line [split [string trim $output] \n] {
        regexp {^(\w+) = ([-0-9.]+)$} $line -> name value
        dict set names $name $value
    }
    list $code $message [dict keys $names] [dict get $names decisions] \
        [expr {abs([dict get $names sigma_mv] - 0.5) < 0.15}]
} -result {0 {} {sigma_mv offset_mv sigma_se_pct decisions} 200 1}

test comparator-noise-missing {a missing record fails} -body {
    run_post [file join [temporaryDirectory] absent decisions.txt]
} -match glob -result {1 {} {comparator_noise: no decision record at *absent/decisions.txt}}

test comparator-noise-short {one decision fewer than requested fails} -body {
    run_post [file join $records short.txt]
} -match glob -result {1 {} {comparator_noise: *short.txt holds 199 decisions, the deck asked for 200}}

test comparator-noise-long {one decision more than requested fails} -body {
    run_post [file join $records long.txt]
} -match glob -result {1 {} {comparator_noise: *long.txt holds 200 decisions, the deck asked for 199}}

test comparator-noise-no-header {a record without its header line fails} -body {
    run_post [file join $records no_header.txt]
} -match glob -result {1 {} {comparator_noise: *no_header.txt line 1 is not '# comparator_noise decisions N' with N above 0}}

test comparator-noise-no-count {a header that asks for no decisions fails} -body {
    run_post [file join $records no_count.txt]
} -match glob -result {1 {} {comparator_noise: *no_count.txt line 1 is not *}}

test comparator-noise-garbled {a line cut short fails with its number} -body {
    run_post [file join $records garbled.txt]
} -match glob -result {1 {} {comparator_noise: *garbled.txt line 60 has 2 fields, not time, input and decision}}

test comparator-noise-decision {a decision of 2 fails with its line} -body {
    run_post [file join $records bad_decision.txt]
} -match glob -result {1 {} {comparator_noise: *bad_decision.txt line 60 is not three numbers ending in a decision of 0 or 1:*}}

test comparator-noise-all-same {a record in which every decision is 1 fails} -body {
    run_post [file join $records all_same.txt]
} -result {1 {} {comparator_noise: every one of the 200 decisions is 1, so there is no transition to fit}}

test comparator-noise-separated {a fit that does not converge fails} -body {
    run_post [file join $records separated.txt]
} -result {1 {} {comparator_noise: probit: the fit did not converge in 60 iterations}}

test comparator-noise-no-dir {without SIGNOFF_DIR or a path the script fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    set code [catch {exec [info nameofexecutable] $::post_script 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -cleanup {
    array set ::env $saved
} -result {1 {comparator_noise: SIGNOFF_DIR is not set and no record was named}}

test comparator-noise-records-current {the committed records are what make_records.tcl writes} -setup {
    set copy [makeDirectory comparator_noise_records]
} -body {
    exec [info nameofexecutable] [file join $records make_records.tcl] $copy
    set differ {}
    foreach path [lsort [glob -directory $records *.txt]] {
        set name [file tail $path]
        set channel [open $path r]
        set committed [read $channel]
        close $channel
        set channel [open [file join $copy $name] r]
        set made [read $channel]
        close $channel
        if {$committed ne $made} {
            lappend differ $name
        }
    }
    list [llength [glob -directory $records *.txt]] $differ
} -cleanup {
    removeDirectory comparator_noise_records
} -result {9 {}}

cleanupTests
