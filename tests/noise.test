package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::project_root scripts noise.tcl]

# A flat 10 nV/sqrt(Hz) over 1 kHz to 1 MHz, one point a decade apart
set flat_frequencies {1e3 1e4 1e5 1e6}
set flat_densities {1e-8 1e-8 1e-8 1e-8}

test flat-band {white noise gives density times the root of the bandwidth} -body {
    noise::integrate $flat_frequencies $flat_densities 1e3 1e6
} -match near -result [expr {1e-8 * sqrt(1e6 - 1e3)}]

test flicker-band {1/f noise gives an equal share to each decade} -body {
    set frequencies {1 10 100 1000}
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {1e-6 / sqrt($frequency)}]
    }
    noise::integrate $frequencies $densities 1 1000
} -match near -result [expr {1e-6 * sqrt(log(1000))}]

test part-band {a band inside the spectrum integrates only its part} -body {
    noise::integrate $flat_frequencies $flat_densities 1e4 1e5
} -match near -result [expr {1e-8 * sqrt(9e4)}]

test band-outside {a band past the spectrum fails} -body {
    noise::integrate $flat_frequencies $flat_densities 1e3 1e9
} -returnCodes error -match glob -result {*outside*}

test garbled {a garbled density fails} -body {
    noise::integrate {1e3 1e4} {1e-8 nan?} 1e3 1e4
} -returnCodes error -match glob -result {*garbled*}

test unequal {a missing density fails} -body {
    noise::integrate {1e3 1e4 1e5} {1e-8 1e-8} 1e3 1e4
} -returnCodes error -match glob -result {*density*}

test ktc-1pf {kT/C of 1 pF at 27 C is 64.4 uV} -body {
    noise::ktc 27 1e-12
} -match near -result [expr {sqrt(1.380649e-23 * 300.15 / 1e-12)}]

test ktc-hot {hot is noisier than cold} -body {
    expr {[noise::ktc 105 20e-15] > [noise::ktc -40 20e-15]}
} -result 1

test ktc-zero {a zero capacitance fails} -body {
    noise::ktc 27 0
} -returnCodes error -match glob -result {*positive*}

test sum {3 and 4 add to 5} -body {
    noise::rms_sum {3 4}
} -match near -result 5.0

test sum-empty {no terms fail} -body {
    noise::rms_sum {}
} -returnCodes error -match glob -result {*no noise*}

cleanupTests
