proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# DEVICE CELLS
# Earlier runs leave their cells in this folder, and load would draw over them.
set devices {
    trim_dac_unit   pfet_01v8 {w 0.42 l 17 topc 1 botc 0}
    trim_dac_cas    pfet_01v8 {w 0.42 l 2 topc 1 botc 0}
    trim_dac_sw_top nfet_01v8 {w 0.42 l 0.15 topc 1 botc 0}
    trim_dac_sw_bot nfet_01v8 {w 0.42 l 0.15 topc 0 botc 1}
}
foreach {cell device params} $devices {
    file delete -force $cell.mag
    load $cell
    set values [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        {nf 1 m 1 guard 0 full_metal 1} $params]
    sky130::sky130_fd_pr__${device}_draw $values
    save $cell
}
file delete -force trim_dac.mag
load trim_dac

# PLACEMENT PATTERN
# Row 0 holds the LSB unit. Row +-p holds bit 4 - (trailing zeros of p), so every
# bit is mirrored about row 0. Rows +-16 are dummies.
set pitch 1.6
set rows {}
for {set row -16} {$row <= 16} {incr row} {
    set p [expr {abs($row)}]
    if {$p == 16} {
        set bit dummy
    } elseif {$p == 0} {
        set bit 0
    } else {
        set zeros 0
        while {$p % 2 == 0} {
            set p [expr {$p / 2}]
            incr zeros
        }
        set bit [expr {4 - $zeros}]
    }
    lappend rows $row $bit
}

# COLUMNS
set stack {0 18.6 37.2 55.8}   ;# four L 17 devices
set last_unit [lindex $stack end]
set cascode 66.2
set taps {-9.25 9.3 27.9 46.5 67.95}
set vbp_bus -10.6
set vdd_bus -9.45
set vbpc_bus 69.0
proc drain_bus {bit} { return [expr {70.5 + 2.0 * $bit}] }
set top [expr {16 * $pitch + 1.3}]

# UNIT ROWS
foreach {row bit} $rows {
    set y [expr {$row * $pitch}]
    foreach x $stack {
        place trim_dac_unit $x $y
    }
    place trim_dac_cas $cascode $y

    # series joints and the shared vbp gate line
    foreach x [lrange $stack 0 end-1] next [lrange $stack 1 end] {
        rect metal1 [expr {$x + 8.53}] [expr {$y - 0.39}] [expr {$next - 8.53}] [expr {$y + 0.055}]
        rect metal1 [expr {$x + 8.48}] [expr {$y + 0.235}] [expr {$next - 8.48}] [expr {$y + 0.465}]
    }
    rect metal1 [expr {$last_unit + 8.53}] [expr {$y - 0.39}] [expr {$cascode - 1.03}] [expr {$y + 0.055}]

    # source to vdd, with the well tap under the bus
    rect metal1 -9.6 [expr {$y - 0.39}] -8.53 [expr {$y + 0.055}]
    rect mcon -9.335 [expr {$y - 0.25}] -9.165 [expr {$y - 0.08}]
    rect via1 -9.38 [expr {$y - 0.30}] -9.12 [expr {$y - 0.04}]

    if {$bit eq "dummy"} {
        # gates, cascode gate and far end on vdd
        rect metal1 $vdd_bus [expr {$y + 0.235}] -8.48 [expr {$y + 0.465}]
        rect metal1 $vdd_bus [expr {$y + 0.22}] [expr {$vdd_bus + 0.4}] [expr {$y + 0.48}]
        rect via1 -9.38 [expr {$y + 0.22}] -9.12 [expr {$y + 0.48}]
        rect metal1 [expr {$last_unit + 8.48}] [expr {$y + 0.235}] [expr {$cascode - 0.98}] [expr {$y + 0.465}]
        rect metal1 [expr {$cascode + 0.80}] [expr {$y - 0.39}] [expr {$cascode + 1.26}] [expr {$y + 0.465}]
        continue
    }

    # gates to vbp
    rect metal1 $vbp_bus [expr {$y + 0.235}] -8.48 [expr {$y + 0.465}]
    rect via1 [expr {$vbp_bus + 0.07}] [expr {$y + 0.22}] [expr {$vbp_bus + 0.33}] [expr {$y + 0.48}]
    rect metal1 $vbp_bus [expr {$y + 0.22}] [expr {$vbp_bus + 0.4}] [expr {$y + 0.48}]

    # cascode gate to vbpc
    rect metal1 [expr {$cascode + 0.98}] [expr {$y + 0.235}] [expr {$vbpc_bus + 0.4}] [expr {$y + 0.465}]
    rect metal1 $vbpc_bus [expr {$y + 0.22}] [expr {$vbpc_bus + 0.4}] [expr {$y + 0.48}]
    rect via1 [expr {$vbpc_bus + 0.07}] [expr {$y + 0.22}] [expr {$vbpc_bus + 0.33}] [expr {$y + 0.48}]

    # drain to its bit line
    set bus [drain_bus $bit]
    rect metal1 [expr {$cascode + 1.03}] [expr {$y - 0.39}] [expr {$bus + 0.4}] [expr {$y + 0.055}]
    rect via1 [expr {$bus + 0.07}] [expr {$y - 0.30}] [expr {$bus + 0.33}] [expr {$y - 0.04}]
    if {![info exists highest($bit)] || $y > $highest($bit)} {
        set highest($bit) $y
    }
}

