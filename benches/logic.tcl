set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts logic.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc source_files {names} {
    global root
    set paths {}
    foreach name $names {
        lappend paths [file join $root $name]
    }
    return $paths
}

proc compile {name exposure top sources} {
    global folder
    set binary [file join $folder $name]
    if {[catch {exec iverilog -g2012 -P $top.EXPOSURE=$exposure -o $binary {*}[source_files $sources] 2>@1} message]} {
        fail "$name does not compile: $message"
    }
    return $binary
}

# A testbench that stops early or prints no counts voids the bench
proc simulate {binary arguments} {
    if {[catch {exec vvp -n $binary {*}$arguments} output]} {
        fail "[file tail $binary] failed: $output"
    }
    return $output
}

set model_sources {model/parameters.sv model/trim.sv model/comparator.sv model/satcol_model.sv
                   rtl/satcol_ctrl.sv tests/rtl/satcol_model_tb.sv}
set short [compile model_short 30 satcol_model_tb $model_sources]
set long [compile model_long 10000 satcol_model_tb $model_sources]
set plain [compile ctrl_short 30 satcol_ctrl_tb {tests/rtl/satcol_ctrl_tb.sv rtl/satcol_ctrl.sv}]

set failures 0
set unknown 0
set runs 0

# CASES ON THE MODEL
# Every case runs the logic from power-up through resets in the search and in a read cycle.
if {[catch {
    set cases {}
    foreach name {logic_known_codes.txt logic_model_cases.txt} {
        set handle [open [file join $root tests cases $name] r]
        lappend cases {*}[logic::cases [read $handle]]
        close $handle
    }
} message]} {
    fail $message
}

set index 0
foreach case $cases {
    set path [file join $folder case_$index.txt]
    set handle [open $path w]
    puts -nonewline $handle [logic::parameters $case]
    close $handle
    set binaries [list $short]
    if {$index == 0} {
        lappend binaries $long
    }
    foreach binary $binaries {
        set output [simulate $binary [list +parameters=$path +seed=[expr {$index + 1}] +expected=[dict get $case kept]]]
        if {[catch {logic::counts $output {failures unknown_outputs done_time_us calibrated_offset_mv}} counts]} {
            fail "case $index: $counts"
        }
        if {[dict get $counts failures] || [dict get $counts unknown_outputs]} {
            puts stderr "case $index ([file tail $binary]):"
            foreach line [split $output \n] {
                if {[string match FAIL* $line] || [string match UNKNOWN* $line]} {
                    puts stderr "  $line"
                }
            }
        }
        incr failures [dict get $counts failures]
        incr unknown [dict get $counts unknown_outputs]
        incr runs
        if {$index == 0 && $binary eq $short} {
            set done_time [dict get $counts done_time_us]
            set calibrated [dict get $counts calibrated_offset_mv]
        }
    }
    incr index
}

# SWEEP WITH AN IDEAL COMPARATOR
# The logic's own testbench adds a sweep of crossings and comparator offsets.
set output [simulate $plain [list +cases=[file join $root tests cases logic_known_codes.txt]]]
if {[catch {logic::counts $output {failures unknown_outputs}} counts]} {
    fail "logic testbench: $counts"
}
incr failures [dict get $counts failures]
incr unknown [dict get $counts unknown_outputs]
incr runs

puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts "runs = $runs"
puts "done_time_us = $done_time"
puts "calibrated_offset_mv = $calibrated"
