package require tcltest 2.5
namespace import -force ::tcltest::*

set tracking_script [file join $root benches switch_tracking.tcl]
set tracking_records [file join $root tests cases switch_tracking]

# exit code, stdout and stderr of the post script, run with the given arguments
proc run_tracking {args} {
    set output [file join [temporaryDirectory] switch_tracking.stdout]
    set errors [file join [temporaryDirectory] switch_tracking.stderr]
    set code [catch {exec [info nameofexecutable] $::tracking_script {*}$args > $output 2> $errors} result options]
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

# figures of one record; a line that is not "name = number" is an error
proc tracking_figures {name} {
    lassign [run_tracking [file join $::tracking_records $name]] code output message
    if {$code != 0 || $message ne ""} {
        error "post script failed on $name with $code: $message"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (-?[0-9.]+)$} $line -> figure value]} {
            error "post script printed '$line' for $name"
        }
        dict set figures $figure $value
    }
    return $figures
}

proc tracking_within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# Expected figures, worked out apart from the module with lsb = 2.4 V / 1024 = 0.00234375 V.
# The residue after DC and the fundamental is the harmonic alone, a sine whose
# rms over whole cycles is its amplitude over sqrt(2).
#   fold.txt, N 64, M 31, A 0.5 V, a3 5 mV, 3M = 93 wraps to 93 - 64 = 29, under 32:
#     error_lsb  = 0.005 * 0.70710678 / 0.00234375 = 1.508494
#     hd3_dbc    = 20 log10(0.005 / 0.5) = -40.0000
#     signal_lsb = 0.5 / 0.00234375 = 213.3333
#   mirror.txt, N 64, M 13, A 0.7 V, a3 4 mV, 3M = 39 -> 64 - 39 = 25:
#     error_lsb  = 0.004 * 0.70710678 / 0.00234375 = 1.206796
#     hd3_dbc    = 20 log10(0.004 / 0.7) = -44.8608
#     signal_lsb = 0.7 / 0.00234375 = 298.6667
#   direct.txt, N 64, M 7, A 0.8 V, a3 2 mV, 3M = 21:
#     error_lsb  = 0.002 * 0.70710678 / 0.00234375 = 0.603398
#     hd3_dbc    = 20 log10(0.0025) = -52.0412
#     signal_lsb = 0.8 / 0.00234375 = 341.3333
#   second.txt, N 64, M 7, A 0.6 V, a2 3 mV, 2M = 14:
#     error_lsb  = 0.003 * 0.70710678 / 0.00234375 = 0.905097
#     hd2_dbc    = 20 log10(0.005) = -46.0206
#     signal_lsb = 0.6 / 0.00234375 = 256.0000

test switch-tracking-fold {third harmonic wrapped past N against the hand calculation} -body {
    set figures [tracking_figures fold.txt]
    list [dict keys $figures] [dict get $figures samples] [dict get $figures cycles] \
        [tracking_within [dict get $figures error_lsb] 1.508494 1e-3] \
        [tracking_within [dict get $figures hd3_dbc] -40.0 1e-3] \
        [tracking_within [dict get $figures signal_lsb] 213.3333 1e-3] \
        [expr {[dict get $figures hd2_dbc] < -120}]
} -result {{error_lsb hd3_dbc hd2_dbc signal_lsb samples cycles} 64 31 1 1 1 1}

test switch-tracking-mirror {third harmonic mirrored from above N/2 against the hand calculation} -body {
    set figures [tracking_figures mirror.txt]
    list [dict get $figures samples] [dict get $figures cycles] \
        [tracking_within [dict get $figures error_lsb] 1.206796 1e-3] \
        [tracking_within [dict get $figures hd3_dbc] -44.8608 1e-3] \
        [tracking_within [dict get $figures signal_lsb] 298.6667 1e-3]
} -result {64 13 1 1 1}

test switch-tracking-direct {third harmonic below N/2 against the hand calculation} -body {
    set figures [tracking_figures direct.txt]
    list [dict get $figures samples] [dict get $figures cycles] \
        [tracking_within [dict get $figures error_lsb] 0.603398 1e-3] \
        [tracking_within [dict get $figures hd3_dbc] -52.0412 1e-3] \
        [tracking_within [dict get $figures signal_lsb] 341.3333 1e-3]
} -result {64 7 1 1 1}

test switch-tracking-pure {a pure sine leaves no tracking error and no harmonics} -body {
    set figures [tracking_figures pure.txt]
    list [expr {[dict get $figures error_lsb] <= 1e-4}] \
        [expr {[dict get $figures hd3_dbc] < -120}] \
        [expr {[dict get $figures hd2_dbc] < -120}] \
        [tracking_within [dict get $figures signal_lsb] 426.6667 1e-3]
} -result {1 1 1 1}

