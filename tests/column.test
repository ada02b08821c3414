package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
foreach script {spice waveform column reads} {
    source [file join $::project_root scripts $script.tcl]
}

test tick-zero {tick 0 is the first rising edge after the reset release} -body {
    column::tick 0
} -match near -result 2.05e-6

test tick-later {ticks are 100 ns apart} -body {
    expr {[column::tick 10] - [column::tick 0]}
} -match near -result 1e-6

test line-start {the first read cycle begins 14 ticks after done} -body {
    list [column::line_start 0] [column::line_start 2]
} -result {210 308}

test deck-dark {the deck's sensor is the diode alone, with no anode drive} -body {
    set deck [column::deck /root header.spice cells.spice logic 1.8 1e-6 {v(outp)}]
    list [string match *vanode* $deck] [string match *ranode* $deck] [string match {*tran 2n 1e-6*} $deck]
} -result {0 0 1}

# Two read cycles drawn by hand: rd1 falls at 2 and 12, rd2 at 4 and 14, share is high from 5 to 9
# and from 15 to 19, and the differential output holds 3 mV and then 5 mV.
proc two_reads {} {
    set times {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    set rd1 {1 1 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0}
    set rd2 {0 0 0 1 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0}
    set share {0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 1 1 1 1 0 0}
    set outp {}
    set outn {}
    foreach time $times {
        lappend outp [expr {$time < 10 ? 0.903 : 0.905}]
        lappend outn 0.9
    }
    return [dict create time $times v(xdut.rd1) $rd1 v(xdut.rd2) $rd2 v(xdut.share) $share v(outp) $outp v(outn) $outn]
}

test reads-found {both reads are found with their instants} -body {
    set found [reads::find [two_reads] 1.0 0]
    list [llength $found] [dict get [lindex $found 0] rd1] [dict get [lindex $found 1] hold_end]
} -result {2 1.5 18.5}

test reads-after {reads before the given instant are skipped} -body {
    llength [reads::find [two_reads] 1.0 5]
} -result 1

test reads-held {the held output is the difference, not either side} -body {
    set found [reads::find [two_reads] 1.0 0]
    list [reads::held [two_reads] [lindex $found 0]] [reads::held [two_reads] [lindex $found 1]]
} -match near -result {0.003 0.005}

test reads-after-done {reads are counted from done, and too few fail} -body {
    set waves [two_reads]
    dict set waves v(done) {0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1}
    list [llength [reads::after_done $waves 1.0 1]] [catch {reads::after_done $waves 1.0 2} message] $message
} -result {1 1 {1 complete reads after done, 2 needed}}

test reads-no-done {a run where done never rises fails} -body {
    set waves [two_reads]
    dict set waves v(done) {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
    reads::after_done $waves 1.0 1
} -returnCodes error -result {done never rose}

test reads-missing {a waveform without the switch vectors fails} -body {
    reads::find [dict create time {0 1} v(outp) {0 0}] 1.0 0
} -returnCodes error -match glob -result {*not known*}

test logic-missing {a root without the compiled logic fails} -body {
    column::compiled_logic /nonexistent
} -returnCodes error -match glob -result {*missing, run make*}

# LOGIC FROM A FOLDER WITH CAPITALS
# ngspice lowercases the deck, so this run finds the logic only through the link in its run folder.
test logic-capitals {the compiled logic loads from a folder with capitals and raises done at its tick} -setup {
    set folder [makeDirectory Logic_Capitals]
} -body {
    set logic [column::compiled_logic $::project_root]
    file mkdir [file join $folder Compiled]
    set named [file join $folder Compiled Satcol_Short]
    file copy -force $logic $named
    set handle [open [file join $::project_root tests cases logic_alone.spice] r]
    set deck [string map [list @LOGIC@ $named] [read $handle]]
    close $handle
    set done [spice::figure [spice::run $folder logic_alone $deck] done_time]

    # tick 0 is the clock edge at 105.5 ns, the first one after the release at 101 ns
    set tick [expr {105.5e-9 + $column::doneTick * 10e-9}]
    expr {$done > $tick && $done < $tick + 10e-9}
} -cleanup {
    removeDirectory Logic_Capitals
} -result 1

cleanupTests
