# Read lines, parameter fits and figures of the column model

namespace eval model {
    variable period 100e-9     ;# 10 MHz clock
    variable firstEdge 50e-9   ;# first rising clock edge
    variable lag 2e-9          ;# logic outputs move this long after an edge
    variable firstRelease 94   ;# tick of the first zero release
    variable flashTicks 4      ;# ticks of each flash
}

# INPUT CHECKS
proc model::numbers {name values} {
    if {![llength $values]} {
        error "$name is empty"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name holds a value that is not a number: $value"
        }
    }
}

proc model::pairs {first second firstName secondName minimum} {
    if {[llength $first] != [llength $second]} {
        error "$firstName and $secondName differ in length ([llength $first] and [llength $second])"
    }
    if {[llength $first] < $minimum} {
        error "$firstName needs at least $minimum points, got [llength $first]"
    }
    model::numbers $firstName $first
    model::numbers $secondName $second
}

# A table sorted by its keys, as {keys values}. Two equal keys fail.
proc model::sorted_table {keys values keyName valueName} {
    model::pairs $keys $values $keyName $valueName 2
    set pairs [lsort -real -index 0 [lmap key $keys value $values {list $key $value}]]
    set keys [lmap pair $pairs {lindex $pair 0}]
    for {set index 1} {$index < [llength $keys]} {incr index} {
        if {[lindex $keys $index] == [lindex $keys $index-1]} {
            error "$keyName has two entries at [lindex $keys $index]"
        }
    }
    return [list $keys [lmap pair $pairs {lindex $pair 1}]]
}

# TICK TIMES
proc model::tick {number} {
    variable period
    variable firstEdge
    return [expr {$firstEdge + $number * $period}]
}

# Tick of position number of the read cycle that ends exposure index. Line index is released at
# position 36 of the line before it, and its RD1 ends at position 17, exactly exposure ticks later.
proc model::position {index number exposure} {
    variable firstRelease
    return [expr {$firstRelease + $index * ($exposure + 19) + $exposure - 17 + $number}]
}

# LOGIC INPUT WAVES
# changes is a list of tick and level pairs in time order, starting from level start. Each edge
# leaves the tick after the logic's output delay and takes 1 ns, as the d_cosim bridge drives it.
proc model::logic_wave {vdd start changes} {
    variable lag
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    foreach {number next} $changes {
        if {$next == $level} {
            error "logic wave repeats level $next at tick $number"
        }
        set begin [expr {[model::tick $number] + $lag}]
        lappend points [format %.12g $begin] [expr {$level * $vdd}] \
            [format %.12g [expr {$begin + 1e-9}]] [expr {$next * $vdd}]
        set level $next
    }
    return $points
}

# CLOCK
# bursts is a list of first and last ticks. The CMFB refreshes only while rst is high, so the
# clock runs from the line start to the first edge after rst falls, where the latch clock gate
# closes, and stops through each exposure and amplify phase.
proc model::clock_wave {vdd bursts} {
    variable period
    set half [expr {$period / 2}]
    set points [list 0 0]
    foreach {first last} $bursts {
        for {set number $first} {$number <= $last} {incr number} {
            set rise [model::tick $number]
            set fall [expr {$rise + $half}]
            lappend points [format %.12g $rise] 0 [format %.12g [expr {$rise + 1e-9}]] $vdd \
                [format %.12g $fall] $vdd [format %.12g [expr {$fall + 1e-9}]] 0
        }
    }
    return $points
}

# LINE LEVELS
# Each line's photocurrent or anode drive is set at position 32 of the line before it, after
# RD2 and while zero still shorts the anode.
proc model::line_wave {values exposure} {
    variable lag
    model::numbers "line levels" $values
    set points [list 0 [lindex $values 0]]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set begin [expr {[model::tick [model::position [expr {$index - 1}] 32 $exposure]] + $lag}]
        lappend points [format %.12g $begin] [lindex $values $index-1] \
            [format %.12g [expr {$begin + 1e-9}]] [lindex $values $index]
    }
    return $points
}

