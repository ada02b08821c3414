# Plot of trim transfers: output offset as a read sees it against the trim code, one run each

source [file join [file dirname [file normalize [info script]]] drift.tcl]

set picture [lindex $argv end]
set folders [lrange $argv 0 end-1]
if {![llength $folders] || [file extension $picture] ne ".png"} {
    puts stderr "usage: tclsh scripts/plot_trim.tcl TRIM_RUN_FOLDER ... PICTURE.png"
    exit 1
}

file mkdir [file dirname $picture]
set base [file rootname $picture]
set plots {}
set index 0
foreach folder $folders {
    if {[catch {drift::run $folder} run]} {
        puts stderr "trim plot: $run"
        exit 1
    }
    set data $base.$index.dat
    set handle [open $data w]
    set code 0
    foreach offset [dict get $run seen] {
        puts $handle "$code $offset"
        incr code
    }
    close $handle
    set title [string map {_ { }} [file tail $folder]]
    lappend plots "'$data' using 1:2 with linespoints pt 7 ps 0.6 title '$title, kept [dict get $run kept]'"
    incr index
}

set handle [open $base.gp w]
puts $handle "set terminal pngcairo size 800,480 font ',10'
set output '$picture'
set xlabel 'trim code'
set ylabel 'V(outp) - V(outn) at the code (mV)'
set xrange \[0:31\]
set xtics 0,4,32
set grid
set key top right
plot [join $plots {, }]"
close $handle
if {[catch {exec gnuplot $base.gp} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "plot written to $picture"