# N-WELL AND ITS TAPS
# One well holds every PMOS. The tap columns run the full height, and the ones
# away from the vdd bus reach it through the m1 straps above and below the array.
rect nwell -9.8 [expr {-$top - 0.4}] 68.4 [expr {$top + 0.4}]
foreach x $taps {
    rect nsubdiff [expr {$x - 0.15}] [expr {-$top}] [expr {$x + 0.15}] $top
    rect nsc [expr {$x - 0.085}] [expr {-$top + 0.13}] [expr {$x + 0.085}] [expr {$top - 0.13}]
    rect locali [expr {$x - 0.085}] [expr {-$top + 0.02}] [expr {$x + 0.085}] [expr {$top - 0.02}]
    foreach side {1 -1} {
        set y [expr {$side * ($top - 0.2)}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}
foreach side {1 -1} {
    set y [expr {$side * ($top - 0.2)}]
    rect metal1 $vdd_bus [expr {$y - 0.2}] [expr {[lindex $taps end] + 0.15}] [expr {$y + 0.2}]
    rect via1 -9.38 [expr {$y - 0.13}] -9.12 [expr {$y + 0.13}]
}

# STEERING SWITCHES
# Each bit line ends on a switch pair below the array: the upper switch (tk)
# to fold_n, the lower one (tk_b) to fold_p.
set upper [expr {-$top - 1.6}]
set lower [expr {$upper - 1.3}]
foreach bit {0 1 2 3 4} {
    set bus [drain_bus $bit]
    set x [expr {$bus + 0.42}]
    place trim_dac_sw_top $x $upper
    place trim_dac_sw_bot $x $lower

    # common side to the bit line
    rect metal1 [expr {$x - 0.335}] [expr {$lower - 0.055}] [expr {$x - 0.105}] [expr {$upper + 0.055}]
    set middle [expr {($upper + $lower) / 2.0}]
    rect metal1 [expr {$x - 0.38}] [expr {$middle - 0.15}] [expr {$x - 0.06}] [expr {$middle + 0.15}]
    rect via1 [expr {$x - 0.35}] [expr {$middle - 0.13}] [expr {$x - 0.09}] [expr {$middle + 0.13}]
    rect metal2 $bus [expr {$middle - 0.15}] [expr {$bus + 0.4}] $highest($bit)

    # outputs up to the fold lines on m3
    foreach y [list [expr {$upper - 0.155}] [expr {$lower + 0.155}]] {
        rect metal1 [expr {$x + 0.105}] [expr {$y - 0.21}] [expr {$x + 1.1}] [expr {$y + 0.21}]
        rect metal2 [expr {$x + 0.7}] [expr {$y - 0.21}] [expr {$x + 1.1}] [expr {$y + 0.21}]
        rect via1 [expr {$x + 0.77}] [expr {$y - 0.13}] [expr {$x + 1.03}] [expr {$y + 0.13}]
        rect via2 [expr {$x + 0.76}] [expr {$y - 0.14}] [expr {$x + 1.04}] [expr {$y + 0.14}]
    }

    # gate pins
    rect metal1 [expr {$x - 0.145}] [expr {$upper + 0.215}] [expr {$x + 0.6}] [expr {$upper + 0.445}]
    pin t$bit metal1 [expr {$x + 0.2}] [expr {$upper + 0.215}] [expr {$x + 0.6}] [expr {$upper + 0.445}]
    rect metal1 [expr {$x - 0.145}] [expr {$lower - 0.445}] [expr {$x + 0.6}] [expr {$lower - 0.215}]
    pin t${bit}_b metal1 [expr {$x + 0.2}] [expr {$lower - 0.445}] [expr {$x + 0.6}] [expr {$lower - 0.215}]
}
set first [expr {[drain_bus 0] + 0.42}]
set last [expr {[drain_bus 4] + 0.42}]
set fold_n_y [expr {$upper - 0.155}]
set fold_p_y [expr {$lower + 0.155}]
rect metal3 [expr {$first + 0.6}] [expr {$fold_n_y - 0.25}] [expr {$last + 2.0}] [expr {$fold_n_y + 0.25}]
rect metal3 [expr {$first + 0.6}] [expr {$fold_p_y - 0.25}] [expr {$last + 2.0}] [expr {$fold_p_y + 0.25}]
pin fold_n metal3 [expr {$last + 1.5}] [expr {$fold_n_y - 0.25}] [expr {$last + 2.0}] [expr {$fold_n_y + 0.25}]
pin fold_p metal3 [expr {$last + 1.5}] [expr {$fold_p_y - 0.25}] [expr {$last + 2.0}] [expr {$fold_p_y + 0.25}]

# SUBSTRATE TAP
set tap_y [expr {$lower - 1.2}]
rect psubdiff [expr {$first - 1.05}] [expr {$tap_y - 0.25}] [expr {$last + 1.55}] [expr {$tap_y + 0.25}]
rect psc [expr {$first - 0.9}] [expr {$tap_y - 0.085}] [expr {$last + 1.4}] [expr {$tap_y + 0.085}]
rect locali [expr {$first - 0.95}] [expr {$tap_y - 0.085}] [expr {$last + 1.45}] [expr {$tap_y + 0.085}]
rect mcon [expr {$first - 0.9}] [expr {$tap_y - 0.085}] [expr {$last + 1.4}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$first - 0.95}] [expr {$tap_y - 0.2}] [expr {$last + 1.45}] [expr {$tap_y + 0.2}]
pin vss metal1 [expr {$last + 0.9}] [expr {$tap_y - 0.2}] [expr {$last + 1.45}] [expr {$tap_y + 0.2}]

# SUPPLY AND BIAS LINES
set unit_top [expr {15 * $pitch + 0.48}]
set unit_bottom [expr {-15 * $pitch + 0.22}]
rect metal2 $vdd_bus [expr {-$top}] [expr {$vdd_bus + 0.4}] $top
rect metal2 $vbp_bus $unit_bottom [expr {$vbp_bus + 0.4}] $unit_top
rect metal2 $vbpc_bus $unit_bottom [expr {$vbpc_bus + 0.4}] $unit_top
pin vdd metal2 $vdd_bus [expr {$top - 0.6}] [expr {$vdd_bus + 0.4}] $top
pin vbp metal2 $vbp_bus [expr {$unit_top - 0.5}] [expr {$vbp_bus + 0.4}] $unit_top
pin vbpc metal2 $vbpc_bus [expr {$unit_top - 0.5}] [expr {$vbpc_bus + 0.4}] $unit_top

# OUTPUT
save trim_dac
gds write trim_dac
quit -noprompt
