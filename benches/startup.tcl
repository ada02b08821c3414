# Whole circuit from supply ramp through calibration to one normal dark read, logic in d_cosim

set root [pwd]
source [file join $root scripts spice.tcl]
source [file join $root scripts waveform.tcl]
source [file join $root scripts calibration.tcl]
source [file join $root scripts column.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
if {[catch {column::compiled_logic $root} logic]} {
    puts stderr "startup: $logic"
    exit 1
}

set vectors {v(outp) v(outn) v(done) v(rst_n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.strobe) v(xdut.share)}
set stop [expr {[column::tick [column::line_start 1]] + 0.1e-6}]
set deck [column::deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $logic $vdd $stop $vectors]
if {[catch {column::simulate $folder startup $deck $vectors} waves]} {
    puts stderr "startup: $waves"
    exit 1
}
set times [dict get $waves time]
foreach {vector name} {v(outp) outp v(outn) outn v(done) done v(rst_n) rst_n v(trim4) t4 v(trim3) t3 v(trim2) t2 v(trim1) t1 v(trim0) t0 v(xdut.strobe) strobe v(xdut.share) share} {
    set wave($name) [dict get $waves $vector]
}
set half [expr {0.5 * $vdd}]

proc difference_at {instant} {
    global times wave
    return [expr {[waveform::at $times $wave(outp) $instant] - [waveform::at $times $wave(outn) $instant]}]
}

proc code_at {instant} {
    global times wave half
    set code 0
    foreach bit {t4 t3 t2 t1 t0} {
        set code [expr {2 * $code + ([waveform::at $times $wave($bit) $instant] > $half)}]
    }
    return $code
}

# CALIBRATION TIME
set released [lindex [waveform::crossings $times $wave(rst_n) $half rise] 0]
set doneEdges [waveform::crossings $times $wave(done) $half rise]
if {$released eq {} || ![llength $doneEdges]} {
    puts stderr "startup: reset release or done not seen"
    exit 1
}
set doneTime [lindex $doneEdges 0]

# CODE TRANSFER SEEN BY THE SEARCH
# Each strobe reads the output settled at its trial code, so the search itself maps the transfer.
set pairs {}
foreach strobe [waveform::crossings $times $wave(strobe) $half rise] {
    if {$strobe > $doneTime} break
    set instant [expr {$strobe - 2e-9}]
    lappend pairs [code_at $instant] [expr {1e3 * [difference_at $instant]}]
}
if {[llength $pairs] != 20} {
    puts stderr "startup: expected 10 strobes before done, saw [expr {[llength $pairs] / 2}]"
    exit 1
}
set kept [code_at $doneTime]
set keptOffset [expr {1e3 * [difference_at $doneTime]}]
lappend pairs $kept $keptOffset
lassign [calibration::error_from_best $pairs $kept] bestCode errorFromBest

# DARK READ AFTER DONE
# The first amplify phase after done holds its output until the bottom-plate short opens for the next line.
set shares [waveform::crossings $times $wave(share) $half rise]
set opens [waveform::crossings $times $wave(share) $half fall]
set readStart {}
foreach edge $shares {
    if {$edge > $doneTime} {
        set readStart $edge
        break
    }
}
set readEnd {}
foreach edge $opens {
    if {$readStart ne {} && $edge > $readStart} {
        set readEnd $edge
        break
    }
}
if {$readStart eq {} || $readEnd eq {}} {
    puts stderr "startup: no complete read after done"
    exit 1
}
set windowEnd [expr {$readEnd - 5e-9}]
set windowStart [expr {$windowEnd - 100e-9}]
set dark [expr {1e3 * ([waveform::average $times $wave(outp) $windowStart $windowEnd] - [waveform::average $times $wave(outn) $windowStart $windowEnd])}]

puts "done_time_us = [format %.4f [expr {1e6 * ($doneTime - $released)}]]"
puts "final_code = $kept"
puts "best_code = $bestCode"
puts "kept_offset_mv = [format %.4f $keptOffset]"
puts "error_from_best_mv = [format %.4f $errorFromBest]"
puts "search_offset_16_mv = [format %.4f [calibration::offset_at [calibration::transfer $pairs] 16]]"
puts "search_step_mv = [format %.4f [calibration::step $pairs]]"
puts "dark_read_mv = [format %.4f $dark]"
puts "residual_mv = [format %.4f [expr {abs($dark)}]]"

# What a read adds to the offset that calibration settled on: the zeroing release and anything
# that the calibration read stores differently from a normal read.
puts "read_gap_mv = [format %.4f [expr {abs($dark - $keptOffset)}]]"
puts "signed_read_gap_mv = [format %.4f [expr {$dark - $keptOffset}]]"