test switch-tracking-second {a second harmonic shows in HD2 and the error, not in HD3} -body {
    set figures [tracking_figures second.txt]
    list [tracking_within [dict get $figures hd2_dbc] -46.0206 1e-3] \
        [expr {[dict get $figures hd3_dbc] < -120}] \
        [tracking_within [dict get $figures error_lsb] 0.905097 1e-3] \
        [tracking_within [dict get $figures signal_lsb] 256.0 1e-3]
} -result {1 1 1 1}

test switch-tracking-unequal {a switch that compresses more reads a larger error and HD3} -body {
    set mild [tracking_figures mild.txt]
    set strong [tracking_figures strong.txt]
    list [dict get $mild samples] [dict get $mild cycles] \
        [expr {[dict get $mild error_lsb] > 0.1}] \
        [expr {[dict get $strong error_lsb] > [dict get $mild error_lsb]}] \
        [expr {[dict get $strong hd3_dbc] > [dict get $mild hd3_dbc]}]
} -result {1024 127 1 1 1}

test switch-tracking-missing {a missing record fails} -body {
    run_tracking [file join [temporaryDirectory] absent held.txt]
} -match glob -result {1 {} {switch_tracking: no held-sample record at *absent/held.txt}}

test switch-tracking-directory {a directory in place of the record fails} -body {
    run_tracking [temporaryDirectory]
} -match glob -result {1 {} {switch_tracking: no held-sample record at *}}

test switch-tracking-no-lsb {a header without its LSB fails} -body {
    run_tracking [file join $tracking_records no_lsb.txt]
} -match glob -result {1 {} {switch_tracking: *no_lsb.txt line 1 is not '# switch_tracking samples N cycles M lsb V'}}

test switch-tracking-zero-lsb {an LSB of zero fails} -body {
    run_tracking [file join $tracking_records zero_lsb.txt]
} -match glob -result {1 {} {switch_tracking: *zero_lsb.txt line 1 gives an LSB that is not a positive number of volts}}

test switch-tracking-word-lsb {an LSB that is not a number fails} -body {
    run_tracking [file join $tracking_records word_lsb.txt]
} -match glob -result {1 {} {switch_tracking: *word_lsb.txt line 1 gives an LSB that is not a positive number of volts}}

test switch-tracking-few {fewer than 16 samples fail} -body {
    run_tracking [file join $tracking_records few.txt]
} -match glob -result {1 {} {switch_tracking: *few.txt line 1 asks for 8 samples, fewer than 16}}

test switch-tracking-not-prime {9 cycles fail as not prime} -body {
    run_tracking [file join $tracking_records not_prime.txt]
} -match glob -result {1 {} {switch_tracking: *not_prime.txt line 1 gives 9 cycles, which is not a prime number}}

test switch-tracking-outside {37 cycles in 64 samples are above N/2 - 1} -body {
    run_tracking [file join $tracking_records outside.txt]
} -match glob -result {1 {} {switch_tracking: *outside.txt line 1 gives 37 cycles, outside 1 to N/2 - 1 for 64 samples}}

test switch-tracking-fold-dc {7 cycles in 21 samples put HD3 on DC} -body {
    run_tracking [file join $tracking_records fold_dc.txt]
} -match glob -result {1 {} {switch_tracking: *fold_dc.txt line 1: the third harmonic of 7 cycles in 21 samples folds onto bin 0, so HD3 cannot be told apart}}

test switch-tracking-fold-fundamental {7 cycles in 28 samples put HD3 on the fundamental} -body {
    run_tracking [file join $tracking_records fold_fundamental.txt]
} -match glob -result {1 {} {switch_tracking: *fold_fundamental.txt line 1: the third harmonic of 7 cycles in 28 samples folds onto bin 7, *}}

test switch-tracking-fold-nyquist {7 cycles in 42 samples put HD3 on N/2} -body {
    run_tracking [file join $tracking_records fold_nyquist.txt]
} -match glob -result {1 {} {switch_tracking: *fold_nyquist.txt line 1: the third harmonic of 7 cycles in 42 samples folds onto bin 21, *}}

test switch-tracking-harmonics-collide {7 cycles in 35 samples put HD2 and HD3 on one bin} -body {
    run_tracking [file join $tracking_records harmonics_collide.txt]
} -match glob -result {1 {} {switch_tracking: *harmonics_collide.txt line 1: the second and third harmonics of 7 cycles in 35 samples both fold onto bin 14}}

