package require tcltest 2.5
namespace import -force ::tcltest::*

test corners-locked {the locked limits give the three corners with their supplies} -body {
    set corners [::aquas::corners::read [file join $root signoff sar10.limits.toml]]
    list [dict keys $corners] [dict get $corners ss vdd] [dict get $corners ff temp] [dict get $corners ss process]
} -result {{tt ss ff} 1.14 -40 ss}

test corners-garbled {a corner line that is not key = value fails with its line number} -setup {
    set path [makeFile "\[\[corner\]\]\nname = \"tt\"\nvdd 1.2\n" garbled_limits.toml]
} -body {
    ::aquas::corners::read $path
} -cleanup {
    removeFile garbled_limits.toml
} -returnCodes error -match glob -result {*:3: cannot read corner line 'vdd 1.2'}

test corners-no-supply {a corner without vdd fails} -setup {
    set path [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n" short_limits.toml]
} -body {
    ::aquas::corners::read $path
} -cleanup {
    removeFile short_limits.toml
} -returnCodes error -match glob -result {*: a corner has no vdd}

test corners-missing {a missing limits file fails} -body {
    ::aquas::corners::read [file join [temporaryDirectory] absent.toml]
} -returnCodes error -match glob -result {limits file * cannot be read}

cleanupTests
