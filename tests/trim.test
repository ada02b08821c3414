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

proc case_text {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc line {crossing lsb} {
    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        lappend offsets [expr {($crossing - $code) * $lsb}]
    }
    return $offsets
}

# BEST CODE
test best-order {the smaller absolute offset wins in either order} -body {
    set rising [line 12.6 1.0]
    set falling [line 12.4 1.0]
    list [trim::best $rising] [trim::best $falling]
} -result {13 12}

# FIGURES
test figures-line {LSB, pre-trim offset, margin and best code of a known line} -body {
    set figures [trim::figures [line 18.01 1.1] {0.0 0.0} 0.0]
    list [format %.4f [dict get $figures lsb_mv]] \
        [format %.4f [dict get $figures pretrim_offset_mv]] \
        [format %.4f [dict get $figures range_margin_mv]] \
        [dict get $figures best_code]
} -result {1.1000 2.7610 14.2890 18}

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
test crossbar-term {half the sum of the thresholds is printed} -body {
    format %.2f [dict get [trim::figures [line 18.01 1.0] {1.5 0.5} 0.0] crossbar_term_mv]
} -result 1.00

test crossbar-term-order {the term keeps its sign with the thresholds in either order} -body {
    list [format %.2f [dict get [trim::figures [line 18.01 1.0] {-0.5 -1.5} 0.0] crossbar_term_mv]] \
        [format %.2f [dict get [trim::figures [line 18.01 1.0] {1.5 0.5} 0.0] crossbar_term_mv]]
} -result {-1.00 1.00}

test reset-term {a reset-phase term of +2.3 mV moves the crossing and the best code} -body {
    set figures [trim::figures [line 18.01 1.0] {0.0 0.0} 2.3]
    list [dict get $figures best_code] [format %.2f [dict get $figures pretrim_offset_mv]]
} -result {20 4.81}

test reset-term-sign {a negative term moves the crossing the other way, to 15.71} -body {
    dict get [trim::figures [line 18.01 1.0] {0.0 0.0} -2.3] best_code
} -result 16

test margin-thresholds {the threshold nearer an end of the range sets the margin} -body {
    list [format %.4f [dict get [trim::figures [line 18.01 1.1] {3.0 1.0} 0.0] range_margin_mv]] \
        [format %.4f [dict get [trim::figures [line 18.01 1.1] {-1.0 -3.0} 0.0] range_margin_mv]]
} -result {15.2890 11.2890}

# BAD INPUT
test swapped-sign {a transfer that rises with the code is refused} -body {
    trim::figures [line -18.01 -1.0] {0.0 0.0} 0.0
} -returnCodes error -match glob -result {*swapped*}

test short-transfer {31 codes are refused} -body {
    trim::figures [case trim_short.txt] {0.0 0.0} 0.0
} -returnCodes error -match glob -result {*31 codes*}

test garbled-transfer {a non-numeric offset is refused} -body {
    trim::figures [case trim_garbled.txt] {0.0 0.0} 0.0
} -returnCodes error -match glob -result {*not a number*}

test garbled-comparator {a comparator threshold that is not a number is refused} -body {
    trim::figures [line 18.01 1.0] {0.0 abc} 0.0
} -returnCodes error -match glob -result {*comparator threshold*}

test one-threshold {a transfer with one threshold is refused} -body {
    trim::figures [line 18.01 1.0] 0.0 0.0
} -returnCodes error -match glob -result {*straight and a crossed*}

test garbled-reset-term {a reset-phase term that is not a number is refused} -body {
    trim::figures [line 18.01 1.0] {0.0 0.0} {}
} -returnCodes error -match glob -result {*reset-phase term*}

# MODEL PARAMETERS
set quiet [dict create comparator 0.0 ota 0.0 sampled 0.0]
set reset_flat [dict create 0 0.0 16 0.0 31 0.0]

