# Supply current of the whole column, averaged over calibration and over one read line

set root [pwd]
foreach script {spice waveform column reads} {
    source [file join $root scripts $script.tcl]
}

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
if {[catch {column::compiled_logic $root} logic]} {
    puts stderr "supply: $logic"
    exit 1
}

# The bias reference is fed from vdd, so its 2 uA is counted with the rest.
set vectors {i(vsupply) v(done) v(rst_n) v(xdut.rd1) v(xdut.rd2) v(xdut.share) v(outp) v(outn)}
set stop [expr {[column::tick [column::line_start 1]] + 0.1e-6}]
set deck [column::deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $logic $vdd $stop $vectors]
if {[catch {column::simulate $folder supply $deck $vectors} waves]} {
    puts stderr "supply: $waves"
    exit 1
}
set times [dict get $waves time]
set current {}
foreach value [dict get $waves i(vsupply)] {
    lappend current [expr {-$value}]
}

set half [expr {0.5 * $vdd}]
set released [lindex [waveform::crossings $times [dict get $waves v(rst_n)] $half rise] 0]
set done [lindex [waveform::crossings $times [dict get $waves v(done)] $half rise] 0]
if {$released eq {} || $done eq {}} {
    puts stderr "supply: reset release or done not seen"
    exit 1
}
set found [reads::find $waves $vdd $done]
if {![llength $found]} {
    puts stderr "supply: no complete read after done"
    exit 1
}

# One line runs from the zero release after done to the end of its held output
set calibration [waveform::average $times $current $released $done]
set lineStart [expr {$done + 0.1e-6}]
set lineEnd [dict get [lindex $found 0] hold_end]
set reading [waveform::average $times $current $lineStart $lineEnd]
puts "calibration_ua = [format %.3f [expr {1e6 * $calibration}]]"
puts "read_line_ua = [format %.3f [expr {1e6 * $reading}]]"
puts "analog_idd_ua = [format %.3f [expr {1e6 * max($calibration, $reading)}]]"

# The logic runs in d_cosim and draws nothing here, so the whole current is not known yet.
# The row's figure idd_ua is printed only once the routed logic is simulated beside the analog.
puts stderr "supply: the logic's own current is not simulated, so idd_ua is not given"
exit 1
