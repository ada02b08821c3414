# Whole column with the full 1 ms exposure: the calibration read held over a line, then one read

set root [pwd]
foreach script {spice column} {
    source [file join $root scripts $script.tcl]
}

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set logic [file join $root build rtl satcol_cosim]
if {![file exists $logic]} {
    puts stderr "full_exposure: compiled logic $logic missing, run make"
    exit 1
}

# LINE TIMES
# The default build reads a line every EXPOSURE + 19 ticks. After done the calibration's dark read
# stays on the outputs through the whole first exposure, so its droop is the hold over a full line.
# Read 0 then comes after the full 1 ms exposure, lit at 1 nA, or dark at ff_hot, where leakage on
# the floating anode is largest.
set exposure 10000
set column::lineTicks [expr {$exposure + 19}]
set photocurrent [expr {$env(SIGNOFF_CORNER) eq "ff_hot" ? 0 : 1e-9}]
set first [column::line_start 0]
proc at {tick} {
    return [format %.9g [column::tick $tick]]
}
set stop [at [expr {$first + 43}]]

# DECK
# Only the instants below are measured, because a waveform file of 10,000 ticks would be far
# larger than the figures need.
set vectors {v(outp) v(outn) v(done) v(anode)}
set deck [column::deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $logic $vdd $stop $vectors]
set light "iphoto 0 anode $photocurrent"
set deck [string map [list "\n* LOADS" "$light\n\n* LOADS"] $deck]

proc window {name tick} {
    set from [expr {[column::tick $tick] + 10e-9}]
    set to [expr {[column::tick [expr {$tick + 1}]] - 5e-9}]
    return "meas tran $name avg out_difference from=[format %.9g $from] to=[format %.9g $to]"
}
set held [expr {$column::doneTick + 8}]
set measures {"let out_difference = v(outp) - v(outn)"}
lappend measures "meas tran done_time when v(done)=[expr {$vdd / 2}] rise=1"
lappend measures [window held_start $held]
lappend measures [window held_end [expr {$first - 1}]]
lappend measures [window read_output [expr {$first + 41}]]
lappend measures "meas tran anode_exposed find v(anode) at=[at [expr {$first + 17}]]"
lappend measures "meas tran anode_dark find v(anode) at=[at [expr {$first + 30}]]"
foreach node {xp xn} {
    lappend measures "meas tran ${node}_start find v(xdut.xreadout.$node) at=[at $held]"
    lappend measures "meas tran ${node}_end find v(xdut.xreadout.$node) at=[at [expr {$first - 1}]]"
}
set names {done_time held_start held_end read_output anode_exposed anode_dark xp_start xp_end xn_start xn_end}
foreach name $names {
    lappend measures "echo \"$name = \$&$name\""
}
# A 50 ns maximum step, just above the 48 ns between clock edges, saves about six time points a
# quiet tick against the column deck's 10 ns, and left the short build's figures within 0.014 mV.
if {![string match "*\ntran 2n $stop 0 10n\n*" $deck]} {
    puts stderr "full_exposure: the column deck no longer has the transient line this bench changes"
    exit 1
}
set deck [string map [list "tran 2n $stop 0 10n" "tran 10n $stop 0 50n"] $deck]
set saved "save v(outp) v(outn) v(done) v(anode) v(xdut.xreadout.xp) v(xdut.xreadout.xn)"
set deck [regsub {save [^\n]*} $deck $saved]
regexp {wrdata [^\n]*} $deck written
set deck [string map [list $written [join $measures \n]] $deck]

# RUN
if {[catch {spice::run $folder full_exposure $deck} output]} {
    puts stderr "full_exposure: $output"
    exit 1
}
if {[catch {
    foreach name $names {
        set value($name) [spice::figure $output $name]
    }
} message]} {
    puts stderr "full_exposure: $message"
    exit 1
}

# Done must rise on the tick the logic's table gives, or every window above is misplaced
set expected [column::tick $column::doneTick]
if {abs($value(done_time) - $expected) > 60e-9} {
    puts stderr "full_exposure: done rose at $value(done_time) s, expected near $expected s"
    exit 1
}

# FIGURES
puts "photocurrent_na = [format %.3f [expr {1e9 * $photocurrent}]]"
puts "held_start_mv = [format %.4f [expr {1000 * $value(held_start)}]]"
puts "held_end_mv = [format %.4f [expr {1000 * $value(held_end)}]]"
puts "droop_mv = [format %.4f [expr {1000 * ($value(held_end) - $value(held_start))}]]"
puts "xp_drift_mv = [format %.3f [expr {1000 * ($value(xp_end) - $value(xp_start))}]]"
puts "xn_drift_mv = [format %.3f [expr {1000 * ($value(xn_end) - $value(xn_start))}]]"
puts "anode_exposed_v = [format %.5f $value(anode_exposed)]"
puts "anode_dark_v = [format %.5f $value(anode_dark)]"
puts "read_output_mv = [format %.3f [expr {1000 * $value(read_output)}]]"
puts "read_minus_held_mv = [format %.3f [expr {1000 * ($value(read_output) - $value(held_start))}]]"
