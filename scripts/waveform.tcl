# Reading transient waveforms: values at an instant, threshold crossings, averages

namespace eval waveform {}

proc waveform::check {times values} {
    if {![llength $times]} {
        error "waveform is empty"
    }
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    set previous -Inf
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "waveform has a garbled point: $time $value"
        }
        if {$time < $previous} {
            error "waveform time runs backwards at $time"
        }
        set previous $time
    }
}

# VALUE AT AN INSTANT
# Linear between the two samples around the instant; an instant outside the waveform fails.
proc waveform::at {times values instant} {
    waveform::check $times $values
    if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
        error "instant $instant lies outside the waveform"
    }
    set index 0
    foreach time $times {
        if {$time >= $instant} break
        incr index
    }
    if {$index == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
}

# CROSSINGS OF A THRESHOLD
# direction is rise or fall; returns the interpolated times in order.
proc waveform::crossings {times values threshold direction} {
    waveform::check $times $values
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previousValue < $threshold && $value >= $threshold}]
        set down [expr {$previousValue > $threshold && $value <= $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($threshold - $previousValue) / double($value - $previousValue)}]
            lappend found [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# TIME AVERAGE OVER A WINDOW
# Trapezoidal, so uneven time steps weigh correctly.
proc waveform::average {times values from to} {
    waveform::check $times $values
    if {$to <= $from} {
        error "average window is empty: $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "average window $from to $to lies outside the waveform"
    }
    set area 0.0
    set previousTime $from
    set previousValue [waveform::at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        set previousTime $time
        set previousValue $value
    }
    set last [waveform::at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previousValue) * ($to - $previousTime)}]
    return [expr {$area / ($to - $from)}]
}
