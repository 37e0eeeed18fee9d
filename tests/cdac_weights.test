package require tcltest 2.5
namespace import -force ::tcltest::*

set weights_script [file join $root benches cdac_weights.tcl]
set weights_cases [file join $root tests cases cdac_weights]
set weights_sar10 [file join $root sizes sar10.tcl]
set weights_sar4 [file join $weights_cases sar4.tcl]
source $weights_script

# exit code, stdout and stderr of the post script, run with the given arguments
proc weights_run {args} {
    set output [file join [temporaryDirectory] cdac_weights.stdout]
    set errors [file join [temporaryDirectory] cdac_weights.stderr]
    set code [catch {exec [info nameofexecutable] $::weights_script {*}$args > $output 2> $errors} result options]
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

proc weights_measured {name {sizes ""}} {
    if {$sizes eq ""} {
        set sizes $::weights_sar10
    }
    set entry [::aquas::cdac::entry [::aquas::sizes::read $sizes]]
    ::cdac_weights::read_log [file join $::weights_cases $name] $entry
}

# figures of one committed log, through the procedures of the post script
proc weights_figures {name {sizes ""}} {
    if {$sizes eq ""} {
        set sizes $::weights_sar10
    }
    ::cdac_weights::figures [::aquas::sizes::read $sizes] [weights_measured $name $sizes]
}

proc weights_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a switching scheme as a dict of lists, whatever the layout of its text
proc weights_canonical {scheme} {
    dict map {decision outcomes} $scheme {
        dict map {outcome moves} $outcomes {
            lmap move $moves {lrange $move 0 end}
        }
    }
}

# inner codes whose DNL is not within a tolerance of the expected dict
# code -> DNL, the others expected at 0
proc weights_dnl_off {dnl expected tolerance} {
    set off {}
    set code 0
    foreach value $dnl {
        incr code
        set want [expr {[dict exists $expected $code] ? [dict get $expected $code] : 0.0}]
        if {abs($value - $want) > $tolerance} {
            lappend off $code
        }
    }
    return $off
}

# Decision tree with measured steps
test cdac-weights-model-steps {ranges and linearity give the same with the model's steps passed as without} -body {
    set model [::aquas::cdac::model 10 3 1.0 1.2 8.0]
    dict set model capacitance n 4 31.8
    set steps [::aquas::cdac::steps $model]
    list [expr {[::aquas::cdac::ranges $model $steps] eq [::aquas::cdac::ranges $model]}] \
        [expr {[::aquas::cdac::linearity $model $steps] eq [::aquas::cdac::linearity $model]}]
} -result {1 1}

test cdac-weights-sizes-4bit {the 4 bit sizes case is the array and scheme of plates 4 1 and scheme 4 1} -body {
    set entry [::aquas::cdac::entry [::aquas::sizes::read $weights_sar4]]
    set plates [::aquas::cdac::plates 4 1]
    list [dict get $entry bits] [expr {[dict get $entry plates p] eq $plates}] \
        [expr {[dict get $entry plates n] eq $plates}] \
        [expr {[dict get $entry initial] eq [::aquas::cdac::initial $plates]}] \
        [expr {[weights_canonical [dict get $entry scheme]] eq [weights_canonical [::aquas::cdac::scheme 4 1]]}]
} -result {4 1 1 1 1}

# 4 bit, split 1, 8 units a side, vstep 1 V, u = 1/8 V. Plate 2 of side p
# steps 2.5 units, the rest as drawn. The difference p - n that each
# decision adds, in u:
#   decision 1  p -4 (1h of p down, 1l of n up)   n +4
#   decision 2  p -2.5                            n +2
#   decision 3  p -1                              n +1
# Transition c is decided where c has its lowest 1 bit, at minus the sum of
# the decisions before it, taken as in c:
#   T1 -7    T2 -6    T3 -5    T4 -4    T5 -2.5  T6 -1.5  T7 -0.5  T8 0
#   T9 1     T10 2    T11 3    T12 4    T13 5.5  T14 6.5  T15 7.5
# LSB (7.5 + 7) / 14 = 29/28 u. Codes 4 and 12 are 1.5 u wide, code 7 is
# 0.5 u, the others 1 u, so DNL 13/29 = 0.448276 at 4 and 12, -15/29 =
# -0.517241 at 7, the largest, and -1/29 elsewhere. INL (T - T1) 28/29 -
# (c - 1) is largest at T12, 11 * 28/29 - 11 = -11/29 = -0.379310.
# Gain p (2 + 2 + 2.5 + 1) / 8 over 7/8 = 15/14, gain n 1. The p weights
# are the units times 14/15, so plate 2 reads 7/3.
test cdac-weights-4bit-half {a 4 bit plate half a unit heavy against a hand count of every transition} -body {
    set sizes [::aquas::sizes::read $weights_sar4]
    set entry [::aquas::cdac::entry $sizes]
    set measured [weights_measured sar4_half.txt $weights_sar4]
    set model [::aquas::cdac::sized_model $sizes]
    dict set model vref 1.0
    set ranges [::aquas::cdac::ranges $model [::cdac_weights::steps $entry $measured]]
    # T8 comes out as -0.0, which adding 0.0 prints as 0.0
    set transitions {}
    for {set code 1} {$code < 16} {incr code} {
        lappend transitions [expr {8 * [lindex $ranges $code 0] + 0.0}]
    }
    set figures [weights_figures sar4_half.txt $weights_sar4]
    set expected {}
    for {set code 1} {$code < 15} {incr code} {
        dict set expected $code [expr {-1.0 / 29}]
    }
    dict set expected 4 [expr {13.0 / 29}]
    dict set expected 7 [expr {-15.0 / 29}]
    dict set expected 12 [expr {13.0 / 29}]
    list $transitions [weights_dnl_off [dict get $figures dnl] $expected 1e-12] \
        [dict get $figures dnl_code] [weights_near [dict get $figures dnl_signed_lsb] [expr {-15.0 / 29}] 1e-12] \
        [weights_near [dict get $figures dnl_lsb] [expr {15.0 / 29}] 1e-12] \
        [weights_near [dict get $figures inl_lsb] [expr {11.0 / 29}] 1e-12] \
        [weights_near [dict get $figures gain_p] [expr {15.0 / 14}] 1e-12] \
        [weights_near [dict get $figures gain_n] 1.0 1e-12] [weights_near [dict get $figures gain] 1.0 1e-12] \
        [weights_near [dict get $figures weights p 2] [expr {7.0 / 3}] 1e-12] \
        [weights_near [dict get $figures weights n 2] 2.0 1e-12]
} -result {{-7.0 -6.0 -5.0 -4.0 -2.5 -1.5 -0.5 0.0 1.0 2.0 3.0 4.0 5.5 6.5 7.5} {} 7 1 1 1 1 1 1 1 1}

# sar10 at vstep 1.2 V, u = 1.2/512 V: the 32 unit plate 4 steps 32.2 u on
# side p and 31.8 u on side n, the rest as drawn. Decision 4 adds -32.2 to
# p - n when it goes p (plate 4 of p down) and +31.8 when it goes n (plate
# 4 of n down); the decisions before it add -+256, -+128, -+64 and the five
# after it -+31 in all.
#   Code 63, 0000111111, starts at T63, after n n n n then p five times:
#   -(256 + 128 + 64 + 31.8 - 31) = -448.8, and ends at T64 = -448, where
#   decision 4 goes p. Its width is the n plate's step less plates 5 to 9,
#   31.8 - 31 = 0.8 u.
#   T1 = -(448 + 31.8 + 31) = -510.8, T1023 = 448 + 32.2 + 31 = 511.2, so
#   the LSB is 1022 u / 1022 = 1 u and code 63 reads 0.8 - 1 = -0.2 LSB.
# The same holds at 63 + 128k. The n plate also widens code 128k, where a
# decision above 4 went p and decision 4 n: code 128 runs from T128 = -384
# to T129 = -(256 + 128 - 64 + 31.8 + 31) = -382.8, 1.2 u, +0.2 LSB. The p
# plate widens 64 + 128k and narrows 127 + 128k by as much. These
# magnitudes tie at 0.2, and the lowest code, 63, is reported.
test cdac-weights-opposite {plate 4 at 32.2 units on p and 31.8 on n reads -0.2 LSB at code 63, set by the n plate} -body {
    set measured [weights_measured sar10_opposite.txt]
    set figures [weights_figures sar10_opposite.txt]
    set expected {}
    for {set k 0} {$k < 8} {incr k} {
        dict set expected [expr {63 + 128 * $k}] -0.2
        dict set expected [expr {64 + 128 * $k}] 0.2
        if {$k > 0} {
            dict set expected [expr {128 * $k}] 0.2
        }
        if {$k < 7} {
            dict set expected [expr {127 + 128 * $k}] -0.2
        }
    }
    list [dict get $measured change p p 4] [dict get $measured change n n 4] \
        [weights_dnl_off [dict get $figures dnl] $expected 1e-9] [dict get $figures dnl_code] \
        [weights_near [dict get $figures dnl_signed_lsb] -0.2 1e-9] \
        [weights_near [dict get $figures dnl_lsb] 0.2 1e-9] \
        [weights_near [dict get $figures inl_lsb] 0.2 1e-9] \
        [lmap item [dict get $figures largest] {lindex $item 0}]
} -result {0.07546875 0.07453125 {} 63 1 1 1 {63 64 127 128 191}}

# Plate 1h steps 128.3 u on p and 127.9 u on n. Decision 1 adds -256.3
# when it goes p and +255.9 when it goes n, so only the codes beside
# midscale move: code 512 from T512 = 0 to T513 = 256.3 - 255 = 1.3 u,
# code 511 from T511 = -(255.9 - 255) = -0.9 u to 0, 0.9 u.
#   T1 = -(255.9 + 255) = -510.9, T1023 = 511.3, LSB 1022.2/1022 u
#   code 512: 1.3 * 1022/1022.2 - 1 = 0.299746, the larger
#   code 511: 0.9 * 1022/1022.2 - 1 = -0.100176
# With 128.1 u and 127.7 u the order turns: LSB 1021.8/1022 u,
#   code 512: 1.1 * 1022/1021.8 - 1 = 0.100215
#   code 511: 0.7 * 1022/1021.8 - 1 = -0.299863, the larger
test cdac-weights-larger-wide {a wide code of 0.30 LSB beside a narrow one of 0.10 is the one reported} -body {
    set figures [weights_figures sar10_larger_p.txt]
    set dnl [dict get $figures dnl]
    list [dict get $figures dnl_code] \
        [weights_near [dict get $figures dnl_signed_lsb] [expr {1.3 * 1022 / 1022.2 - 1}] 1e-9] \
        [weights_near [lindex $dnl 510] [expr {0.9 * 1022 / 1022.2 - 1}] 1e-9] \
        [weights_near [lindex $dnl 511] [expr {1.3 * 1022 / 1022.2 - 1}] 1e-9] \
        [weights_near [dict get $figures dnl_lsb] 0.299746 1e-6]
} -result {512 1 1 1 1}

test cdac-weights-larger-narrow {a narrow code of 0.30 LSB beside a wide one of 0.10 is the one reported} -body {
    set figures [weights_figures sar10_larger_n.txt]
    set dnl [dict get $figures dnl]
    list [dict get $figures dnl_code] \
        [weights_near [dict get $figures dnl_signed_lsb] [expr {0.7 * 1022 / 1021.8 - 1}] 1e-9] \
        [weights_near [lindex $dnl 510] [expr {0.7 * 1022 / 1021.8 - 1}] 1e-9] \
        [weights_near [lindex $dnl 511] [expr {1.1 * 1022 / 1021.8 - 1}] 1e-9] \
        [weights_near [dict get $figures dnl_lsb] 0.299863 1e-6]
} -result {511 1 1 1 1}

test cdac-weights-ideal {the drawn weights read no DNL or INL, unit gains and the drawn units} -body {
    set figures [weights_figures sar10_ideal.txt]
    set units [dict remove [dict get [::aquas::sizes::read $weights_sar10] cdac plates p] dummy]
    set off {}
    foreach side {p n} {
        dict for {plate count} $units {
            if {![weights_near [dict get $figures weights $side $plate] $count 1e-9]} {
                lappend off $side$plate
            }
        }
    }
    list [expr {[dict get $figures dnl_lsb] < 1e-9}] [expr {[dict get $figures inl_lsb] < 1e-9}] \
        [weights_near [dict get $figures gain] 1.0 1e-12] $off
} -result {1 1 1 {}}

# 8 units of parasitic on each top plate scale every own step by 512/520,
# and a coupling of 0.001 of each step onto the other top plate takes the
# same share off every difference, so the codes stay even.
# Gain (511/520) / (511/512) = 512/520 = 0.984615.
test cdac-weights-parasitic {a top-plate parasitic lowers both gains and leaves the weights and the DNL} -body {
    set figures [weights_figures sar10_parasitic.txt]
    list [expr {[dict get $figures dnl_lsb] < 1e-9}] [expr {[dict get $figures inl_lsb] < 1e-9}] \
        [weights_near [dict get $figures gain_p] [expr {512.0 / 520}] 1e-12] \
        [weights_near [dict get $figures gain_n] [expr {512.0 / 520}] 1e-12] \
        [weights_near [dict get $figures weights p 4] 32.0 1e-9] \
        [weights_near [dict get $figures weights n 1h] 128.0 1e-9]
} -result {1 1 1 1 1 1}

# Decision 1 going p moves 1h of p down and 1l of n up:
#   p: -dp_p1h + dp_n1l = -(1 - 0.001) 128 * 1.2/520
#   n: -dn_p1h + dn_n1l = +(1 - 0.001) 128 * 1.2/520
# Decision 4 going n moves plate 4 of n down, -dp_n4 on p and -dn_n4 on n.
test cdac-weights-steps-across {each move counts on both top plates, its own and the other} -body {
    set entry [::aquas::cdac::entry [::aquas::sizes::read $weights_sar10]]
    set first [::cdac_weights::steps $entry [weights_measured sar10_parasitic.txt]]
    set coupled [::cdac_weights::steps $entry [weights_measured sar10_coupled.txt]]
    set share [expr {0.999 * 128 * 1.2 / 520}]
    list [weights_near [dict get $first 1 p p] -$share 1e-12] [weights_near [dict get $first 1 p n] $share 1e-12] \
        [weights_near [dict get $coupled 4 n p] [expr {-0.2 * 1.2 / 512}] 1e-15] \
        [weights_near [dict get $coupled 4 n n] [expr {-32 * 1.2 / 512}] 1e-15] \
        [dict get $coupled 10]
} -result {1 1 1 1 {p {p 0.0 n 0.0} n {p 0.0 n 0.0}}}

# Plate 4 of n raising topp by 0.2 u takes 0.2 u off the difference that
# decision 4 adds when it goes n, as a plate of 31.8 u does: 32 - 0.2 =
# 31.8. Only gain n tells them apart, 510.8/511 for the light plate.
test cdac-weights-coupled-as-light {a coupling onto the other top plate moves the codes as a light plate does} -body {
    set light [weights_figures sar10_light.txt]
    set coupled [weights_figures sar10_coupled.txt]
    set differ 0
    foreach key {dnl inl} {
        foreach one [dict get $light $key] two [dict get $coupled $key] {
            set differ [expr {max($differ, abs($one - $two))}]
        }
    }
    list [expr {$differ < 1e-9}] [dict get $light dnl_code] [dict get $coupled dnl_code] \
        [weights_near [dict get $light gain_n] [expr {510.8 / 511}] 1e-12] \
        [weights_near [dict get $coupled gain_n] 1.0 1e-12]
} -result {1 128 128 1 1}

test cdac-weights-repeated {a step printed twice with one value is read once} -body {
    set figures [weights_figures sar10_repeated.txt]
    list [expr {[dict get $figures dnl_lsb] < 1e-9}] [dict get [weights_measured sar10_repeated.txt] change n p 2l]
} -result {1 0.0}

# Faults of the log
test cdac-weights-missing {a log without dn_n9 fails naming it} -body {
    weights_measured missing.txt
} -returnCodes error -match glob -result {*missing.txt has no line for dn_n9, the change of topn when plate 9 of side n steps}

test cdac-weights-negative {a negative own step fails on its line} -body {
    weights_measured negative.txt
} -returnCodes error -match glob -result {*negative.txt line 30: dp_p5 is -3.750000000000e-02, so plate 5 of side p does not raise its own top plate}

test cdac-weights-zero {a zero own step fails on its line} -body {
    weights_measured zero.txt
} -returnCodes error -match glob -result {*zero.txt line 61: dn_n7 is 0.000000000000e+00, so plate 7 of side n does not raise its own top plate}

test cdac-weights-garbled {a garbled value fails on its line} -body {
    weights_measured garbled.txt
} -returnCodes error -match glob -result {*garbled.txt line 24: dp_p3h is '7.5e-0.2', not a number}

test cdac-weights-not-a-number {a step of nan fails on its line} -body {
    weights_measured not_a_number.txt
} -returnCodes error -match glob -result {*not_a_number.txt line 33: dn_p6 is 'nan', not a number}

test cdac-weights-no-vstep {a log without vstep fails} -body {
    weights_measured no_vstep.txt
} -returnCodes error -match glob -result {*no_vstep.txt has no line for vstep}

test cdac-weights-zero-vstep {a vstep of 0 fails on its line} -body {
    weights_measured zero_vstep.txt
} -returnCodes error -match glob -result {*zero_vstep.txt line 15: vstep is 0, not a positive step}

test cdac-weights-unknown-plate {a step of a plate the sizes lack fails on its line} -body {
    weights_measured unknown_plate.txt
} -returnCodes error -match glob -result {*unknown_plate.txt line 39: dp_p10 does not name a stepped plate of side p or n (1h, 1l, 2h, *, 9)}

test cdac-weights-dummy {a step of the dummy fails on its line} -body {
    weights_measured dummy.txt
} -returnCodes error -match glob -result {*dummy.txt line 66: dn_ndummy steps the dummy, whose bottom plate is tied to vss}

test cdac-weights-conflicting {a step printed twice with two values fails on the second} -body {
    weights_measured conflicting.txt
} -returnCodes error -match glob -result {*conflicting.txt line 37: dp_p8 is 4.6e-03, and line 36 gave 4.687500000000e-03}

test cdac-weights-other-array {a sar10 log read against the 4 bit sizes fails on its first plate of sar10 alone} -body {
    weights_measured sar10_ideal.txt $weights_sar4
} -returnCodes error -match glob -result {*sar10_ideal.txt line 20: dp_p2h does not name a stepped plate of side p or n (1h, 1l, 2, 3)}

test cdac-weights-no-log {a log that is not there fails} -body {
    weights_measured absent.txt
} -returnCodes error -match glob -result {no ngspice log at *absent.txt}

# Command line
test cdac-weights-command-line {the script on a good log prints the figures, then the tables without "=", and exits 0} -body {
    set code [catch {exec [info nameofexecutable] $weights_script [file join $weights_cases sar10_opposite.txt]} output]
    set figures {}
    set tables 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {[string first = $line] < 0} {
            incr tables
        } else {
            lappend figures "bad line '$line'"
        }
    }
    list $code $figures $tables
} -result {0 {dnl_lsb 0.2000 dnl_code 63 dnl_signed_lsb -0.2000 inl_lsb 0.2000 gain_p 1.00039 gain_n 0.99961 gain 0.99961} 21}

