namespace eval trim {}

# CHECK A TRANSFER
# offsets holds V(outp) - V(outn) in mV for codes 0 to 31. A higher code must lower it,
# so a transfer that rises end to end is refused rather than searched.
proc trim::check {offsets} {
    if {[llength $offsets] != 32} {
        error "transfer has [llength $offsets] codes, not 32"
    }
    foreach offset $offsets {
        if {![string is double -strict $offset]} {
            error "offset $offset is not a number"
        }
    }
    if {[lindex $offsets 0] <= [lindex $offsets 31]} {
        error "transfer rises with the code: trim direction is swapped"
    }
    return $offsets
}

# ONE SAR PASS
# threshold is the output difference V(outp) - V(outn), in mV, at which the comparator's decision
# flips in this polarity. With pol = 1 the crossbar swaps outp and outn, so the comparator decides 1
# below its threshold. A trial bit is kept when (cmp XOR pol) = 1.
proc trim::sar {offsets pol threshold} {
    trim::check $offsets
    if {$pol ni {0 1}} {
        error "polarity $pol is not 0 or 1"
    }
    if {![string is double -strict $threshold]} {
        error "comparator threshold $threshold is not a number"
    }
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set seen [lindex $offsets $trial]
        set cmp [expr {$pol ? $seen < $threshold : $seen > $threshold}]
        if {$cmp ^ $pol} {
            set code $trial
        }
    }
    return $code
}

# KEPT CODE
# thresholds holds the straight and the crossed threshold. The kept code is the rounded mean of
# the two passes, half up.
proc trim::search {offsets thresholds} {
    if {[llength $thresholds] != 2} {
        error "search needs a straight and a crossed comparator threshold"
    }
    lassign $thresholds straight crossed
    set code0 [trim::sar $offsets 0 $straight]
    set code1 [trim::sar $offsets 1 $crossed]
    return [list $code0 $code1 [expr {($code0 + $code1 + 1) >> 1}]]
}

# BEST CODE
# The code with the smallest absolute offset; the lower code wins a tie
proc trim::best {offsets} {
    trim::check $offsets
    set best 0
    for {set code 1} {$code < 32} {incr code} {
        if {abs([lindex $offsets $code]) < abs([lindex $offsets $best])} {
            set best $code
        }
    }
    return $best
}

# AS A READ SEES IT
# Calibration and every read store the output short's residue at code 16 on C_F, so that term
# adds to the amplify-phase transfer at every code.
proc trim::as_read {offsets reset_term} {
    trim::check $offsets
    if {![string is double -strict $reset_term]} {
        error "reset-phase term $reset_term is not a number"
    }
    set seen {}
    foreach offset $offsets {
        lappend seen [expr {$offset + $reset_term}]
    }
    return $seen
}

# FIGURES OF ONE SAMPLE
# offsets is the amplify-phase transfer, reset_term the differential output across the short in
# the reset phase. Pre-trim offset is taken where the DAC is balanced, between codes 15 and 16.
# The range margin is how far each polarity's threshold stays inside the ends of the transfer.
proc trim::figures {offsets thresholds reset_term} {
    set seen [trim::as_read $offsets $reset_term]
    lassign [trim::search $seen $thresholds] code0 code1 kept
    lassign $thresholds straight crossed
    set first [lindex $seen 0]
    set last [lindex $seen 31]
    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [expr {[lindex $seen $code] - [lindex $seen [expr {$code + 1}]]}]
    }
    set margin [expr {min($first - max($straight, $crossed), min($straight, $crossed) - $last)}]
    return [dict create \
        pretrim_offset_mv [expr {([lindex $seen 15] + [lindex $seen 16]) / 2.0}] \
        range_margin_mv $margin \
        lsb_mv [expr {($first - $last) / 31.0}] \
        max_step_mv [tcl::mathfunc::max {*}$steps] \
        min_step_mv [tcl::mathfunc::min {*}$steps] \
        code_straight $code0 \
        code_crossed $code1 \
        kept_code $kept \
        best_code [trim::best $seen] \
        residual_mv [expr {abs([lindex $seen $kept])}] \
        comparator_offset_mv $straight \
        threshold_crossed_mv $crossed \
        crossbar_term_mv [expr {($straight + $crossed) / 2.0}] \
        reset_term_mv $reset_term]
}
