package require tcltest 2.5
namespace import -force ::tcltest::*

set crossing_script [file join $root benches crossing.tcl]

# exit code and stderr of the crossing script, run with the given arguments
proc crossing_run {args} {
    set errors [file join [temporaryDirectory] crossing.stderr]
    set code [catch {exec [info nameofexecutable] $::crossing_script {*}$args > /dev/null 2> $errors} result options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "crossing script did not run: $result"
        }
        set code [lindex $status 2]
    }
    set channel [open $errors r]
    set text [string trim [read $channel]]
    close $channel
    file delete $errors
    return [list $code $text]
}

# Every input is refused before ngspice starts. The script on the schematic
# cells of main at ss, 1.14 V, -40 C gave the same 0.4956 LSB and 496.8 ns as
# signoff sim signoff/sar10.toml conversion --corner ss --at temp=-40.
test crossing-arguments {a run without its four arguments fails} -body {
    crossing_run conversion ss -40
} -result {1 {crossing: usage: tclsh benches/crossing.tcl BENCH PROCESS TEMP VDD}}

test crossing-process {a process without a locked corner fails} -body {
    crossing_run conversion sf -40 1.14
} -result {1 {crossing: process 'sf' is not one of tt, ss, ff}}

test crossing-temperature {a temperature that is not a number fails} -body {
    crossing_run conversion ss cold 1.14
} -result {1 {crossing: temperature 'cold' is not a number}}

test crossing-supply {a supply of zero fails} -body {
    crossing_run conversion ss -40 0
} -result {1 {crossing: supply '0' is not a positive number}}

test crossing-bench {a bench without a deck fails} -body {
    crossing_run nokit ss -40 1.14
} -match glob -result {1 {crossing: */build/benches/nokit.spice cannot be read; run make first}}

cleanupTests
