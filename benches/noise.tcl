# Dark output noise: amplify-phase .noise on the DC-equivalent network, plus the sampled terms
#
# The clocked circuit has no periodic noise analysis here, so this is an estimate from .noise:
#   photodiode reset   kT/C_anode, through the follower's gain
#   hold and feedback  four kT/C terms of the 1 pF capacitors (C1, C2 and the C_F pair)
#   follower, source   column noise over 1 kHz to 1 GHz, sampled twice (RD1 and RD2)
#   amplifier          differential output noise over 1 kHz to 1 GHz in the amplify phase,
#                      without the resistors that stand in for the capacitors
#   V_CMI              its noise over 1 kHz to 1 GHz, sampled at the end of RD1 and of RD2

set root [pwd]
foreach script {spice noise amplify} {
    source [file join $root scripts $script.tcl]
}

set folder $env(SIGNOFF_DIR)
set temperature $env(SIGNOFF_TEMP)
set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"

# AMPLIFIER IN THE AMPLIFY PHASE
# KLU breaks .noise, so these decks keep the default solver.
set amplifier "* satcol amplify-phase noise
$includes
.include [file join $root benches dc_equivalent.spice]
.include [file join $root benches amplify.spice]
.control
[amplify::level_shift]
let icm_error = 1000*((v(xp)+v(xn))/2 - v(vcmi))
let ocm_error = 1000*((v(outp)+v(outn))/2 - v(vocm))
echo \"input_cm_error_mv = \$&icm_error\"
echo \"output_cm_error_mv = \$&ocm_error\"
echo \"cmfb_v = \$&v(cmfb)\"
alter vprp acmag = 1
noise v(outp,outn) vprp dec 10 1k 1g 1
set wr_vecnames
wrdata amplifier_noise.txt all
.endc
.end
"
if {[catch {spice::run $folder amplifier $amplifier} output]} {
    puts stderr "noise: $output"
    exit 1
}
foreach name {input_cm_error_mv output_cm_error_mv} {
    set value [spice::figure $output $name]
    puts "$name = $value"
    if {abs($value) > 20} {
        puts stderr "noise: $name is $value, more than 20 mV off"
        exit 1
    }
}

# Resistors and the level-shift sink of the DC-equivalent network stand for capacitors and
# charge, which make no such noise, so their integrated share is taken out.
set totals [spice::named_table [file join $folder amplifier_noise.txt]]
set total [lindex [dict get $totals onoise_total] 0]
set standIn 0.0
dict for {name values} $totals {
    if {![string match onoise_total.*.xdceq.* $name]} continue
    set device [string range $name 0 [string last . $name]-1]
    # a device's parts (.id, .1overf, ...) are listed under its total too
    if {[dict exists $totals $device]} continue
    set standIn [expr {$standIn + [lindex $values 0] ** 2}]
}
if {$standIn <= 0 || $standIn >= $total ** 2} {
    puts stderr "noise: the stand-in share ($standIn V2) of $total V rms makes no sense"
    exit 1
}
set amplifierNoise [expr {sqrt($total ** 2 - $standIn)}]

# FRONT END AND V_CMI
# The anode is held by a 0 V source, as the zeroing switch holds it in RD2; its AC current
# gives the anode capacitance and the column's response gives the follower's gain.
set front "* satcol front-end noise
$includes
vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 bias
vanode anode 0 dc 0 ac 1
xsensor anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xpixel anode col 0 vdd 0 0 pixel
xsource col vbp vdd column_source
ccolumn col 0 1p
xhold col vcmi sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
vprobe probe 0 dc 0 ac 1
xcapacitor probe 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.control
op
ac dec 1 1e3 1e6
let follower_gain = abs(v(col)\[0\])
let anode_f = abs(i(vanode)\[3\])/(2*pi*1e6)
let hold_f = abs(i(vprobe)\[3\])/(2*pi*1e6)
echo \"follower_gain = \$&follower_gain\"
echo \"anode_capacitance = \$&anode_f\"
echo \"hold_capacitance = \$&hold_f\"
noise v(col) vanode dec 10 1k 1g 1
echo \"column_noise = \$&onoise_total\"
noise v(vcmi) vanode dec 10 1k 1g 1
echo \"vcmi_noise = \$&onoise_total\"
.endc
.end
"
if {[catch {spice::run $folder front $front} output]} {
    puts stderr "noise: $output"
    exit 1
}
foreach name {follower_gain anode_capacitance hold_capacitance column_noise vcmi_noise} {
    set $name [spice::figure $output $name]
}
if {$follower_gain < 0.5 || $follower_gain > 1.0} {
    puts stderr "noise: follower gain $follower_gain is not a follower's"
    exit 1
}

# TOTAL
set photodiode [expr {[noise::ktc $temperature $anode_capacitance] * $follower_gain}]
set hold [expr {2 * [noise::ktc $temperature $hold_capacitance]}]
set follower [expr {sqrt(2) * $column_noise}]
set reference [expr {sqrt(2) * $vcmi_noise}]
set terms [list $photodiode $hold $follower $amplifierNoise $reference]
foreach name {photodiode hold follower amplifier vcmi} term $terms {
    puts "${name}_mv = [format %.4f [expr {1e3 * $term}]]"
}
puts "anode_capacitance_ff = [format %.2f [expr {1e15 * $anode_capacitance}]]"
puts "output_noise_mv = [format %.4f [expr {1e3 * [noise::rms_sum $terms]}]]"
