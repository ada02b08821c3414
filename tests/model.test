package require tcltest 2
namespace import tcltest::*
set casesFolder [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts model.tcl]
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc caseText {name} {
    set handle [open [file join $::casesFolder $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# A diode of known law sampled every 10 mV from 0 to 0.8 V at 27 C
proc diodeSweep {saturation emission} {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set voltages {}
    set currents {}
    for {set index 0} {$index <= 80} {incr index} {
        set volts [expr {0.01 * $index}]
        lappend voltages $volts
        lappend currents [expr {$saturation * (exp($volts / ($emission * $thermal)) - 1)}]
    }
    return [list $voltages $currents]
}

# DIODE LAW

test diode-known {I_s and n of a known diode come back} -body {
    lassign [diodeSweep 1.5e-14 1.36] voltages currents
    set fit [model::diode_fit $voltages $currents 27 1e-12 1e-6]
    list [expr {abs([dict get $fit saturation] / 1.5e-14 - 1) < 0.01}] \
        [expr {abs([dict get $fit emission] / 1.36 - 1) < 0.002}]
} -result {1 1}

test diode-temperature {the same sweep read at a hotter corner gives a smaller n} -body {
    lassign [diodeSweep 1.5e-14 1.36] voltages currents
    set fit [model::diode_fit $voltages $currents 105 1e-12 1e-6]
    expr {abs([dict get $fit emission] / (1.36 * 300.15 / 378.15) - 1) < 0.002}
} -result 1

test diode-range {points outside the current range are left out} -body {
    lassign [diodeSweep 1.5e-14 1.36] voltages currents
    lset currents 0 1e-3
    lset currents end 1e-15
    set fit [model::diode_fit $voltages $currents 27 1e-12 1e-6]
    expr {abs([dict get $fit emission] / 1.36 - 1) < 0.002}
} -result 1

test diode-few {a range holding fewer than three points fails} -body {
    lassign [diodeSweep 1.5e-14 1.36] voltages currents
    model::diode_fit $voltages $currents 27 1e-3 1e-2
} -returnCodes error -match glob -result {*3 needed}

test diode-garbled {a current that is not a number fails} -body {
    lassign [diodeSweep 1.5e-14 1.36] voltages currents
    lset currents 40 1.2e-9x
    model::diode_fit $voltages $currents 27 1e-12 1e-6
} -returnCodes error -match glob -result {*not a number*}

test diode-falling {a current that falls with voltage fails} -body {
    model::diode_fit {0.2 0.3 0.4} {1e-9 1e-10 1e-11} 27 1e-12 1e-6
} -returnCodes error -result {diode current falls with voltage}

# AMPLIFIER TABLE

test amplifier-offset {the output at zero input is taken off every point} -body {
    concat {*}[model::amplifier_table {-0.1 0 0.1 0.2} {-0.1005 -0.0005 0.0985 0.1975}]
} -match near -result {-0.0005 -0.1 0 0.1 0.2 -0.1 0 0.099 0.198}

test amplifier-dark {a dark line just off zero gives the offset along its segment} -body {
    concat {*}[model::amplifier_table {0.0002 0.27 0.55} {-0.0006 0.2692 0.5485}]
} -match near -result {-0.0008 0.0002 0.27 0.55 0.0002 0.27 0.5493}

test amplifier-order {lines in any order give the same table} -body {
    concat {*}[model::amplifier_table {0.55 0.0002 0.27} {0.5485 -0.0006 0.2692}]
} -match near -result {-0.0008 0.0002 0.27 0.55 0.0002 0.27 0.5493}

test amplifier-negative {a falling transfer keeps its sign} -body {
    concat {*}[model::amplifier_table {0 -0.3 -0.5} {0.001 -0.299 -0.499}]
} -match near -result {0.001 -0.5 -0.3 0 -0.5 -0.3 0}

test amplifier-equal {two lines at one input fail} -body {
    model::amplifier_table {0 0.2 0.2} {0 0.198 0.199}
} -returnCodes error -match glob -result {*two points at input*}

test amplifier-garbled {an output that is not a number fails} -body {
    model::amplifier_table {0 0.2} {0 0.19x}
} -returnCodes error -match glob -result {*not a number*}

# PARAMETER FILE

test parameters-text {one name and value a line} -body {
    model::parameter_text [dict create diode_n 1.37 zero_ohm 1521.2]
} -result "diode_n 1.37\nzero_ohm 1521.2\n"

test parameters-name {a name with a space fails} -body {
    model::parameter_text [dict create {diode n} 1.37]
} -returnCodes error -match glob -result {*not a plain identifier}

test parameters-value {a value that is not a number fails} -body {
    model::parameter_text [dict create diode_n nan1]
} -returnCodes error -match glob -result {*not a number*}

test parameters-table {a table is stored as name_index} -body {
    model::table_values follower_column {0.73 0.75 0.77}
} -result {follower_column_0 0.73 follower_column_1 0.75 follower_column_2 0.77}

# MODEL AND TRANSISTOR LINES

test responses-read {currents and responses of every point} -body {
    model::responses [caseText model_responses.txt]
} -result {{1.000000e-11 1.000000e-10 1.000000e-09} {206.560015 281.440508 357.236000} {0.240296 0.322174 0.403957}}

test responses-garbled {a garbled response fails} -body {
    model::responses [caseText model_responses_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test responses-none {output without a response fails} -body {
    model::responses "VCD info: dumpfile\n"
} -returnCodes error -result {model printed no response}

test lines-order {transistor lines come back in index order} -body {
    model::lines [caseText model_lines.txt] 3
} -result {{206.1 0.2403 0.0000 0.9540 0.7324} {281.2 0.3221 0.0000 1.0310 0.7324} {357.0 0.4039 0.0000 1.1060 0.7324}}

test lines-missing {a missing transistor line fails} -body {
    model::lines [caseText model_lines.txt] 4
} -returnCodes error -result {transistor line 3 missing}

test lines-garbled {a short transistor line fails} -body {
    model::lines "line 0 206.1 0.2403 0.0000 0.9540\n" 1
} -returnCodes error -match glob -result {garbled transistor line*}

# AGREEMENT

test agreement-known {the largest gap and where it lies} -body {
    model::agreement {1e-11 1e-10 1e-9} {200.0 280.0 360.0} {201.0 277.0 359.5}
} -result {3.0 1e-10}

test agreement-first {a worst gap at the first point is found} -body {
    model::agreement {1e-11 1e-10 1e-9} {205.0 280.0 360.0} {201.0 279.0 359.5}
} -result {4.0 1e-11}

test agreement-last {a worst gap at the last point is found} -body {
    model::agreement {1e-11 1e-10 1e-9} {200.0 280.0 364.0} {201.0 279.0 359.5}
} -result {4.5 1e-9}

test agreement-sign {a model below the transistors counts by its size} -body {
    model::agreement {1e-11 1e-10} {200.0 270.0} {201.0 280.0}
} -result {10.0 1e-10}

test agreement-length {lists of different length fail} -body {
    model::agreement {1e-11 1e-10} {200.0 280.0} {201.0}
} -returnCodes error -match glob -result {*differ in length*}

test agreement-garbled {a transistor value that is not a number fails} -body {
    model::agreement {1e-11 1e-10} {200.0 280.0} {201.0 x}
} -returnCodes error -match glob -result {*not a number*}

# SMALLEST STEP

test step-known {the smallest rise between neighbours} -body {
    model::min_step {1 2 3 4} {10.0 14.0 16.0 22.0}
} -result 2.0

test step-first {a smallest step at the start is found} -body {
    model::min_step {1 2 3 4} {10.0 10.5 16.0 22.0}
} -result 0.5

test step-last {a smallest step at the end is found} -body {
    model::min_step {1 2 3 4} {10.0 14.0 20.0 20.25}
} -result 0.25

test step-fall {a response that falls gives a negative step} -body {
    model::min_step {1 2 3 4} {10.0 14.0 13.0 22.0}
} -result -1.0

test step-order {currents that do not ascend fail} -body {
    model::min_step {1 3 2 4} {10.0 14.0 16.0 22.0}
} -returnCodes error -result {currents do not ascend at point 2}

test step-short {a single point fails} -body {
    model::min_step {1} {10.0}
} -returnCodes error -match glob -result {*at least 2 points*}

# GRID AND TIMING

test grid-decades {two points a decade with both ends} -body {
    model::decades 1e-11 1e-9 2
} -result {1e-11 3.16228e-11 1e-10 3.16228e-10 1e-09}

test grid-empty {a grid that runs backwards fails} -body {
    model::decades 1e-9 1e-11 2
} -returnCodes error -match glob -result {*is empty}

test position-exposure {RD1 ends exactly one exposure after each release} -body {
    list [expr {[model::position 0 15 10000] - $model::firstRelease}] \
        [expr {[model::position 1 15 10000] - [model::position 0 34 10000]}] \
        [expr {[model::position 1 15 21] - [model::position 0 34 21]}]
} -result {10000 10000 21}

test logic-wave {an edge leaves 2 ns after its tick and takes 1 ns} -body {
    model::logic_wave 1.8 0 {3 1 5 0}
} -match near -result {0 0 3.52e-7 0 3.53e-7 1.8 5.52e-7 1.8 5.53e-7 0}

test logic-wave-repeat {a change to the level already held fails} -body {
    model::logic_wave 1.8 1 {3 1}
} -returnCodes error -match glob -result {*repeats level*}

test line-wave {the next level is set at position 30 of the line before} -body {
    set points [model::line_wave {1e-11 1e-9} 10000]
    list [llength $points] [lindex $points end] \
        [expr {abs([lindex $points 2] - ([model::tick [model::position 0 30 10000]] + 2e-9)) < 1e-15}]
} -result {6 1e-9 1}

test read-deck-exposure {an exposure below 21 ticks fails} -body {
    model::read_deck /root header netlist 1.8 20 {0}
} -returnCodes error -match glob -result {*leaves no valid output}

test read-deck-lines {each line measures its output and samples, lit by a photocurrent} -body {
    set deck [model::read_deck /root header netlist 1.8 21 {0 1e-9}]
    list [regexp -all {meas tran outp_} $deck] [regexp -all {echo "line } $deck] \
        [regexp {iphoto 0 anode pwl\(0 0 } $deck] [regexp {ranode|vanode} $deck]
} -result {2 2 1 0}

cleanupTests
