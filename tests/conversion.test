package require tcltest 2.5
namespace import -force ::tcltest::*

set conversion_script [file join $root benches conversion.tcl]
set conversion_cases [file join $root tests cases conversion]
source $conversion_script

# exit code, stdout and stderr of the post script, run with the given arguments
proc conversion_run {args} {
    set output [file join [temporaryDirectory] conversion.stdout]
    set errors [file join [temporaryDirectory] conversion.stderr]
    set code [catch {exec [info nameofexecutable] $::conversion_script {*}$args > $output 2> $errors} result options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "post script did not run: $result"
        }
        set code [lindex $status 2]
    }
    set streams {}
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend streams [string trim [read $channel]]
        close $channel
        file delete $path
    }
    return [list $code {*}$streams]
}

# figures of one committed log of 32 conversions, through the procedures of the post script
proc conversion_figures {name} {
    ::conversion::figures [dict get [::conversion::read_log [file join $::conversion_cases $name]] conversions] 32
}

# records of levels and codes, each conversion 400 ns long unless times in ns are given
proc conversion_records {levels codes {times {}}} {
    set records [dict create]
    set index 0
    foreach level $levels code $codes {
        set length [expr {[llength $times] > 0 ? [lindex $times $index] : 400.0}]
        set start [expr {1e-6 * $index}]
        dict set records $index [dict create level $level start $start done [expr {$start + $length * 1e-9}] code $code]
        incr index
    }
    return $records
}

proc conversion_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Straight-line fit
# Levels -1 0 1 2 V, codes 100 200 300 401, conversions of 400, 420, 390
# and 410 ns. Mean level 0.5, mean code 250.25, sum of squared level
# deviations 2.25 + 0.25 + 0.25 + 2.25 = 5, of products 1.5 * 150.25 +
# 0.5 * 50.25 + 0.5 * 49.75 + 1.5 * 150.75 = 501.5, so the slope is 100.3
# codes/V and the line 200.1 + 100.3 x: 99.8, 200.1, 300.4, 400.7. The
# codes lie 0.2, 0.1, 0.4 and 0.3 from it, so the error is 0.4 LSB at level 1.
test conversion-hand-four {four conversions give the hand-worked error of 0.4 LSB and the longest time} -body {
    set figures [::conversion::figures [conversion_records {-1 0 1 2} {100 200 300 401} {400 420 390 410}] 4]
    list [conversion_near [dict get $figures conversion_error] 0.4 1e-9] \
        [conversion_near [dict get $figures conversion_time] 420 1e-6] [dict get $figures conversion_count] \
        [::conversion::report $figures]
} -result {1 1 4 {conversion_error = 0.4000
conversion_time = 420.0
conversion_count = 4}}

test conversion-gain-offset {a line of any gain and offset leaves no error} -body {
    set figures [::conversion::figures [conversion_records {-0.3 0.1 0.2 0.9} {17 97 117 257}] 4]
    conversion_near [dict get $figures conversion_error] 0 1e-9
} -result 1

# With two levels the line passes through the mean code of each, so each
# code lies half its level's spread away: 2 at one level and 1 at the other.
test conversion-larger-first {the larger error at the first level is reported} -body {
    set figures [::conversion::figures [conversion_records {0 0 1 1} {100 104 201 203}] 4]
    conversion_near [dict get $figures conversion_error] 2 1e-9
} -result 1

test conversion-larger-second {the larger error at the second level is reported} -body {
    set figures [::conversion::figures [conversion_records {0 0 1 1} {101 103 200 204}] 4]
    conversion_near [dict get $figures conversion_error] 2 1e-9
} -result 1

test conversion-time-longer-first {the longer of two conversions is reported when it comes first} -body {
    set figures [::conversion::figures [conversion_records {0 1} {100 200} {450 300}] 2]
    conversion_near [dict get $figures conversion_time] 450 1e-6
} -result 1

test conversion-time-longer-second {the longer of two conversions is reported when it comes second} -body {
    set figures [::conversion::figures [conversion_records {0 1} {100 200} {300 450}] 2]
    conversion_near [dict get $figures conversion_time] 450 1e-6
} -result 1

# Codes of the committed logs are 40 + 30 i at (code - 500) / 400 V, with
# +1, -2 and +1 added at conversions 20, 21 and 22. That pattern sums to
# zero and to zero against the evenly spaced levels, so the line stays put
# and the error is the 2 LSB of conversion 21. Conversion 7 takes 437.5 ns.
test conversion-log {the committed 32 conversions give 2 LSB and 437.5 ns} -body {
    set figures [conversion_figures good.txt]
    list [conversion_near [dict get $figures conversion_error] 2 1e-4] \
        [conversion_near [dict get $figures conversion_time] 437.5 1e-6] [dict get $figures conversion_count]
} -result {1 1 32}

test conversion-near-whole {a code 1e-9 off a whole number reads as that code} -body {
    expr {[::conversion::report [conversion_figures near_whole.txt]] eq [::conversion::report [conversion_figures good.txt]]}
} -result 1

test conversion-repeated {an entry printed twice with one value is read once} -body {
    expr {[::conversion::report [conversion_figures repeated.txt]] eq [::conversion::report [conversion_figures good.txt]]}
} -result 1

test conversion-other-names {vdd_v is read and lines of other names are passed over} -body {
    set log [::conversion::read_log [file join $conversion_cases good.txt]]
    list [dict get $log vdd] [dict size [dict get $log conversions]] [dict get $log conversions 31 code]
} -result {1.2 32 970.0}

# Faults of the records
test conversion-records-no-code {records without a code fail naming it} -body {
    set records [conversion_records {-1 0 1 2} {100 200 300 401}]
    dict unset records 2 code
    ::conversion::figures $records 4
} -returnCodes error -result {conversion 2 has no code_2}

