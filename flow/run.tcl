# The logic through the kit's OpenROAD flow, from RTL to a routed and reported block in FOLDER.
# Usage: tclsh flow/run.tcl FOLDER

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl FOLDER"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}

set folder [file normalize [lindex $argv 0]]
set config [file join [file dirname [file normalize [info script]]] config.mk]
file mkdir $folder
cd $folder

# Yosys's abc can hang under a long TMPDIR, and the seed is the only one the flow takes.
set env(TMPDIR) /tmp
set command [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
    WORK_HOME=$folder NUM_CORES=2 OR_SEED=7 finish]

set start [clock milliseconds]
if {[catch {exec {*}$command >& [file join $folder flow.log]} message]} {
    puts stderr "flow: make failed, see [file join $folder flow.log]"
    exit 1
}
puts "flow finished in [format %.1f [expr {([clock milliseconds] - $start) / 60000.0}]] minutes"
