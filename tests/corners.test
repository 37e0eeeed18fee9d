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

# The slow and the fast corner each copied to the other end of the range,
# with the coldest and the hottest corner given in both orders
test corners-cases-ends {the slow corner is added at the coldest temperature and the fast one at the hottest} -body {
    set cold_first [::aquas::corners::cases {ff {process ff vdd 1.26 temp -40} tt {process tt vdd 1.2 temp 27}
        ss {process ss vdd 1.14 temp 85}}]
    set hot_first [::aquas::corners::cases {ss {process ss vdd 1.14 temp 85} tt {process tt vdd 1.2 temp 27}
        ff {process ff vdd 1.26 temp -40}}]
    list [dict get $cold_first ss_cold] [dict get $cold_first ff_hot] [dict get $hot_first ss_cold] [dict get $hot_first ff_hot]
} -result {{process ss vdd 1.14 temp -40} {process ff vdd 1.26 temp 85} {process ss vdd 1.14 temp -40} {process ff vdd 1.26 temp 85}}

test corners-cases-no-slow {without a slow corner there is no cold slow case} -body {
    dict keys [::aquas::corners::cases {tt {process tt vdd 1.2 temp 27} ff {process ff vdd 1.26 temp -40}}]
} -result {tt ff ff_hot}

test corners-missing {a missing limits file fails} -body {
    ::aquas::corners::read [file join [temporaryDirectory] absent.toml]
} -returnCodes error -match glob -result {limits file * cannot be read}

cleanupTests