test conversion-records-beyond {records of five conversions fail against four} -body {
    ::conversion::figures [conversion_records {-1 0 1 2 3} {100 200 300 401 500}] 4
} -returnCodes error -result {conversion 4 (level_4, start_4, done_4, code_4) is beyond the 4 conversions 0 to 3}

test conversion-records-same-time {a done at its start fails} -body {
    ::conversion::figures [conversion_records {-1 0 1 2} {100 200 300 401} {400 400 0 400}] 4
} -returnCodes error -result {conversion 2: done_2 at 2e-6 s does not come after start_2 at 2e-6 s}

# Faults of the log
test conversion-missing-done {a log without done_13 fails naming it} -body {
    conversion_figures missing_done.txt
} -returnCodes error -result {conversion 13 has no done_13}

test conversion-fewer {a log of 31 conversions fails naming the one it lacks} -body {
    conversion_figures fewer.txt
} -returnCodes error -result {conversion 31 has no level_31, start_31, done_31 or code_31, so the log holds fewer than the 32 conversions}

test conversion-extra {a code_32 fails as a conversion beyond the 32} -body {
    conversion_figures extra.txt
} -returnCodes error -result {conversion 32 (code_32) is beyond the 32 conversions 0 to 31}

test conversion-code-high {a code of 1024 fails} -body {
    conversion_figures code_high.txt
} -returnCodes error -result {conversion 9: code_9 is 1024, outside the codes 0 to 1023}

test conversion-code-negative {a code of -1 fails} -body {
    conversion_figures code_negative.txt
} -returnCodes error -result {conversion 0: code_0 is -1, outside the codes 0 to 1023}

test conversion-code-fraction {a code of 190.5 fails} -body {
    conversion_figures code_fraction.txt
} -returnCodes error -result {conversion 5: code_5 is 190.5, not a whole code}

test conversion-garbled {a garbled value fails on its line} -body {
    conversion_figures garbled.txt
} -returnCodes error -match glob -result {*garbled.txt line 35: start_4 is '4.1e-0.6', not a number}

test conversion-two-numbers {a line of two numbers fails on its line} -body {
    conversion_figures two_numbers.txt
} -returnCodes error -match glob -result {*two_numbers.txt line 32: done_3 is not one number}

test conversion-done-early {a done before its start fails} -body {
    conversion_figures done_early.txt
} -returnCodes error -result {conversion 6: done_6 at 6.05e-6 s does not come after start_6 at 6.1e-6 s}

test conversion-conflicting {a code printed twice with two values fails on the second} -body {
    conversion_figures conflicting.txt
} -returnCodes error -match glob -result {*conflicting.txt line 70: code_12 is 4.010000e+02, and line 69 gave 4.000000e+02}

test conversion-flat {equal levels fail, as no line fits} -body {
    conversion_figures flat.txt
} -returnCodes error -result {all 32 levels are 0.25 V, so no line fits the codes}

test conversion-no-log {a log that is not there fails} -body {
    conversion_figures absent.txt
} -returnCodes error -match glob -result {no ngspice log at *absent.txt}

# Command line
test conversion-command-line {the script on a good log prints the three figures and exits 0} -body {
    conversion_run [file join $conversion_cases good.txt]
} -result {0 {conversion_error = 2.000
conversion_time = 437.5
conversion_count = 32} {}}

test conversion-command-line-bad {the script on a bad log exits 1 with the message alone} -body {
    conversion_run [file join $conversion_cases missing_done.txt]
} -result {1 {} {conversion: conversion 13 has no done_13}}

test conversion-faults-quiet {every fault exits 1 with nothing on stdout and no figure in its message} -body {
    set loud {}
    set faults {missing_done fewer extra code_high code_negative code_fraction garbled two_numbers done_early
        conflicting flat absent}
    foreach name $faults {
        lassign [conversion_run [file join $conversion_cases $name.txt]] code output message
        if {$code != 1 || $output ne "" || $message eq "" || [regexp {\w+\s*=\s*\S} $message]} {
            lappend loud $name
        }
    }
    list [llength $faults] $loud
} -result {12 {}}

test conversion-signoff-dir {without a path the script reads run.log in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [makeDirectory conversion_signoff]
    file copy -force [file join $conversion_cases good.txt] [file join $directory run.log]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    lassign [conversion_run] code output message
    list $code [lindex [split $output \n] 0] $message
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory conversion_signoff
} -result {0 {conversion_error = 2.000} {}}

test conversion-signoff-dir-empty {a SIGNOFF_DIR without run.log fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [makeDirectory conversion_empty]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    conversion_run
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory conversion_empty
} -match glob -result {1 {} {conversion: no ngspice log at *conversion_empty/run.log}}

test conversion-no-dir {without SIGNOFF_DIR or a path the script fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    conversion_run
} -cleanup {
    array set ::env $saved
} -result {1 {} {conversion: SIGNOFF_DIR is not set and no log was named}}

test conversion-two-paths {two arguments fail} -body {
    conversion_run a.txt b.txt
} -result {1 {} {conversion: takes at most a log, got 2 arguments}}

test conversion-logs-current {the committed logs are what make_logs.tcl writes} -setup {
    set copy [makeDirectory conversion_logs]
} -body {
    exec [info nameofexecutable] [file join $conversion_cases make_logs.tcl] $copy
    set differ {}
    foreach path [lsort [glob -directory $conversion_cases *.txt]] {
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
    list [llength [glob -directory $conversion_cases *.txt]] [llength [glob -directory $copy *.txt]] $differ
} -cleanup {
    removeDirectory conversion_logs
} -result {14 14 {}}

cleanupTests
