# The whole satcol column in a transient: supply ramp, bias, clock, reset, sensor and loads

namespace eval column {
    variable period 100e-9     ;# 10 MHz clock
    variable firstEdge 50e-9   ;# first rising clock edge
    variable release 2e-6      ;# reset released, 1 us after the supply ramp
    variable ramp 1e-6         ;# supply ramp
    variable doneTick 196      ;# done rises, as the logic's calibration table gives
    variable lineTicks 49      ;# EXPOSURE of the short build plus 19
}

# COMPILED LOGIC
# The short build that every whole-column bench runs in d_cosim; make builds it.
proc column::compiled_logic {root} {
    set logic [file join $root build rtl satcol_short]
    if {![file exists $logic]} {
        error "compiled logic $logic missing, run make"
    }
    return $logic
}

# TICK TIMES
# Tick 0 is the first rising edge that samples rst_n high, as the logic counts it.
proc column::tick {number} {
    variable period
    variable firstEdge
    variable release
    set edges [expr {ceil(($release - $firstEdge) / $period)}]
    return [expr {$firstEdge + ($edges + $number) * $period}]
}

# LINE STARTS
# Read cycle number index begins at this tick (its position 0, where the previous hold ends).
# The first exposure starts one tick after done, at position 36 of the cycle before read 0.
proc column::line_start {index} {
    variable doneTick
    variable lineTicks
    return [expr {$doneTick + 1 - 36 + $lineTicks * ($index + 1)}]
}

# DECK
# logic is the compiled RTL for d_cosim, or "none" for a bench that brings its own satcol_control.
# The sensor is the kit diode in the dark, and the lit read cycles are the plain decks'.
proc column::deck {root header netlist logic vdd stop vectors} {
    variable ramp
    variable release
    variable period
    variable firstEdge

    set half [expr {$period / 2}]
    set high [expr {$half - 1e-9}]
    set lines {}
    lappend lines "* satcol column"
    lappend lines ".include $header" ".include $netlist"
    lappend lines ".include [file join $root spice readout.spice]" ".include [file join $root spice satcol.spice]"
    if {$logic ne "none"} {
        lappend lines ".include [file join $root spice control_cosim.spice]"
        lappend lines ".model satcol_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\]"
    }

    lappend lines "" "* SUPPLY AND BIAS"
    lappend lines "vsupply supply 0 pwl(0 0 $ramp $vdd)"
    lappend lines "rsupply supply vdd 2"
    lappend lines "cdecouple vdd 0 100p"
    lappend lines "ibias vdd ibias_source pwl(0 0 $ramp 2u)"
    lappend lines "rbias ibias_source ibias 1k"

    lappend lines "" "* CLOCK AND RESET"
    lappend lines "vclock clock_source 0 pulse(0 $vdd $firstEdge 1n 1n $high $period)"
    lappend lines "rclock clock_source clk 100"
    lappend lines "vreset reset_source 0 pwl(0 0 $release 0 [expr {$release + 1e-9}] $vdd)"
    lappend lines "rreset reset_source rst_n 100"

    lappend lines "" "* SENSOR"
    lappend lines "* rs_int=0 because the kit diode's internal series resistance leaves its junction without charge in a transient."
    lappend lines "xsensor anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0"

    lappend lines "" "* LOADS"
    lappend lines "ccolumn col 0 1p"
    lappend lines "cloadp outp 0 0.5p"
    lappend lines "cloadn outn 0 0.5p"
    lappend lines "xdut anode col clk ibias rst_n outp outn trim4 trim3 trim2 trim1 trim0 done vdd 0 satcol"

    # A 10 ns maximum step took the startup run at tt from 5.2 to 4.3 minutes against 2 ns (both on
    # a busy machine), and moved its dark read and read gap by 0.006 mV.
    lappend lines "" ".options method=gear klu"
    lappend lines ".control" "save [join $vectors { }]" "tran 2n $stop 0 10n"
    lappend lines "wrdata column.txt [join $vectors { }]" ".endc" ".end"
    return [join $lines \n]
}

# RUN AND READ
# Returns a dictionary of waveforms keyed by vector name, with the times under "time".
proc column::simulate {folder name deck vectors} {
    spice::run $folder $name $deck
    set rows [spice::table [file join $folder column.txt]]
    set waves [dict create time [spice::column $rows 0]]
    set index 1
    foreach vector $vectors {
        dict set waves $vector [spice::column $rows $index]
        incr index
    }
    return $waves
}
