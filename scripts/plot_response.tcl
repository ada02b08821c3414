# Plot of one model bench run: response against photocurrent, model and transistors

lassign $argv folder picture
if {$folder eq {} || $picture eq {}} {
    puts stderr "usage: tclsh scripts/plot_response.tcl MODEL_RUN_FOLDER PICTURE.png"
    exit 1
}

# MODEL
# The bench leaves its compiled model and point list in its run folder, so the model is run
# again there for every point.
if {[catch {exec sh -c {cd "$1" && exec vvp -n model_response +parameters=model_parameters.txt +points=model_points.txt} sh $folder 2>@1} output]} {
    puts stderr "model run failed: $output"
    exit 1
}
set modelPoints {}
foreach line [split $output \n] {
    if {[regexp {^response\s+(\S+)\s+(\S+)} $line -> current response]} {
        lappend modelPoints [list $current $response]
    }
}

# TRANSISTORS
set handle [open [file join $folder command.log] r]
set transistorPoints {}
foreach line [split [read $handle] \n] {
    if {[regexp {^(\d\S*e-\d+)\s+(\S+)\s+(\S+)\s+\S+} $line -> current model transistor]} {
        lappend transistorPoints [list $current $transistor]
    }
}
close $handle
if {[llength $modelPoints] < 10 || [llength $transistorPoints] < 2} {
    puts stderr "too few points: [llength $modelPoints] model, [llength $transistorPoints] transistor"
    exit 1
}

file mkdir [file dirname $picture]
set base [file rootname $picture]
foreach {name points} [list model $modelPoints transistors $transistorPoints] {
    set handle [open $base.$name.dat w]
    foreach point [lsort -real -index 0 $points] {
        puts $handle [join $point " "]
    }
    close $handle
}

set handle [open $base.gp w]
puts $handle "set terminal pngcairo size 800,480 font ',10'
set output '$picture'
set logscale x
set format x '10^{%L}'
set xlabel 'photocurrent (A)'
set ylabel 'V(outp) - V(outn) (mV)'
set grid
set key top left
plot '$base.model.dat' using 1:2 with lines title 'model', '$base.transistors.dat' using 1:2 with points pt 7 ps 1.2 title 'transistors, 1 ms exposure'"
close $handle
if {[catch {exec gnuplot $base.gp} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "plot written to $picture"
