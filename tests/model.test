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

test term-reads-order {term pairs come back in index order} -body {
    model::term_reads [caseText model_term_reads.txt] 3
} -result {{-1.1e-05 0.248260 0.248253} {0.00142 0.40243 0.40103} {4e-05 0.485437 0.485436}}

test term-reads-missing {a missing term pair fails} -body {
    model::term_reads [caseText model_term_reads.txt] 4
} -returnCodes error -result {term pair 3 missing}

test term-reads-garbled {a term pair without its tracked anode fails} -body {
    model::term_reads "pair 0 0.00142 0.40243\n" 1
} -returnCodes error -match glob -result {garbled term pair*}

test term-reads-number {a term that is not a number fails} -body {
    model::term_reads "pair 0 0.0014x 0.40243 0.40103\n" 1
} -returnCodes error -match glob -result {*not a number*}

# SORTED TABLES

test sorted-known {a table in order comes back as it is} -body {
    model::sorted_table {0.24 0.32 0.40} {0.0 0.00031 0.00142} levels terms
} -result {{0.24 0.32 0.40} {0.0 0.00031 0.00142}}

test sorted-reversed {a table in falling order comes back rising, each value with its key} -body {
    model::sorted_table {0.40 0.32 0.24} {0.00142 0.00031 0.0} levels terms
} -result {{0.24 0.32 0.40} {0.0 0.00031 0.00142}}

test sorted-equal {two entries at one key fail} -body {
    model::sorted_table {0.24 0.32 0.32} {0.0 0.00031 0.00035} levels terms
} -returnCodes error -result {levels has two entries at 0.32}

test sorted-garbled {a key that is not a number fails} -body {
    model::sorted_table {0.24 0.3z} {0.0 0.00031} levels terms
} -returnCodes error -match glob -result {*not a number*}

test sorted-short {a table of one entry fails} -body {
    model::sorted_table {0.24} {0.0} levels terms
} -returnCodes error -match glob -result {*at least 2 points*}

# ANODE LAW AND FLASHES
# A diode whose own current stays below 1e-19 A to 0.8 V, on a constant 25 fF, charges linearly.

proc flatLaw {} {
    model::anode_law [dict create saturation 1e-30 emission 1.36] 27 {0 0.8} {25e-15 25e-15}
}

test law-order {capacitance entries in either order give the same law} -body {
    set rising [model::anode_law [dict create saturation 1e-14 emission 1.36] 27 {0 0.4 0.8} {22e-15 30e-15 40e-15}]
    set falling [model::anode_law [dict create saturation 1e-14 emission 1.36] 27 {0.8 0 0.4} {40e-15 22e-15 30e-15}]
    list [expr {$rising eq $falling}] [dict get $rising levels] [dict get $rising capacitances]
} -result {1 {0 0.4 0.8} {22e-15 30e-15 40e-15}}

test law-capacitance {capacitance is linear between entries and along the end segments} -body {
    set law [model::anode_law [dict create saturation 1e-14 emission 1.36] 27 {0 0.4 0.8} {22e-15 30e-15 40e-15}]
    list [model::capacitance $law 0.2] [model::capacitance $law 0.6] [model::capacitance $law -0.1] \
        [model::capacitance $law 1.0]
} -match near -result {26e-15 35e-15 20e-15 45e-15}

test law-current {the diode current follows I_s (exp(V / n V_T) - 1)} -body {
    set law [model::anode_law [dict create saturation 1e-14 emission 1.36] 27 {0 0.8} {25e-15 25e-15}]
    list [model::diode_current $law 0] [model::diode_current $law 0.4]
} -match near -result [list 0 [expr {1e-14 * (exp(0.4 / (1.36 * 1.380649e-23 * 300.15 / 1.602176634e-19)) - 1)}]]

test law-missing {a diode fit without its emission fails} -body {
    model::anode_law [dict create saturation 1e-14] 27 {0 0.8} {25e-15 25e-15}
} -returnCodes error -result {diode law has no emission}

test law-garbled {a capacitance that is not a number fails} -body {
    model::anode_law [dict create saturation 1e-14 emission 1.36] 27 {0 0.8} {25e-15 25f}
} -returnCodes error -match glob -result {*not a number*}

test law-negative {a saturation current of zero fails} -body {
    model::anode_law [dict create saturation 0 emission 1.36] 27 {0 0.8} {25e-15 25e-15}
} -returnCodes error -match glob -result {*positive saturation current*}

test exposure-linear {10 pA for 1 ms charges 25 fF by 0.4 V} -body {
    model::exposure_level [flatLaw] 1e-11 1e-3
} -match near -result 0.4