# FLASHED LINES
# Each line's light is off from position 32 of the line before it, while zero still shorts the
# anode, until its flash. The flash adds to the photocurrent over the flashTicks ticks that end two
# ticks before the line starts. It therefore starts from a dark anode, and the column, which lags
# the anode by about 30 mV while it rises, has caught up before the line's first switch moves.
proc model::flash_wave {currents flashes exposure} {
    variable lag
    variable flashTicks
    model::pairs $currents $flashes currents flashes 1
    foreach flash $flashes {
        if {$flash < 0} {
            error "flash of $flash A is negative"
        }
    }
    set finish [expr {$exposure + 17}]
    set points {0 0}
    set current 0
    for {set index 0} {$index < [llength $currents]} {incr index} {
        if {$index > 0} {
            set begin [expr {[model::tick [model::position [expr {$index - 1}] 32 $exposure]] + $lag}]
            lappend points [format %.12g $begin] $current [format %.12g [expr {$begin + 1e-9}]] 0
        }
        set current [lindex $currents $index]
        set lit [format %.6g [expr {$current + [lindex $flashes $index]}]]
        set begin [expr {[model::tick [model::position [expr {$index - 1}] [expr {$finish - $flashTicks}] $exposure]] + $lag}]
        set end [expr {[model::tick [model::position [expr {$index - 1}] $finish $exposure]] + $lag}]
        lappend points [format %.12g $begin] 0 [format %.12g [expr {$begin + 1e-9}]] $lit \
            [format %.12g $end] $lit [format %.12g [expr {$end + 1e-9}]] $current
    }
    return $points
}

# READ PHASES
# Tick and level changes of the phase driver's logic inputs over a run of lines, and the clock's
# bursts of first and last ticks. The run starts as calibration does, 10 ticks sooner: a first
# precharge from power-up, then a dark read with zero held at tick 58 plus each position. Every line
# is of one kind:
#   read     the read cycle
#   held     the read cycle without its amplify phase, so C1 keeps the column of RD1
#   tracked  RD1 closed from position 2 in place of the precharge, so C1 follows the column into RD1
proc model::read_phases {exposure kinds} {
    variable firstRelease
    set count [llength $kinds]
    set zero [list $firstRelease 0]
    set pre {11 1 19 0 60 1 62 0}
    set rd1 {63 1 75 0}
    set rd2 {77 1 88 0}
    set top {89 0}
    set rst {90 0}
    set share {91 1}
    set shared 1
    set bursts {0 92}
    for {set index 0} {$index < $count} {incr index} {
        set kind [lindex $kinds $index]
        if {$kind ni {read held tracked}} {
            error "line kind $kind is not read, held or tracked"
        }
        lappend zero [model::position $index 18 $exposure] 1
        if {$index < $count - 1} {
            lappend zero [model::position $index 36 $exposure] 0
        }
        if {$kind eq "tracked"} {
            lappend rd1 [model::position $index 2 $exposure] 1 [model::position $index 17 $exposure] 0
        } else {
            lappend pre [model::position $index 2 $exposure] 1 [model::position $index 4 $exposure] 0
            lappend rd1 [model::position $index 5 $exposure] 1 [model::position $index 17 $exposure] 0
        }
        lappend rd2 [model::position $index 19 $exposure] 1 [model::position $index 30 $exposure] 0
        lappend top [model::position $index 3 $exposure] 1 [model::position $index 31 $exposure] 0
        lappend rst [model::position $index 1 $exposure] 1 [model::position $index 32 $exposure] 0
        if {$shared} {
            lappend share [model::position $index 0 $exposure] 0
        }
        set shared [expr {$kind ne "held"}]
        if {$shared} {
            lappend share [model::position $index 33 $exposure] 1
        }
        lappend bursts [model::position $index 0 $exposure] [model::position $index 33 $exposure]
    }
    return [dict create zero [list 1 $zero] rs {0 {50 1}} pre [list 0 $pre] rd1 [list 0 $rd1] \
        rd2 [list 0 $rd2] top [list 1 $top] rst [list 1 $rst] share [list 0 $share] clock $bursts]
}