test switch-tracking-garbled {a line with one field fails with its number} -body {
    run_tracking [file join $tracking_records garbled.txt]
} -match glob -result {1 {} {switch_tracking: *garbled.txt line 40 is not two numbers, a time and a held voltage}}

test switch-tracking-not-a-number {a held voltage of nan fails with its line} -body {
    run_tracking [file join $tracking_records not_a_number.txt]
} -match glob -result {1 {} {switch_tracking: *not_a_number.txt line 40 is not two numbers, a time and a held voltage}}

test switch-tracking-short {one sample fewer than the header fails} -body {
    run_tracking [file join $tracking_records short.txt]
} -match glob -result {1 {} {switch_tracking: *short.txt holds 63 samples, the header says 64}}

test switch-tracking-long {one sample more than the header fails} -body {
    run_tracking [file join $tracking_records long.txt]
} -match glob -result {1 {} {switch_tracking: *long.txt holds 65 samples, the header says 64}}

test switch-tracking-uneven {a sample 1 % of a period late fails on its line} -body {
    run_tracking [file join $tracking_records uneven.txt]
} -match glob -result {1 {} {switch_tracking: *uneven.txt line 40 comes 1.01e-06 s after the line before, not the record's sample period of 1e-06 s}}

test switch-tracking-repeated {a repeated time fails on its line} -body {
    run_tracking [file join $tracking_records repeated.txt]
} -match glob -result {1 {} {switch_tracking: *repeated.txt line 40 has a time that does not come after the line before}}

test switch-tracking-no-signal {a fundamental of half an LSB fails} -body {
    run_tracking [file join $tracking_records no_signal.txt]
} -match glob -result {1 {} {switch_tracking: *no_signal.txt: the fundamental at bin 7 is 0.5000 LSB, under 1 LSB, so there is no signal}}

test switch-tracking-faults-quiet {every fault exits 1 with nothing on stdout and no figure in its message} -body {
    set loud {}
    set faults {no_lsb zero_lsb word_lsb few not_prime outside fold_dc fold_fundamental fold_nyquist
        harmonics_collide garbled not_a_number short long uneven repeated no_signal}
    foreach name $faults {
        lassign [run_tracking [file join $tracking_records $name.txt]] code output message
        if {$code != 1 || $output ne "" || $message eq "" || [regexp {\w+\s*=\s*\S} $message]} {
            lappend loud $name
        }
    }
    list [llength $faults] $loud
} -result {17 {}}

test switch-tracking-command-line {a record path on the command line prints the figures and exits 0} -body {
    set code [catch {exec [info nameofexecutable] $tracking_script [file join $tracking_records direct.txt]} output]
    set names {}
    foreach line [split $output \n] {
        lappend names [lindex [split $line] 0]
    }
    list $code $names
} -result {0 {error_lsb hd3_dbc hd2_dbc signal_lsb samples cycles}}

test switch-tracking-signoff-dir {without a path the script reads held.txt in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [makeDirectory switch_tracking_signoff]
    file copy -force [file join $tracking_records fold.txt] [file join $directory held.txt]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    lassign [run_tracking] code output message
    list $code [lindex [split $output \n] 0] $message
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory switch_tracking_signoff
} -result {0 {error_lsb = 1.5085} {}}

test switch-tracking-signoff-dir-empty {a SIGNOFF_DIR without held.txt fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [makeDirectory switch_tracking_empty]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    run_tracking
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory switch_tracking_empty
} -match glob -result {1 {} {switch_tracking: no held-sample record at *switch_tracking_empty/held.txt}}

test switch-tracking-no-dir {without SIGNOFF_DIR or a path the script fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_tracking
} -cleanup {
    array set ::env $saved
} -result {1 {} {switch_tracking: SIGNOFF_DIR is not set and no record was named}}

test switch-tracking-two-paths {two record paths fail} -body {
    run_tracking [file join $tracking_records fold.txt] [file join $tracking_records direct.txt]
} -result {1 {} {switch_tracking: takes at most one record path, got 2 arguments}}

test switch-tracking-records-current {the committed records are what make_records.tcl writes} -setup {
    set copy [makeDirectory switch_tracking_records]
} -body {
    exec [info nameofexecutable] [file join $tracking_records make_records.tcl] $copy
    set differ {}
    foreach path [lsort [glob -directory $tracking_records *.txt]] {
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
    list [llength [glob -directory $tracking_records *.txt]] \
        [llength [glob -directory $copy *.txt]] $differ
} -cleanup {
    removeDirectory switch_tracking_records
} -result {24 24 {}}

cleanupTests
