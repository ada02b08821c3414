package require tcltest 2
namespace import tcltest::*
set casesFolder [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

proc caseFile {name} {
    set handle [open [file join $::casesFolder $name] r]
    set levels {}
    set outputs {}
    foreach line [split [string trim [read $handle]] \n] {
        lassign $line level output
        lappend levels $level
        lappend outputs $output
    }
    close $handle
    return [list $levels $outputs]
}

# A decay of 1 V with a 10 ns time constant, sampled every 10 ps
proc decay {amplitude tau {sign 1}} {
    set times {}
    set values {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 1e-11}]
        lappend times $time
        lappend values [expr {$sign * $amplitude * exp(-$time / $tau)}]
    }
    return [list $times $values]
}

# SETTLE TIME

test settle-exponential {settle time of a decay is tau ln(A/tol)} -body {
    lassign [decay 1.0 1e-8] times values
    set answer [measure::settle_time $times $values 0 1e-3 0]
    expr {abs($answer - 1e-8 * log(1000)) < 2e-11}
} -result 1

test settle-negative {a decay from below settles at the same time} -body {
    lassign [decay 1.0 1e-8 -1] times values
    set answer [measure::settle_time $times $values 0 1e-3 0]
    expr {abs($answer - 1e-8 * log(1000)) < 2e-11}
} -result 1

test settle-reference {the band is around the reference, not zero} -body {
    measure::settle_time {0 1 2 3 4} {0.0 0.5 0.9 1.0 1.0} 1.0 0.05 0
} -result 3

test settle-late-large {a large late excursion sets the answer} -body {
    measure::settle_time {0 1 2 3 4 5 6} {1.0 1.01 1.0 1.5 1.0 1.0 1.0} 1.0 0.05 0
} -result 4

test settle-late-small {a small late excursion still sets the answer} -body {
    measure::settle_time {0 1 2 3 4 5 6} {1.0 1.5 1.0 1.06 1.0 1.0 1.0} 1.0 0.05 0
} -result 4

test settle-start {samples before start are ignored} -body {
    measure::settle_time {0 1 2 3 4} {1.0 1.0 3.0 1.0 1.0} 1.0 0.05 3
} -result 3

test settle-never {a signal that ends outside the band fails} -body {
    measure::settle_time {0 1 2 3} {0.0 0.5 0.9 0.8} 1.0 0.05 0
} -returnCodes error -match glob -result {*never settles*}

test settle-length {times and values of different length fail} -body {
    measure::settle_time {0 1 2} {0.0 0.5} 1.0 0.05 0
} -returnCodes error -match glob -result {*differ in length*}

test settle-empty {empty lists fail} -body {
    measure::settle_time {} {} 1.0 0.05 0
} -returnCodes error -match glob -result {*at least 1*}

test settle-garbled {a value that is not a number fails} -body {
    measure::settle_time {0 1 2} {0.0 abc 1.0} 1.0 0.05 0
} -returnCodes error -match glob -result {*not a number*}

test settle-tolerance {a tolerance of zero fails} -body {
    measure::settle_time {0 1 2} {1.0 1.0 1.0} 1.0 0 0
} -returnCodes error -match glob -result {*positive*}

# STEP GAINS

test gains-ramp {a ramp case gives its known step gains} -body {
    lassign [caseFile measure_ramp.txt] levels outputs
    lmap gain [measure::step_gains $levels $outputs] {format %.2f $gain}
} -result {0.80 0.84 0.88 0.92}

test gains-sign {a falling output gives negative gains} -body {
    lmap gain [measure::step_gains {0.0 0.1 0.2} {1.0 0.9 0.7}] {format %.3f $gain}
} -result {-1.000 -2.000}

test gains-falling-levels {levels that fall give the same gains as rising ones} -body {
    lmap gain [measure::step_gains {0.2 0.1 0.0} {0.7 0.6 0.5}] {format %.3f $gain}
} -result {1.000 1.000}

test gains-order {unequal gains are kept in step order} -body {
    lmap gain [measure::step_gains {0 1 2 3} {0 0.5 1.4 2.0}] {format %.2f $gain}
} -result {0.50 0.90 0.60}

test gains-one {one point fails} -body {
    measure::step_gains {0.0} {0.0}
} -returnCodes error -match glob -result {*at least 2*}

test gains-length {unequal lengths fail} -body {
    measure::step_gains {0.0 0.1 0.2} {0.0 0.1}
} -returnCodes error -match glob -result {*differ in length*}

test gains-zero-step {a repeated level fails} -body {
    measure::step_gains {0.0 0.1 0.1} {0.0 0.1 0.2}
} -returnCodes error -match glob -result {*equal*}

test gains-garbled {a garbled case file fails} -body {
    lassign [caseFile measure_garbled.txt] levels outputs
    measure::step_gains $levels $outputs
} -returnCodes error -match glob -result {*not a number*}

test gains-missing {a missing case file fails} -body {
    caseFile measure_missing.txt
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