# READ CIRCUIT
# Deck lines from the title to the loads: the pixel, column and readout in transistors, lit by a
# photocurrent into the kit diode, with the phase driver's logic inputs from phases and the DAC at
# code 16.
proc model::read_circuit {title root header netlist vdd phases light} {
    set lines {}
    lappend lines $title ".include $header" ".include $netlist"
    lappend lines ".include [file join $root spice readout.spice]"

    lappend lines "" "* SUPPLY AND BIAS"
    lappend lines "vsupply supply 0 pwl(0 0 1u $vdd)" "rsupply supply vdd 2" "cdecouple vdd 0 100p"
    lappend lines "ibias vdd ibias_source pwl(0 0 1u 2u)" "rbias ibias_source ibias 1k"

    lappend lines "" "* LOGIC INPUTS"
    foreach name {zero rs pre rd1 rd2 top rst share} {
        lassign [dict get $phases $name] start list
        lappend lines "v$name ${name}_source 0 pwl([join [model::logic_wave $vdd $start $list] { }])"
        lappend lines "r$name ${name}_source ${name}_l 1k"
    }
    lappend lines "vclock clock_source 0 pwl([join [model::clock_wave $vdd [dict get $phases clock]] { }])"
    lappend lines "rclock clock_source clk 100"
    foreach name {pol strobe d3 d2 d1 d0} {
        lappend lines "r$name ${name}_l 0 1k"
    }
    lappend lines "rd4 vdd d4_l 1k"

    lappend lines "" "* SENSOR"
    lappend lines "xsensor anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0"
    lappend lines "iphoto 0 anode pwl([join $light { }])"

    lappend lines "" "* PIXEL, READOUT AND PHASES"
    lappend lines "xpixel anode col zero zero_b rs_b 0 pixel"
    lappend lines "xreadout col outp outn cmp ibias vbn pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe"
    lappend lines "+ dac0 dac1 dac2 dac3 dac4 dac0_b dac1_b dac2_b dac3_b dac4_b ph1 ph1_b ph2 ph2_b vdd 0 readout"
    lappend lines "xphases clk zero_l rs_l pre_l rd1_l rd2_l top_l share_l rst_l pol_l strobe_l d4_l d3_l d2_l d1_l d0_l vbn"
    lappend lines "+ zero zero_b rs_b pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe"
    lappend lines "+ dac4 dac3 dac2 dac1 dac0 dac4_b dac3_b dac2_b dac1_b dac0_b ph1 ph1_b ph2 ph2_b vdd 0 phase_driver"

    lappend lines "" "* LOADS"
    lappend lines "ccolumn col 0 1p" "cloadp outp 0 0.5p" "cloadn outn 0 0.5p"
    return $lines
}

