package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::project_root scripts calibration.tcl]

# Offset falls 1 mV a code and crosses zero at code 18.3
proc line {codes} {
    set pairs {}
    foreach code $codes {
        lappend pairs $code [expr {(18.3 - $code) * 1.0}]
    }
    return $pairs
}

test transfer-average {repeated codes are averaged and sorted} -body {
    calibration::transfer {20 -1.0 16 3.0 20 -2.0}
} -match near -result {16 3.0 20 -1.5}

test offset-between {interpolated between visited codes} -body {
    calibration::offset_at {16 3.0 20 -1.0} 18
} -match near -result 1.0

test offset-beyond {extrapolated along the end segment} -body {
    calibration::offset_at {16 3.0 20 -1.0} 24
} -match near -result -5.0

test best-kept {the kept code is the best one} -body {
    calibration::error_from_best [line {16 24 20 18 19 17 18 19}] 18
} -match near -result {18 0.0}

test best-one-off {a kept code one step away costs the difference of magnitudes} -body {
    calibration::error_from_best [line {16 24 20 18 19 17 18 19}] 19
} -match near -result {18 0.4}

test best-sign {a falling and a rising transfer find the same best code} -body {
    set rising {}
    foreach {code offset} [line {16 20 18 19}] {
        lappend rising $code [expr {-$offset}]
    }
    calibration::error_from_best $rising 17
} -match near -result {18 1.0}

test best-order {the error does not depend on the order of the pairs} -body {
    concat [calibration::error_from_best {16 2.3 19 -0.7 18 0.3} 19] \
        [calibration::error_from_best {18 0.3 19 -0.7 16 2.3} 19]
} -match near -result {18 0.4 18 0.4}

test kept-range {a kept code past 31 fails} -body {
    calibration::error_from_best [line {16 20}] 32
} -returnCodes error -match glob -result {*5-bit*}

test one-code {one distinct code is not a transfer} -body {
    calibration::transfer {16 1.0 16 2.0}
} -returnCodes error -match glob -result {*two distinct*}

test garbled {a garbled offset fails} -body {
    calibration::transfer {16 abc 18 1.0}
} -returnCodes error -match glob -result {*not a number*}

test odd {a lone code fails} -body {
    calibration::transfer {16 1.0 18}
} -returnCodes error -match glob -result {*pairs*}

test step-line {a line falling 1.25 mV a code gives 1.25} -body {
    calibration::step {16 2.5 24 -7.5 20 -2.5 18 0.0}
} -match near -result 1.25

test step-rising {a transfer that rises gives a negative step} -body {
    calibration::step {16 -1.0 20 1.0}
} -match near -result -0.5

test step-repeats {repeated codes count once, at their mean} -body {
    calibration::step {16 3.0 16 1.0 20 -2.0}
} -match near -result 1.0

test step-one-code {a single visited code has no step} -body {
    calibration::step {16 3.0 16 1.0}
} -returnCodes error -match glob -result {*two distinct codes*}

test step-garbled {an offset that is not a number fails} -body {
    calibration::step {16 3.0 20 x}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
