set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts noise.tcl]
source [file join $root scripts comparator.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "comparator bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Integration ends when the mean of the pair's drains has fallen by the latch nfet's threshold,
# where regeneration takes over from the input pair.
set drain_drop 0.4
# Flicker noise below the polarity period of the search is removed with the offset by the crossbar.
set noise_low 100e3

proc deck {title body} {
    global env
    return [comparator::deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $title $body]
}

set half [expr {$vdd / 2.0}]
set common_inputs "Vp outp_src 0 $half\nVn outn_src 0 $half"

# INTEGRATION TIME AND SUPPLY
# The supply is averaged over ten strobes at 10 MHz, after the first decision has settled.
set body [comparator::network $vdd $common_inputs [comparator::strobe_source $vdd]]
append body "
.control
set num_threads=1
tran 5p 1.2u 0 20p
meas tran supply avg i(Vsupply) from=200n to=1.2u
wrdata [file join $folder integration.txt] v(strobe) v(xcmp.di_p) v(xcmp.di_n)
.endc"
if {[catch {
    set output [spice::run $folder integration [deck "* comparator integration time and supply" $body]]
    set supply [spice::figure $output supply]
    set rows {}
    foreach row [spice::table [file join $folder integration.txt]] {
        if {[lindex $row 0] >= 110e-9 && [lindex $row 0] <= 140e-9} {
            lappend rows $row
        }
    }
    set t_int [comparator::integration_time $rows $vdd $drain_drop]
} message]} {
    puts stderr "comparator bench: integration time: $message"
    exit 1
}

# NOISE AT THE START OF INTEGRATION
# The strobe sits at vdd and 0 V sources hold the pair's drains at their precharge level, so the tail
# is on, the pair is saturated and the precharge and latch devices are off. The difference of the two
# drain currents is the output, and its density referred to the input is integrated over the band
# that the integration window passes:
#   v_n^2 = integral of S_in(f) df from noise_low to 1/(2 T_int)
# For a first sizing, with thermal noise only, S_in = 8 k T gamma / g_m and T_int = C dV / I_D, so
# v_n^2 = 2 k T gamma V_ov / (C dV) for a pair with g_m = 2 I_D / V_ov and C on each drain.
# Ideal sources drive the inputs here. The source resistance and the crossbar belong to the OTA's
# noise, and referred through the input pole they would read as flat 4kTR up to 1/(2 T_int).
set f_high [expr {1.0 / (2.0 * $t_int)}]
set f_stop [expr {4.0 * $f_high}]
set body "
Vdd vdd 0 $vdd
Vp cinp 0 $half ac 1
Vn cinn 0 $half
Vs strobe 0 $vdd
XCMP cinp cinn strobe cmp vdd 0 comparator
XLOAD cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1
Vhp vdd xcmp.di_p 0
Vhn vdd xcmp.di_n 0
Hp drain_p 0 Vhp 1
Hn drain_n 0 Vhn 1
"
append body "
.control
set num_threads=1
op
print i(Vhp) i(Vhn)
noise v(drain_p, drain_n) Vp dec 40 10k $f_stop
setplot noise1
wrdata [file join $folder noise.txt] inoise_spectrum
.endc"
if {[catch {
    spice::run $folder noise [deck "* comparator noise at the start of integration" $body]
    set spectrum [spice::table [file join $folder noise.txt]]
    set noise [noise::integrate [spice::column $spectrum 0] [spice::column $spectrum 1] $noise_low $f_high]
} message]} {
    puts stderr "comparator bench: noise: $message"
    exit 1
}

# OFFSET
if {[catch {
    lassign [comparator::offset_ramps $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd] offset_up offset_down
} message]} {
    puts stderr "comparator bench: offset: $message"
    exit 1
}
set offset [expr {($offset_up + $offset_down) / 2.0}]

puts "t_int_ns = [format %.4g [expr {$t_int * 1e9}]]"
puts "supply_ua = [format %.4g [expr {$supply * 1e6}]]"
puts "input_noise_mv = [format %.4g [expr {$noise * 1e3}]]"
puts "offset_up_mv = [format %.4g [expr {$offset_up * 1e3}]]"
puts "offset_down_mv = [format %.4g [expr {$offset_down * 1e3}]]"
puts "offset_mv = [format %.4g [expr {$offset * 1e3}]]"