test parameters-volts {mV in, volts out, one line a name} -body {
    set text [trim::parameters [line 18.01 1.0] {0 1.5 16 -0.25 31 -2.0} {1.5 -1.5} \
        {comparator 0.2 ota 0.3 sampled 0.4}]
    set found {}
    foreach name {trim_offset_0 trim_offset_31 trim_reset_term_0 trim_reset_term_16 threshold_crossed
                  comparator_noise ota_noise sampled_noise} {
        regexp -line "^$name (\\S+)$" $text -> value
        lappend found [format %.6g $value]
    }
    list [llength [split [string trim $text] \n]] $found
} -result {40 {0.01801 -0.01299 0.0015 -0.00025 -0.0015 0.0002 0.0003 0.0004}}

test parameters-missing-noise {a missing noise term is refused} -body {
    trim::parameters [line 18.01 1.0] $reset_flat {0.0 0.0} {comparator 0.2 ota 0.3}
} -returnCodes error -match glob -result {*sampled noise is missing*}

test parameters-negative-noise {a negative rms is refused} -body {
    trim::parameters [line 18.01 1.0] $reset_flat {0.0 0.0} {comparator 0.2 ota -0.3 sampled 0.1}
} -returnCodes error -match glob -result {*not a positive number*}

test parameters-missing-reset {a reset-phase term missing at code 31 is refused} -body {
    trim::parameters [line 18.01 1.0] {0 0.0 16 0.0} {0.0 0.0} $quiet
} -returnCodes error -match glob -result {*code 31*}

# CALIBRATIONS PRINTED BY THE MODEL
test calibrations-read {codes of each calibration in order} -body {
    trim::calibrations [case_text trim_model_output.txt] 3
} -result {{16 19 18} {17 19 18} {16 18 17}}

test calibrations-count {fewer calibrations than asked fail} -body {
    trim::calibrations [case_text trim_model_output.txt] 4
} -returnCodes error -match glob -result {*printed 3 calibrations, not 4*}

test calibrations-unfinished {a run without its closing line fails} -body {
    trim::calibrations [string map {"calibrations done" ""} [case_text trim_model_output.txt]] 3
} -returnCodes error -match glob -result {*stopped before*}

test calibrations-garbled {a code that is not a 5-bit code fails} -body {
    trim::calibrations [string map {"kept 17" "kept 32"} [case_text trim_model_output.txt]] 3
} -returnCodes error -match glob -result {*not a 5-bit code*}

test calibrations-order {a calibration out of order fails} -body {
    trim::calibrations [string map {"calibration 1 " "calibration 2 "} [case_text trim_model_output.txt]] 3
} -returnCodes error -match glob -result {*out of order*}

# KEPT CODES AGAINST THE BEST
# Crossing at 18.01 with a 1.2 mV LSB: code 16 is 2.412 mV off, code 20 2.388 mV and code 21 3.588 mV
test draws-misses {two-code misses, residuals over the limit and the worst residual} -body {
    set figures [trim::draw_figures [line 18.01 1.2] {{17 19 18} {15 17 16} {19 21 20} {20 22 21}} 2.5 0.0]
    list [dict get $figures kept_code] [format %.3f [dict get $figures residual_mv]] \
        [dict get $figures two_code_misses] [format %.1f [dict get $figures two_code_miss_percent]] \
        [dict get $figures over_limit_draws] [format %.3f [dict get $figures worst_residual_mv]]
} -result {18 0.012 3 75.0 1 3.588}

test draws-worst-order {the worst residual is found in either order} -body {
    list [format %.3f [dict get [trim::draw_figures [line 18.01 1.2] {{17 19 18} {20 22 21} {15 17 16}} 2.5 0.0] worst_residual_mv]] \
        [format %.3f [dict get [trim::draw_figures [line 18.01 1.2] {{15 17 16} {20 22 21} {17 19 18}} 2.5 0.0] worst_residual_mv]]
} -result {3.588 3.588}

test draws-one-code {a one-code miss is not a two-code miss} -body {
    dict get [trim::draw_figures [line 18.01 1.2] {{17 19 18} {16 18 17} {18 20 19}} 2.5 0.0] two_code_misses
} -result 0

test draws-empty {no calibrations fail} -body {
    trim::draw_figures [line 18.01 1.2] {} 2.5 0.0
} -returnCodes error -match glob -result {*no calibrations*}