# TRANSISTOR READ LINES
# One read line for each photocurrent, after the dark read that places both bottom plates as
# calibration leaves them.
proc model::read_deck {root header netlist vdd exposure currents} {
    model::numbers currents $currents
    set count [llength $currents]
    if {$exposure < 23} {
        error "exposure of $exposure ticks leaves no valid output"
    }
    set lines [model::read_circuit "* satcol read lines at code 16" $root $header $netlist $vdd \
        [model::read_phases $exposure [lrepeat $count read]] [model::line_wave $currents $exposure]]

    # Outputs just before position 42 of each line, 8 ticks into the amplify phase. With the clock
    # stopped ngspice steps over the settled output, so the value is read at an instant.
    set stop [model::tick [model::position [expr {$count - 1}] 43 $exposure]]
    lappend lines "" ".options method=gear klu"
    lappend lines ".control" "save v(outp) v(outn) v(anode) v(col)"
    lappend lines "tran 10n [format %.12g $stop] 0 5u"
    for {set index 0} {$index < $count} {incr index} {
        set held [format %.12g [expr {[model::tick [model::position $index 42 $exposure]] - 5e-9}]]
        set rd1End [format %.12g [model::tick [model::position $index 17 $exposure]]]
        set rd2End [format %.12g [model::tick [model::position $index 30 $exposure]]]
        lappend lines "meas tran outp_$index find v(outp) at=$held"
        lappend lines "meas tran outn_$index find v(outn) at=$held"
        foreach {name node} {anode_rd1 anode column_rd1 col} {
            lappend lines "meas tran ${name}_$index find v($node) at=$rd1End"
        }
        foreach {name node} {anode_rd2 anode column_rd2 col} {
            lappend lines "meas tran ${name}_$index find v($node) at=$rd2End"
        }
        lappend lines "let output_mv = 1000*(outp_$index - outn_$index)"
        lappend lines "echo \"line $index \$&output_mv \$&anode_rd1_$index \$&anode_rd2_$index \$&column_rd1_$index \$&column_rd2_$index\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RD1 TERM READS
# Two lines for each light, both flashed: a held line, whose RD1 starts from the precharge, and a
# tracked line, whose C1 then starts from the held line's RD1 column. The run stops after the last
# RD1.
proc model::term_deck {root header netlist vdd exposure currents flashes} {
    model::pairs $currents $flashes currents flashes 1
    # The slow zero release takes about 12 ticks, and a flash that starts sooner drains through it.
    if {$exposure < 35} {
        error "exposure of $exposure ticks leaves the zero release no time before the flash"
    }
    set kinds {}
    set lights {}
    set lineFlashes {}
    foreach current $currents flash $flashes {
        lappend kinds held tracked
        lappend lights $current $current
        lappend lineFlashes $flash $flash
    }
    set count [llength $kinds]
    set lines [model::read_circuit "* satcol RD1 term, line pairs at code 16" $root $header $netlist $vdd \
        [model::read_phases $exposure $kinds] [model::flash_wave $lights $lineFlashes $exposure]]

    set stop [model::tick [model::position [expr {$count - 1}] 18 $exposure]]
    lappend lines "" ".options method=gear klu"
    lappend lines ".control" "save v(anode) v(col)"
    lappend lines "tran 10n [format %.12g $stop] 0 5u"
    for {set index 0} {$index < $count} {incr index} {
        set rd1End [format %.12g [model::tick [model::position $index 17 $exposure]]]
        lappend lines "meas tran anode_rd1_$index find v(anode) at=$rd1End"
        lappend lines "meas tran column_rd1_$index find v(col) at=$rd1End"
    }
    for {set pair 0} {$pair < $count / 2} {incr pair} {
        set held [expr {2 * $pair}]
        set tracked [expr {$held + 1}]
        lappend lines "let term_$pair = column_rd1_$held - column_rd1_$tracked"
        lappend lines "echo \"pair $pair \$&term_$pair \$&anode_rd1_$held \$&anode_rd1_$tracked\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# LINES READ
# ngspice prints "prefix index" and the rest of fields for each line, and every index below count
# must be there. The rows return in index order.
proc model::indexed {output prefix fields count name} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![string match "$prefix *" $line]} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $fields} {
            error "garbled $name: $line"
        }
        model::numbers $name [lrange $values 1 end]
        dict set found [lindex $values 1] [lrange $values 2 end]
    }
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $found $index]} {
            error "$name $index missing"
        }
        lappend rows [dict get $found $index]
    }
    return $rows
}

# "line index millivolts anode_rd1 anode_rd2 column_rd1 column_rd2"
proc model::lines {output count} {
    return [model::indexed $output line 7 $count "transistor line"]
}

# "pair index term anode_held anode_tracked": the held line's column at the end of RD1 less the
# tracked line's, and both anodes there
proc model::term_reads {output count} {
    return [model::indexed $output pair 5 $count "term pair"]
}

# DIODE LAW
# Least squares of ln I against V over the points from low to high amperes, so the law
# I = I_s (exp(V / (n V_T)) - 1) gives I_s and n at the temperature of the sweep.
proc model::diode_fit {voltages currents celsius low high} {
    model::pairs $voltages $currents voltages currents 3
    model::numbers temperature [list $celsius]
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set count 0
    set sumV 0.0
    set sumL 0.0
    set sumVV 0.0
    set sumVL 0.0
    foreach volts $voltages amperes $currents {
        if {$amperes < $low || $amperes > $high} continue
        set logarithm [expr {log($amperes)}]
        incr count
        set sumV [expr {$sumV + $volts}]
        set sumL [expr {$sumL + $logarithm}]
        set sumVV [expr {$sumVV + $volts * $volts}]
        set sumVL [expr {$sumVL + $volts * $logarithm}]
    }
    if {$count < 3} {
        error "diode sweep has $count points between $low and $high A, 3 needed"
    }
    set spread [expr {$count * $sumVV - $sumV * $sumV}]
    if {$spread <= 0} {
        error "diode sweep points share one voltage"
    }
    set slope [expr {($count * $sumVL - $sumV * $sumL) / $spread}]
    if {$slope <= 0} {
        error "diode current falls with voltage"
    }
    set intercept [expr {($sumL - $slope * $sumV) / $count}]
    return [dict create saturation [expr {exp($intercept)}] emission [expr {1.0 / ($slope * $thermal)}]]
}

