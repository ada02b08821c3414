set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts comparator.tcl]
source [file join $root scripts amplify.tcl]
source [file join $root scripts noise.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}

# COMPARATOR THRESHOLDS
# Measured on this sample's comparator and crossbar in both polarities, whose draw is independent
# of the OTA's as on silicon. They are referred to the OTA outputs, which are the comparator's inputs.
if {[catch {comparator::offset_search $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)} thresholds]} {
    puts stderr "trim: $thresholds"
    exit 1
}

# DECK
# One run per sample keeps its mismatch draw over the 32 codes and both phases (alterparam and
# reset in the level shift, alter in the sweeps). Cells: bias, ota, trim_dac, feedback,
# sample_hold, comparator, crossbar and the kit cells. The code is one swept source, and its
# binary digits drive the DAC's inverters.
set inverters "vcode code 0 16\n"
for {set bit 0} {$bit < 5} {incr bit} {
    set weight [expr {1 << $bit}]
    append inverters "bc$bit c$bit 0 v='(floor((v(code)+0.25)/$weight)-2*floor((v(code)+0.25)/[expr {2 * $weight}]))*vdd'\n"
    append inverters "xi$bit c$bit 0 0 vdd vdd t${bit}_b sky130_fd_sc_hd__inv_1\n"
    append inverters "xj$bit t${bit}_b 0 0 vdd vdd t$bit sky130_fd_sc_hd__inv_1\n"
}

set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}

set deck "satcol trim transfer
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root benches dc_equivalent.spice]

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 bias

* OTA AND TRIM DAC
xota xp xn outp outn fold_p fold_n cmfb vbp vbpc vbn vbnc vdd 0 ota
xdac fold_p fold_n t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b vbp vbpc vdd 0 trim_dac
$inverters
* AMPLIFY PHASE, DC EQUIVALENT
* 0.5 pF and the comparator input only add capacitance, so they are left out here
.param shift=1
xdceq xp xn outp outn share cmfb vcmi vbn vdd 0 dc_equivalent shift={shift}

* RESET PHASE
* With rst high the real output short and top-plate switches close, which holds both inputs on
* vcmi and carries the OTA's differential output current through the short. Both bottom plates
* stay on a dark column level, so no node floats in either phase.
vrst rst 0 0
vrstb rst_b 0 {vdd}
vcol col 0 {0.55*vdd}
xfeedback xp xn outp outn rst rst_b vdd 0 feedback
xhold col xp xn vcmi col 0 vdd vdd 0 vdd 0 rst rst_b 0 vdd vdd 0 sample_hold
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={0.3*vdd} v(xn)={0.3*vdd}

* At the default relative tolerance of 1e-3 each node may stop 0.9 mV from its solution: Newton's
* direct try left code 31 0.014 mV from a run at 1e-6 on the nominal tt sample. At 1e-6, on one
* mismatch sample at each corner, every printed figure is within 0.0003 mV of gmin stepping at
* the default, and the run took 4 to 7 s at tt, ss_hot and ff_hot where gmin stepping took 13 s.
* In the compatibility mode that the sign-off runs set (ngbehavior=hsa), ngspice solves each sweep
* step from the start, and at ss_cold that takes over 100 iterations a point, so the run takes 13 s
* as before; the iteration limits leave room for that.
* The reset phase takes only the three codes that it prints, each as its own operating point.
.options reltol=1e-6 itl1=300 itl2=300

.control
* CMFB LEVEL SHIFT
[amplify::level_shift]

* COMMON MODES AT CODE 16
let icm = (v(xp)+v(xn))/2
let ocm = (v(outp)+v(outn))/2
let icm_error = 1000*(icm - v(vcmi))
let ocm_error = 1000*(ocm - v(vocm))
echo \"input_cm_v = \$&icm\"
echo \"output_cm_v = \$&ocm\"
echo \"cmfb_v = \$&v(cmfb)\"
echo \"input_cm_error_mv = \$&icm_error\"
echo \"output_cm_error_mv = \$&ocm_error\"

* TRANSFER
dc vcode 0 31 1
let od = 1000*(v(outp)-v(outn))
foreach code $codes
  let value = od\[\$code\]
  echo \"offset_\$code = \$&value\"
end

* RESET-PHASE TERM
* Calibration and reads both open the short at code 16; codes 0 and 31 show what a read at the
* kept code would store instead.
alter vrst dc = $env(SIGNOFF_VDD)
alter vrstb dc = 0
foreach code 16 0 31
  alter vcode dc = \$code
  op
  let value = 1000*(v(outp)-v(outn))
  echo \"reset_term_\$code = \$&value\"
end
let ocm_last = (v(outp)+v(outn))/2
echo \"reset_output_cm_v = \$&ocm_last\"
.endc
.end
"

# RUN
if {[catch {spice::run $env(SIGNOFF_DIR) trim $deck} output]} {
    puts stderr "trim: $output"
    exit 1
}

