package require tcltest 2
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set ::tcltest::ROOT [file dirname [testsDirectory]]

# Totals kept from the last cleanup, which runAllTests makes over every file
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped} {
        set ::totals($key) $numTests($key)
    }
}
array set ::totals {Passed 0 Failed 0 Skipped 0}
runAllTests
puts "tests: $::totals(Passed) passed, $::totals(Failed) failed, $::totals(Skipped) skipped"
if {$::totals(Failed) || $::totals(Skipped)} {
    exit 1
}
