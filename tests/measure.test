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

# SETTLING POST SCRIPT
# The bench's post script runs on a stand-in run folder: seven changes, each a 1 us decay from
# 10 mV above 0.1 V within its own 10 us window, so each settles in 3.0 us.
set root [file dirname [file dirname [file normalize [info script]]]]
set changeNames {bright_after_dark dark_after_bright na100_after_dark dark_after_na100 na1_after_dark
    na1_after_na100 pa10_after_bright}

proc writeFile {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc settlingFolder {name {references {}} {names {}}} {
    set folder [makeDirectory $name]
    if {![llength $names]} {
        set names $::changeNames
    }
    set rows {}
    for {set index 0} {$index < 700} {incr index} {
        set time [expr {$index * 1e-7}]
        set phase [expr {$time - floor($time / 1e-5) * 1e-5}]
        append rows [format "%.6e %.6e\n" $time [expr {0.1 + 0.01 * exp(-$phase / 1e-6)}]]
    }
    writeFile [file join $folder settling.txt] $rows
    set lines "* change start_s end_s reference_v\n"
    set index 0
    foreach name $names {
        set reference [expr {[llength $references] ? [lindex $references $index] : 0.1}]
        append lines "$name [expr {$index * 1e-5}] [expr {($index + 1) * 1e-5 - 5e-9}] $reference\n"
        incr index
    }
    writeFile [file join $folder changes.txt] $lines
    return $folder
}

# Exit code and output of the post script on one folder
proc settlingPost {folder} {
    set here [pwd]
    set saved [array get ::env SIGNOFF_DIR]
    cd $::root
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root benches settling.tcl] 2>@1} output]
    cd $here
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$code && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
        set code [lindex $::errorCode 2]
    }
    return [list $code $output]
}

test post-settled {seven settled changes give seven settle times} -body {
    lassign [settlingPost [settlingFolder post_settled]] code output
    list $code [regexp -all {settle_time_us = 3\.0000} $output]
} -result {0 7}

test post-never {a change that never settles fails} -body {
    lassign [settlingPost [settlingFolder post_never {0.1 0.1 0.1 0.1 0.1 0.1 0.1006}]] code output
    list $code [string match {*pa10_after_bright never settles*} $output]
} -result {1 1}

test post-missing {a missing output file fails} -body {
    set folder [settlingFolder post_missing]
    file delete [file join $folder settling.txt]
    lindex [settlingPost $folder] 0
} -result 1

test post-garbled {a garbled output file fails} -body {
    set folder [settlingFolder post_garbled]
    writeFile [file join $folder settling.txt] "0 0.1\n1e-7 abc\n"
    lassign [settlingPost $folder] code output
    list $code [string match {*garbled*} $output]
} -result {1 1}

test post-garbled-change {a change line that is not a number fails} -body {
    set folder [settlingFolder post_garbled_change {0.1 0.1 x}]
    lassign [settlingPost $folder] code output
    list $code [string match {*unreadable change line*} $output]
} -result {1 1}

test post-changes-short {a run with a change missing fails} -body {
    lassign [settlingPost [settlingFolder post_short {} [lrange $changeNames 0 5]]] code output
    list $code [string match {*where bright_after_dark * are expected*} $output]
} -result {1 1}

cleanupTests
