# Supply current of the whole column with the routed logic in kit cells

set root [pwd]
foreach script {spice waveform column flow} {
    source [file join $root scripts $script.tcl]
}

proc fail {message} {
    puts stderr "supply: $message"
    exit 1
}

proc first_after {times values threshold direction after} {
    foreach time [waveform::crossings $times $values $threshold $direction] {
        if {$time > $after} {
            return $time
        }
    }
    return {}
}

proc microamps {value} {
    return [format %.3f [expr {1e6 * $value}]]
}

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# ROUTED LOGIC
# make builds the netlist from the RTL through the flow, with the full exposure of 10,000 ticks.
set routed [file join $root build flow satcol_ctrl.spice]
if {![file exists $routed]} {
    fail "routed logic $routed missing, run make"
}
set missing {}
set defined [flow::defined_cells [flow::read_file $env(SIGNOFF_NETLIST)]]
foreach cell [flow::called_cells [flow::read_file $routed]] {
    if {$cell ni $defined} {
        lappend missing $cell
    }
}
if {[llength $missing]} {
    fail "kit cells of the routed logic missing from the bench's cells: [join $missing {, }]"
}

# WINDOWS
# A transistor run cannot reach the end of a 10,019-tick line, so the line is put together from
# two windows. The calibration's dark read, from rs rising to share rising, switches the same
# nets as a line's 37-tick read cycle (rs, pre, rd1, rd2, top, rst, share, the CMFB clock and the
# counter) and stands for it. The first 20 ticks after done, zero release included, stand for the
# rest of the line, where only the position counter moves. The counter's upper bits, which toggle
# once in many ticks, and the read cycle's zero edges and top rise are not simulated.
set readTicks 37                ;# positions 0 to 36
set lineTicks 10019             ;# EXPOSURE plus 19
set exposureTicks 20
set period $column::period

# DECK
set vectors {i(vsupply) i(v.xdut.xlogic.vlogic) v(done) v(rst_n) v(xdut.rs_b) v(xdut.share)}
set stop [expr {[column::tick $column::doneTick] + ($exposureTicks + 2) * $period}]
set deck [column::deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) none $vdd $stop $vectors]
# The charge tolerance is set to 1 fC, below the kit cells' node charge, because at the default of
# 10 fC ngspice took a clock edge through the whole tree and the registers in one time step, and the
# tick counter slipped. At 1 fC the logic's delays come within 0.01 ns of those at 0.1 fC, in half
# the time.
set satcol ".include [file join $root spice satcol.spice]"
set count 0
set lines {}
foreach line [split $deck \n] {
    if {$line eq $satcol} {
        lappend lines ".include [file join $root spice control_cells.spice]" ".include $routed"
        incr count
    }
    lappend lines $line
    if {[string match ".options *" $line]} {
        lappend lines ".options chgtol=1e-15"
        incr count
    }
}
if {$count != 2} {
    fail "the column deck no longer has the lines this bench changes"
}
if {[catch {column::simulate $folder supply [join $lines \n] $vectors} waves]} {
    fail $waves
}
set times [dict get $waves time]
set total {}
foreach value [dict get $waves i(vsupply)] {
    lappend total [expr {-$value}]
}
set logic [dict get $waves i(v.xdut.xlogic.vlogic)]

# EDGES
set half [expr {0.5 * $vdd}]
set released [lindex [waveform::crossings $times [dict get $waves v(rst_n)] $half rise] 0]
if {$released eq {}} {
    fail "reset release not seen"
}
set done [first_after $times [dict get $waves v(done)] $half rise $released]
set readStart [first_after $times [dict get $waves v(xdut.rs_b)] $half fall $released]
set readEnd [first_after $times [dict get $waves v(xdut.share)] $half rise $released]
if {$done eq {} || $readStart eq {} || $readEnd eq {} || $readEnd > $done} {
    fail "the calibration's dark read and done not seen after reset release"
}
# A register that misses or doubles a clock edge moves done off its tick.
set expected [column::tick $column::doneTick]
if {abs($done - $expected) > 0.25 * $period} {
    fail "done rose at [format %.3f [expr {1e6 * $done}]] us, not at tick $column::doneTick ([format %.3f [expr {1e6 * $expected}]] us)"
}
set exposureEnd [expr {$done + $exposureTicks * $period}]

# AVERAGES
# Each window gives the whole column and the logic's own share.
if {[catch {
    foreach {name from to} [list calibration $released $done read $readStart $readEnd \
            exposure $done $exposureEnd] {
        set all($name) [waveform::average $times $total $from $to]
        set own($name) [waveform::average $times $logic $from $to]
    }
} message]} {
    fail $message
}
foreach array {all own} {
    set ${array}(line) [flow::line_current [set ${array}(read)] [set ${array}(exposure)] $readTicks $lineTicks]
}
set worst [expr {$all(line) > $all(calibration) ? "line" : "calibration"}]

foreach name {calibration read exposure line} {
    puts "${name}_ua = [microamps $all($name)]"
    puts "logic_${name}_ua = [microamps $own($name)]"
}
puts "analog_idd_ua = [microamps [expr {$all($worst) - $own($worst)}]]"
puts "logic_idd_ua = [microamps $own($worst)]"
puts "idd_ua = [microamps $all($worst)]"