test cdac-weights-command-line-4bit {the script reads the sizes file named after the log} -body {
    lassign [weights_run [file join $weights_cases sar4_half.txt] $weights_sar4] code output message
    list $code [lrange [split $output \n] 0 2] $message
} -result {0 {{dnl_lsb = 0.5172} {dnl_code = 7} {dnl_signed_lsb = -0.5172}} {}}

test cdac-weights-command-line-bad {the script on a bad log exits 1 with the message alone} -body {
    weights_run [file join $weights_cases negative.txt]
} -match glob -result {1 {} {cdac_weights: *negative.txt line 30: dp_p5 is -3.750000000000e-02, so plate 5 of side p does not raise its own top plate}}

test cdac-weights-faults-quiet {every fault exits 1 with nothing on stdout and no figure in its message} -body {
    set loud {}
    set faults {missing negative zero garbled not_a_number no_vstep zero_vstep unknown_plate dummy conflicting}
    foreach name $faults {
        lassign [weights_run [file join $weights_cases $name.txt]] code output message
        if {$code != 1 || $output ne "" || $message eq "" || [regexp {\w+\s*=\s*\S} $message]} {
            lappend loud $name
        }
    }
    list [llength $faults] $loud
} -result {10 {}}

test cdac-weights-bad-sizes {a sizes file without the cdac cell fails} -body {
    weights_run [file join $weights_cases sar10_ideal.txt] [file join $root sizes switch_wiring.tcl]
} -result {1 {} {cdac_weights: sizes file has no cell 'cdac'}}

