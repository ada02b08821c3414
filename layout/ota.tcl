# Cells left by an earlier run are removed first, because load would read them back.
drc off
file delete -force ota.mag {*}[glob -nocomplain ota_*.mag]
load ota
snap internal
box values 0 0 0 0

# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# horizontal m2 bus and vertical m3 spine, 0.3 and 0.4 wide
proc bus {x0 x1 y} {rect m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]}
proc spine {x y0 y1} {rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1}

proc spine_at {x taps} {
    set taps [lsort -real $taps]
    spine $x [expr {[lindex $taps 0] - 0.2}] [expr {[lindex $taps end] + 0.2}]
    foreach y $taps {via2 $x $y}
}

# One kit device with its origin at x y. The kit's generators always draw at the origin of
# the edit cell, so each size is drawn once into its own cell and placed as an instance.
proc device {type x y w l nf side} {
    set name [string map {. p} ota_${type}_${w}_${l}_${nf}_$side]
    if {[lsearch [cellname list allcells] $name] < 0} {
        set top [expr {$side eq "top"}]
        set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [list w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}]]]
        load $name
        box values 0 0 0 0
        sky130::sky130_fd_pr__${type}_draw $params
        load ota
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

# Tap ring on the centre line x0 y0 x1 y1, with metal1 all round
proc ring {x0 y0 x1 y1 kind} {
    if {$kind eq "n"} {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $params {full_metal 1 guard 1}]
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    box values ${x}um ${y}um ${x}um ${y}um
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect mcon [expr {$a0 + 0.4}] [expr {$b0 - 0.085}] [expr {$a1 - 0.4}] [expr {$b0 + 0.085}]
        rect m1 [expr {$a0 - 0.115}] [expr {$b0 - 0.115}] [expr {$a1 + 0.115}] [expr {$b0 + 0.115}]
    }
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect mcon [expr {$a0 - 0.085}] [expr {$b0 + 0.4}] [expr {$a0 + 0.085}] [expr {$b1 - 0.4}]
        rect m1 [expr {$a0 - 0.115}] [expr {$b0 - 0.115}] [expr {$a0 + 0.115}] [expr {$b1 + 0.115}]
    }
}

# S/D stripe of a device reaching down to a metal1 comb at ybus
proc drop {x ytop ybus} {rect m1 [expr {$x - 0.115}] [expr {$ybus - 0.2}] [expr {$x + 0.115}] $ytop}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# NMOS SINKS
# fold_p (a) and fold_n (b) units of W 2 L 16 in a common-centroid checkerboard, a dummy at
# each end of every row. Pads on top carry vbs, sources drop to a vss comb below the row.
# The middle rows swap the two drain tracks, so fold_p and fold_n see the same neighbours.
set sink_rows {
    {d a b a b a d} 0.45 -0.35
    {d b a b a b d} -0.35 0.45
    {d b a b a b d} -0.35 0.45
    {d a b a b a d} 0.45 -0.35
}
set row 0
foreach {pattern track_a track_b} $sink_rows {
    set y [expr {4.0 + 3.8 * $row}]
    incr row
    foreach unit $pattern column {0 1 2 3 4 5 6} {
        set x [expr {10.0 + 17.0 * $column}]
        device nfet_01v8 $x $y 2 16 1 top
        set drain [expr {$x - 8.145}]
        set source [expr {$x + 8.145}]
        drop $source [expr {$y - 0.9}] [expr {$y - 1.5}]
        switch $unit {
            a {via1 $drain [expr {$y + $track_a}]; via1 $x [expr {$y + 1.275}]}
            b {via1 $drain [expr {$y + $track_b}]; via1 $x [expr {$y + 1.275}]}
            d {
                drop $drain [expr {$y - 0.9}] [expr {$y - 1.5}]
                rect m1 [expr {$drain - 0.115}] [expr {$y + 0.7}] [expr {$source + 0.115}] [expr {$y + 1.39}]
            }
        }
    }
    rect m1 0.6 [expr {$y - 1.9}] 120.3 [expr {$y - 1.5}]
    bus 1.5 122.4 [expr {$y + $track_a}]
    bus 1.5 123.4 [expr {$y + $track_b}]
    bus 1.5 120.4 [expr {$y + 1.275}]
    lappend taps(sink_p) [expr {$y + $track_a}]
    lappend taps(sink_n) [expr {$y + $track_b}]
    lappend taps(vbs) [expr {$y + 1.275}]
}