# ANODE LAW
# The diode fit and the anode's capacitance table as the photodiode model takes them:
# I_d = I_s (exp(V / n V_T) - 1), and C(V) linear between entries and along the end segments.
proc model::anode_law {diode celsius levels capacitances} {
    foreach key {saturation emission} {
        if {![dict exists $diode $key]} {
            error "diode law has no $key"
        }
    }
    set saturation [dict get $diode saturation]
    set emission [dict get $diode emission]
    model::numbers "diode law" [list $saturation $emission $celsius]
    if {$saturation <= 0 || $emission <= 0} {
        error "diode law needs a positive saturation current and emission"
    }
    lassign [model::sorted_table $levels $capacitances "capacitance levels" capacitances] levels capacitances
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    return [dict create saturation $saturation slope [expr {1.0 / ($emission * $thermal)}] \
        levels $levels capacitances $capacitances]
}

proc model::diode_current {law volts} {
    return [expr {[dict get $law saturation] * (exp($volts * [dict get $law slope]) - 1)}]
}

proc model::capacitance {law volts} {
    set levels [dict get $law levels]
    set capacitances [dict get $law capacitances]
    set segment 0
    while {$segment < [llength $levels] - 2 && $volts > [lindex $levels $segment+1]} {
        incr segment
    }
    lassign [lrange $levels $segment $segment+1] v0 v1
    lassign [lrange $capacitances $segment $segment+1] c0 c1
    return [expr {$c0 + ($c1 - $c0) * ($volts - $v0) / ($v1 - $v0)}]
}

# LEVEL AFTER AN EXPOSURE
# The level that a photocurrent takes the anode to from 0 V in seconds. The anode is walked up in
# steps of 0.5 mV, cut to a quarter of the way to the open-circuit level near it, each taking
# C dV / (I - I_d) at its midpoint.
proc model::exposure_level {law current seconds} {
    model::numbers exposure [list $current $seconds]
    if {$current < 0 || $seconds < 0} {
        error "exposure of $current A for $seconds s is negative"
    }
    if {$current == 0} {
        return 0.0
    }
    set open [expr {log(1 + $current / [dict get $law saturation]) / [dict get $law slope]}]
    set volts 0.0
    set elapsed 0.0
    while {1} {
        set step [expr {min(5e-4, 0.25 * ($open - $volts))}]
        if {$step < 1e-8} {
            return $volts
        }
        set middle [expr {$volts + 0.5 * $step}]
        set time [expr {[model::capacitance $law $middle] * $step / ($current - [model::diode_current $law $middle])}]
        if {$elapsed + $time >= $seconds} {
            return [expr {$volts + $step * ($seconds - $elapsed) / $time}]
        }
        set elapsed [expr {$elapsed + $time}]
        set volts [expr {$volts + $step}]
    }
}

# Seconds that a constant current takes to charge the anode from start to level, by the midpoint
# rule in 200 steps, or Inf where the diode's own current reaches it first.
proc model::charge_time {law current start level} {
    if {$current <= [model::diode_current $law $level]} {
        return Inf
    }
    set step [expr {($level - $start) / 200.0}]
    set time 0.0
    for {set index 0} {$index < 200} {incr index} {
        set middle [expr {$start + ($index + 0.5) * $step}]
        set time [expr {$time + [model::capacitance $law $middle] * $step / ($current - [model::diode_current $law $middle])}]
    }
    return $time
}

# FLASH
# The current to add to a photocurrent so that it charges the anode from start to level in
# seconds, by bisection on the charge time. A photocurrent that gets there alone needs none.
proc model::flash_current {law current start level seconds} {
    model::numbers flash [list $current $start $level $seconds]
    if {$seconds <= 0} {
        error "flash of $seconds s is empty"
    }
    if {$level <= $start || [model::charge_time $law $current $start $level] <= $seconds} {
        return 0.0
    }
    set low 0.0
    set high [expr {[model::capacitance $law $level] * ($level - $start) / $seconds + [model::diode_current $law $level]}]
    while {[model::charge_time $law [expr {$current + $high}] $start $level] > $seconds} {
        set high [expr {2 * $high}]
    }
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[model::charge_time $law [expr {$current + $middle}] $start $level] > $seconds} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Flashes that take each photocurrent's anode from 0 V to where seconds of it would.
proc model::flashes {law currents seconds} {
    variable period
    variable flashTicks
    model::numbers currents $currents
    set flashes {}
    foreach current $currents {
        set level [model::exposure_level $law $current $seconds]
        lappend flashes [model::flash_current $law $current 0.0 $level [expr {$flashTicks * $period}]]
    }
    return $flashes
}

