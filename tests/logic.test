package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests logic]
file mkdir $work

# COMPILE AND RUN
# A bench passes only when it prints PASS and both counts are zero.
proc run_bench {name exposure args} {
    global root work
    set binary [file join $work $name]
    exec iverilog -g2012 -P satcol_ctrl_tb.EXPOSURE=$exposure -o $binary \
        [file join $root tests rtl satcol_ctrl_tb.sv] [file join $root rtl satcol_ctrl.sv]
    set output [exec vvp -n $binary +cases=[file join $root tests cases logic_known_codes.txt] {*}$args]
    foreach count {failures unknown_outputs} {
        if {![regexp "logic\\.$count = (\\d+)" $output -> value]} {
            error "logic.$count missing"
        }
        if {$value != 0} {
            error "logic.$count = $value\n$output"
        }
    }
    if {![regexp {\nPASS\n} $output]} {
        error "no PASS line"
    }
    return $output
}

test logic-short {phase table, search and reset with a short exposure} -body {
    regexp {line period 49 ticks, read cycle 41 ticks, valid window 8 ticks} [run_bench short 30]
} -result 1

test logic-default {default exposure, one line of 10019 ticks} -body {
    regexp {line period 10019 ticks, read cycle 41 ticks, valid window 9978 ticks} [run_bench default 10000]
} -result 1

test logic-shortest {the shortest exposure leaves a one-tick valid window} -body {
    regexp {line period 42 ticks, read cycle 41 ticks, valid window 1 ticks} [run_bench shortest 23]
} -result 1

test logic-missing-cases {a missing case file fails} -body {
    set binary [file join $work missing]
    exec iverilog -g2012 -o $binary [file join $root tests rtl satcol_ctrl_tb.sv] [file join $root rtl satcol_ctrl.sv]
    exec vvp -n $binary +cases=/nonexistent/cases.txt
} -returnCodes ok -match glob -result {*FAIL: case file*logic.failures = 1*}

test logic-wrong-code {a wrong known answer is caught} -setup {
    set path [makeFile "18.01 1.5 17\n" wrong_code.txt]
} -body {
    set binary [file join $work wrong]
    exec iverilog -g2012 -o $binary [file join $root tests rtl satcol_ctrl_tb.sv] [file join $root rtl satcol_ctrl.sv]
    exec vvp -n $binary +cases=$path
} -match glob -result {*kept 18, expected 17*}

test logic-cosim-build {the d_cosim wrapper builds with a short exposure} -body {
    exec iverilog -g2012 -P satcol_cosim.EXPOSURE=30 -o [file join $work cosim] \
        [file join $root rtl satcol_cosim.sv] [file join $root rtl satcol_ctrl.sv]
    file exists [file join $work cosim]
} -result 1

test logic-exposure-floor {an exposure that leaves no valid window is refused} -body {
    exec iverilog -g2012 -P satcol_cosim.EXPOSURE=22 -o [file join $work refused] \
        [file join $root rtl satcol_cosim.sv] [file join $root rtl satcol_ctrl.sv]
} -returnCodes error -match glob -result {*at least 23*}

# MODEL TESTBENCH
source [file join $root scripts trim.tcl]
source [file join $root scripts logic.tcl]

proc model_bench {name rtl case expected} {
    global root work
    set binary [file join $work $name]
    exec iverilog -g2012 -o $binary {*}[lmap file {model/parameters.sv model/trim.sv model/comparator.sv
        model/satcol_model.sv tests/rtl/satcol_model_tb.sv} {file join $root $file}] $rtl
    set path [file join $work $name.txt]
    set handle [open $path w]
    puts -nonewline $handle [logic::parameters [lindex [logic::cases $case] 0]]
    close $handle
    exec vvp -n $binary +parameters=$path +seed=1 +expected=$expected
}

test model-known {a known case passes every check} -body {
    logic::counts [model_bench known [file join $root rtl satcol_ctrl.sv] "18.01 1.5 18" 18] {failures unknown_outputs}
} -result {failures 0 unknown_outputs 0}