# SINK BIAS AND NMOS CASCODES
# Two series pairs of the sink unit in one diffusion: vss, sd0_1, vbs, sd1_1, vss.
set y 19.6
device nfet_01v8 73.0 $y 2 16 4 top
foreach gate {-24.435 -8.145 8.145 24.435} {via1 [expr {73.0 + $gate}] [expr {$y + 1.275}]}
drop 40.42 [expr {$y - 0.9}] [expr {$y - 1.5}]
drop 105.58 [expr {$y - 0.9}] [expr {$y - 1.5}]
rect m1 0.6 [expr {$y - 1.9}] 105.7 [expr {$y - 1.5}]
via1 73.0 $y
rect m2 72.85 $y 73.15 [expr {$y + 1.275}]
bus 40.3 105.7 [expr {$y + 1.275}]

device nfet_01v8 110.0 $y 4 0.5 1 top
device nfet_01v8 114.0 $y 4 0.5 1 top
via1 109.605 [expr {$y + 1.2}]
via1 110.395 [expr {$y - 0.4}]
via1 113.605 [expr {$y + 0.4}]
via1 114.395 [expr {$y - 1.2}]
via1 110.0 [expr {$y + 2.275}]
via1 114.0 [expr {$y + 2.275}]
bus 109.3 124.4 [expr {$y + 1.2}]
bus 113.3 125.4 [expr {$y + 0.4}]
bus 110.1 122.4 [expr {$y - 0.4}]
bus 114.1 123.4 [expr {$y - 1.2}]
bus 109.5 114.5 [expr {$y + 2.275}]

ring 0.6 1.2 121.2 23.0 p

# INPUT PAIR
# Cross-quad of W 20 L 2 lvt units: xp units (a) and xn units (b) as ABBA over BAAB, with
# dummies at the row ends. Every xp pad is on top of its unit and every xn pad below, so
# each input has two pad rows, two buses and a spine of the same length.
set pair_rows {
    61.2 {d a b b a d} 5.0 -5.0
    39.6 {d b a a b d} -5.0 5.0
}
foreach {y pattern track_a track_b} $pair_rows {
    foreach unit $pattern column {0 1 2 3 4 5} {
        set x [expr {4.0 + 3.0 * $column}]
        set drain [expr {$x - 1.145}]
        set source [expr {$x + 1.145}]
        set up [expr {$unit ne "b"}]
        device pfet_01v8_lvt $x $y 20 2 1 [expr {$up ? "top" : "bottom"}]
        via1 $source $y
        switch $unit {
            a {via1 $drain [expr {$y + $track_a}]}
            b {via1 $drain [expr {$y + $track_b}]}
            d {
                via1 $drain $y
                rect m1 [expr {$drain - 0.115}] [expr {$y + 9.6}] [expr {$source + 0.115}] [expr {$y + 10.435}]
            }
        }
        if {$unit ne "d"} {via1 $x [expr {$up ? $y + 10.32 : $y - 10.32}]}
    }
    bus 2.5 25.2 [expr {$y + $track_a}]
    bus 2.5 28.2 $y
    bus 2.5 26.7 [expr {$y + $track_b}]
    bus 2.5 23.2 [expr {$y + 10.32}]
    bus 2.5 24.2 [expr {$y - 10.32}]
    via1 21.4 $y
    lappend taps(xp) [expr {$y + 10.32}]
    lappend taps(xn) [expr {$y - 10.32}]
    lappend taps(pair_p) [expr {$y + $track_a}]
    lappend taps(pair_n) [expr {$y + $track_b}]
    lappend taps(tail) $y
}
ring 1.6 28.0 21.4 72.8 n
rect nwell 1.0 27.4 22.0 73.4

# TAIL AND SINK BIAS SOURCES
# Tail: ten W 1 L 2 fingers. Bias: four series stacks of four in one diffusion, mirrored
# so that neighbouring stacks share their vdd or vbs contact.
set y 28.0
device pfet_01v8 49.5 $y 1 2 10 top
device pfet_01v8 80.5 $y 1 2 16 top
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {49.5 + ($j - 5) * 2.29}]
    if {$j % 2} {drop $x [expr {$y - 0.4}] [expr {$y - 1.0}]} else {via1 $x $y}
    if {$j < 10} {via1 [expr {$x + 1.145}] [expr {$y + 0.82}]}
}
for {set j 0} {$j <= 16} {incr j} {
    set x [expr {80.5 + ($j - 8) * 2.29}]
    if {$j % 8 == 0} {drop $x [expr {$y - 0.4}] [expr {$y - 1.0}]}
    if {$j % 8 == 4} {via1 $x $y}
    if {$j < 16} {via1 [expr {$x + 1.145}] [expr {$y + 0.82}]}
}
rect m1 36.5 [expr {$y - 1.4}] 99.0 [expr {$y - 1.0}]
bus 27.8 61.1 $y
bus 71.2 89.8 $y
bus 38.0 99.0 [expr {$y + 0.82}]

