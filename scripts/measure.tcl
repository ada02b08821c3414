# Waveform measurements for the benches

namespace eval measure {
    namespace export settle_time step_gains
}

# INPUT CHECKS
proc measure::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name holds a value that is not a number: $value"
        }
    }
}

proc measure::pairs {first second firstName secondName minimum} {
    if {[llength $first] != [llength $second]} {
        error "$firstName and $secondName differ in length ([llength $first] and [llength $second])"
    }
    if {[llength $first] < $minimum} {
        error "$firstName needs at least $minimum points, got [llength $first]"
    }
    measure::numbers $firstName $first
    measure::numbers $secondName $second
}

# SETTLE TIME
# The answer is the first sample time, at or after start, from which every later sample stays in the band.
proc measure::settle_time {times values reference tolerance start} {
    measure::pairs $times $values times values 1
    measure::numbers reference [list $reference]
    measure::numbers tolerance [list $tolerance]
    measure::numbers start [list $start]
    if {$tolerance <= 0} {
        error "tolerance must be positive, got $tolerance"
    }

    set settled {}
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        set time [lindex $times $index]
        if {$time < $start} break
        if {abs([lindex $values $index] - $reference) > $tolerance} break
        set settled $time
    }
    if {$settled eq {}} {
        error "the signal never settles to $reference within $tolerance after $start"
    }
    return $settled
}

# STEP GAINS
proc measure::step_gains {levels outputs} {
    measure::pairs $levels $outputs levels outputs 2

    set gains {}
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set step [expr {[lindex $levels $index] - [lindex $levels $index-1]}]
        if {$step == 0} {
            error "levels $index and [expr {$index - 1}] are equal, so their step has no gain"
        }
        lappend gains [expr {([lindex $outputs $index] - [lindex $outputs $index-1]) / $step}]
    }
    return $gains
}
