# Read cycles found in a whole-column transient: sampling instants and held outputs

namespace eval reads {}

# FIRST EDGE AFTER AN INSTANT
proc reads::next_edge {edges after} {
    foreach edge $edges {
        if {$edge > $after} {
            return $edge
        }
    }
    error "no edge after $after"
}

# READS AFTER DONE
# Each read is a dictionary: rd1 and rd2 are the instants the two samples are taken (their switches
# open), and hold_end is when the bottom-plate short opens for the next line, which ends the held
# output. Only reads whose held output ends inside the waveform are returned.
proc reads::find {waves vdd after} {
    set times [dict get $waves time]
    set half [expr {0.5 * $vdd}]
    set rd1Falls [waveform::crossings $times [dict get $waves v(xdut.rd1)] $half fall]
    set rd2Falls [waveform::crossings $times [dict get $waves v(xdut.rd2)] $half fall]
    set shareRises [waveform::crossings $times [dict get $waves v(xdut.share)] $half rise]
    set shareFalls [waveform::crossings $times [dict get $waves v(xdut.share)] $half fall]
    set found {}
    foreach rd1 $rd1Falls {
        if {$rd1 <= $after} continue
        if {[catch {
            set rd2 [reads::next_edge $rd2Falls $rd1]
            set amplify [reads::next_edge $shareRises $rd2]
            set holdEnd [reads::next_edge $shareFalls $amplify]
        }]} break
        lappend found [dict create rd1 $rd1 rd2 $rd2 amplify $amplify hold_end $holdEnd]
    }
    return $found
}

# READS AFTER CALIBRATION
# The first count complete reads after done rises; fewer, or no done at all, fail.
proc reads::after_done {waves vdd count} {
    set done [lindex [waveform::crossings [dict get $waves time] [dict get $waves v(done)] [expr {0.5 * $vdd}] rise] 0]
    if {$done eq {}} {
        error "done never rose"
    }
    set found [reads::find $waves $vdd $done]
    if {[llength $found] < $count} {
        error "[llength $found] complete reads after done, $count needed"
    }
    return [lrange $found 0 [expr {$count - 1}]]
}

# HELD OUTPUT
# Differential output in volts, averaged over the last 100 ns before the hold ends.
proc reads::held {waves read} {
    set times [dict get $waves time]
    set to [expr {[dict get $read hold_end] - 5e-9}]
    set from [expr {$to - 100e-9}]
    set positive [waveform::average $times [dict get $waves v(outp)] $from $to]
    set negative [waveform::average $times [dict get $waves v(outn)] $from $to]
    return [expr {$positive - $negative}]
}