# DARK RD1 TERM
test dark-read-known {the term is the released read's change less the held read's, and the peak keeps its sign} -body {
    set dark [trim::dark_read [case_text trim_dark_read.txt]]
    list [format %.4f [dict get $dark dark_rd1_term_mv]] [format %.6f [dict get $dark anode_rd1_peak_mv]] \
        [dict get $dark plate_step_mv]
} -result {0.1553 -1.359533 15.0133}

test dark-read-negative {a released read that ends RD1 lower gives a negative term} -body {
    set text [string map {"column_rd1_read_mv = -3.3859" "column_rd1_read_mv = -3.9021"} [case_text trim_dark_read.txt]]
    format %.4f [dict get [trim::dark_read $text] dark_rd1_term_mv]
} -result -0.3609

test dark-read-rising-peak {an anode that rises further than it falls gives a positive peak} -body {
    set text [string map {"anode_rd1_max_mv = 0.952688" "anode_rd1_max_mv = 2.5"} [case_text trim_dark_read.txt]]
    format %.6f [dict get [trim::dark_read $text] anode_rd1_peak_mv]
} -result 1.547429

test dark-read-missing {a dark read without the held read's change fails} -body {
    trim::dark_read [string map {"column_rd1_held_mv = -3.5412" ""} [case_text trim_dark_read.txt]]
} -returnCodes error -result {dark read printed no column_rd1_held_mv}

test dark-read-garbled {a dark read with a figure that is not a number fails} -body {
    trim::dark_read [string map {"anode_rd1_min_mv = -0.406962" "anode_rd1_min_mv = -0.40.6962"} [case_text trim_dark_read.txt]]
} -returnCodes error -match glob -result {*anode_rd1_min_mv -0.40.6962 is not a number}

test dark-read-nan {a figure of nan fails} -body {
    trim::dark_read [string map {"column_rd1_read_mv = -3.3859" "column_rd1_read_mv = nan"} [case_text trim_dark_read.txt]]
} -returnCodes error -match glob -result {*column_rd1_read_mv nan is not a number}

test dark-read-empty {an empty run output fails} -body {
    trim::dark_read ""
} -returnCodes error -match glob -result {dark read printed no *}

# Crossing at 18.01 with a 1.2 mV LSB: code 18 is 0.012 mV off and code 16 2.412 mV
test draws-dark-term {the kept code is judged with the term of either sign} -body {
    set runs {{17 19 18} {15 17 16}}
    set plus [trim::draw_figures [line 18.01 1.2] $runs 2.5 0.2]
    set minus [trim::draw_figures [line 18.01 1.2] $runs 2.5 -0.2]
    list [format %.3f [dict get $plus residual_mv]] [dict get $plus over_limit_draws] \
        [format %.3f [dict get $plus worst_residual_mv]] \
        [format %.3f [dict get $minus residual_mv]] [dict get $minus over_limit_draws] \
        [format %.3f [dict get $minus worst_residual_mv]]
} -result {0.212 1 2.612 0.188 0 2.212}

test draws-dark-term-search {the term moves the residual but not the code that the search aims at} -body {
    set figures [trim::draw_figures [line 18.01 1.2] {{17 19 18} {19 21 20}} 2.5 -1.0]
    list [dict get $figures two_code_misses] [format %.3f [dict get $figures residual_mv]]
} -result {1 0.988}

test draws-dark-term-garbled {a dark term that is not a number is refused} -body {
    trim::draw_figures [line 18.01 1.2] {{17 19 18}} 2.5 abc
} -returnCodes error -match glob -result {*dark RD1 term abc*}

test draws-dark-term-missing {an empty dark term is refused} -body {
    trim::draw_figures [line 18.01 1.2] {{17 19 18}} 2.5 {}
} -returnCodes error -match glob -result {*dark RD1 term*}

# SEARCH ON THE MODEL
# The logic and the model run with the noise off, so every code is known from the transfer.
set work [file join $root build tests trim]
file mkdir $work

proc quiet_codes {offsets thresholds {reset_terms {0 0.0 16 0.0 31 0.0}}} {
    global root work quiet
    set output [trim::model $root $work [trim::parameters $offsets $reset_terms $thresholds $quiet] 1 1]
    lindex [trim::calibrations $output 1] 0
}

