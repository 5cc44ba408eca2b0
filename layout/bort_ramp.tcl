load bort_ramp -force
snap internal

# a rerun in the same folder starts from the last saved cell, so clear it first
box -1000um -1000um 1000um 1000um
select area
delete

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a cut with its landing pads
proc via {cut below above x y {half 0.15} {pad 0.2}} {
    rect $below [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $above [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m1 up to m3, or m1 up to m4
proc stack3 {x y} {
    via via1 m1 m2 $x $y 0.13 0.17
    via via2 m2 m3 $x $y 0.15 0.2
}
proc stack4 {x y} {
    stack3 $x $y
    via via3 m3 m4 $x $y 0.16 0.25
}

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.1}] [expr {$x2 - 0.15}] [expr {$y2 - 0.1}]
    rect li $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    rect mcon [expr {$x1 + 0.15}] [expr {$y1 + 0.1}] [expr {$x2 - 0.15}] [expr {$y2 - 0.1}]
    rect m1 $x1 $y1 $x2 $y2
}

# nfet with its gate contact below; returns the x of its left and right contacts and its gate
proc nfet {name x y l} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 0.42 l $l nf 1 guard 0 topc 0 botc 1
    list [expr {$x + 0.145}] [expr {$x + 0.585 + ($l - 0.15)}] [expr {$x + 0.365 + ($l - 0.15)/2.0}]
}

# lvt nfet with its gate contact above, both contacts down to the rail; returns its gate's x
proc gate_cap {name x y w l rail} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w $w l $l nf 1 guard 0 topc 1 botc 0
    foreach contact [list [expr {$x + 0.145}] [expr {$x + 0.585 + ($l - 0.15)}]] {
        rect m1 [expr {$contact - 0.115}] $rail [expr {$contact + 0.115}] [expr {$y + 0.13 + $w}]
    }
    expr {$x + 0.29 + $l/2.0}
}

# one mim unit, its bottom plate's strip to the right or, mirrored, to the left
proc unit {name x y mirrored} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $::unit l $::unit
    if {$mirrored} {sideways}
}

# a unit's features in cell coordinates: top plate centre, strip centre
proc plate_x {x mirrored} {expr {$mirrored ? $x + 3.86 - 1.2 : $x + 1.2}}
proc strip_x {x mirrored} {expr {$mirrored ? $x + 0.26 : $x + 3.6}}

# keeper under a unit's strip: drain up to the bottom plate, gate and source down to the rail
proc keeper {name x y mirrored rail} {
    set sx [strip_x $x $mirrored]
    if {$mirrored} {
        set fx [expr {$sx - 0.145}]
        lassign [nfet $name $fx [expr {$y + 0.1}] 0.15] drain source gate
    } else {
        set fx [expr {$sx - 0.585}]
        lassign [nfet $name $fx [expr {$y + 0.1}] 0.15] source drain gate
    }
    rect m1 [expr {$drain - 0.115}] [expr {$y + 0.54}] [expr {$drain + 0.115}] [expr {$y + 1.77}]
    stack3 $sx [expr {$y + 1.6}]
    rect m1 [expr {$source - 0.115}] $rail [expr {$source + 0.115}] [expr {$y + 0.96}]
    rect m1 [expr {$gate - 0.145}] $rail [expr {$gate + 0.145}] [expr {$y + 0.38}]
}

# bottom plate straight down to the rail
proc ground_plate {x y mirrored rail} {
    set sx [strip_x $x $mirrored]
    stack3 $sx [expr {$y + 1.6}]
    rect m1 [expr {$sx - 0.115}] $rail [expr {$sx + 0.115}] [expr {$y + 1.77}]
}

# both plates on vss
proc dummy {name x y mirrored rail} {
    unit $name $x $y $mirrored
    if {$mirrored} {
        rect m4 [expr {$x + 0.02}] [expr {$y + 0.6}] [expr {$x + 3.465}] [expr {$y + 1.8}]
    } else {
        rect m4 [expr {$x + 0.395}] [expr {$y + 0.6}] [expr {$x + 3.84}] [expr {$y + 1.8}]
    }
    ground_plate $x $y $mirrored $rail
}

# count units in series from the spine outwards, each unit's strip bridged on m4 to the next
# unit's top plate, a keeper under every strip but the last, which goes to the rail
proc series {cell side y mirrored rail count} {
    for {set k 0} {$k < $count} {incr k} {
        set x [column_x $side $k]
        unit c${cell}_$k $x $y $mirrored
        if {$k < $count - 1} {
            keeper xmk${cell}_$k $x $y $mirrored $rail
            set next [column_x $side [expr {$k + 1}]]
            set from [expr {$mirrored ? $x + 0.5 : $x + 3.36}]
            set to [expr {$mirrored ? $next + 3.2 : $next + 0.66}]
            rect m4 [expr {min($from, $to)}] [expr {$y + 0.7}] [expr {max($from, $to)}] [expr {$y + 1.7}]
        } else {
            ground_plate $x $y $mirrored $rail
        }
    }
}