test model-wrong-code {a wrong known answer is caught in each of the four calibrations} -body {
    model_bench wrong [file join $root rtl satcol_ctrl.sv] "18.01 1.5 18" 17
} -match glob -result {*kept 18, expected 17*logic.failures = 4*}

test model-noisy {a noisy case checks the passes against the decisions only} -body {
    logic::counts [model_bench noisy [file join $root rtl satcol_ctrl.sv] "18.01 1.22 0.3 -0.3 6.0 0.5 -5.0 0.3 -" -1] \
        {failures unknown_outputs}
} -result {failures 0 unknown_outputs 0}

test model-unreset-output {an output left out of the reset is counted as unknown} -body {
    set handle [open [file join $root rtl satcol_ctrl.sv] r]
    set text [read $handle]
    close $handle
    set rtl [file join $work unreset_ctrl.sv]
    set handle [open $rtl w]
    puts $handle [string map {"pol         <= 1'b0;" ""} $text]
    close $handle
    set counts [logic::counts [model_bench unreset $rtl "18.01 1.5 18" 18] {failures unknown_outputs}]
    expr {[dict get $counts unknown_outputs] > 0}
} -result 1

# CASES AND COUNTS
test cases-short-form {crossing, offset in LSB and kept code, with a 1 mV LSB and no noise} -body {
    set case [lindex [logic::cases "# comment\n18.01 1.5 18\n"] 0]
    list [dict get $case lsb] [dict get $case thresholds] [dict get $case noise] [dict get $case kept]
} -result {1.0 {-1.5 1.5} 0.0 18}

test cases-long-form {a whole case keeps its thresholds, reset terms and noise} -body {
    set case [lindex [logic::cases "12.4 1.25 1.0 -1.1 5.0 -0.4 -5.0 0.4 -"] 0]
    list [dict get $case thresholds] [dict get $case reset_terms] [dict get $case noise] [dict get $case kept]
} -result {{1.0 -1.1} {0 5.0 16 -0.4 31 -5.0} 0.4 -1}

test cases-quiet-unknown {a case without noise must give its kept code} -body {
    logic::cases "12.4 1.25 1.0 -1.1 5.0 -0.4 -5.0 0.0 -"
} -returnCodes error -match glob -result {*needs its kept code*}

test cases-garbled {a field that is not a number fails} -body {
    logic::cases "12.4 1.25 1.0 x -1.1 5.0 -0.4 -5.0 0.4"
} -returnCodes error -match glob -result {*garbled*}

test cases-fields {a line with a wrong number of fields fails} -body {
    logic::cases "12.4 1.25 1.0 -1.1"
} -returnCodes error -match glob -result {*4 fields*}

test cases-code {a kept code beyond 5 bits fails} -body {
    logic::cases "18.01 1.5 32"
} -returnCodes error -match glob -result {*not a 5-bit code*}

test cases-empty {a file with no case fails} -body {
    logic::cases "# nothing\n"
} -returnCodes error -result {no cases}

test counts-read {counts and an analog figure are read} -body {
    logic::counts "x\nlogic.failures = 2\nlogic.unknown_outputs = 0\nlogic.done_time_us = 19.650\n" \
        {failures unknown_outputs done_time_us}
} -result {failures 2 unknown_outputs 0 done_time_us 19.650}

test counts-missing {a count that is not printed fails} -body {
    logic::counts "logic.failures = 0\n" {failures unknown_outputs}
} -returnCodes error -match glob -result {*unknown_outputs printed 0 times*}

test counts-twice {a count printed twice fails} -body {
    logic::counts "logic.failures = 0\nlogic.failures = 1\n" {failures}
} -returnCodes error -match glob -result {*printed 2 times*}

test counts-garbled {a count that is not a whole number fails} -body {
    logic::counts "logic.failures = 1.5\n" {failures}
} -returnCodes error -match glob -result {*not a count*}

cleanupTests
