# Read-cycle settling from a bright previous line and from a dark one, against steady lines

set root [pwd]
foreach script {spice waveform column reads measure} {
    source [file join $root scripts $script.tcl]
}

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
if {[catch {column::compiled_logic $root} logic]} {
    puts stderr "settling: $logic"
    exit 1
}

# LINES
# dark, dark, bright, bright, dark: the second line of each pair is the reference for the change into it.
# The light changes at position 30, after the line's RD2 and while zero still shorts the anode,
# because the photocurrent through the zeroing switch shows in the dark sample.
set bright 0.45
set levels [list 0 0 $bright $bright 0]
set drive [list 0 0]
for {set index 1} {$index < [llength $levels]} {incr index} {
    set instant [column::tick [expr {[column::line_start [expr {$index - 1}]] + 30}]]
    lappend drive [expr {$instant - 1e-9}] [lindex $drive end] $instant [lindex $levels $index]
}
set stop [expr {[column::tick [column::line_start [llength $levels]]] + 0.1e-6}]

set vectors {v(outp) v(outn) v(done) v(anode) v(xdut.rd1) v(xdut.rd2) v(xdut.share) v(xdut.xreadout.vcmi)}
set deck [column::deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $logic $vdd $drive $stop $vectors]
if {[catch {column::simulate $folder settling $deck $vectors} waves]} {
    puts stderr "settling: $waves"
    exit 1
}
set times [dict get $waves time]
set difference {}
foreach positive [dict get $waves v(outp)] negative [dict get $waves v(outn)] {
    lappend difference [expr {$positive - $negative}]
}

if {[catch {reads::after_done $waves $vdd [llength $levels]} found]} {
    puts stderr "settling: $found"
    exit 1
}

# SETTLING OF EACH CHANGE
# The read cycle starts when the previous line's hold ends; the output must stay within 0.5 mV
# of the steady line's held value from the settle time until its own hold ends.
set failed 0
foreach {name changed steady} {bright_after_dark 2 3 dark_after_bright 4 1} {
    set read [lindex $found $changed]
    set start [dict get [lindex $found $changed-1] hold_end]
    set end [expr {[dict get $read hold_end] - 5e-9}]
    set reference [reads::held $waves [lindex $found $steady]]
    set error [expr {1e3 * abs([reads::held $waves $read] - $reference)}]
    puts "${name}_error_mv = [format %.4f $error]"

    set windowTimes {}
    set windowValues {}
    foreach time $times value $difference {
        if {$time >= $start && $time <= $end} {
            lappend windowTimes $time
            lappend windowValues $value
        }
    }
    if {[catch {measure::settle_time $windowTimes $windowValues $reference 0.5e-3 $start} settled]} {
        puts stderr "settling: $name never settles within 0.5 mV of the steady line ($settled)"
        set failed 1
        continue
    }
    puts "settle_time_us = [format %.4f [expr {1e6 * ($settled - $start)}]]"
}

# V_CMI AT THE SAMPLING INSTANTS
foreach {name index} {steady_dark 1 after_bright 4} {
    set read [lindex $found $index]
    foreach edge {rd1 rd2} {
        set value [waveform::at $times [dict get $waves v(xdut.xreadout.vcmi)] [dict get $read $edge]]
        puts "vcmi_${edge}_${name}_v = [format %.5f $value]"
    }
}
exit $failed
