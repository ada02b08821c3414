namespace eval comparator {
    namespace export crossing integration_time decision_flip network offset_ramps offset
    variable decision_delay 40e-9
}

# CROSSING TIME
# First time after start where the values cross level in the given direction, interpolated.
proc comparator::crossing {times values level edge {start -1e99}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossing needs two equal lists of two or more points"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $previous_time >= $start} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$value < $level}]
            if {($edge eq "rise" && $below_before && !$below_now) ||
                ($edge eq "fall" && !$below_before && $below_now)} {
                if {$value == $previous_value} {
                    return $time
                }
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        } elseif {$edge ni {rise fall}} {
            error "edge must be rise or fall, not $edge"
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $edge crossing of $level"
}

# INTEGRATION TIME
# Rows are {time strobe drain_p drain_n}. T_int runs from the strobe's rise through vdd/2 until the
# mean of the pair's drains has fallen by threshold below vdd.
proc comparator::integration_time {rows vdd threshold} {
    set times {}
    set strobe {}
    set drains {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "integration rows need time, strobe and two drains: $row"
        }
        lassign $row time level drain_p drain_n
        lappend times $time
        lappend strobe $level
        lappend drains [expr {($drain_p + $drain_n) / 2.0}]
    }
    set start [crossing $times $strobe [expr {$vdd / 2.0}] rise]
    set end [crossing $times $drains [expr {$vdd - $threshold}] fall $start]
    return [expr {$end - $start}]
}

# DECISION FLIP
# Rows are {time strobe difference cmp}. Each strobe rise through vdd/2 takes the input difference at
# that instant and the decision delay later. For direction rise the difference must rise monotonically
# and the decisions change once, from 0 to 1; for fall, the reverse. The midpoint of the two
# differences around the change is returned.
proc comparator::decision_flip {rows vdd delay {direction rise}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set times {}
    set strobe {}
    set difference {}
    set decision {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "flip rows need time, strobe, difference and cmp: $row"
        }
        lassign $row time level diff out
        lappend times $time
        lappend strobe $level
        lappend difference $diff
        lappend decision $out
    }
    set half [expr {$vdd / 2.0}]
    set samples {}
    set start -1e99
    while {![catch {crossing $times $strobe $half rise $start} edge]} {
        set read [expr {$edge + $delay}]
        if {$read > [lindex $times end]} {
            break
        }
        lappend samples [list [value_at $times $difference $edge] [expr {[value_at $times $decision $read] > $half}]]
        set start [expr {$edge + 1e-12}]
    }
    if {[llength $samples] < 3} {
        error "fewer than three strobes in the record"
    }
    set changes 0
    set flip {}
    set previous {}
    foreach sample $samples {
        lassign $sample diff bit
        if {$previous ne {}} {
            lassign $previous diff0 bit0
            if {($direction eq "rise" && $diff < $diff0) || ($direction eq "fall" && $diff > $diff0)} {
                error "input difference does not $direction monotonically"
            }
            if {$bit != $bit0} {
                incr changes
                if {$bit0 == ($direction eq "fall")} {
                    set flip [expr {($diff0 + $diff) / 2.0}]
                }
            }
        }
        set previous $sample
    }
    if {$changes != 1 || $flip eq {}} {
        set expected [expr {$direction eq "rise" ? "from 0 to 1" : "from 1 to 0"}]
        error "decisions change $changes times, expected one change $expected"
    }
    return $flip
}

