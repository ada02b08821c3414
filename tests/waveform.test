package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::project_root scripts waveform.tcl]

set ramp_times {0 1 2 3 4}
set ramp_values {0 2 4 6 8}

test at-between {linear between samples} -body {
    waveform::at $ramp_times $ramp_values 2.5
} -result 5.0

test at-outside {an instant past the end fails} -body {
    waveform::at $ramp_times $ramp_values 5
} -returnCodes error -match glob -result {*outside*}

test at-garbled {a garbled value fails} -body {
    waveform::at {0 1} {0 x} 0.5
} -returnCodes error -match glob -result {*garbled*}

test at-unequal {unequal lists fail} -body {
    waveform::at {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*times*}

test crossings-rise {a triangle crosses once each way} -body {
    waveform::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 rise
} -result 1.5

test crossings-fall {the falling edge is not a rising one} -body {
    waveform::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 fall
} -result 2.5

test crossings-direction {an unknown direction fails} -body {
    waveform::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*direction*}

test average-ramp {the mean of a ramp is its midpoint} -body {
    waveform::average $ramp_times $ramp_values 1 3
} -result 4.0

test average-step {a step weighs by time, not by samples} -body {
    waveform::average {0 1 1 1.1 1.2 1.3 4} {1 1 3 3 3 3 3} 0 4
} -match near -result 2.5

test average-empty {an empty window fails} -body {
    waveform::average $ramp_times $ramp_values 2 2
} -returnCodes error -match glob -result {*empty*}

test empty-waveform {an empty waveform fails} -body {
    waveform::at {} {} 0
} -returnCodes error -match glob -result {*empty*}

cleanupTests
