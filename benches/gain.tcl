# Gain from anode to differential output, read cycles at anode 0 to 0.45 V in 50 mV steps

set root [pwd]
foreach script {spice waveform column reads measure} {
    source [file join $root scripts $script.tcl]
}

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
if {[catch {column::compiled_logic $root} logic]} {
    puts stderr "gain: $logic"
    exit 1
}

# ANODE LEVELS
# Level k is applied at position 20 of the line before its exposure, while zero still shorts the
# anode, so it has the whole exposure to settle through the 10 MOhm source.
set levels {0 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45}
set drive [list 0 0]
for {set index 1} {$index < [llength $levels]} {incr index} {
    set instant [column::tick [expr {[column::line_start [expr {$index - 1}]] + 20}]]
    lappend drive [expr {$instant - 1e-9}] [lindex $drive end] $instant [lindex $levels $index]
}
set stop [expr {[column::tick [column::line_start [llength $levels]]] + 0.1e-6}]

set vectors {v(outp) v(outn) v(done) v(anode) v(xdut.rd1) v(xdut.rd2) v(xdut.share)}
set deck [column::deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $logic $vdd $drive $stop $vectors]
if {[catch {column::simulate $folder gain $deck $vectors} waves]} {
    puts stderr "gain: $waves"
    exit 1
}
set times [dict get $waves time]

# READS
if {[catch {reads::after_done $waves $vdd [llength $levels]} found]} {
    puts stderr "gain: $found"
    exit 1
}

set swings {}
set outputs {}
foreach read [lrange $found 0 [llength $levels]-1] level $levels {
    set exposed [waveform::at $times [dict get $waves v(anode)] [dict get $read rd1]]
    set dark [waveform::at $times [dict get $waves v(anode)] [dict get $read rd2]]
    set output [reads::held $waves $read]
    lappend swings [expr {$exposed - $dark}]
    lappend outputs $output
    puts "level [format %.2f $level] V: anode [format %.4f $exposed] V at RD1, [format %.5f $dark] V at RD2, output [format %.5f $output] V"
}

foreach step [measure::step_gains $swings $outputs] {
    puts "gain = [format %.4f $step]"
}
