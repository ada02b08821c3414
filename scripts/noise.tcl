# Noise arithmetic: integrated spectral density, sampled kT/C and rms sums

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# INTEGRATED NOISE
# densities are V/sqrt(Hz) at the given frequencies. The power density is taken as a power law
# between points, which is exact for white and 1/f regions however sparse the points.
proc noise::integrate {frequencies densities low high} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise spectrum needs two or more points with a density each"
    }
    if {$low <= 0 || $high <= $low} {
        error "noise band $low to $high is empty"
    }
    foreach frequency $frequencies density $densities {
        if {![string is double -strict $frequency] || ![string is double -strict $density] || $frequency <= 0 || $density < 0} {
            error "noise spectrum has a garbled point: $frequency $density"
        }
    }
    if {$low < [lindex $frequencies 0] * 0.999 || $high > [lindex $frequencies end] * 1.001} {
        error "noise band $low to $high lies outside the spectrum"
    }
    set power 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        if {$f1 <= $f0} {
            error "noise spectrum frequencies must rise: $f0 then $f1"
        }
        set from [expr {max($f0, $low)}]
        set to [expr {min($f1, $high)}]
        if {$to <= $from} continue
        set s0 [expr {$d0 * $d0}]
        set s1 [expr {$d1 * $d1}]
        if {$s0 == 0 || $s1 == 0} {
            set power [expr {$power + 0.5 * ($s0 + $s1) * ($to - $from)}]
            continue
        }
        set exponent [expr {log($s1 / $s0) / log($f1 / $f0)}]
        if {abs($exponent + 1) < 1e-9} {
            set power [expr {$power + $s0 * $f0 * log($to / $from)}]
        } else {
            set power [expr {$power + $s0 * $f0 / ($exponent + 1) * \
                (pow($to / $f0, $exponent + 1) - pow($from / $f0, $exponent + 1))}]
        }
    }
    return [expr {sqrt($power)}]
}

# SAMPLED KT/C
# rms voltage in volts frozen on a capacitance in farads at a temperature in Celsius
proc noise::ktc {celsius capacitance} {
    variable boltzmann
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "kT/C needs a positive capacitance, not $capacitance"
    }
    if {![string is double -strict $celsius] || $celsius < -273.15} {
        error "kT/C needs a temperature in Celsius, not $celsius"
    }
    return [expr {sqrt($boltzmann * ($celsius + 273.15) / $capacitance)}]
}

# RMS SUM OF UNCORRELATED TERMS
proc noise::rms_sum {terms} {
    if {![llength $terms]} {
        error "no noise terms to add"
    }
    set power 0.0
    foreach term $terms {
        if {![string is double -strict $term]} {
            error "noise term $term is not a number"
        }
        set power [expr {$power + $term * $term}]
    }
    return [expr {sqrt($power)}]
}