# mim array
# Fifteen trim cells of four units in series, two to a row on either side of a spine that
# holds their switches, the cap line and the trim lines. Each chain starts at the spine, so
# every cell has the same neighbours: the spine at its first unit, a dummy column at its last
# and shields above and below. Bits are placed about the array's centre. The base units take
# the bottom row, over a row of dummies, and the top row is dummies too.
# unit, chain, switch and gate sizes, base count and leg must equal those of
# cells/bort_ramp_netlist.tcl.
set unit 2.0
set chain 4
set switch_l 0.15
set gate_w 0.42
set gate_l 0.31
set base 6
set pitch 5.0
set row_pitch 5.2
set spine 5.4
set rows 11

# row of each slot, left and right: a bit, "-" for a dummy cell, "c" for the centring chain
set slots {
    9 {3 3}
    8 {2 1}
    7 {3 2}
    6 {3 0}
    5 {c 3}
    4 {2 3}
    3 {1 2}
    2 {3 3}
}

# x of unit k, 0 next to the spine; the column after the chain is the dummy column
proc column_x {side k} {
    if {$side eq "R"} {
        expr {$::spine + $k*$::pitch}
    } else {
        expr {-$::spine - $k*$::pitch - 3.86}
    }
}
set left [column_x L $chain]
set right [expr {[column_x R $chain] + 3.86}]

# trim lines on both sides of the spine, joined below the array, and the cap line at its centre
# Each switch reaches its own side's line, so no gate or cap route crosses the centre.
set lines {t0 1.75 t1 2.25 t2 2.75 t3 3.25}
set line_foot -3.9
foreach {net x} $lines {
    foreach sign {-1 1} {
        rect m2 [expr {$sign*$x - 0.17}] $line_foot [expr {$sign*$x + 0.17}] [expr {($rows - 1)*$row_pitch - 1.8}]
    }
}
rect m4 -0.15 [expr {$row_pitch - 1.0}] 0.15 [expr {($rows - 1)*$row_pitch - 1.0}]

# rails with taps under every row, joined at both ends
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row*$row_pitch - 1.6}]
    tap [expr {$left - 1.2}] $y [expr {$right + 1.2}] [expr {$y + 0.4}]
}
foreach x [list [expr {$left - 1.2}] [expr {$right + 0.7}]] {
    rect m1 $x -1.6 [expr {$x + 0.5}] [expr {($rows - 1)*$row_pitch - 1.2}]
}

# vss shields on m3 and m4 over the rails next to the trim cells, so that no cell's nodes
# couple to another's; the m4 shield leaves the cap line free
for {set row 2} {$row < $rows} {incr row} {
    set y [expr {$row*$row_pitch - 1.4}]
    rect m3 [expr {$left - 1.15}] [expr {$y - 0.15}] [expr {$right + 1.15}] [expr {$y + 0.15}]
    rect m4 [expr {$left - 1.2}] [expr {$y - 0.2}] -1.5 [expr {$y + 0.2}]
    rect m4 1.5 [expr {$y - 0.2}] [expr {$right + 1.2}] [expr {$y + 0.2}]
    stack4 [expr {$left - 0.95}] $y
    stack4 [expr {$right + 0.95}] $y
}

# dummy rows and columns
set ordinal 0
foreach row [list 0 [expr {$rows - 1}]] {
    set y [expr {$row*$row_pitch}]
    foreach side {L R} {
        for {set k 0} {$k <= $chain} {incr k} {
            dummy d[incr ordinal] [column_x $side $k] $y [expr {$side eq "L"}] [expr {$y - 1.6}]
        }
    }
}
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$row*$row_pitch}]
    foreach side {L R} {
        dummy d[incr ordinal] [column_x $side $chain] $y [expr {$side eq "L"}] [expr {$y - 1.6}]
    }
}

# base row: units nearest the spine first, alternating sides; the rest are dummies
# Each base unit's top plate drops to a cap bus in the gap below the row.
set y $row_pitch
set bus [expr {$y - 0.6}]
set placed 0
array set reach {L 0 R 0}
for {set k 0} {$k < $chain} {incr k} {
    foreach side {R L} {
        set x [column_x $side $k]
        set mirrored [expr {$side eq "L"}]
        if {$placed < $base} {
            unit cb$placed $x $y $mirrored
            set px [plate_x $x $mirrored]
            rect m4 [expr {$px - 0.3}] [expr {$bus - 0.25}] [expr {$px + 0.3}] [expr {$y + 1.0}]
            ground_plate $x $y $mirrored [expr {$y - 1.6}]
            set reach($side) $px
            incr placed
        } else {
            dummy d[incr ordinal] $x $y $mirrored [expr {$y - 1.6}]
        }
    }
}
rect m4 [expr {min(0, $reach(L)) - 0.3}] [expr {$bus - 0.25}] [expr {max(0, $reach(R)) + 0.3}] [expr {$bus + 0.25}]

