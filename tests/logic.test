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
    regexp {line period 49 ticks, read cycle 39 ticks, valid window 10 ticks} [run_bench short 30]
} -result 1

test logic-default {default exposure, one line of 10019 ticks} -body {
    regexp {line period 10019 ticks, read cycle 39 ticks, valid window 9980 ticks} [run_bench default 10000]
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
    exec iverilog -g2012 -P satcol_cosim.EXPOSURE=20 -o [file join $work refused] \
        [file join $root rtl satcol_cosim.sv] [file join $root rtl satcol_ctrl.sv]
} -returnCodes error -match glob -result {*at least 21*}

cleanupTests
