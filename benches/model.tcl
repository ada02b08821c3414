# Column model against the transistors, response from 10 pA to 100 nA and its smallest step

set root [pwd]
source [file join $root scripts spice.tcl]
source [file join $root scripts model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set celsius $env(SIGNOFF_TEMP)

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# SENSOR AND PIXEL
if {[catch {
    set deck "* satcol model, sensor and pixel\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append deck ".include [file join $root benches model_pixel.spice]\n.end\n"
    set output [spice::run $folder model_pixel $deck]
    set zeroOhm [spice::figure $output zero_ohm]

    # The law is fitted over the row's 10 pA to 100 nA. Over 1 pA to 1 uA, ngspice's gmin at the
    # low end and the kit's high-injection knee at the top bend the sweep by up to 3 mV.
    set rows [spice::table [file join $folder model_diode.txt]]
    set diode [model::diode_fit [spice::column $rows 0] [spice::column $rows 1] $celsius 1e-11 1e-7]

    set rows [spice::table [file join $folder model_follower.txt]]
    set followerAnode [spice::column $rows 0]
    set followerColumn [spice::column $rows 1]

    set capLevels {}
    set capValues {}
    set settledLevels {}
    set settledValues {}
    foreach line [split $output \n] {
        if {[regexp {^anode_cap (\S+) (\S+)\s*$} $line -> level farad]} {
            lappend capLevels $level
            lappend capValues $farad
        }
        if {[regexp {^settled_cap (\S+) (\S+)\s*$} $line -> level farad]} {
            lappend settledLevels $level
            lappend settledValues $farad
        }
    }
    model::pairs $capLevels $capValues "capacitance levels" capacitances 2
} message]} {
    fail $message
}

# SAMPLE-AND-HOLD AND DIFFERENCE AMPLIFIER
# Read lines in the dark and at 20 nA and 4.4 uA, about 0.5 V and 0.7 V of anode at tt, with the
# shortest exposure the logic allows. Both lights bring the anode to its open-circuit level well
# before RD1, so it stands still there. Each gives the column levels that RD1 and RD2 sample and the output they
# leave, so switch charge and the amplifier's closed-loop gain and offset are those of a read.
# The DC-equivalent network read 0.8% less gain than these reads, because its feedback and
# common-mode resistors load the OTA's outputs where C_F does not.
if {[catch {
    set output [spice::run $folder model_amplifier \
        [model::read_deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd 23 {0 20e-9 4.4e-6}]]
    set amplifierInput {}
    set amplifierOutput {}
    foreach row [model::lines $output 3] {
        lassign $row millivolts - - first second
        lappend amplifierInput [expr {$first - $second}]
        lappend amplifierOutput [expr {1e-3 * $millivolts}]
    }
    lassign [model::amplifier_table $amplifierInput $amplifierOutput] outputOffset amplifierInput amplifierShifted
} message]} {
    fail $message
}

# RD1 TERM
# The column's step at RD1 onto the precharged plate kicks the anode through the follower's gate,
# and a dim anode is still recovering when RD1 ends. Each light lights a pair of short lines, flashed
# to the level of a 1 ms exposure: a held line, whose RD1 starts from the precharge, then a tracked
# line, whose C1 starts RD1 at the held line's column. The term is the held line's column at the
# end of RD1 less the tracked line's, against the tracked line's anode there. The flashes are sized
# on the settled capacitance, because with the 1 MHz table they landed about 3% high.
set termCurrents {1e-11 1e-10 3e-10 1e-9 3e-9 1e-8 1e-7}
set termExposure 35
if {[catch {
    set law [model::anode_law $diode $celsius $settledLevels $settledValues]
    set flashes [model::flashes $law $termCurrents 1e-3]
    set output [spice::run $folder model_term [model::term_deck $root $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) $vdd $termExposure $termCurrents $flashes]]
    set termRows [model::term_reads $output [llength $termCurrents]]
    set termLevels {}
    set termValues {}
    foreach row $termRows {
        lassign $row term - level
        lappend termLevels $level
        lappend termValues $term
    }
    lassign [model::sorted_table $termLevels $termValues "RD1 term levels" "RD1 terms"] termTableLevels termTableValues
} message]} {
    fail $message
}

# PARAMETER FILE
set parameters [dict create \
    temperature_c $celsius \
    step_ns 100 \
    diode_is [dict get $diode saturation] \
    diode_n [dict get $diode emission] \
    zero_ohm $zeroOhm \
    output_offset_v $outputOffset]
