package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts comparator.tcl]

# SIGNALS WITH KNOWN ANSWERS

# strobe rises through 0.9 V at 10.5 ns, drain mean falls from 1.8 V at 1 V/ns from 11 ns,
# so it reaches 1.4 V at 11.4 ns and T_int is 0.9 ns
proc integration_rows {} {
    set rows {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set strobe [expr {$time < 10e-9 ? 0.0 : min(1.8, ($time - 10e-9) * 1.8e9)}]
        set drop [expr {$time < 11e-9 ? 0.0 : ($time - 11e-9) * 1e9}]
        lappend rows [list $time $strobe [expr {1.8 - $drop - 0.05}] [expr {1.8 - $drop + 0.05}]]
    }
    return $rows
}

test integration-known {T_int from the strobe's mid-rise to a 0.4 V drop} -body {
    format %.4f [expr {[comparator::integration_time [integration_rows] 1.8 0.4] * 1e9}]
} -result 0.9000

test integration-threshold {a doubled threshold adds 0.4 ns} -body {
    format %.4f [expr {[comparator::integration_time [integration_rows] 1.8 0.8] * 1e9}]
} -result 1.3000

test integration-no-fall {drains that never fall fail} -body {
    set rows {}
    foreach row [integration_rows] {
        lappend rows [list [lindex $row 0] [lindex $row 1] 1.8 1.8]
    }
    comparator::integration_time $rows 1.8 0.4
} -returnCodes error -match glob -result {*no fall crossing*}

test integration-rising-strobe-only {a strobe that falls instead of rising fails} -body {
    set rows {}
    foreach row [integration_rows] {
        lappend rows [list [lindex $row 0] [expr {1.8 - [lindex $row 1]}] [lindex $row 2] [lindex $row 3]]
    }
    comparator::integration_time $rows 1.8 0.4
} -returnCodes error -match glob -result {*no rise crossing*}

test integration-garbled {a short row fails} -body {
    comparator::integration_time {{0 0 1.8}} 1.8 0.4
} -returnCodes error -match glob -result {*need time*}

# ramp of 1 mV per strobe from first, strobes rising at 20 ns + k 100 ns, decision taken at each
# rise and held
proc flip_rows {first slope offset} {
    set rows {}
    for {set step 0} {$step < 1200} {incr step} {
        set time [expr {$step * 1e-9}]
        set phase [expr {$step % 100}]
        set strobe [expr {$phase >= 20 && $phase < 70 ? 1.8 : 0.0}]
        set edge [expr {($step - 20) / 100}]
        set difference [expr {$first + $slope * $time / 100e-9}]
        set sampled [expr {$first + $slope * ($edge * 100 + 20) * 1e-9 / 100e-9}]
        set latched [expr {$edge < 0 ? ($slope < 0) : $sampled > $offset}]
        lappend rows [list $time $strobe $difference [expr {$latched ? 1.8 : 0.0}]]
    }
    return $rows
}

test flip-positive {offset +1.25 mV, between the decisions around it} -body {
    format %.2f [expr {[comparator::decision_flip [flip_rows -5e-3 1e-3 1.25e-3] 1.8 40e-9] * 1e3}]
} -result 1.70

test flip-negative {offset -2.25 mV} -body {
    format %.2f [expr {[comparator::decision_flip [flip_rows -5e-3 1e-3 -2.25e-3] 1.8 40e-9] * 1e3}]
} -result -2.30

test flip-falling {falling ramp through +1.25 mV flips from 1 to 0 between 1.8 and 0.8 mV} -body {
    format %.2f [expr {[comparator::decision_flip [flip_rows 6e-3 -1e-3 1.25e-3] 1.8 40e-9 fall] * 1e3}]
} -result 1.30

test flip-falling-negative {falling ramp through -2.25 mV} -body {
    format %.2f [expr {[comparator::decision_flip [flip_rows 6e-3 -1e-3 -2.25e-3] 1.8 40e-9 fall] * 1e3}]
} -result -2.70

test flip-wrong-direction-rise {a falling difference read as a rising ramp fails} -body {
    comparator::decision_flip [flip_rows 6e-3 -1e-3 1.25e-3] 1.8 40e-9 rise
} -returnCodes error -match glob -result {*does not rise monotonically*}

test flip-wrong-direction-fall {a rising difference read as a falling ramp fails} -body {
    comparator::decision_flip [flip_rows -5e-3 1e-3 1.25e-3] 1.8 40e-9 fall
} -returnCodes error -match glob -result {*does not fall monotonically*}

