package require tcltest 2.5
namespace import -force ::tcltest::*

set powerdown_script [file join $root benches powerdown.tcl]
set powerdown_cases [file join $root tests cases powerdown]
source $powerdown_script

# exit code, stdout and stderr of the post script, run with the given arguments
proc powerdown_run {args} {
    set output [file join [temporaryDirectory] powerdown.stdout]
    set errors [file join [temporaryDirectory] powerdown.stderr]
    set code [catch {exec [info nameofexecutable] $::powerdown_script {*}$args > $output 2> $errors} result options]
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

# the 0/1 figures of one committed log, through the procedures of the post script
proc powerdown_states {name} {
    set figures [::powerdown::figures [::powerdown::read_log [file join $::powerdown_cases $name]]]
    dict remove $figures standby_ua leakage_ua
}

# The committed logs hold every state at vdd 1.2 V, so low is under 0.12 V
# and high over 1.08 V, with data 1011001110 from bit 0 up, a standby
# current of -2.35 nA as ngspice gives it.
test powerdown-good {a log that holds every state gives 1 for each} -body {
    powerdown_states good.txt
} -result {clkc_low 1 switches_off 1 drivers_high 1 done_low 1 data_kept 1 no_early_done 1}

test powerdown-currents {the standby current is reported as a magnitude in uA} -body {
    set figures [::powerdown::figures [::powerdown::read_log [file join $powerdown_cases good.txt]]]
    format %.6f [dict get $figures standby_ua]
} -result 0.002350

# The sizer's sum of the committed sizes, against the figures of its
# predicted block at each leakage case
test powerdown-leakage-cases {the sum is read at the 27 C case of the run's process} -body {
    set sizes [::aquas::sizes::read [file join $root sizes sar10.tcl]]
    lmap {process name} {tt tt ss ss_27 ff ff_27} {
        expr {[::powerdown::leakage [file join $root sizes sar10.tcl] $process 27]
            == [dict get $sizes sar_logic predicted $name leakage_nA] / 1e3}
    }
} -result {1 1 1}

test powerdown-leakage-hot {a run at another temperature gives no sum} -body {
    ::powerdown::leakage [file join $root sizes sar10.tcl] ss 85
} -result {}

test powerdown-leakage-missing {sizes without the logic's sum fail} -body {
    set path [file join $::scratch no_logic.tcl]
    set channel [open $path w]
    puts $channel "comparator {}"
    close $channel
    ::powerdown::leakage $path ff 27
} -cleanup {file delete $path} -returnCodes error -match glob -result {*gives no leakage of sar_logic at ff_27}

test powerdown-leakage-garbled-temperature {a temperature that is not a number fails} -body {
    ::powerdown::leakage [file join $root sizes sar10.tcl] tt warm
} -returnCodes error -result {temperature 'warm' is not a number}

test powerdown-drivers {all 24 drivers of the log are read by name} -body {
    set drivers [dict get [::powerdown::read_log [file join $powerdown_cases good.txt]] bot]
    list [dict size $drivers] [lrange [dict keys $drivers] 0 1] [lindex [dict keys $drivers] end]
} -result {24 {p_1h p_1l} n_9}

# States that do not hold
test powerdown-clkc-high {a comparator clock at 0.13 V is not low} -body {
    powerdown_states clkc_high.txt
} -result {clkc_low 0 switches_off 1 drivers_high 1 done_low 1 data_kept 1 no_early_done 1}

test powerdown-switch-p-on {a p switch gate at 1.199 V is not off} -body {
    powerdown_states switch_p_on.txt
} -result {clkc_low 1 switches_off 0 drivers_high 1 done_low 1 data_kept 1 no_early_done 1}

test powerdown-switch-n-on {an n switch gate at 0.13 V is not off} -body {
    powerdown_states switch_n_on.txt
} -result {clkc_low 1 switches_off 0 drivers_high 1 done_low 1 data_kept 1 no_early_done 1}

test powerdown-driver-low {one driver at 1.07 V of 24 is not high} -body {
    powerdown_states driver_low.txt
} -result {clkc_low 1 switches_off 1 drivers_high 0 done_low 1 data_kept 1 no_early_done 1}

test powerdown-done-high {a done at 1.198 V is not low} -body {
    powerdown_states done_high.txt
} -result {clkc_low 1 switches_off 1 drivers_high 1 done_low 0 data_kept 1 no_early_done 1}

test powerdown-data-lost-one {bit 3, a 1 before pd rose, read as 0 loses the data} -body {
    powerdown_states data_lost_one.txt
} -result {clkc_low 1 switches_off 1 drivers_high 1 done_low 1 data_kept 0 no_early_done 1}

test powerdown-data-lost-zero {bit 4, a 0 before pd rose, read as 1 loses the data} -body {
    powerdown_states data_lost_zero.txt
} -result {clkc_low 1 switches_off 1 drivers_high 1 done_low 1 data_kept 0 no_early_done 1}

test powerdown-data-at-half {a bit at exactly vdd/2 is on neither side, so the data is lost} -body {
    set entries [::powerdown::read_log [file join $powerdown_cases good.txt]]
    dict set entries pd_data_0 0.6
    dict get [::powerdown::figures $entries] data_kept
} -result 0

test powerdown-early-done {a done at 4.9 us before the first falling clk edge at 5.05 us is early} -body {
    powerdown_states early_done.txt
} -result {clkc_low 1 switches_off 1 drivers_high 1 done_low 1 data_kept 1 no_early_done 0}

test powerdown-done-at-fall {a done at the first falling clk edge is not early} -body {
    powerdown_states done_at_fall.txt
} -result {clkc_low 1 switches_off 1 drivers_high 1 done_low 1 data_kept 1 no_early_done 1}

test powerdown-drivers-few {the script checks the 12 drivers a log gives} -body {
    list [dict size [dict get [::powerdown::read_log [file join $powerdown_cases drivers_few.txt]] bot]] \
        [powerdown_states drivers_few.txt]
} -result {12 {clkc_low 1 switches_off 1 drivers_high 1 done_low 1 data_kept 1 no_early_done 1}}

# Faults of the log
test powerdown-missing {a log without pd_done fails naming it} -body {
    ::powerdown::read_log [file join $powerdown_cases missing.txt]
} -returnCodes error -match glob -result {*missing.txt has no line for pd_done}

test powerdown-missing-data {a log without last_data_7 fails naming it} -body {
    ::powerdown::read_log [file join $powerdown_cases missing_data.txt]
} -returnCodes error -match glob -result {*missing_data.txt has no line for last_data_7}

test powerdown-garbled {a garbled value fails on its line} -body {
    ::powerdown::read_log [file join $powerdown_cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 20: pd_switch_n is '2.1e-0.4', not a number}

test powerdown-no-done {early_done of none fails, as no done came after release} -body {
    ::powerdown::read_log [file join $powerdown_cases no_done.txt]
} -returnCodes error -match glob -result {*no_done.txt line 66: early_done is none, so there is no done after release}

test powerdown-no-drivers {a log without any pd_bot_ line fails} -body {
    ::powerdown::read_log [file join $powerdown_cases no_drivers.txt]
} -returnCodes error -match glob -result {*no_drivers.txt has no pd_bot_ line, so no bottom-plate driver is checked}

test powerdown-conflicting {an entry printed twice with two values fails on the second} -body {
    ::powerdown::read_log [file join $powerdown_cases conflicting.txt]
} -returnCodes error -match glob -result {*conflicting.txt line 19: pd_clkc is 1.600000e-03, and line 18 gave 1.500000e-03}

test powerdown-extra-bit {a pd_data_10 fails, as the data has bits 0 to 9} -body {
    ::powerdown::read_log [file join $powerdown_cases extra_bit.txt]
} -returnCodes error -match glob -result {*extra_bit.txt line 66: pd_data_10 names no bit of the 10 data bits 0 to 9}

test powerdown-no-log {a log that is not there fails} -body {
    ::powerdown::read_log [file join $powerdown_cases absent.txt]
} -returnCodes error -match glob -result {no ngspice log at *absent.txt}

# Command line
test powerdown-command-line {the script on a good log prints the seven figures and exits 0} -body {
    powerdown_run [file join $powerdown_cases good.txt]
} -result {0 {clkc_low = 1
switches_off = 1
drivers_high = 1
done_low = 1
data_kept = 1
no_early_done = 1
standby_ua = 0.002350} {}}

test powerdown-command-line-state {a state that does not hold exits 0 with its figure at 0} -body {
    lassign [powerdown_run [file join $powerdown_cases early_done.txt]] code output message
    list $code [lindex [split $output \n] 5] $message
} -result {0 {no_early_done = 0} {}}

test powerdown-command-line-bad {the script on a bad log exits 1 with the message alone} -body {
    powerdown_run [file join $powerdown_cases missing.txt]
} -match glob -result {1 {} {powerdown: *missing.txt has no line for pd_done}}

test powerdown-faults-quiet {every fault exits 1 with nothing on stdout and no figure in its message} -body {
    set loud {}
    set faults {missing missing_data garbled no_done no_drivers conflicting extra_bit absent}
    foreach name $faults {
        lassign [powerdown_run [file join $powerdown_cases $name.txt]] code output message
        if {$code != 1 || $output ne "" || $message eq "" || [regexp {\w+\s*=\s*\S} $message]} {
            lappend loud $name
        }
    }
    list [llength $faults] $loud
} -result {8 {}}

test powerdown-signoff-dir {without a path the script reads run.log in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [makeDirectory powerdown_signoff]
    file copy -force [file join $powerdown_cases done_high.txt] [file join $directory run.log]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    lassign [powerdown_run] code output message
    list $code [lindex [split $output \n] 3] $message
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory powerdown_signoff
} -result {0 {done_low = 0} {}}

test powerdown-signoff-dir-empty {a SIGNOFF_DIR without run.log fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [makeDirectory powerdown_empty]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    powerdown_run
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory powerdown_empty
} -match glob -result {1 {} {powerdown: no ngspice log at *powerdown_empty/run.log}}

test powerdown-no-dir {without SIGNOFF_DIR or a path the script fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    powerdown_run
} -cleanup {
    array set ::env $saved
} -result {1 {} {powerdown: SIGNOFF_DIR is not set and no log was named}}

test powerdown-two-paths {two arguments fail} -body {
    powerdown_run a.txt b.txt
} -result {1 {} {powerdown: takes at most a log, got 2 arguments}}

test powerdown-logs-current {the committed logs are what make_logs.tcl writes} -setup {
    set copy [makeDirectory powerdown_logs]
} -body {
    exec [info nameofexecutable] [file join $powerdown_cases make_logs.tcl] $copy
    set differ {}
    foreach path [lsort [glob -directory $powerdown_cases *.txt]] {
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
    list [llength [glob -directory $powerdown_cases *.txt]] [llength [glob -directory $copy *.txt]] $differ
} -cleanup {
    removeDirectory powerdown_logs
} -result {18 18 {}}

cleanupTests
