package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::project_root scripts spice.tcl]
set cases [file join $::project_root tests cases]

test figure-known {the last value of a name is taken} -body {
    spice::figure "a = 1\ngain = 0.91\ngain = 0.93\n" gain
} -result 0.93

test figure-missing {an absent figure fails} -body {
    spice::figure "a = 1\n" gain
} -returnCodes error -match glob -result {*missing*}

test figure-garbled {a figure that is not a number fails} -body {
    spice::figure "gain = abc\n" gain
} -returnCodes error -match glob -result {*not a number*}

test table-read {x and two vectors} -setup {
    set path [makeFile " 0 1 0 2\n 1e-9 3 1e-9 4\n" two.txt]
} -body {
    spice::table $path
} -result {{0 1 2} {1e-9 3 4}}

test table-garbled {a garbled row fails} -setup {
    set path [makeFile " 0 1 0 x\n" bad.txt]
} -body {
    spice::table $path
} -returnCodes error -match glob -result {*garbled*}

test table-missing {a missing table fails} -body {
    spice::table /nonexistent/table.txt
} -returnCodes error -match glob -result {*missing*}



test named-read {header names key the columns} -setup {
    set path [makeFile "frequency onoise_total frequency onoise_total.r1\n 1e3 2e-6 1e3 1e-6\n" named.txt]
} -body {
    dict get [spice::named_table $path] onoise_total.r1
} -result 1e-6

test named-short {a row shorter than its header fails} -setup {
    set path [makeFile "f a f b\n 1 2 1\n" short.txt]
} -body {
    spice::named_table $path
} -returnCodes error -match glob -result {*header*}

test named-empty {a header alone fails} -setup {
    set path [makeFile "f a\n" header.txt]
} -body {
    spice::named_table $path
} -returnCodes error -match glob -result {*no data*}

test named-garbled {a garbled field fails} -setup {
    set path [makeFile "f a\n 1 x\n" garbled.txt]
} -body {
    spice::named_table $path
} -returnCodes error -match glob -result {*garbled*}
test named-odd {a header of odd length fails} -setup {
    set path [makeFile "f a b\n 1 2 3\n" odd.txt]
} -body {
    spice::named_table $path
} -returnCodes error -match glob -result {*odd*}

test run-known {a divider gives its known figure} -body {
    set folder [makeDirectory run_known]
    set output [spice::run $folder divider "divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\necho \"mid = \$&v(b)\"\n.endc\n.end"]
    spice::figure $output mid
} -match near -result 1.2

test run-error {an ngspice error fails the run} -body {
    set folder [makeDirectory run_error]
    spice::run $folder broken "broken\nv1 a 0 1\nx1 a nosuchcell\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {*failed*}

# D_COSIM LOGIC
proc logic_deck {logic} {
    set handle [open [file join $::cases logic_alone.spice] r]
    set deck [string map [list @LOGIC@ $logic] [read $handle]]
    close $handle
    return $deck
}

test logic-link {a d_cosim file is linked into the run folder under a lower-case name} -setup {
    set folder [makeDirectory Link_Folder]
    set target [makeFile {} Compiled_Logic]
} -body {
    set deck [spice::link_logic $folder [logic_deck $target]]
    list [regexp {sim_args=\["compiled_logic"\]} $deck] [file readlink [file join $folder compiled_logic]]
} -cleanup {
    removeDirectory Link_Folder
    removeFile Compiled_Logic
} -result [list 1 [file join [temporaryDirectory] Compiled_Logic]]

test logic-link-missing {a missing d_cosim file fails before ngspice runs} -body {
    spice::link_logic [temporaryDirectory] [logic_deck /nonexistent/satcol_short]
} -returnCodes error -result {d_cosim file /nonexistent/satcol_short missing}

test run-logic-missing {logic that ngspice cannot open fails the run with its line} -setup {
    set folder [makeDirectory Run_Logic_Missing]
} -body {
    spice::run $folder missing [logic_deck nosuchlogic]
} -cleanup {
    removeDirectory Run_Logic_Missing
} -returnCodes error -result {ngspice run missing failed: nosuchlogic: Unable to open input file.}

# ngspice hangs inside ivlng after this failure in most runs, until spice::run stops it.
test run-logic-unreadable {a file that is not compiled logic fails the run with its line} -setup {
    set folder [makeDirectory Run_Logic_Unreadable]
} -body {
    spice::run $folder unreadable [logic_deck [file join $cases logic_not_compiled.txt]]
} -cleanup {
    removeDirectory Run_Logic_Unreadable
} -returnCodes error -result {ngspice run unreadable failed: logic_not_compiled.txt:1: syntax error}

cleanupTests