# trim cells
set copies {0 0 1 0 2 0 3 0}
foreach {row pair} $slots {
    set y [expr {$row*$row_pitch}]
    set rail [expr {$y - 1.6}]
    foreach side {L R} bit $pair {
        set mirrored [expr {$side eq "L"}]
        if {$bit eq "-"} {
            for {set k 0} {$k < $chain} {incr k} {
                dummy d[incr ordinal] [column_x $side $k] $y $mirrored $rail
            }
            continue
        }
        if {$bit eq "c"} {
            # centring chain: a trim cell's chain with no switch, always on
            series c $side $y $mirrored $rail $chain
            # first top plate along the switch's route and on to the cap line
            set px [plate_x [column_x $side 0] $mirrored]
            rect m4 [expr {min(0, $px) - 0.25}] [expr {$y + 1.3}] [expr {max(0, $px) + 0.25}] [expr {$y + 1.8}]
            continue
        }
        set cell ${bit}_[dict get $copies $bit]
        dict incr copies $bit

        series $cell $side $y $mirrored $rail $chain

        # top plate of the first unit to the switch's s side, in the spine
        set sign [expr {$mirrored ? -1 : 1}]
        set stack [expr {$sign*($spine - 1.5)}]
        set px [plate_x [column_x $side 0] $mirrored]
        rect m4 [expr {min($stack, $px) - 0.25}] [expr {$y + 1.3}] [expr {max($stack, $px) + 0.25}] [expr {$y + 1.8}]
        stack4 $stack [expr {$y + 1.55}]

        # switch next to the cap line, its s side over its side's trim lines to the stack and
        # the gate cap under the first unit
        set fx [expr {$mirrored ? -0.75 - 0.585 - ($switch_l - 0.15) : 0.75 - 0.145}]
        lassign [nfet xms$cell $fx [expr {$y + 0.9}] $switch_l] a b gate
        set s_side [expr {$mirrored ? $a : $b}]
        set cap_side [expr {$mirrored ? $b : $a}]
        set gx [expr {$mirrored ? -$spine - 0.84 - 0.29 - $gate_l/2.0 : $spine + 0.3}]
        set gate_x [gate_cap xmc$cell $gx [expr {$y + 1.4 - 0.13 - $gate_w - 0.19}] $gate_w $gate_l $rail]
        rect m1 [expr {min($s_side - 0.115, $gate_x - 0.23)}] [expr {$y + 1.38}] [expr {max($s_side + 0.115, $gate_x + 0.23)}] [expr {$y + 1.76}]
        rect m1 [expr {min($cap_side, 0) - 0.115}] [expr {$y + 1.38}] [expr {max($cap_side, 0) + 0.115}] [expr {$y + 1.76}]
        stack4 0 [expr {$y + 1.57}]

        # gate down and out to its trim line; the jog runs past every line whatever the bit,
        # so that each cell's s sees the same wiring
        set line [expr {$sign*[dict get $lines t$bit]}]
        set outer [expr {$sign*[dict get $lines t3]}]
        set gate_half [expr {max(0.205, ($switch_l - 0.04)/2.0)}]
        set jog [expr {$y + 0.75}]
        rect m1 [expr {$gate - $gate_half}] [expr {$jog - 0.17}] [expr {$gate + $gate_half}] [expr {$y + 1.18}]
        rect m1 [expr {min($gate - $gate_half, $outer - 0.17)}] [expr {$jog - 0.17}] [expr {max($gate + $gate_half, $outer + 0.17)}] [expr {$jog + 0.17}]
        via via1 m1 m2 $line $jog 0.13 0.17
    }
}

# cap line down through the bottom rows to the series resistor
rect m4 -0.25 -4.4 0.25 [expr {$bus}]
tag cap m4 -0.25 -4.4 0.25 -4.0