# CMFB-CONTROLLED TOP SOURCES
# top_p (a) and top_n (b) units of W 3.8 L 4, interdigitated over two rows with end dummies
set top_rows {
    32.5 {d a b a b a d} 0.9 -0.9
    38.5 {d b a b a b d} -0.9 0.9
}
foreach {y pattern track_a track_b} $top_rows {
    foreach unit $pattern column {0 1 2 3 4 5 6} {
        set x [expr {40.0 + 5.0 * $column}]
        device pfet_01v8 $x $y 3.8 4 1 top
        set drain [expr {$x - 2.145}]
        set source [expr {$x + 2.145}]
        drop $source [expr {$y - 1.8}] [expr {$y - 2.5}]
        switch $unit {
            a {via1 $drain [expr {$y + $track_a}]; via1 $x [expr {$y + 2.22}]}
            b {via1 $drain [expr {$y + $track_b}]; via1 $x [expr {$y + 2.22}]}
            d {
                drop $drain [expr {$y - 1.8}] [expr {$y - 2.5}]
                rect m1 [expr {$drain - 0.115}] [expr {$y + 1.6}] [expr {$source + 0.115}] [expr {$y + 2.335}]
            }
        }
    }
    rect m1 36.5 [expr {$y - 2.9}] 72.3 [expr {$y - 2.5}]
    bus 37.7 75.4 [expr {$y + $track_a}]
    bus 37.7 76.4 [expr {$y + $track_b}]
    bus 37.7 74.4 [expr {$y + 2.22}]
    lappend taps(top_p) [expr {$y + $track_a}]
    lappend taps(top_n) [expr {$y + $track_b}]
    lappend taps(cmfb) [expr {$y + 2.22}]
}

# PMOS CASCODES
set y 35.5
device pfet_01v8 82.0 $y 8 0.5 1 top
device pfet_01v8 86.0 $y 8 0.5 1 top
via1 81.605 32.5
via1 82.395 35.6
via1 85.605 33.5
via1 86.395 36.5
via1 82.0 39.82
via1 86.0 39.82
bus 81.3 124.4 32.5
bus 85.3 125.4 33.5
bus 74.8 82.7 35.6
bus 75.8 86.7 36.5
bus 81.5 86.5 39.82

ring 36.6 25.6 100.4 41.8 n
rect nwell 36.0 25.0 101.0 42.4

# SPINES
# Channel between the pair and the vdd well, then the local and right-hand spines
spine_at 23.0 $taps(xp)
spine_at 24.0 $taps(xn)
spine_at 25.0 [concat $taps(sink_p) $taps(pair_p)]
spine_at 26.5 [concat $taps(sink_n) $taps(pair_n)]
spine_at 28.0 [concat $taps(tail) 28.0]
spine_at 72.2 [concat $taps(vbs) 20.875 28.0]
spine_at 74.0 $taps(cmfb)
spine_at 75.0 [concat $taps(top_p) 35.6]
spine_at 76.0 [concat $taps(top_n) 36.5]
spine_at 122.0 [concat $taps(sink_p) 19.2]
spine_at 123.0 [concat $taps(sink_n) 18.4]
spine_at 124.0 {20.8 32.5}
spine_at 125.0 {20.0 33.5}

# vbn has no device inside the OTA, so its port is a short stub of its own
spine 31.0 45.0 47.0

# PORTS
port_label xp m3 23.0 60.0
port_label xn m3 24.0 40.0
port_label outp m3 124.0 26.0
port_label outn m3 125.0 26.0
port_label fold_p m3 25.0 24.0
port_label fold_n m3 26.5 24.0
port_label cmfb m3 74.0 37.0
port_label vbp m2 60.0 28.82
port_label vbpc m2 84.0 39.82
port_label vbn m3 31.0 46.0
port_label vbnc m2 112.0 21.875
port_label vdd m1 37.5 26.8
port_label vss m1 5.0 2.3

writeall force
gds write ota
quit -noprompt
