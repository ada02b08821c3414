package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts spice.tcl]

test figure-known {the last value of a name is taken} -body {
    spice::figure "a = 1\ngain = 0.91\ngain = 0.93\n" gain
} -result 0.93

test figure-missing {an absent figure fails} -body {
    spice::figure "a = 1\n" gain
} -returnCodes error -match glob -result {*missing*}

test figure-garbled {a figure that is not a number fails} -body {
    spice::figure "gain = abc\n" gain
} -returnCodes error -match glob -result {*not a number*}

test table-read {x and two vectors} -setup {
    set path [makeFile " 0 1 0 2\n 1e-9 3 1e-9 4\n" two.txt]
} -body {
    spice::table $path
} -result {{0 1 2} {1e-9 3 4}}

test table-garbled {a garbled row fails} -setup {
    set path [makeFile " 0 1 0 x\n" bad.txt]
} -body {
    spice::table $path
} -returnCodes error -match glob -result {*garbled*}

test table-missing {a missing table fails} -body {
    spice::table /nonexistent/table.txt
} -returnCodes error -match glob -result {*missing*}

cleanupTests