test model-straight {with no comparator offset both passes stop at the last positive code} -body {
    quiet_codes [case trim_crossing_18p01.txt] {0.0 0.0}
} -result {18 18 18}

test model-plus {comparator offset +1.5 LSB: 16 and 19 round half up to 18} -body {
    quiet_codes [case trim_crossing_18p01.txt] {1.5 -1.5}
} -result {16 19 18}

test model-minus {comparator offset -1.5 LSB, the other way round} -body {
    quiet_codes [case trim_crossing_18p01.txt] {-1.5 1.5}
} -result {19 16 18}

test model-half-up {17 and 18 round half up to 18} -body {
    quiet_codes [line 17.8 1.0] {0.7 -0.7}
} -result {17 18 18}

test model-ends {offsets beyond the range give the end codes} -body {
    list [quiet_codes [line 40.0 1.0] {0.0 0.0}] [quiet_codes [line -5.0 1.0] {0.0 0.0}]
} -result {{31 31 31} {0 0 0}}

test model-reset-term {the term stored at code 16 moves the crossing, and the search follows} -body {
    quiet_codes [line 18.01 1.0] {0.0 0.0} {0 9.0 16 2.3 31 -4.0}
} -result {20 20 20}

test model-reset-term-sign {a negative term moves the crossing the other way, to 15.71} -body {
    quiet_codes [line 18.01 1.0] {0.0 0.0} {0 9.0 16 -2.3 31 -4.0}
} -result {15 15 15}

test model-carry {uneven steps: the kept code misses the best by one} -body {
    list [quiet_codes [case trim_carry_step.txt] {0.0 0.0}] [trim::best [case trim_carry_step.txt]]
} -result {{12 12 12} 13}

test model-seeded {the same seed gives the same noisy codes, another seed others} -body {
    set parameters [trim::parameters [line 18.01 1.0] $reset_flat {0.5 -0.5} {comparator 0.3 ota 0.3 sampled 0.4}]
    set first [trim::calibrations [trim::model $root $work $parameters 7 40] 40]
    set again [trim::calibrations [trim::model $root $work $parameters 7 40] 40]
    set other [trim::calibrations [trim::model $root $work $parameters 8 40] 40]
    list [expr {$first eq $again}] [expr {$first eq $other}] [llength [lsort -unique $first]]
} -match glob -result {1 0 [2-9]}

test model-missing-parameter {a parameter file without the noise stops the model} -body {
    set parameters [trim::parameters [line 18.01 1.0] $reset_flat {0.0 0.0} $quiet]
    trim::model $root $work [string map {sampled_noise other_name} $parameters] 1 1
} -returnCodes error -match glob -result {*sampled_noise missing*}


# MISS RATES
test miss-rates-sum {the rates count every calibration of every sample, and the worst is kept} -body {
    set first "[case_text trim_miss_rates.txt]dark_rd1_term_mv = 0.15780\n"
    set second [string map {"two_code_misses = 7" "two_code_misses = 3" "worst_residual_mv = 2.61" "worst_residual_mv = 1.90"
        "dark_rd1_term_mv = 0.15780" "dark_rd1_term_mv = -0.02310"} $first]
    set rates [trim::miss_rates [list $first $second]]
    list [dict get $rates samples] [dict get $rates draws] [format %.2f [dict get $rates two_code_miss_percent]] \
        [format %.3f [dict get $rates over_limit_percent]] [dict get $rates worst_residual_mv] \
        [dict get $rates lowest_dark_rd1_term_mv] [dict get $rates highest_dark_rd1_term_mv]
} -result {2 2000 0.50 0.100 2.61 -0.02310 0.15780}

test miss-rates-dark-term {an output without the dark RD1 term fails} -body {
    trim::miss_rates [list [case_text trim_miss_rates.txt]]
} -returnCodes error -result {trim output without a number for dark_rd1_term_mv}

test miss-rates-missing {an output without its draw counts fails} -body {
    trim::miss_rates [list "residual_mv = 0.012\ndraws = 1"]
} -returnCodes error -result {trim output without a number for two_code_misses}

test miss-rates-empty {no outputs fail} -body {
    trim::miss_rates {}
} -returnCodes error -result {no trim outputs to count}

cleanupTests