test exposure-open {a bright light stops at its open-circuit level} -body {
    set law [model::anode_law [dict create saturation 1e-14 emission 1.36] 27 {0 0.8} {25e-15 25e-15}]
    set open [expr {1.36 * 1.380649e-23 * 300.15 / 1.602176634e-19 * log(1 + 1e-7 / 1e-14)}]
    expr {abs([model::exposure_level $law 1e-7 1e-3] - $open) < 1e-6}
} -result 1

test exposure-dark {no light leaves the anode at 0 V} -body {
    model::exposure_level [flatLaw] 0 1e-3
} -result 0.0

test exposure-negative {a negative exposure fails} -body {
    model::exposure_level [flatLaw] 1e-11 -1e-3
} -returnCodes error -match glob -result {*is negative}

test charge-time {0.3 V on 25 fF at 18.75 nA takes 400 ns} -body {
    model::charge_time [flatLaw] 18.75e-9 0.1 0.4
} -match near -result 4e-7

test charge-unreached {a level above the open-circuit level is never reached} -body {
    set law [model::anode_law [dict create saturation 1e-14 emission 1.36] 27 {0 0.8} {25e-15 25e-15}]
    model::charge_time $law 1e-11 0 0.4
} -result Inf

test flash-known {the flash adds what the photocurrent lacks} -body {
    model::flash_current [flatLaw] 1e-11 0.1 0.4 4e-7
} -match near -result 1.874e-8

test flash-none {a level already reached, or reached in time without a flash, needs none} -body {
    list [model::flash_current [flatLaw] 1e-11 0.4 0.3 4e-7] [model::flash_current [flatLaw] 1e-7 0 0.4 4e-7]
} -result {0.0 0.0}

test flash-empty {a flash of no time fails} -body {
    model::flash_current [flatLaw] 1e-11 0 0.4 0
} -returnCodes error -match glob -result {*is empty}

test flashes-known {each light's flash reaches its 1 ms level in four ticks} -body {
    model::flashes [flatLaw] {1e-11 2e-11} 1e-3
} -match near -result {2.499e-8 4.998e-8}

test flashes-garbled {a light that is not a number fails} -body {
    model::flashes [flatLaw] {1e-11 x} 1e-3
} -returnCodes error -match glob -result {*not a number*}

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
    list [expr {[model::position 0 17 10000] - $model::firstRelease}] \
        [expr {[model::position 1 17 10000] - [model::position 0 36 10000]}] \
        [expr {[model::position 1 17 23] - [model::position 0 36 23]}]
} -result {10000 10000 23}

test logic-wave {an edge leaves 2 ns after its tick and takes 1 ns} -body {
    model::logic_wave 1.8 0 {3 1 5 0}
} -match near -result {0 0 3.52e-7 0 3.53e-7 1.8 5.52e-7 1.8 5.53e-7 0}

test logic-wave-repeat {a change to the level already held fails} -body {
    model::logic_wave 1.8 1 {3 1}
} -returnCodes error -match glob -result {*repeats level*}

test line-wave {the next level is set at position 32 of the line before} -body {
    set points [model::line_wave {1e-11 1e-9} 10000]
    list [llength $points] [lindex $points end] \
        [expr {abs([lindex $points 2] - ([model::tick [model::position 0 32 10000]] + 2e-9)) < 1e-15}]
} -result {6 1e-9 1}

test read-deck-exposure {an exposure below 23 ticks fails} -body {
    model::read_deck /root header netlist 1.8 22 {0}
} -returnCodes error -match glob -result {*leaves no valid output}

test read-deck-precharge {the dark read and each line precharge the plates, the lines at positions 2 to 4} -body {
    set deck [model::read_deck /root header netlist 1.8 23 {0 1e-9}]
    regexp {vpre pre_source 0 pwl\(([^)]*)\)} $deck -> points
    set rise [expr {[model::tick [model::position 1 2 23]] + 2e-9}]
    set fall [expr {[model::tick [model::position 1 4 23]] + 2e-9}]
    list [expr {([llength $points] - 2) / 4}] [expr {abs([lindex $points end-7] - $rise) < 1e-15}] \
        [expr {abs([lindex $points end-3] - $fall) < 1e-15}] [lindex $points end]
} -result {8 1 1 0.0}