set parameters [dict merge $parameters \
    [model::table_values anode_cap_v $capLevels] [model::table_values anode_cap_f $capValues] \
    [model::table_values follower_anode $followerAnode] [model::table_values follower_column $followerColumn] \
    [model::table_values amplifier_input $amplifierInput] [model::table_values amplifier_output $amplifierShifted] \
    [model::table_values rd1_term_anode $termTableLevels] [model::table_values rd1_term_v $termTableValues]]
dict set parameters anode_cap_count [llength $capLevels]
dict set parameters follower_count [llength $followerAnode]
dict set parameters amplifier_count [llength $amplifierInput]
dict set parameters rd1_term_count [llength $termTableLevels]
set handle [open [file join $folder model_parameters.txt] w]
puts -nonewline $handle [model::parameter_text $parameters]
close $handle

# MODEL
set agreementCurrents [model::decades 1e-11 1e-7 1]
set stepCurrents [model::decades 1e-12 1e-6 20]
set handle [open [file join $folder model_points.txt] w]
puts $handle [join [concat $agreementCurrents $stepCurrents] \n]
close $handle
set sources {}
foreach name {parameters photodiode read_chain response_tb} {
    lappend sources [file join $root model $name.sv]
}
if {[catch {
    exec iverilog -g2012 -o [file join $folder model_response] {*}$sources 2>@1
    set output [exec sh -c {cd "$1" && exec vvp -n model_response +parameters=model_parameters.txt +points=model_points.txt} sh $folder 2>@1]
    lassign [model::responses $output] modelCurrents modelResponses modelAnodes
} message]} {
    fail $message
}
set agreementCount [llength $agreementCurrents]
if {[llength $modelResponses] != $agreementCount + [llength $stepCurrents]} {
    fail "model gave [llength $modelResponses] responses for [expr {$agreementCount + [llength $stepCurrents]}] currents"
}
set modelAgreement [lrange $modelResponses 0 $agreementCount-1]
set modelAnodes [lrange $modelAnodes 0 $agreementCount-1]
set modelSteps [lrange $modelResponses $agreementCount end]

# TRANSISTORS
# Every point is one line of a single run, in rising order, so each line follows a darker one.
if {[catch {
    set output [spice::run $folder model_lines \
        [model::read_deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd 10000 $agreementCurrents]]
    set rows [model::lines $output $agreementCount]
} message]} {
    fail $message
}
set transistorResponses {}
foreach row $rows {
    lappend transistorResponses [lindex $row 0]
}

# TABLE
# Anode levels at the end of RD1 in volts, from the model and from the transistors
puts [format "%-12s %10s %12s %10s %12s %12s" current model_mv transistor_mv difference model_anode transistor_anode]
foreach current $agreementCurrents model $modelAgreement transistor $transistorResponses anode $modelAnodes row $rows {
    puts [format "%-12s %10.3f %12.3f %10.3f %12.5f %12.5f" $current $model $transistor \
        [expr {$model - $transistor}] $anode [lindex $row 1]]
}

# FIGURES
if {[catch {
    lassign [model::agreement $agreementCurrents $modelAgreement $transistorResponses] worst where
    set smallest [model::min_step $stepCurrents $modelSteps]
} message]} {
    fail $message
}
puts "diode_is_a = [format %.5g [dict get $diode saturation]]"
puts "diode_n = [format %.5f [dict get $diode emission]]"
puts "zero_ohm = [format %.1f $zeroOhm]"
puts "output_offset_mv = [format %.4f [expr {1e3 * $outputOffset}]]"
foreach input $amplifierInput output $amplifierShifted {
    puts "amplifier: [format %.5f $input] V in, [format %.5f $output] V out less the offset"
}
foreach current $termCurrents flash $flashes row $termRows {
    lassign $row value held level
    set target [model::exposure_level $law $current 1e-3]
    puts "rd1_term: [format %.3g $current] A, flash [format %.4g $flash] A, anode [format %.5f $level] V\
        (1 ms level [format %.5f $target] V), held line's anode [format %+.3f [expr {1e3 * ($held - $level)}]] mV,\
        term [format %.4f [expr {1e3 * $value}]] mV"
}
puts "worst_current_a = $where"
puts "agreement_mv = [format %.4f $worst]"
puts "min_step_mv = [format %.5f $smallest]"
