# Results table of the datasheet from a sign-off run's values and the configuration's rows

package require csv

namespace eval datasheet {
    variable corners {tt ss_cold ss_hot ff_hot}
}

# ROWS OF A CONFIGURATION
# Every [[spec]] table of the files given, in order: name, about, min, max and unit.
proc datasheet::rows {paths} {
    set rows {}
    foreach path $paths {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
            set start [lindex $block 1]
            set rest [string range $text [expr {$start + 1}] end]
            set end [string first "\n\[" $rest]
            if {$end >= 0} {
                set rest [string range $rest 0 $end]
            }
            set row [dict create min {} max {} unit {} about {}]
            foreach key {name about unit} {
                if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $rest -> value]} {
                    dict set row $key $value
                }
            }
            foreach key {min max} {
                if {[regexp -line "^$key\\s*=\\s*(\\S+)" $rest -> value]} {
                    dict set row $key $value
                }
            }
            if {![dict exists $row name]} {
                error "a \[\[spec\]\] table in $path has no name"
            }
            lappend rows $row
        }
    }
    if {![llength $rows]} {
        error "no \[\[spec\]\] rows in [join $paths {, }]"
    }
    return $rows
}

# VALUES OF A RUN
# values.csv has a line for each figure: row, where, value, unit and netlist.
proc datasheet::values {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "unreadable line in $path: $line"
        }
        lappend values $fields
    }
    return $values
}

# LINES OF ONE ROW AT ONE CORNER
# A line's place is the corner alone, or the corner followed by a sample or a statistic.
proc datasheet::at_corner {values name corner} {
    set found {}
    foreach entry $values {
        lassign $entry rowName where
        if {$rowName ne $name} continue
        if {$where eq $corner || [string match "$corner *" $where] || [string match "$corner,*" $where]} {
            lappend found $entry
        }
    }
    return $found
}

# WORST AT ONE CORNER
# A row with a statistic is judged on its statistic lines ("CORNER, 3sigma of 30 samples"),
# otherwise on every sample's line. The worst is the highest for a row with a maximum and the
# lowest for one with only a minimum.
proc datasheet::worst {values name corner row} {
    set statistic {}
    set plain {}
    set netlist {}
    foreach entry [datasheet::at_corner $values $name $corner] {
        lassign $entry rowName where value unit kind
        set netlist $kind
        if {[string match "*samples*" $where]} {
            lappend statistic $value
        } else {
            lappend plain $value
        }
    }
    set found [expr {[llength $statistic] ? $statistic : $plain}]
    if {![llength $found]} {
        return {}
    }
    if {[dict get $row max] eq {} && [dict get $row min] ne {}} {
        set value [tcl::mathfunc::min {*}$found]
    } else {
        set value [tcl::mathfunc::max {*}$found]
    }
    return [list $value $netlist]
}

# SPAN AT ONE CORNER
# A row bounded on both sides (gain) is shown from its lowest to its highest figure.
proc datasheet::span {values name corner} {
    set found {}
    set netlist {}
    foreach entry [datasheet::at_corner $values $name $corner] {
        lappend found [lindex $entry 2]
        set netlist [lindex $entry 4]
    }
    if {![llength $found]} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$found] [tcl::mathfunc::max {*}$found] $netlist]
}

# TABLE
proc datasheet::table {rows values} {
    variable corners
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set limit {}
        if {[dict get $row min] ne {}} {
            lappend limit ">= [dict get $row min]"
        }
        if {[dict get $row max] ne {}} {
            lappend limit "<= [dict get $row max]"
        }
        set cells [list $name [expr {[llength $limit] ? [join $limit {, }] : {reported}}] [dict get $row unit]]
        set kinds {}
        set twoSided [expr {[dict get $row min] ne {} && [dict get $row max] ne {}}]
        foreach corner $corners {
            if {$twoSided} {
                set found [datasheet::span $values $name $corner]
            } else {
                set found [datasheet::worst $values $name $corner $row]
            }
            if {![llength $found]} {
                lappend cells {}
                continue
            }
            if {$twoSided} {
                lassign $found low high kind
                lappend cells "[format %.4g $low] to [format %.4g $high]"
            } else {
                lassign $found value kind
                lappend cells [format %.4g $value]
            }
            if {$kind ni $kinds} {
                lappend kinds $kind
            }
        }
        lappend cells [join $kinds {, }]
        lappend lines $cells
    }
    return $lines
}

# RESTRUCTUREDTEXT
proc datasheet::rst {lines} {
    variable corners
    set header [list Row Limit Unit {*}$corners Netlist]
    set widths {}
    foreach column [lsort -integer [lsearch -all $header *]] {
        set width [string length [lindex $header $column]]
        foreach line $lines {
            set width [expr {max($width, [string length [lindex $line $column]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text [list $rule]
    lappend text [string trimright [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "]] $rule
    foreach line $lines {
        lappend text [string trimright [join [lmap cell $line width $widths {format %-*s $width [expr {$cell eq {} ? {--} : $cell}]}] "  "]]
    }
    lappend text $rule
    return [join $text \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/datasheet.tcl VALUES.csv CONFIG.toml ..."
        exit 2
    }
    if {[catch {
        set text [datasheet::rst [datasheet::table [datasheet::rows [lrange $argv 1 end]] [datasheet::values [lindex $argv 0]]]]
    } message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts $text
}
