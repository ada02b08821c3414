namespace eval comparator {
    namespace export crossing integration_time decision_flip
}

# CROSSING TIME
# First time after start where the values cross level in the given direction, interpolated.
proc comparator::crossing {times values level edge {start -1e99}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossing needs two equal lists of two or more points"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $previous_time >= $start} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$value < $level}]
            if {($edge eq "rise" && $below_before && !$below_now) ||
                ($edge eq "fall" && !$below_before && $below_now)} {
                if {$value == $previous_value} {
                    return $time
                }
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        } elseif {$edge ni {rise fall}} {
            error "edge must be rise or fall, not $edge"
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $edge crossing of $level"
}

# INTEGRATION TIME
# Rows are {time strobe drain_p drain_n}. T_int runs from the strobe's rise through vdd/2 until the
# mean of the pair's drains has fallen by threshold below vdd.
proc comparator::integration_time {rows vdd threshold} {
    set times {}
    set strobe {}
    set drains {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "integration rows need time, strobe and two drains: $row"
        }
        lassign $row time level drain_p drain_n
        lappend times $time
        lappend strobe $level
        lappend drains [expr {($drain_p + $drain_n) / 2.0}]
    }
    set start [crossing $times $strobe [expr {$vdd / 2.0}] rise]
    set end [crossing $times $drains [expr {$vdd - $threshold}] fall $start]
    return [expr {$end - $start}]
}

# DECISION FLIP
# Rows are {time strobe difference cmp}. Each strobe rise through vdd/2 takes the input difference at
# that instant and the decision delay later. For direction rise the difference must rise monotonically
# and the decisions change once, from 0 to 1; for fall, the reverse. The midpoint of the two
# differences around the change is returned.
proc comparator::decision_flip {rows vdd delay {direction rise}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set times {}
    set strobe {}
    set difference {}
    set decision {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "flip rows need time, strobe, difference and cmp: $row"
        }
        lassign $row time level diff out
        lappend times $time
        lappend strobe $level
        lappend difference $diff
        lappend decision $out
    }
    set half [expr {$vdd / 2.0}]
    set samples {}
    set start -1e99
    while {![catch {crossing $times $strobe $half rise $start} edge]} {
        set read [expr {$edge + $delay}]
        if {$read > [lindex $times end]} {
            break
        }
        lappend samples [list [value_at $times $difference $edge] [expr {[value_at $times $decision $read] > $half}]]
        set start [expr {$edge + 1e-12}]
    }
    if {[llength $samples] < 3} {
        error "fewer than three strobes in the record"
    }
    set changes 0
    set flip {}
    set previous {}
    foreach sample $samples {
        lassign $sample diff bit
        if {$previous ne {}} {
            lassign $previous diff0 bit0
            if {($direction eq "rise" && $diff < $diff0) || ($direction eq "fall" && $diff > $diff0)} {
                error "input difference does not $direction monotonically"
            }
            if {$bit != $bit0} {
                incr changes
                if {$bit0 == ($direction eq "fall")} {
                    set flip [expr {($diff0 + $diff) / 2.0}]
                }
            }
        }
        set previous $sample
    }
    if {$changes != 1 || $flip eq {}} {
        set expected [expr {$direction eq "rise" ? "from 0 to 1" : "from 1 to 0"}]
        error "decisions change $changes times, expected one change $expected"
    }
    return $flip
}

# LINEAR INTERPOLATION
proc comparator::value_at {times values time} {
    set previous_time {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previous_time eq {} || $t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    error "time $time is past the record"
}
