# Running ngspice from command benches and reading what it writes

namespace eval spice {
    namespace export run figure table column
}

# LOGIC LOAD FAILURES
# What vvp, the Icarus shim and d_cosim print when the compiled logic did not load. None of them
# starts with error, and ngspice then either hangs or runs on with the logic's outputs at zero.
namespace eval spice {
    variable logicFailures {
        {Unable to open input file}
        {Unable to find (a|module)}
        {Program not runnable}
        {^\S+:\d+: syntax error}
        {failed to open using dlopen}
        {Cannot open shared library}
        {d_cosim failed}
        {mismatched XSPICE/co-simulator}
        {Icarus shim failed}
        {^\s*(VPI|VVP) error}
    }
}

proc spice::logic_failure {line} {
    variable logicFailures
    foreach pattern $logicFailures {
        if {[regexp -nocase $pattern $line]} {
            return 1
        }
    }
    return 0
}

# COMPILED LOGIC IN THE RUN FOLDER
# ngspice lowercases the whole deck, sim_args too, so a d_cosim file under a folder with capitals
# is never found. Each one is linked into the run folder under a lower-case name and named
# relative to it, which ivlng resolves from ngspice's working folder. A plain lower-case name is
# left as it is.
proc spice::link_logic {folder text} {
    set linked [dict create]
    set result {}
    set start 0
    foreach {whole path} [regexp -all -inline -indices {sim_args\s*=\s*\[\s*"([^"]+)"} $text] {
        set original [string range $text {*}$path]
        if {$original eq [string tolower $original] && [string first / $original] < 0} {
            continue
        }
        set target [file normalize [file join $folder $original]]
        if {![file exists $target]} {
            error "d_cosim file $target missing"
        }
        set name [string tolower [file tail $target]]
        set link [file join $folder $name]
        if {[dict exists $linked $name] && [dict get $linked $name] ne $target} {
            error "d_cosim files [dict get $linked $name] and $target would share the name $name"
        }
        dict set linked $name $target
        if {[file normalize $link] ne $target} {
            file delete $link
            file link -symbolic $link $target
        }
        append result [string range $text $start [expr {[lindex $path 0] - 1}]] $name
        set start [expr {[lindex $path 1] + 1}]
    }
    append result [string range $text $start end]
    return $result
}

# RUN A DECK
# The deck is written into the run folder and simulated in batch mode with one thread.
# Any error line voids the run, because a failed operating point or measure keeps old values.
proc spice::run {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set text [link_logic $folder $text]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    file delete $log

    # ngspice writes wrdata tables into its working folder. The shell prints ngspice's process id
    # first and waits for it, so the pipe ends when ngspice does, even though -o moves its output.
    set script {cd "$1" || exit 1; ngspice -b -o "$2" "$3" & echo $!; wait $!}
    set pipe [open |[list sh -c $script sh $folder $log $deck 2>@1] r]
    set said [watch $pipe $log]
    if {[catch {close $pipe} message] && ![file exists $log]} {
        error "ngspice did not run for $name: [string trim "$said $message"]"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle

    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation interrupted|no convergence|timestep too small} $line]
                || [logic_failure $line]} {
            error "ngspice run $name failed: [string trim $line]"
        }
    }
    return $output
}

# WATCH A RUNNING DECK
# ngspice often hangs for good inside ivlng once the logic failed to load, so the log is read
# while it runs and ngspice is stopped at the first logic failure. Returns what the shell printed
# after the process id.
proc spice::watch {pipe log} {
    fconfigure $pipe -blocking 0
    chan event $pipe readable [list set [namespace current]::wake pipe]
    set said {}
    set process {}
    set offset 0
    set stopped 0
    while {1} {
        set timer [after 500 [list set [namespace current]::wake timer]]
        vwait [namespace current]::wake
        after cancel $timer
        append said [read $pipe]
        if {$process eq {}} {
            regexp {^(\d+)\n(.*)$} $said -> process said
        }
        if {[eof $pipe]} break
        if {$stopped || $process eq {} || ![file exists $log]} continue

        # whole lines added to the log since the last look
        set handle [open $log r]
        fconfigure $handle -translation binary
        seek $handle $offset
        set fresh [read $handle]
        close $handle
        set end [string last \n $fresh]
        if {$end < 0} continue
        incr offset [expr {$end + 1}]
        foreach line [split [string range $fresh 0 $end-1] \n] {
            if {[logic_failure $line]} {
                catch {exec kill $process}
                set stopped 1
                break
            }
        }
    }
    fconfigure $pipe -blocking 1
    return $said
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
