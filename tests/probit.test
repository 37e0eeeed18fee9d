package require tcltest 2.5
namespace import -force ::tcltest::*

# decisions on a ramp from a comparator with a known sigma and offset
proc synthetic_record {seed count sigma offset low high} {
    expr {srand($seed)}
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set input [expr {$low + ($high - $low) * $k / ($count - 1.0)}]
        set noise [expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
        lappend samples [list $input [expr {$input + $sigma * $noise > $offset}]]
    }
    return $samples
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

test probit-positive-offset {sigma and a positive offset are recovered} -body {
    set fit [::aquas::probit::fit [synthetic_record 11 4000 0.4e-3 0.15e-3 -1.2e-3 1.2e-3]]
    list [within [dict get $fit sigma] 0.4e-3 0.1] [within [dict get $fit offset] 0.15e-3 0.2]
} -result {1 1}

test probit-negative-offset {sigma and a negative offset are recovered} -body {
    set fit [::aquas::probit::fit [synthetic_record 12 4000 0.4e-3 -0.15e-3 -1.2e-3 1.2e-3]]
    list [within [dict get $fit sigma] 0.4e-3 0.1] [within [dict get $fit offset] -0.15e-3 0.2]
} -result {1 1}

test probit-volt-scale {a sigma of 2 mV on a wider ramp is recovered} -body {
    set fit [::aquas::probit::fit [synthetic_record 13 4000 2e-3 -0.5e-3 -6e-3 6e-3]]
    list [within [dict get $fit sigma] 2e-3 0.1] [within [dict get $fit offset] -0.5e-3 0.3]
} -result {1 1}

test probit-standard-error {the standard error of sigma matches the spread over seeds} -body {
    set values {}
    set errors {}
    for {set seed 21} {$seed < 41} {incr seed} {
        set fit [::aquas::probit::fit [synthetic_record $seed 1000 0.4e-3 0 -1e-3 1e-3]]
        lappend values [dict get $fit sigma]
        lappend errors [dict get $fit sigma_se]
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / 20.0}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set spread [expr {sqrt($square / 19.0)}]
    set reported [expr {[::tcl::mathop::+ {*}$errors] / 20.0}]
    # 20 seeds give the spread to about 16 %, so the bounds are wide
    expr {$spread > 0.6 * $reported && $spread < 1.5 * $reported}
} -result 1

test probit-all-same {a record in which every decision is 1 fails} -body {
    ::aquas::probit::fit {{-1e-3 1} {0 1} {1e-3 1}}
} -returnCodes error -result {probit: every decision is 1}

test probit-separated {a noiseless step does not converge} -body {
    set samples {}
    for {set k -50} {$k <= 50} {incr k} {
        lappend samples [list [expr {1e-5 * $k}] [expr {$k > 0}]]
    }
    ::aquas::probit::fit $samples
} -returnCodes error -match glob -result {probit: the fit did not converge*}

test probit-decision-value {a decision other than 0 or 1 fails} -body {
    ::aquas::probit::fit {{-1e-3 0} {0 2} {1e-3 1}}
} -returnCodes error -result {probit: decision '2' is not 0 or 1}

test probit-one-input {a record at one input cannot give sigma} -body {
    ::aquas::probit::fit {{1e-3 0} {1e-3 1} {1e-3 1}}
} -returnCodes error -result {probit: every input is the same, so sigma cannot be fitted}

test probit-erfc-tail {erfc keeps its relative accuracy in the tail} -body {
    list [within [::aquas::probit::erfc 1.0] 0.157299207050285 1e-6] \
        [within [::aquas::probit::erfc 8.0] 1.1224297172982928e-29 1e-6] \
        [within [::aquas::probit::erfc -2.0] 1.9953222650189528 1e-6]
} -result {1 1 1}

cleanupTests
