package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name] r]
    set values [regexp -all -inline {\S+} [read $handle]]
    close $handle
    return $values
}

proc line {crossing lsb} {
    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        lappend offsets [expr {($crossing - $code) * $lsb}]
    }
    return $offsets
}

# SAR PASSES
test sar-straight {straight polarity stops at the last code that still reads positive} -body {
    trim::sar [case trim_crossing_18p01.txt] 0 0.0
} -result 18

test sar-comparator-straight {a positive comparator offset stops the straight pass early} -body {
    trim::sar [case trim_crossing_18p01.txt] 0 1.5
} -result 16

test sar-comparator-crossed {the crossed pass moves the other way} -body {
    trim::sar [case trim_crossing_18p01.txt] 1 -1.5
} -result 19

test sar-ends {offsets beyond the range give the end codes} -body {
    list [trim::sar [line 40.0 1.0] 0 0.0] [trim::sar [line -5.0 1.0] 0 0.0]
} -result {31 0}

# KEPT CODE
# Crossing at 18.01 with a comparator offset of 1.5 LSB: 16 and 19 round half up to 18
test search-plus {comparator offset +1.5 LSB} -body {
    trim::search [case trim_crossing_18p01.txt] {1.5 -1.5}
} -result {16 19 18}

test search-minus {comparator offset -1.5 LSB} -body {
    trim::search [case trim_crossing_18p01.txt] {-1.5 1.5}
} -result {19 16 18}

test search-within-one {kept code within one code of the best over comparator offsets} -body {
    set worst 0
    foreach offset {-1.5 -1.2 -0.7 -0.2 0.0 0.3 0.9 1.5} {
        set kept [lindex [trim::search [case trim_crossing_18p01.txt] [list $offset [expr {-$offset}]]] 2]
        set worst [expr {max($worst, abs($kept - [trim::best [case trim_crossing_18p01.txt]]))}]
    }
    set worst
} -result 0

test search-half-up {17 and 18 round half up to 18} -body {
    trim::search [line 17.8 1.0] {0.7 -0.7}
} -result {17 18 18}

test search-carry {uneven steps: the kept code misses the best by one} -body {
    set offsets [case trim_carry_step.txt]
    list [trim::search $offsets {0.0 0.0}] [trim::best $offsets]
} -result {{12 12 12} 13}

# BEST CODE
test best-order {the smaller absolute offset wins in either order} -body {
    set rising [line 12.6 1.0]
    set falling [line 12.4 1.0]
    list [trim::best $rising] [trim::best $falling]
} -result {13 12}

# FIGURES
test figures-line {LSB, pre-trim offset, margin and residual of a known line} -body {
    set figures [trim::figures [line 18.01 1.1] {0.0 0.0} 0.0]
    list [format %.4f [dict get $figures lsb_mv]] \
        [format %.4f [dict get $figures pretrim_offset_mv]] \
        [format %.4f [dict get $figures range_margin_mv]] \
        [format %.4f [dict get $figures residual_mv]] \
        [dict get $figures kept_code]
} -result {1.1000 2.7610 14.2890 0.0110 18}

test figures-margin-comparator {the comparator offset eats into the range margin} -body {
    format %.4f [dict get [trim::figures [line 18.01 1.1] {2.0 -2.0} 0.0] range_margin_mv]
} -result 12.2890

test figures-out-of-range {an offset beyond the range gives a negative margin} -body {
    expr {[dict get [trim::figures [line 35.0 1.0] {0.0 0.0} 0.0] range_margin_mv] < 0}
} -result 1

test figures-steps {the carry step shows in the largest step} -body {
    set figures [trim::figures [case trim_carry_step.txt] {0.0 0.0} 0.0]
    list [format %.2f [dict get $figures max_step_mv]] [format %.2f [dict get $figures min_step_mv]]
} -result {1.90 0.80}

# TERMS THAT THE MEAN DOES NOT CANCEL
# A crossed threshold 2 LSB above the opposite of the straight one moves the kept point by 1 LSB.
test crossbar-term {half the sum of the thresholds moves the kept code and is printed} -body {
    set figures [trim::figures [line 18.01 1.0] {1.5 0.5} 0.0]
    list [dict get $figures code_straight] [dict get $figures code_crossed] [dict get $figures kept_code] \
        [format %.2f [dict get $figures crossbar_term_mv]] [format %.2f [dict get $figures residual_mv]]
} -result {16 17 17 1.00 1.01}

test crossbar-term-order {the term keeps its sign with the thresholds in either order} -body {
    list [format %.2f [dict get [trim::figures [line 18.01 1.0] {-0.5 -1.5} 0.0] crossbar_term_mv]] \
        [format %.2f [dict get [trim::figures [line 18.01 1.0] {1.5 0.5} 0.0] crossbar_term_mv]]
} -result {-1.00 1.00}

test reset-term {a reset-phase term of +2.3 mV moves the crossing, the search follows it} -body {
    set figures [trim::figures [line 18.01 1.0] {0.0 0.0} 2.3]
    list [dict get $figures kept_code] [format %.2f [dict get $figures residual_mv]] \
        [format %.2f [dict get $figures pretrim_offset_mv]]
} -result {20 0.31 4.81}

test reset-term-sign {a negative term moves the crossing the other way, to 15.71} -body {
    set figures [trim::figures [line 18.01 1.0] {0.0 0.0} -2.3]
    list [dict get $figures kept_code] [dict get $figures best_code]
} -result {15 16}

test margin-thresholds {the threshold nearer an end of the range sets the margin} -body {
    list [format %.4f [dict get [trim::figures [line 18.01 1.1] {3.0 1.0} 0.0] range_margin_mv]] \
        [format %.4f [dict get [trim::figures [line 18.01 1.1] {-1.0 -3.0} 0.0] range_margin_mv]]
} -result {15.2890 11.2890}

# BAD INPUT
test swapped-sign {a transfer that rises with the code is refused} -body {
    trim::search [line -18.01 -1.0] {0.0 0.0}
} -returnCodes error -match glob -result {*swapped*}

test short-transfer {31 codes are refused} -body {
    trim::search [case trim_short.txt] {0.0 0.0}
} -returnCodes error -match glob -result {*31 codes*}

test garbled-transfer {a non-numeric offset is refused} -body {
    trim::search [case trim_garbled.txt] {0.0 0.0}
} -returnCodes error -match glob -result {*not a number*}

test garbled-polarity {a polarity other than 0 or 1 is refused} -body {
    trim::sar [line 18.01 1.0] 2 0.0
} -returnCodes error -match glob -result {*polarity*}

test garbled-comparator {a comparator threshold that is not a number is refused} -body {
    trim::search [line 18.01 1.0] {0.0 abc}
} -returnCodes error -match glob -result {*comparator threshold*}

test one-threshold {a search with one threshold is refused} -body {
    trim::search [line 18.01 1.0] 0.0
} -returnCodes error -match glob -result {*straight and a crossed*}

test garbled-reset-term {a reset-phase term that is not a number is refused} -body {
    trim::figures [line 18.01 1.0] {0.0 0.0} {}
} -returnCodes error -match glob -result {*reset-phase term*}

cleanupTests
