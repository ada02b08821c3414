# The routed logic as instances of the kit's cells, for ngspice beside the analog.
# Usage: tclsh flow/spice.tcl FOLDER OUTPUT
# FOLDER is the one that flow/run.tcl was given.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh flow/spice.tcl FOLDER OUTPUT"
    exit 2
}
lassign $argv folder output
set folder [file normalize $folder]
set output [file normalize $output]
set netlist [file join $folder results sky130hd satcol_ctrl base 6_final_power.v]
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach path [list $netlist $kit] {
    if {![file exists $path]} {
        puts stderr "flow spice: $path missing"
        exit 1
    }
}

# KIT PORT ORDER
# write_spice lists a cell's nodes in the order of its Verilog ports, so each used cell gets a
# black box whose ports follow the kit's own .subckt line.
set handle [open $netlist]
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $handle]]]
close $handle

set handle [open $kit]
set text [string map {"\n+" " "} [read $handle]]
close $handle
set ports [dict create]
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)$} $line -> cell list]} {
        dict set ports $cell [string trim $list]
    }
}

set boxes {}
foreach cell $used {
    if {![dict exists $ports $cell]} {
        puts stderr "flow spice: $cell is not in the kit's SPICE"
        exit 1
    }
    set list [dict get $ports $cell]
    lappend boxes "(* blackbox *)" "module $cell ([join $list {, }]);"
    foreach port $list {
        lappend boxes "  inout $port;"
    }
    lappend boxes "endmodule"
}
set scratch [file join $folder spice]
file mkdir $scratch
set handle [open [file join $scratch cells.v] w]
puts $handle [join $boxes \n]
close $handle

# WRITE
set script [join [list \
    "read_verilog -lib [file join $scratch cells.v]" \
    "read_verilog $netlist" \
    "hierarchy -check" \
    "write_spice $output"] "; "]
if {[catch {exec yosys -q -p $script >& [file join $scratch yosys.log]}]} {
    puts stderr "flow spice: yosys failed, see [file join $scratch yosys.log]"
    exit 1
}
# PORT ORDER
# The wrapper in spice/ connects the netlist by position, so its ports are put in one fixed order.
set order {rst_n clk cmp zero rs pre rd1 rd2 top share rst pol strobe dac.4 dac.3 dac.2 dac.1 dac.0
    trim.4 trim.3 trim.2 trim.1 trim.0 done VDD VSS}
set handle [open $output]
set text [read $handle]
close $handle
if {![regexp -line {^\.SUBCKT satcol_ctrl (.*)$} $text header list]} {
    puts stderr "flow spice: no subcircuit satcol_ctrl in $output"
    exit 1
}
if {[lsort $list] ne [lsort $order]} {
    puts stderr "flow spice: satcol_ctrl has ports {$list}, expected {$order}"
    exit 1
}
set handle [open $output w]
puts -nonewline $handle [string map [list $header ".SUBCKT satcol_ctrl [join $order { }]"] $text]
close $handle
puts "wrote $output with [llength $used] kinds of kit cell"