test cdac-weights-signoff-dir {without a path the script reads run.log in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [makeDirectory cdac_weights_signoff]
    file copy -force [file join $weights_cases sar10_opposite.txt] [file join $directory run.log]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    lassign [weights_run] code output message
    list $code [lindex [split $output \n] 1] $message
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory cdac_weights_signoff
} -result {0 {dnl_code = 63} {}}

test cdac-weights-signoff-dir-empty {a SIGNOFF_DIR without run.log fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [makeDirectory cdac_weights_empty]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    weights_run
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory cdac_weights_empty
} -match glob -result {1 {} {cdac_weights: no ngspice log at *cdac_weights_empty/run.log}}

test cdac-weights-no-dir {without SIGNOFF_DIR or a path the script fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    weights_run
} -cleanup {
    array set ::env $saved
} -result {1 {} {cdac_weights: SIGNOFF_DIR is not set and no log was named}}

test cdac-weights-three-paths {three arguments fail} -body {
    weights_run a.txt b.tcl c
} -result {1 {} {cdac_weights: takes at most a log and a sizes file, got 3 arguments}}

test cdac-weights-logs-current {the committed logs are what make_logs.tcl writes} -setup {
    set copy [makeDirectory cdac_weights_logs]
} -body {
    exec [info nameofexecutable] [file join $weights_cases make_logs.tcl] $copy
    set differ {}
    foreach path [lsort [glob -directory $weights_cases *.txt]] {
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
    list [llength [glob -directory $weights_cases *.txt]] [llength [glob -directory $copy *.txt]] $differ
} -cleanup {
    removeDirectory cdac_weights_logs
} -result {19 19 {}}

cleanupTests

# The extracted array against the sizer

# Coupling of topp in the extracted netlist of that run (pex, parasitics
# "c"), summed by net in fF
set weights_topp {
    botp_1h 27.790 botp_1l 27.802 botp_2h 13.919 botp_2l 13.899 botp_3h 7.086 botp_3l 6.885 botp_4 6.873
    botp_5 3.460 botp_6 1.745 botp_7 0.972 botp_8 0.529 botp_9 0.229 topn 3.530 vss 73.938
}

# deviation of each p plate's step from units * C_u + own coupling over the
# whole capacitance of topp, in percent
proc weights_against {coupled} {
    set sizes [::aquas::sizes::read $::weights_sar10]
    set entry [::aquas::cdac::entry $sizes]
    set measured [::cdac_weights::read_log [file join $::weights_cases sar10_extracted_tt.run] $entry]
    set unit [dict get $sizes cdac predicted unit_fF]
    set total 0.0
    dict for {plate units} [dict get $entry plates p] {
        set total [expr {$total + $units * $unit}]
    }
    foreach value [dict values $::weights_topp] {
        set total [expr {$total + $value}]
    }
    set far {}
    foreach plate [::cdac_weights::stepped $entry] {
        set capacitance [expr {[dict get $entry plates p $plate] * $unit}]
        if {$coupled} {
            set capacitance [expr {$capacitance + [dict get $::weights_topp botp_$plate]}]
        }
        set expected [expr {$capacitance / $total}]
        set deviation [expr {100 * ([dict get $measured change p p $plate] / [dict get $measured vstep] / $expected - 1)}]
        if {abs($deviation) > 1} {
            lappend far $plate [format %.1f $deviation]
        }
    }
    return $far
}

test cdac-weights-hand-sum {the tt steps agree within 1 % with the units and the hand sum of the extracted capacitance on topp} -body {
    weights_against 1
} -result {}

# The sizer's steps for the array of that run: its committed wiring at tt
# and nothing else on the top plates. Each step of the fixture, own and
# across, in units of the tt array, vdd gain / 512 a unit
proc weights_predicted_far {log loads corner} {
    set spec [::aquas::spec::read [file join $::root specs sar10.tcl]]
    set case [dict get [::aquas::sizer::cases $spec [file join $::root build gmid]] $corner]
    set wiring [::aquas::sizes::read [file join $::root sizes cdac_wiring.tcl]]
    set predicted [::aquas::cdac::predict $spec $case 1.0 $wiring $loads]
    set sizes [::aquas::sizes::read $::weights_sar10]
    set entry [::aquas::cdac::entry $sizes]
    set measured [::cdac_weights::read_log $log $entry]
    set vstep [dict get $measured vstep]
    set unit [expr {$vstep * [dict get $predicted gain] / 512}]
    set far {}
    foreach side {p n} {
        foreach plate [::cdac_weights::stepped $entry] {
            foreach top {p n} {
                set step [expr {[dict get $predicted plates $side $plate $top] * $vstep / [dict get $case vdd]}]
                set units [expr {([dict get $measured change $top $side $plate] - $step) / $unit}]
                if {abs($units) > 0.1} {
                    lappend far $top$side$plate [format %.3f $units]
                }
            }
        }
    }
    set gains [::cdac_weights::gains $entry $measured]
    set gain [expr {min([dict get $gains p], [dict get $gains n])}]
    if {abs($gain - [dict get $predicted gain]) > 0.01} {
        lappend far gain [format "%.4f against %.4f" $gain [dict get $predicted gain]]
    }
    set dnl [dict get [::cdac_weights::figures $sizes $measured] dnl_lsb]
    if {abs($dnl - [dict get $predicted dnl]) > 0.1} {
        lappend far dnl [format "%.4f against %.4f" $dnl [dict get $predicted dnl]]
    }
    return $far
}

# the comparator and switches of the committed sizes at a corner
proc weights_loads {corner} {
    set spec [::aquas::spec::read [file join $::root specs sar10.tcl]]
    set case [dict get [::aquas::sizer::cases $spec [file join $::root build gmid]] $corner]
    set sizes [::aquas::sizes::read $::weights_sar10]
    ::aquas::cdac::top_loads $case [dict get $sizes comparator devices] [dict get $sizes bootstrap_switch devices] \
        [::aquas::sizes::read [file join $::root sizes comparator_wiring.tcl]]
}

test cdac-weights-expected-tt {the tt steps agree within 0.1 unit and the gain within 0.01 with the sizer's, wiring included} -body {
    weights_predicted_far [file join $weights_cases sar10_extracted_tt.run] {comparator {p 0.0 n 0.0} between 0.0 switch 0.0} tt
} -result {}

foreach corner {tt ss ff} {
    test cdac-weights-loaded-$corner "with the comparator and switches on the top plates, the $corner steps agree\
            within 0.1 unit, the gain within 0.01 and the DNL within 0.1 LSB with the sizer's" -body {
        weights_predicted_far [file join $weights_cases sar10_loaded_$corner.run] [weights_loads $corner] $corner
    } -result {}
}
