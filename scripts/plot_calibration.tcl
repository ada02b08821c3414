# Plot of one startup run: differential output and trim code against time

source [file join [file dirname [file normalize [info script]]] spice.tcl]

lassign $argv folder picture
if {$folder eq {} || $picture eq {}} {
    puts stderr "usage: tclsh scripts/plot_calibration.tcl RUN_FOLDER PICTURE.png"
    exit 1
}
set rows [spice::table [file join $folder column.txt]]
file mkdir [file dirname $picture]
set data [file join [file dirname $picture] calibration.dat]
set handle [open $data w]
foreach row $rows {
    lassign $row time outp outn done reset t4 t3 t2 t1 t0
    set vdd [expr {max($done, $reset, 0.9)}]
    set code 0
    foreach bit [list $t4 $t3 $t2 $t1 $t0] {
        set code [expr {2 * $code + ($bit > 0.5 * $vdd)}]
    }
    puts $handle [format "%.6g %.6g %d" [expr {$time * 1e6}] [expr {($outp - $outn) * 1e3}] $code]
}
close $handle

set script [file join [file dirname $picture] calibration.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 800,480 font ',10'
set output '$picture'
set xlabel 'time from the start of the supply ramp (us)'
set ylabel 'V(outp) - V(outn) (mV)'
set y2label 'trim code'
set y2range \[0:32\]
set yrange \[-25:25\]
set ytics nomirror
set y2tics 0,4,32
set grid
set key top right
plot '$data' using 1:2 with lines title 'differential output', '$data' using 1:3 axes x1y2 with steps title 'trim code'"
close $handle
if {[catch {exec gnuplot $script} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "plot written to $picture"
