namespace eval ::aquas::probit {
    namespace export fit
    variable max_iterations 60
    variable tolerance 1e-10
}

# Complementary error function with a relative error below 1.2e-7 everywhere.
# We do not use math::special::erfc because it loses its accuracy past x = 4
# and returns 0 from x = 8, which breaks the likelihood in the tails.
proc ::aquas::probit::erfc {x} {
    set magnitude [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $magnitude)}]
    set poly [expr {-$magnitude * $magnitude - 1.26551223 + $t * (1.00002368 + $t * (0.37409196
        + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398
        + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277))))))))}]
    set value [expr {$t * exp($poly)}]
    if {$x < 0} {
        return [expr {2.0 - $value}]
    }
    return $value
}

# log Phi(z) and phi(z) / Phi(z), with the asymptotic series far in the lower tail
proc ::aquas::probit::log_cdf {z} {
    if {$z < -30} {
        set inverse [expr {1.0 / ($z * $z)}]
        return [expr {-0.5 * $z * $z - log(-$z) - 0.5 * log(2 * acos(-1))
            + log(1 - $inverse + 3 * $inverse * $inverse)}]
    }
    return [expr {log(0.5 * [erfc [expr {-$z / sqrt(2.0)}]])}]
}

proc ::aquas::probit::mills {z} {
    if {$z < -30} {
        set inverse [expr {1.0 / ($z * $z)}]
        return [expr {-$z / (1 - $inverse + 3 * $inverse * $inverse)}]
    }
    set density [expr {exp(-0.5 * $z * $z) / sqrt(2 * acos(-1))}]
    return [expr {$density / (0.5 * [erfc [expr {-$z / sqrt(2.0)}]])}]
}

proc ::aquas::probit::log_likelihood {inputs decisions alpha beta} {
    set sum 0.0
    foreach u $inputs d $decisions {
        set eta [expr {$alpha + $beta * $u}]
        if {$d} {
            set sum [expr {$sum + [log_cdf $eta]}]
        } else {
            set sum [expr {$sum + [log_cdf [expr {-$eta}]]}]
        }
    }
    return $sum
}

# Maximum-likelihood fit of P(decision = 1) = Phi((x - offset) / sigma).
# samples is a list of {x decision} pairs, decision 0 or 1. The result is a
# dict with sigma, offset, their standard errors and the iteration count.
proc ::aquas::probit::fit {samples} {
    variable max_iterations
    variable tolerance

    # scaled inputs
    set count [llength $samples]
    if {$count < 2} {
        error "probit: $count samples, at least 2 are needed"
    }
    set xs {}
    set decisions {}
    set ones 0
    foreach sample $samples {
        lassign $sample x d
        if {$d ni {0 1}} {
            error "probit: decision '$d' is not 0 or 1"
        }
        lappend xs $x
        lappend decisions $d
        incr ones $d
    }
    if {$ones == 0 || $ones == $count} {
        error "probit: every decision is $d"
    }
    set mean [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set square 0.0
    foreach x $xs {
        set square [expr {$square + ($x - $mean) ** 2}]
    }
    set scale [expr {sqrt($square / $count)}]
    if {$scale == 0} {
        error "probit: every input is the same, so sigma cannot be fitted"
    }
    set inputs {}
    foreach x $xs {
        lappend inputs [expr {($x - $mean) / $scale}]
    }

    # Newton iterations with step halving
    set alpha 0.0
    set beta 1.0
    set likelihood [log_likelihood $inputs $decisions $alpha $beta]
    set converged 0
    for {set iteration 1} {$iteration <= $max_iterations} {incr iteration} {
        lassign {0.0 0.0 0.0 0.0 0.0} g0 g1 h00 h01 h11
        foreach u $inputs d $decisions {
            set eta [expr {$alpha + $beta * $u}]
            if {$d} {
                set lambda [mills $eta]
            } else {
                set lambda [expr {-[mills [expr {-$eta}]]}]
            }
            set weight [expr {$lambda * ($lambda + $eta)}]
            set g0 [expr {$g0 + $lambda}]
            set g1 [expr {$g1 + $lambda * $u}]
            set h00 [expr {$h00 + $weight}]
            set h01 [expr {$h01 + $weight * $u}]
            set h11 [expr {$h11 + $weight * $u * $u}]
        }
        set determinant [expr {$h00 * $h11 - $h01 * $h01}]
        if {$determinant <= 0} {
            error "probit: the fit did not converge, the information matrix is singular after $iteration iterations"
        }
        set step0 [expr {($h11 * $g0 - $h01 * $g1) / $determinant}]
        set step1 [expr {($h00 * $g1 - $h01 * $g0) / $determinant}]

        set shrink 1.0
        while 1 {
            set next_alpha [expr {$alpha + $shrink * $step0}]
            set next_beta [expr {$beta + $shrink * $step1}]
            set next [log_likelihood $inputs $decisions $next_alpha $next_beta]
            if {$next >= $likelihood - 1e-12 || $shrink < 1e-6} break
            set shrink [expr {$shrink / 2}]
        }
        set alpha $next_alpha
        set beta $next_beta
        set likelihood $next
        if {abs($shrink * $step0) < $tolerance && abs($shrink * $step1) < $tolerance * abs($beta)} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "probit: the fit did not converge in $max_iterations iterations"
    }
    if {$beta <= 0} {
        error "probit: the fitted slope is not positive, so a higher input does not raise the decision"
    }

    # standard errors from the inverse information at the optimum
    set var_alpha [expr {$h11 / $determinant}]
    set var_beta [expr {$h00 / $determinant}]
    set cov [expr {-$h01 / $determinant}]
    set sigma [expr {$scale / $beta}]
    set offset [expr {$mean - $alpha * $scale / $beta}]
    set sigma_se [expr {$sigma * sqrt($var_beta) / $beta}]
    # offset = mean - scale * alpha / beta, by the delta method
    set d_alpha [expr {-$scale / $beta}]
    set d_beta [expr {$scale * $alpha / ($beta * $beta)}]
    set offset_se [expr {sqrt($d_alpha ** 2 * $var_alpha + $d_beta ** 2 * $var_beta
        + 2 * $d_alpha * $d_beta * $cov)}]
    return [dict create sigma $sigma offset $offset sigma_se $sigma_se offset_se $offset_se \
        iterations $iteration count $count]
}