# AMPLIFIER TABLE
# inputs are column differences in volts (RD1 minus RD2) and outputs the differential outputs
# they give. The pairs are sorted by input, and two equal inputs fail. The output at zero input,
# found along the segment that holds zero or the nearest end segment, is the offset, and the
# table returns without it as {offset inputs outputs}.
proc model::amplifier_table {inputs outputs} {
    model::pairs $inputs $outputs inputs outputs 2
    set pairs [lsort -real -index 0 [lmap input $inputs output $outputs {list $input $output}]]
    set inputs [lmap pair $pairs {lindex $pair 0}]
    set outputs [lmap pair $pairs {lindex $pair 1}]
    for {set index 1} {$index < [llength $inputs]} {incr index} {
        if {[lindex $inputs $index] == [lindex $inputs $index-1]} {
            error "amplifier table has two points at input [lindex $inputs $index]"
        }
    }
    set segment 0
    while {$segment < [llength $inputs] - 2 && [lindex $inputs $segment+1] < 0} {
        incr segment
    }
    lassign [lrange $inputs $segment $segment+1] x0 x1
    lassign [lrange $outputs $segment $segment+1] y0 y1
    set offset [expr {$y0 - $x0 * ($y1 - $y0) / ($x1 - $x0)}]
    set shifted {}
    foreach output $outputs {
        lappend shifted [expr {$output - $offset}]
    }
    return [list $offset $inputs $shifted]
}

# PARAMETER FILE
# One "name value" line each, as the model's parameter package reads them. A table entry is
# named name_index.
proc model::parameter_text {values} {
    set lines {}
    dict for {name value} $values {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "parameter name $name is not a plain identifier"
        }
        model::numbers $name [list $value]
        lappend lines "$name [format %.10g $value]"
    }
    return [join $lines \n]\n
}

proc model::table_values {name values} {
    model::numbers $name $values
    set entries [dict create]
    set index 0
    foreach value $values {
        dict set entries ${name}_$index $value
        incr index
    }
    return $entries
}

# MODEL RESPONSES
# The testbench prints "response current millivolts anode_rd1 anode_rd2" for each point, and
# the currents, responses and RD1 anode levels return as three lists.
proc model::responses {output} {
    set currents {}
    set millivolts {}
    set anodes {}
    foreach line [split $output \n] {
        if {![string match "response *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "garbled model line: $line"
        }
        lassign $fields - current response anode
        model::numbers "model line" [lrange $fields 1 end]
        lappend currents $current
        lappend millivolts $response
        lappend anodes $anode
    }
    if {![llength $currents]} {
        error "model printed no response"
    }
    return [list $currents $millivolts $anodes]
}

# AGREEMENT
# The largest |model - transistors| over the points, with the current where it occurs.
proc model::agreement {currents model transistors} {
    model::pairs $model $transistors model transistors 1
    model::pairs $currents $model currents model 1
    set worst -1
    set where {}
    foreach current $currents first $model second $transistors {
        set gap [expr {abs($first - $second)}]
        if {$gap > $worst} {
            set worst $gap
            set where $current
        }
    }
    return [list $worst $where]
}

# SMALLEST STEP
# The smallest rise between neighbouring points of a response over ascending currents. A
# response that falls anywhere gives a negative step.
proc model::min_step {currents responses} {
    model::pairs $currents $responses currents responses 2
    set smallest Inf
    for {set index 1} {$index < [llength $currents]} {incr index} {
        if {[lindex $currents $index] <= [lindex $currents $index-1]} {
            error "currents do not ascend at point $index"
        }
        set step [expr {[lindex $responses $index] - [lindex $responses $index-1]}]
        if {$step < $smallest} {
            set smallest $step
        }
    }
    return $smallest
}

# POINT GRID
# count points a decade from first to last amperes, both included.
proc model::decades {first last count} {
    model::numbers grid [list $first $last $count]
    if {$first <= 0 || $last <= $first || $count < 1} {
        error "grid from $first to $last with $count a decade is empty"
    }
    set steps [expr {round($count * log10($last / $first))}]
    set points {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend points [format %.6g [expr {$first * pow(10.0, double($index) / $count)}]]
    }
    return $points
}
