set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts comparator.tcl]
source [file join $root scripts amplify.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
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
# reset). Cells: bias, ota, trim_dac, feedback, sample_hold, comparator, crossbar and the kit cells.
set inverters {}
for {set bit 0} {$bit < 5} {incr bit} {
    append inverters "vc$bit c$bit 0 '(floor(code/[expr {1 << $bit}])%2)*vdd'\n"
    append inverters "xi$bit c$bit 0 0 vdd vdd t${bit}_b sky130_fd_sc_hd__inv_1\n"
    append inverters "xj$bit t${bit}_b 0 0 vdd vdd t$bit sky130_fd_sc_hd__inv_1\n"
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
.param code=16
$inverters
* AMPLIFY PHASE, DC EQUIVALENT
* 0.5 pF and the comparator input only add capacitance, so they are left out here
.param shift=1
xdceq xp xn outp outn share cmfb vcmi vbn vdd 0 dc_equivalent shift={shift}

* RESET PHASE
* With reset=1 the real output short and top-plate switches close, which holds both inputs on
* vcmi and carries the OTA's differential output current through the short. Both bottom plates
* stay on a dark column level, so no node floats in either phase.
.param reset=0
vrst rst 0 {reset*vdd}
vrstb rst_b 0 {(1-reset)*vdd}
vcol col 0 {0.55*vdd}
xfeedback xp xn outp outn rst rst_b vdd 0 feedback
xhold col xp xn vcmi vdd 0 vdd 0 rst rst_b 0 vdd vdd 0 sample_hold
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={0.3*vdd} v(xn)={0.3*vdd}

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
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = \$code
  reset
  op
  let od = 1000*(v(outp)-v(outn))
  echo \"offset_\$code = \$&od\"
end

* RESET-PHASE TERM
* Calibration and reads both open the short at code 16; codes 0 and 31 show what a read at the
* kept code would store instead.
alterparam reset = 1
foreach code 16 0 31
  alterparam code = \$code
  reset
  op
  let od = 1000*(v(outp)-v(outn))
  echo \"reset_term_\$code = \$&od\"
end
let ocm = (v(outp)+v(outn))/2
echo \"reset_output_cm_v = \$&ocm\"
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

# FIGURES
foreach name {input_cm_v output_cm_v cmfb_v input_cm_error_mv output_cm_error_mv} {
    puts "$name = $value($name)"
}
foreach name {pretrim_offset_mv range_margin_mv lsb_mv max_step_mv min_step_mv code_straight code_crossed kept_code best_code residual_mv comparator_offset_mv threshold_crossed_mv crossbar_term_mv reset_term_mv} {
    puts "$name = [dict get $figures $name]"
}
puts "reset_output_cm_v = $value(reset_output_cm_v)"
puts "reset_term_per_code_mv = [format %.5f [expr {($reset(0) - $reset(31)) / 31.0}]]"

# A common mode more than 20 mV off voids the sample
if {abs($value(input_cm_error_mv)) > 20 || abs($value(output_cm_error_mv)) > 20} {
    puts stderr "trim: common mode more than 20 mV off"
    exit 1
}