test read-deck-lines {each line measures its output and samples, lit by a photocurrent} -body {
    set deck [model::read_deck /root header netlist 1.8 23 {0 1e-9}]
    list [regexp -all {meas tran outp_} $deck] [regexp -all {echo "line } $deck] \
        [regexp {iphoto 0 anode pwl\(0 0 } $deck] [regexp {ranode|vanode} $deck]
} -result {2 2 1 0}

test phases-held {a held line keeps share low, so the next line's share has no edge at position 0} -body {
    set phases [model::read_phases 23 {held tracked read}]
    lassign [dict get $phases share] start changes
    list $start [lrange $changes 2 end] [expr {[model::position 1 33 23] == [lindex $changes 4]}] \
        [expr {[model::position 2 0 23] == [lindex $changes 6]}]
} -result [list 0 [list [model::position 0 0 23] 0 [model::position 1 33 23] 1 [model::position 2 0 23] 0 \
    [model::position 2 33 23] 1] 1 1]

test phases-tracked {a tracked line closes RD1 from position 2 and leaves out the precharge} -body {
    set phases [model::read_phases 23 {read tracked}]
    lassign [dict get $phases rd1] - rd1
    lassign [dict get $phases pre] - pre
    list [lrange $rd1 end-3 end] [llength $pre] [lindex $pre end-3]
} -result [list [list [model::position 1 2 23] 1 [model::position 1 17 23] 0] 12 [model::position 0 2 23]]

test phases-kind {a line of an unknown kind fails} -body {
    model::read_phases 23 {read dark}
} -returnCodes error -result {line kind dark is not read, held or tracked}

test read-circuit {the title leads, and the light and every phase reach their sources} -body {
    set lines [model::read_circuit "* title" /root header netlist 1.8 [model::read_phases 23 {read}] {0 0 1e-6 1e-9}]
    list [lindex $lines 0] [lsearch -inline $lines {iphoto *}] [llength [lsearch -all $lines {v* *_source 0 pwl(*}]]
} -result {{* title} {iphoto 0 anode pwl(0 0 1e-6 1e-9)} 9}

test read-circuit-missing {phases without the precharge fail} -body {
    model::read_circuit "* title" /root header netlist 1.8 [dict remove [model::read_phases 23 {read}] pre] {0 0}
} -returnCodes error -match glob -result {*pre*}

test flash-wave {light falls at position 32 of the line before, and its flash ends two ticks before the line} -body {
    set points [model::flash_wave {1e-9 1e-8} {2e-8 3e-8} 35]
    set fall [expr {[model::tick [model::position 0 32 35]] + 2e-9}]
    set rise [expr {[model::tick [model::position 1 [expr {-2 - $model::flashTicks}] 35]] + 2e-9}]
    set end [expr {[model::tick [model::position 1 -2 35]] + 2e-9}]
    list [llength $points] [lrange $points 0 1] [lindex $points 11] [lindex $points 13] \
        [expr {abs([lindex $points 10] - $fall) < 1e-15}] [expr {abs([lindex $points 14] - $rise) < 1e-15}] \
        [expr {abs([lindex $points 18] - $end) < 1e-15}] [lindex $points 17] [lindex $points end]
} -result {22 {0 0} 1e-9 0 1 1 1 4e-08 1e-8}

test flash-wave-negative {a negative flash fails} -body {
    model::flash_wave {1e-9 1e-8} {2e-8 -1e-9} 35
} -returnCodes error -result {flash of -1e-9 A is negative}

test flash-wave-length {lights and flashes of different length fail} -body {
    model::flash_wave {1e-9 1e-8} {2e-8} 35
} -returnCodes error -match glob -result {*differ in length*}

test term-deck-pairs {two lines a light, held then tracked, each pair printed, lit by a photocurrent} -body {
    set deck [model::term_deck /root header netlist 1.8 35 {1e-9 1e-8} {2e-8 3e-8}]
    regexp {vrd1 rd1_source 0 pwl\(([^)]*)\)} $deck -> points
    set trackedRise [expr {[model::tick [model::position 3 2 35]] + 2e-9}]
    list [regexp -all {meas tran column_rd1_} $deck] [regexp -all {echo "pair } $deck] \
        [expr {abs([lindex $points end-7] - $trackedRise) < 1e-15}] [regexp {iphoto 0 anode pwl\(0 0 } $deck] \
        [regexp {ranode|vanode} $deck]
} -result {4 2 1 1 0}

test term-deck-exposure {an exposure below 35 ticks fails} -body {
    model::term_deck /root header netlist 1.8 34 {1e-9} {2e-8}
} -returnCodes error -match glob -result {*no time before the flash}

test term-deck-garbled {a flash that is not a number fails} -body {
    model::term_deck /root header netlist 1.8 35 {1e-9} {2e-8x}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