# LINEAR INTERPOLATION
proc comparator::value_at {times values time} {
    set previous_time {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previous_time eq {} || $t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    error "time $time is past the record"
}

# TEST NETWORK
# The OTA outputs are sources behind a res_high_po of about its closed-loop output resistance,
# loaded with their 0.5 pF, and reach the comparator through the crossbar, straight unless the
# caller drives pol and pol_b itself. Vsupply only reads the comparator's current.
proc comparator::network {vdd inputs strobe_source {polarity ""}} {
    if {$polarity eq ""} {
        set polarity "Vpol pol 0 0\nVpolb pol_b 0 $vdd"
    }
    return [string map [list @VDD $vdd @INPUTS $inputs @STROBE $strobe_source @POLARITY $polarity] {
Vdd vdd 0 @VDD
@INPUTS
@POLARITY
XRP outp_src outp 0 sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1
XRN outn_src outn 0 sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
XCB outp outn cinp cinn pol pol_b vdd 0 crossbar
@STROBE
Vsupply vdd vdd_cmp 0
XCMP cinp cinn strobe cmp vdd_cmp 0 comparator
XLOAD cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1
}]
}

# The strobe comes from a kit inv_2, as in the phase driver, at 10 MHz.
proc comparator::strobe_source {vdd} {
    return "Vs strobe_l 0 pulse($vdd 0 20n 1n 1n 49n 100n)\nXS strobe_l 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2"
}

proc comparator::deck {header netlist title body} {
    return "$title\n.include $header\n.include $netlist\n$body\n.end\n"
}

# OFFSET RAMP
# The input difference ramps from one value to another over the given number of strobes and the
# decision flip is returned in volts. The difference is read at the sources, because the comparator
# kicks its own inputs at every strobe edge.
proc comparator::ramp {folder header netlist vdd name from to strobes} {
    variable decision_delay
    set half [expr {$vdd / 2.0}]
    set start 0.2e-6
    set end [expr {$start + $strobes * 100e-9}]
    set low [expr {$half + $from / 2.0}]
    set high [expr {$half + $to / 2.0}]
    set low_n [expr {$half - $from / 2.0}]
    set high_n [expr {$half - $to / 2.0}]
    set inputs "Vp outp_src 0 pwl(0 $low $start $low $end $high)\nVn outn_src 0 pwl(0 $low_n $start $low_n $end $high_n)"
    set body [network $vdd $inputs [strobe_source $vdd]]

    # A 0.1 ns step is needed to follow the drains through the decision.
    append body "
.control
set num_threads=1
tran 0.1n $end 0 0.1n
let difference = v(outp_src) - v(outn_src)
wrdata [file join $folder $name.txt] v(strobe) difference v(cmp)
.endc"
    spice::run $folder $name [deck $header $netlist "* comparator offset ramp" $body]

    # The first strobe is dropped. Its inputs have not yet recovered from an earlier strobe's kick,
    # so at ss_cold it can decide differently from every later one.
    set rows {}
    foreach row [spice::table [file join $folder $name.txt]] {
        if {[lindex $row 0] >= 0.1e-6} {
            lappend rows $row
        }
    }
    set direction [expr {$to > $from ? "rise" : "fall"}]
    return [decision_flip $rows $vdd $decision_delay $direction]
}

# OFFSET
# A coarse rising ramp over +-20 mV finds the offset, then fine ramps upward and downward through it
# show whether the held decision leans on the next one. The netlist must hold the comparator, the
# crossbar and the kit inv_1 and inv_2. Returns {up down} in volts.
proc comparator::offset_ramps {folder header netlist vdd} {
    set coarse [ramp $folder $header $netlist $vdd offset_coarse -0.020 0.020 120]
    set up [ramp $folder $header $netlist $vdd offset_up [expr {$coarse - 0.0015}] [expr {$coarse + 0.0015}] 100]
    set down [ramp $folder $header $netlist $vdd offset_down [expr {$coarse + 0.0015}] [expr {$coarse - 0.0015}] 100]
    return [list $up $down]
}

# Offset of one sample in mV, the mean of the upward and downward fine ramps.
proc comparator::offset {folder header netlist vdd} {
    lassign [offset_ramps $folder $header $netlist $vdd] up down
    return [expr {($up + $down) / 2.0 * 1e3}]
}

# THRESHOLDS BY BISECTION
# Eight held input differences between -16 and +16 mV, three strobes each, reading the third
# decision so that the first strobe's missing kick plays no part. Both crossbar polarities run in
# one deck, so they share the sample's mismatch draw (alterparam and reset keep it). Returns the
# output difference V(outp) - V(outn) in mV at which the decision flips, straight and then crossed,
# each to within 0.13 mV. With the comparator's own offset alone the two are equal and opposite,
# and half their sum is the part that the mean of the two search codes does not cancel.
# A 0.25 ns maximum step halves the search's time against 0.1 ns. At ff_hot 5 of 60 thresholds
# came out one step (0.125 mV) apart between the two, in either direction.
proc comparator::offset_search {folder header netlist vdd} {
    set half [expr {$vdd / 2.0}]
    set inputs "Vp outp_src 0 dc {$half + vdiff/2}\nVn outn_src 0 dc {$half - vdiff/2}"
    set polarity "Vpol pol 0 dc {crossed*$vdd}\nVpolb pol_b 0 dc {(1-crossed)*$vdd}"
    set body ".param vdiff=0 crossed=0\n[network $vdd $inputs [strobe_source $vdd] $polarity]"
    append body "
.control
set num_threads=1
foreach crossed 0 1
  alterparam crossed = \$crossed
  set low = -0.016
  set high = 0.016
  repeat 8
    let middle = (\$low + \$high) / 2
    set trial = \"\$&middle\"
    alterparam vdiff = \$trial
    reset
    tran 0.1n 0.3u 0 0.25n
    let decision = v(cmp)\[length(v(cmp)) - 1\]
    let rising = decision gt $half
    if \$crossed = 1
      let rising = decision lt $half
    end
    if rising
      set high = \$trial
    else
      set low = \$trial
    end
  end
  let found = (\$low + \$high) / 2
  echo \"threshold_\$crossed = \$&found\"
end
.endc"
    set output [spice::run $folder offset_search [deck $header $netlist "* comparator thresholds in both polarities" $body]]
    set thresholds {}
    foreach crossed {0 1} {
        set threshold [expr {1e3 * [spice::figure $output threshold_$crossed]}]
        if {abs($threshold) > 15.8} {
            error "comparator threshold search ended at the edge of its span ($threshold mV, crossed $crossed)"
        }
        lappend thresholds $threshold
    }
    return $thresholds
}