# each line pair joined on m1 below the array, the port on the right one
set k 0
foreach {net x} $lines {
    set y [expr {$line_foot + 0.2 + 0.5*$k}]
    foreach sign {-1 1} {
        via via1 m1 m2 [expr {$sign*$x}] $y 0.13 0.17
    }
    rect m1 [expr {-$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    tag $net m2 [expr {$x - 0.17}] $line_foot [expr {$x + 0.17}] [expr {$line_foot + 0.1}]
    incr k
}

# vss and vdd; vdd has no device here
tag vss m1 [expr {$left - 1.2}] -1.6 [expr {$left - 0.7}] -1.2
rect m1 [expr {$left - 1.2}] -3.0 [expr {$left - 0.7}] -2.5
tag vdd m1 [expr {$left - 1.2}] -3.0 [expr {$left - 0.7}] -2.5

# series resistor, four legs between dummy legs in the kit's guard ring, under the spine with
# its fourth leg below the cap line
# Each leg's length sets the advance, about 2.5 um a nanosecond, and must equal the leg of
# cells/bort_ramp_netlist.tcl.
set leg 3.65
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrs l $leg nx 6
lassign [lmap v [cellname property [instance list celldef xrs] FIXED_BBOX] {expr {$v * 0.005}}] x1 y1 x2 y2
delete
set cx -1.245
set cy [expr {-5.0 - $y2}]
box [expr {$cx + $x1}]um [expr {$cy + $y1}]um [expr {$cx + $x1}]um [expr {$cy + $y1}]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrs l $leg nx 6
set head [expr {$cy + $leg/2.0 + 1.0}]
set foot [expr {$cy - $leg/2.0 - 1.0}]
set legs [lmap k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {expr {$cx + 0.83*$k}}]
set ring_left [expr {$cx + $x1}]
set ring_right [expr {$cx + $x2}]

# dummies on the ring, and the ring on vss
foreach x [list [lindex $legs 0] [lindex $legs 5]] ring [list $ring_left $ring_right] {
    foreach y [list $foot $head] {
        rect m1 [expr {min($x, $ring) - 0.125}] [expr {$y - 0.15}] [expr {max($x, $ring) + 0.125}] [expr {$y + 0.15}]
        rect mcon [expr {$ring - 0.085}] [expr {$y - 0.085}] [expr {$ring + 0.085}] [expr {$y + 0.085}]
    }
}

# legs in series
foreach {first y} [list 1 $foot 2 $head 3 $foot] {
    rect m1 [expr {[lindex $legs $first] - 0.125}] [expr {$y - 0.15}] [expr {[lindex $legs [expr {$first + 1}]] + 0.125}] [expr {$y + 0.15}]
}

# the ramp port at leg 1's head, cap from leg 4's head up to the cap line
via via1 m1 m2 [lindex $legs 1] $head 0.13 0.17
rect m2 [expr {[lindex $legs 1] - 0.17}] $head [expr {[lindex $legs 1] + 0.17}] [expr {$head + 0.8}]
tag ramp m2 [expr {[lindex $legs 1] - 0.17}] [expr {$head + 0.4}] [expr {[lindex $legs 1] + 0.17}] [expr {$head + 0.8}]
stack4 [lindex $legs 4] $head
rect m4 -0.25 [expr {$head - 0.25}] [expr {[lindex $legs 4] + 0.25}] [expr {$head + 0.25}]
rect m4 -0.25 [expr {$head - 0.25}] 0.25 -4.0

# ramp reset under the resistor, its drain on the tap between legs 3 and 4
set tap_x [expr {([lindex $legs 3] + [lindex $legs 4])/2.0}]
set reset_y [expr {$cy + $y1 - 1.45}]
lassign [nfet xmreset [expr {$tap_x - 0.785}] $reset_y 0.35] rsource rdrain rgate
rect m1 [expr {$tap_x - 0.15}] [expr {$reset_y + 0.44}] [expr {$tap_x + 0.15}] $foot

# its source out to a tap, joined to the ring's vss line
set tap_y [expr {$reset_y - 1.4}]
tap [expr {$ring_left - 0.2}] $tap_y [expr {$rsource - 0.5}] [expr {$tap_y + 0.4}]
rect m1 [expr {$rsource - 0.6}] [expr {$reset_y + 0.44}] [expr {$rsource + 0.115}] [expr {$reset_y + 0.86}]
rect m1 [expr {$rsource - 0.6}] $tap_y [expr {$rsource - 0.37}] [expr {$reset_y + 0.86}]
rect m1 [expr {$ring_left - 0.16}] $tap_y [expr {$ring_left + 0.16}] -1.2

# its gate down to the rst port
rect m1 [expr {$rgate - 0.145}] [expr {$reset_y - 0.55}] [expr {$rgate + 0.145}] [expr {$reset_y + 0.28}]
via via1 m1 m2 $rgate [expr {$reset_y - 0.4}] 0.13 0.17
rect m2 [expr {$rgate - 0.17}] [expr {$reset_y - 0.57}] 4.0 [expr {$reset_y - 0.23}]
tag rst m2 3.6 [expr {$reset_y - 0.57}] 4.0 [expr {$reset_y - 0.23}]

select top cell
save bort_ramp
gds write bort_ramp.gds
quit -noprompt