if {[catch {
    foreach name {input_cm_v output_cm_v cmfb_v input_cm_error_mv output_cm_error_mv} {
        set value($name) [spice::figure $output $name]
    }
    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        lappend offsets [spice::figure $output offset_$code]
    }
    foreach code {16 0 31} {
        set reset($code) [spice::figure $output reset_term_$code]
    }
    set value(reset_output_cm_v) [spice::figure $output reset_output_cm_v]
    set figures [trim::figures $offsets $thresholds $reset(16)]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

# A common mode more than 20 mV off voids the sample
if {abs($value(input_cm_error_mv)) > 20 || abs($value(output_cm_error_mv)) > 20} {
    puts stderr "trim: common mode more than 20 mV off"
    exit 1
}

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"

# COMPARATOR NOISE AT EACH STROBE
# Estimated as the comparator bench does: the input-referred density at the start of integration,
# integrated from 100 kHz to 1/(2 T_int). Only the second strobe of the transient is needed for
# T_int, so it stops at 150 ns.
set body [comparator::network $vdd "Vp outp_src 0 $half\nVn outn_src 0 $half" [comparator::strobe_source $vdd]]
append body "
.control
set num_threads=1
tran 5p 150n 0 20p
wrdata [file join $folder integration.txt] v(strobe) v(xcmp.di_p) v(xcmp.di_n)
.endc"
if {[catch {
    spice::run $folder integration "* comparator integration time\n$includes\n$body\n.end"
    set rows {}
    foreach row [spice::table [file join $folder integration.txt]] {
        if {[lindex $row 0] >= 110e-9 && [lindex $row 0] <= 140e-9} {
            lappend rows $row
        }
    }
    set t_int [comparator::integration_time $rows $vdd 0.4]
    set f_high [expr {1.0 / (2.0 * $t_int)}]
    set f_stop [expr {4.0 * $f_high}]
    set deck "* comparator noise at the start of integration
$includes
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
.control
set num_threads=1
op
noise v(drain_p, drain_n) Vp dec 40 10k $f_stop
setplot noise1
wrdata [file join $folder comparator_noise.txt] inoise_spectrum
.endc
.end"
    spice::run $folder comparator_noise $deck
    set spectrum [spice::table [file join $folder comparator_noise.txt]]
    set comparator_noise [expr {1e3 * [noise::integrate [spice::column $spectrum 0] [spice::column $spectrum 1] 100e3 $f_high]}]
} message]} {
    puts stderr "trim: comparator noise: $message"
    exit 1
}

# OTA NOISE AT EACH STROBE
# The amplify-phase output noise from 1 kHz to 1 GHz, as the dark noise bench takes it, less the
# resistors that stand in for capacitors. A strobe every 0.8 us sees a fresh draw of all of it,
# which overstates the slow part.
set deck "* amplify-phase output noise
$includes
.include [file join $root benches dc_equivalent.spice]
.include [file join $root benches amplify.spice]
.control
set num_threads=1
[amplify::level_shift]
let icm_error = 1000*((v(xp)+v(xn))/2 - v(vcmi))
let ocm_error = 1000*((v(outp)+v(outn))/2 - v(vocm))
echo \"noise_input_cm_error_mv = \$&icm_error\"
echo \"noise_output_cm_error_mv = \$&ocm_error\"
alter vprp acmag = 1
noise v(outp,outn) vprp dec 10 1k 1g 1
set wr_vecnames
wrdata amplifier_noise.txt all
.endc
.end"
if {[catch {
    set output [spice::run $folder amplifier_noise $deck]
    foreach name {noise_input_cm_error_mv noise_output_cm_error_mv} {
        if {abs([spice::figure $output $name]) > 20} {
            error "$name is [spice::figure $output $name], more than 20 mV off"
        }
    }
    set totals [spice::named_table [file join $folder amplifier_noise.txt]]
    set total [lindex [dict get $totals onoise_total] 0]
    set stand_in 0.0
    dict for {name values} $totals {
        if {![string match onoise_total.*.xdceq.* $name]} continue
        # a device's parts (.id, .1overf, ...) are listed under its total too
        if {[dict exists $totals [string range $name 0 [string last . $name]-1]]} continue
        set stand_in [expr {$stand_in + [lindex $values 0] ** 2}]
    }
    if {$stand_in <= 0 || $stand_in >= $total ** 2} {
        error "the stand-in share ($stand_in V2) of $total V rms makes no sense"
    }
    set ota_noise [expr {1e3 * sqrt($total ** 2 - $stand_in)}]
} message]} {
    puts stderr "trim: OTA noise: $message"
    exit 1
}

# SAMPLED NOISE OF THE CALIBRATION READ
# The four 1 pF hold and feedback capacitors, and the column and V_CMI sampled at RD1 and RD2.
# Zero holds the anode through both samples of this read, so the photodiode's kT/C never freezes
# on it. The column's noise is therefore taken from a second pixel whose real zeroing switch is
# closed, which carries the switch's noise as far as the follower and the 1 pF line pass it.
# The first pixel, driven from an ideal source, checks the follower's gain.
set deck "* front-end sampled noise
$includes
vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 bias
vanode anode 0 dc 0 ac 1
xsensor anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xpixel anode col 0 vdd 0 0 pixel
xsource col vbp vdd column_source
ccolumn col 0 1p
xsensor_held anode_held 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xpixel_held anode_held col_held vdd 0 0 0 pixel
xsource_held col_held vbp vdd column_source
ccolumn_held col_held 0 1p
xhold col vcmi sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
vprobe probe 0 dc 0 ac 1
xcapacitor probe 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.control
set num_threads=1
op
ac dec 1 1e3 1e6
let follower_gain = abs(v(col)\[0\])
let hold_f = abs(i(vprobe)\[3\])/(2*pi*1e6)
echo \"follower_gain = \$&follower_gain\"
echo \"hold_capacitance = \$&hold_f\"
noise v(col_held) vanode dec 10 1k 1g 1
echo \"column_noise = \$&onoise_total\"
noise v(vcmi) vanode dec 10 1k 1g 1
echo \"vcmi_noise = \$&onoise_total\"
.endc
.end"
if {[catch {
    set output [spice::run $folder front $deck]
    foreach name {follower_gain hold_capacitance column_noise vcmi_noise} {
        set $name [spice::figure $output $name]
    }
    if {$follower_gain < 0.5 || $follower_gain > 1.0} {
        error "follower gain $follower_gain is not a follower's"
    }
    set sampled_noise [expr {1e3 * [noise::rms_sum [list \
        [expr {2 * [noise::ktc $env(SIGNOFF_TEMP) $hold_capacitance]}] \
        [expr {sqrt(2) * $column_noise}] \
        [expr {sqrt(2) * $vcmi_noise}]]]}]
} message]} {
    puts stderr "trim: sampled noise: $message"
    exit 1
}

# DARK RD1 TERM
# The sample's first dark read after a full exposure against calibration's zero-held read, each
# through the real phase driver from kit buffers, with the whole readout behind the plates.
set deck "* dark read against calibration's read
$includes
.include [file join $root spice readout.spice]
.include [file join $root benches dark_read.spice]
.end"
if {[catch {trim::dark_read [spice::run $folder dark_read $deck]} dark]} {
    puts stderr "trim: dark read: $dark"
    exit 1
}

# SEARCH ON THE MODEL
# The sample's own calibration comes first, and the rows take it. make miss-rates asks for more of
# them with fresh noise, all from the sample's seed, and counts the kept codes two from the best and
# the draws above the specification's 2.5 mV. Each kept code is judged on the transfer as a read
# sees it, which is calibration's plus the dark RD1 term.
set draws [expr {[llength $argv] ? [lindex $argv 0] : 1}]
if {![string is integer -strict $draws] || $draws < 1} {
    puts stderr "trim: the number of calibrations must be a positive integer, got $draws"
    exit 1
}
set noise [dict create comparator $comparator_noise ota $ota_noise sampled $sampled_noise]
if {[catch {
    set parameters [trim::parameters $offsets [list 0 $reset(0) 16 $reset(16) 31 $reset(31)] $thresholds $noise]
    set output [trim::model $root $folder $parameters $env(SIGNOFF_SEED) $draws]
    set runs [trim::calibrations $output $draws]
    set search [trim::draw_figures [trim::as_read $offsets $reset(16)] $runs 2.5 [dict get $dark dark_rd1_term_mv]]
} message]} {
    puts stderr "trim: model: $message"
    exit 1
}

# FIGURES
foreach name {input_cm_v output_cm_v cmfb_v input_cm_error_mv output_cm_error_mv} {
    puts "$name = $value($name)"
}
foreach name {pretrim_offset_mv range_margin_mv lsb_mv max_step_mv min_step_mv best_code comparator_offset_mv threshold_crossed_mv crossbar_term_mv reset_term_mv} {
    puts "$name = [dict get $figures $name]"
}
puts "reset_output_cm_v = $value(reset_output_cm_v)"
puts "reset_term_per_code_mv = [format %.5f [expr {($reset(0) - $reset(31)) / 31.0}]]"
puts "t_int_ns = [format %.4g [expr {$t_int * 1e9}]]"
foreach name {comparator_noise ota_noise sampled_noise} {
    puts "${name}_mv = [format %.4f [set $name]]"
}
foreach name {column_rd1_held_mv column_rd1_read_mv plate_step_mv anode_rd1_start_mv} {
    puts "$name = [dict get $dark $name]"
}
foreach name {dark_rd1_term_mv anode_rd1_peak_mv} {
    puts "$name = [format %.5f [dict get $dark $name]]"
}
foreach name {code_straight code_crossed kept_code residual_mv} {
    puts "$name = [dict get $search $name]"
}
if {$draws > 1} {
    foreach name {draws two_code_misses two_code_miss_percent over_limit_draws over_limit_percent worst_residual_mv} {
        puts "$name = [dict get $search $name]"
    }
}
