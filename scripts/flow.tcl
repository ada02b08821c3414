# Figures of the logic's OpenROAD flow, and of its routed netlist beside the analog

namespace eval flow {}

proc flow::read_file {path} {
    if {![file exists $path]} {
        error "report $path missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# SLACK OF EACH CORNER
# The flow's corner report has one line per corner and check, such as "slow setup 42.3892".
# Returns a dictionary keyed by check (setup, hold) of the worst slack over the corners in ns,
# and fails unless every corner named in the report gives both checks.
proc flow::corner_slack {path} {
    set found [dict create]
    foreach line [split [flow::read_file $path] \n] {
        if {[string trim $line] eq {}} continue
        if {![regexp {^\s*(\S+)\s+(setup|hold)\s+(\S+)\s*$} $line -> corner check value]
                || ![string is double -strict $value]} {
            error "garbled line in $path: $line"
        }
        if {[dict exists $found $corner $check]} {
            error "$corner $check given twice in $path"
        }
        dict set found $corner $check $value
    }
    if {![dict size $found]} {
        error "no slack in $path"
    }
    set worst [dict create]
    dict for {corner checks} $found {
        foreach check {setup hold} {
            if {![dict exists $checks $check]} {
                error "$corner has no $check slack in $path"
            }
            set value [dict get $checks $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# ROUTING VIOLATIONS
# The router's count in its metrics must agree with the entries of its DRC report.
proc flow::route_violations {metrics report} {
    package require json
    set text [flow::read_file $metrics]
    if {![json::validate $text] || [catch {json::json2dict $text} data]} {
        error "metrics $metrics unreadable"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $data $key] || ![string is integer -strict [dict get $data $key]]} {
        error "metrics $metrics have no count $key"
    }
    set count [dict get $data $key]
    set entries [regexp -all -line {^\s*violation type:} [flow::read_file $report]]
    if {$entries != $count} {
        error "router counts $count violations and its report $report lists $entries"
    }
    return $count
}

# KIT CELLS OF A NETLIST
# Subcircuit names that the instances of a SPICE text call, and those that it defines.
proc flow::called_cells {text} {
    set called {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} continue
        set nodes {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] < 0} {
                lappend nodes $word
            }
        }
        if {[llength $nodes] < 2} {
            error "instance without nodes: $line"
        }
        lappend called [lindex $nodes end]
    }
    return [lsort -unique $called]
}

proc flow::defined_cells {text} {
    set defined {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]} {
            lappend defined $cell
        }
    }
    return [lsort -unique $defined]
}

# CURRENT OF A LINE
# A line of lineTicks ticks spends readTicks in its read cycle and the rest in exposure and hold.
proc flow::line_current {read exposure readTicks lineTicks} {
    if {$readTicks < 0 || $lineTicks <= $readTicks} {
        error "a line of $lineTicks ticks cannot hold a read of $readTicks"
    }
    return [expr {($readTicks * $read + ($lineTicks - $readTicks) * $exposure) / double($lineTicks)}]
}

# DERATE OF THE FINAL TIMING
# Returns the early and late factors that the flow's final SDC sets on every delay.
proc flow::derate {path} {
    set factors [dict create]
    foreach line [split [flow::read_file $path] \n] {
        if {[regexp {^\s*set_timing_derate\s+(.*)$} $line -> options]} {
            if {![regexp {^-(early|late)\s+(\S+)$} [string trim $options] -> kind value]
                    || ![string is double -strict $value]} {
                error "derate in $path is not on every delay: $line"
            }
            dict set factors $kind $value
        }
    }
    foreach kind {early late} {
        if {![dict exists $factors $kind]} {
            error "no $kind derate in $path"
        }
    }
    return [list [dict get $factors early] [dict get $factors late]]
}
