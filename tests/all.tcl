#!/usr/bin/env tclsh
# Runs every tests/*.test file in one interpreter and ends with the line "N passed, N failed".
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require aquas
source [file join $here misses.tcl]

# scratch files go under build/, so that an interrupted run leaves none in the tree
set scratch [file join $root build tests scratch]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -verbose {error} -singleproc 1
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# A listed miss runs like any case, but its result is reported and not counted.
rename tcltest::test tcltest::counted_test
proc tcltest::test {name args} {
    if {![dict exists $::known_misses $name]} {
        return [uplevel 1 [list tcltest::counted_test $name {*}$args]]
    }
    set options [dict create -setup {} -cleanup {} -result {} -match exact -returnCodes {ok return}]
    if {[llength $args] == 2 || [llength $args] == 3} {
        dict set options -body [lindex $args end-1]
        dict set options -result [lindex $args end]
    } else {
        set options [dict merge $options [lrange $args 1 end]]
    }
    uplevel 1 [dict get $options -setup]
    set code [catch {uplevel 1 [dict get $options -body]} value]
    uplevel 1 [dict get $options -cleanup]
    set names {ok 0 error 1 return 2 break 3 continue 4}
    set codes [lmap word [dict get $options -returnCodes] {
        expr {[dict exists $names $word] ? [dict get $names $word] : $word}
    }]
    set good [expr {$code in [lsearch -all -inline -not $codes 1] && [tcltest::CompareStrings $value [dict get $options -result] [dict get $options -match]]}]
    if {$code == 1 && 1 in $codes} {
        set good [tcltest::CompareStrings $value [dict get $options -result] [dict get $options -match]]
    }
    set state [expr {$good ? "passes now, take it off the list" : "fails as listed"}]
    puts "listed miss $name: $state ([dict get $::known_misses $name])"
}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
