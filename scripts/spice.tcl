# Running ngspice from command benches and reading what it writes

namespace eval spice {
    namespace export run figure table column
}

# RUN A DECK
# The deck is written into the run folder and simulated in batch mode with one thread.
# Any error line voids the run, because a failed operating point or measure keeps old values.
proc spice::run {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle

    # ngspice writes wrdata tables into its working folder
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b -o "$2" "$3"} sh $folder $log $deck 2>@1} message]} {
        if {![file exists $log]} {
            error "ngspice did not run for $name: $message"
        }
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle

    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation interrupted|no convergence|timestep too small} $line]} {
            error "ngspice run $name failed: [string trim $line]"
        }
    }
    return $output
}

# READ A FIGURE
# Returns the last "name = number" line for the name, and fails when it is absent or not a number.
proc spice::figure {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq {}} {
        error "figure $name missing"
    }
    if {![string is double -strict $found]} {
        error "figure $name is not a number: $found"
    }
    return $found
}

# READ A WRDATA TABLE
# wrdata writes x and y for each vector, so the rows are {x y1 x y2 ...}; the x columns after the first are dropped.
proc spice::table {path} {
    if {![file exists $path]} {
        error "table $path missing"
    }
    set handle [open $path r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq {}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] % 2} {
            close $handle
            error "table $path has an odd row: $line"
        }
        set row [list [lindex $fields 0]]
        foreach {x y} $fields {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                close $handle
                error "table $path has a garbled row: $line"
            }
            lappend row $y
        }
        lappend rows $row
    }
    close $handle
    if {![llength $rows]} {
        error "table $path is empty"
    }
    return $rows
}

# ONE COLUMN OF A TABLE
proc spice::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# READ A NAMED WRDATA TABLE
# Written with wr_vecnames set: the header names the scale and the vector of each x and y pair.
# Returns a dictionary from each vector name to its list of values.
proc spice::named_table {path} {
    if {![file exists $path]} {
        error "table $path missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "table $path has no data under its names"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] % 2} {
        error "table $path has a header of odd length"
    }
    set columns [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "table $path has [llength $fields] fields where its header names [llength $names]"
        }
        foreach {scale name} $names {x y} $fields {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "table $path has a garbled field under $name: $x $y"
            }
            dict lappend columns $name $y
        }
    }
    return $columns
}
