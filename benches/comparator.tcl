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
set decision_delay 40e-9

# COMMON NETWORK
# The OTA outputs are sources behind a res_high_po of about its closed-loop output resistance,
# loaded with their 0.5 pF, and reach the comparator through the crossbar (pol = 0).
# The strobe comes from a kit inv_2, as in the phase driver. Vsupply only reads the comparator's current.
proc network {vdd inputs strobe_source} {
    return [string map [list @VDD $vdd @INPUTS $inputs @STROBE $strobe_source] {
Vdd vdd 0 @VDD
@INPUTS
XRP outp_src outp 0 sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1
XRN outn_src outn 0 sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
XCB outp outn cinp cinn 0 vdd vdd 0 crossbar
@STROBE
Vsupply vdd vdd_cmp 0
XCMP cinp cinn strobe cmp vdd_cmp 0 comparator
XLOAD cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1
}]
}

proc deck {title body} {
    global env
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body\n.end\n"
}

set half [expr {$vdd / 2.0}]
set common_inputs "Vp outp_src 0 $half\nVn outn_src 0 $half"
set driven_strobe "Vs strobe_l 0 pulse($vdd 0 20n 1n 1n 49n 100n)\nXS strobe_l 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2"

# INTEGRATION TIME AND SUPPLY
# The supply is averaged over ten strobes at 10 MHz, after the first decision has settled.
set body [network $vdd $common_inputs $driven_strobe]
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
# The input difference ramps slowly and the decision flips where it meets the offset. The difference
# is read at the sources, because the comparator kicks its own inputs at every strobe edge.
# A coarse rising ramp finds the offset, then fine ramps upward and downward through it show whether
# the held decision leans on the next one.
proc offset_ramp {name from to strobes} {
    global vdd half folder driven_strobe decision_delay
    set start 0.2e-6
    set end [expr {$start + $strobes * 100e-9}]
    set inputs "Vp outp_src 0 pwl(0 [expr {$half + $from / 2.0}] $start [expr {$half + $from / 2.0}] $end [expr {$half + $to / 2.0}])
Vn outn_src 0 pwl(0 [expr {$half - $from / 2.0}] $start [expr {$half - $from / 2.0}] $end [expr {$half - $to / 2.0}])"
    set body [network $vdd $inputs $driven_strobe]
    append body "
.control
set num_threads=1
tran 0.1n $end 0 0.1n
let difference = v(outp_src) - v(outn_src)
wrdata [file join $folder $name.txt] v(strobe) difference v(cmp)
.endc"
    spice::run $folder $name [deck "* comparator offset ramp" $body]
    set direction [expr {$to > $from ? "rise" : "fall"}]
    return [comparator::decision_flip [spice::table [file join $folder $name.txt]] $vdd $decision_delay $direction]
}

if {[catch {
    set coarse [offset_ramp offset_coarse -0.020 0.020 120]
    set offset_up [offset_ramp offset_up [expr {$coarse - 0.0015}] [expr {$coarse + 0.0015}] 100]
    set offset_down [offset_ramp offset_down [expr {$coarse + 0.0015}] [expr {$coarse - 0.0015}] 100]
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
