namespace eval logic {}

# CASES
# A line holds either the crossing in LSB, the comparator offset in LSB and the kept code, for a
# 1 mV LSB and no noise, or the whole case:
#   crossing  lsb_mv  threshold_straight_mv  threshold_crossed_mv  reset_0 reset_16 reset_31 (mV)  noise_mv  kept
# where kept is - when noise makes it unknown. Returns one dictionary a case.
proc logic::cases {text} {
    set cases {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 3} {
            lassign $fields crossing offset kept
            if {![string is double -strict $offset]} {
                error "garbled case line: $line"
            }
            set fields [list $crossing 1.0 [expr {-$offset}] $offset 0.0 0.0 0.0 0.0 $kept]
        }
        if {[llength $fields] != 9} {
            error "case line has [llength $fields] fields: $line"
        }
        lassign $fields crossing lsb straight crossed reset0 reset16 reset31 noise kept
        foreach value [lrange $fields 0 7] {
            if {![string is double -strict $value]} {
                error "garbled case line: $line"
            }
        }
        if {$lsb <= 0 || $noise < 0} {
            error "case needs a positive LSB and noise: $line"
        }
        if {$kept eq "-"} {
            if {$noise == 0} {
                error "a case without noise needs its kept code: $line"
            }
            set kept -1
        } elseif {![string is integer -strict $kept] || $kept < 0 || $kept > 31} {
            error "kept code $kept is not a 5-bit code: $line"
        }
        lappend cases [dict create crossing $crossing lsb $lsb thresholds [list $straight $crossed] \
            reset_terms [list 0 $reset0 16 $reset16 31 $reset31] noise $noise kept $kept]
    }
    if {![llength $cases]} {
        error "no cases"
    }
    return $cases
}

# PARAMETERS OF A CASE
# A straight transfer through the crossing, with every noise term at the case's rms.
proc logic::parameters {case} {
    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        lappend offsets [expr {([dict get $case crossing] - $code) * [dict get $case lsb]}]
    }
    set noise [dict get $case noise]
    return [trim::parameters $offsets [dict get $case reset_terms] [dict get $case thresholds] \
        [dict create comparator $noise ota $noise sampled $noise]]
}

# COUNTS OF A TESTBENCH RUN
# Each name must be printed once as logic.NAME = value, and a count must be a whole number.
proc logic::counts {output names} {
    set counts [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^logic\\.$name = (\\S+)\$" $output]
        if {[llength $found] != 2} {
            error "logic.$name printed [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "logic.$name is not a number: $value"
        }
        if {$name in {failures unknown_outputs} && (![string is integer -strict $value] || $value < 0)} {
            error "logic.$name is not a count: $value"
        }
        dict set counts $name $value
    }
    return $counts
}