test flip-inverted-output {decisions from 1 to 0 on a rising ramp fail} -body {
    set rows {}
    foreach row [flip_rows -5e-3 1e-3 1.25e-3] {
        lassign $row time strobe difference out
        lappend rows [list $time $strobe $difference [expr {1.8 - $out}]]
    }
    comparator::decision_flip $rows 1.8 40e-9
} -returnCodes error -match glob -result {*expected one change from 0 to 1*}

test flip-none {decisions that never change fail} -body {
    comparator::decision_flip [flip_rows -5e-3 1e-3 1] 1.8 40e-9
} -returnCodes error -match glob -result {*change 0 times*}

test flip-bad-direction {an unknown direction fails} -body {
    comparator::decision_flip [flip_rows -5e-3 1e-3 1.25e-3] 1.8 40e-9 up
} -returnCodes error -match glob -result {*rise or fall*}

test flip-garbled {a short row fails} -body {
    comparator::decision_flip {{0 0 0}} 1.8 40e-9
} -returnCodes error -match glob -result {*need time*}

# OFFSET OF ONE SAMPLE
# Stand-ins that hold the difference at the strobe's rise and decide against a known offset.
set cases [file join $root tests cases]
set standin [file join $cases comparator_standin.spice]

# The fine ramps step 0.03 mV per strobe.
test offset-positive {a +2.4 mV stand-in reads +2.4 mV within a fine step} -body {
    set folder [makeDirectory offset_positive]
    set offset [comparator::offset $folder [file join $cases comparator_header_positive.spice] $standin 1.8]
    expr {abs($offset - 2.4) < 0.03}
} -result 1

test offset-negative {a -3.7 mV stand-in reads -3.7 mV, up and down within 0.05 mV} -body {
    set folder [makeDirectory offset_negative]
    lassign [comparator::offset_ramps $folder [file join $cases comparator_header_negative.spice] $standin 1.8] up down
    list [expr {abs(($up + $down) / 2.0 + 3.7e-3) < 0.03e-3}] [expr {abs($up - $down) < 0.05e-3}]
} -result {1 1}

test offset-outside {an offset beyond the coarse ramp fails} -body {
    set folder [makeDirectory offset_outside]
    comparator::offset $folder [file join $cases comparator_header_outside.spice] $standin 1.8
} -returnCodes error -match glob -result {*change 0 times*}

test offset-missing-netlist {a missing netlist fails} -body {
    set folder [makeDirectory offset_missing]
    comparator::offset $folder [file join $cases comparator_header_positive.spice] [file join $cases comparator_nosuch.spice] 1.8
} -returnCodes error -match glob -result {*failed*}


test search-positive {bisection finds a +2.4 mV stand-in in both polarities within one step} -body {
    set folder [makeDirectory search_positive]
    lassign [comparator::offset_search $folder [file join $cases comparator_header_positive.spice] $standin 1.8] straight crossed
    list [expr {abs($straight - 2.4) < 0.13}] [expr {abs($crossed + 2.4) < 0.13}]
} -result {1 1}

test search-negative {bisection finds a -3.7 mV stand-in, not its opposite} -body {
    set folder [makeDirectory search_negative]
    lassign [comparator::offset_search $folder [file join $cases comparator_header_negative.spice] $standin 1.8] straight crossed
    list [expr {abs($straight + 3.7) < 0.13}] [expr {abs($crossed - 3.7) < 0.13}]
} -result {1 1}

test search-shifted {a 1 mV error in the crossed path moves only the crossed threshold} -body {
    set folder [makeDirectory search_shifted]
    lassign [comparator::offset_search $folder [file join $cases comparator_header_shifted.spice] $standin 1.8] straight crossed
    list [expr {abs($straight - 2.4) < 0.13}] [expr {abs($crossed + 1.4) < 0.13}]
} -result {1 1}

test search-outside {an offset beyond the span fails} -body {
    set folder [makeDirectory search_outside]
    comparator::offset_search $folder [file join $cases comparator_header_outside.spice] $standin 1.8
} -returnCodes error -match glob -result {*edge of its span*}

test search-missing-netlist {a missing netlist fails} -body {
    set folder [makeDirectory search_missing]
    comparator::offset_search $folder [file join $cases comparator_header_positive.spice] [file join $cases comparator_nosuch.spice] 1.8
} -returnCodes error -match glob -result {*include file*}
cleanupTests
