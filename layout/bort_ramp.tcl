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

# nfet, gate contact below: gate down to its line (or to the rail, for a keeper held off),
# source out and down to the rail, drain up to the plate above; returns the drain's x
proc nfet {name x y l line rail drain_top} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 0.42 l $l nf 1 guard 0 topc 0 botc 1
    set drain [expr {$x + 0.585 + ($l - 0.15)}]
    set gate [expr {$x + 0.365 + ($l - 0.15)/2.0}]
    if {$line eq ""} {
        rect m1 [expr {$gate - 0.145}] $rail [expr {$gate + 0.145}] [expr {$y + 0.28}]
    } else {
        rect m1 [expr {$gate - 0.145}] [expr {$line - 0.17}] [expr {$gate + 0.145}] [expr {$y + 0.28}]
        via via1 m1 m2 $gate $line 0.13 0.17
    }
    rect m1 [expr {$x - 0.35}] [expr {$y + 0.44}] [expr {$x + 0.26}] [expr {$y + 0.86}]
    rect m1 [expr {$x - 0.35}] $rail [expr {$x - 0.12}] [expr {$y + 0.86}]
    rect m1 [expr {$drain - 0.115}] [expr {$y + 0.44}] [expr {$drain + 0.115}] $drain_top
    return $drain
}

# mim array
# One row of fifteen pairs in a ring of dummies, so that no cell has another above or
# below it whose middle nodes could couple to its own. A pair is an upper unit (cap to m) left of a lower
# unit (m to n). The keeper of m sits under the upper unit and the bit's switch (n to vss)
# under the lower one. The bits are mirrored about bit 0 in the centre.
set unit 2.78
set length 2.52
set half_x [expr {$unit/2 + 0.93}]
set half_y [expr {$length/2 + 0.2}]
set plate_left [expr {-$unit/2 - 0.535}]
set strip [expr {$half_x - 0.26}]
set slots {3 3 2 3 2 3 1 0 1 3 2 3 2 3 3}

# column positions: 1.2 um inside a pair, 1.9 um between pairs with a vss shield on m3
# that keeps each bottom plate from coupling to the next cell's; the shield stays 1.34 um
# from the upper unit's capm
set cell [expr {2*$half_x}]
set column_x {0.0}
set shields {}
set x [expr {$cell + 1.9}]
lappend shields [expr {$cell + 0.35}]
foreach bit $slots {
    lappend column_x $x [expr {$x + $cell + 1.2}]
    set x [expr {$x + 2*$cell + 1.2 + 1.9}]
    lappend shields [expr {$x - 1.9 + 0.35}]
}
lappend column_x $x
set columns [llength $column_x]
set right [expr {$x + $cell}]

# rows: dummies, fet band, pairs, ramp join, dummies
set row_y [list 0.0 6.8 [expr {6.8 + 2*$half_y + 1.6}]]
set core_y [expr {[lindex $row_y 1] + $half_y}]
set rail_low 1.8
set rails [list $rail_low [expr {[lindex $row_y 2] + 0.2}]]
set lines {rst 4.5 t0 4.05 t1 3.6 t2 3.15 t3 2.7}
set fet_y [expr {[lindex $row_y 1] - 2.0}]
set via_y [expr {[lindex $row_y 1] + 0.3}]
set join_low [expr {[lindex $row_y 1] + 2*$half_y + 0.6}]

foreach rail $rails {
    tap -5.2 $rail [expr {$right + 8.0}] [expr {$rail + 0.4}]
}
rect m1 -1.5 $rail_low -1.0 [expr {[lindex $rails 1] + 0.4}]
tag vss m1 -1.5 $rail_low -1.0 [expr {$rail_low + 0.4}]

foreach {net y} $lines {
    rect m2 -5.2 [expr {$y - 0.1}] [expr {$right - 2.0}] [expr {$y + 0.1}]
    tag $net m2 -5.2 [expr {$y - 0.1}] -4.8 [expr {$y + 0.1}]
}

for {set row 0} {$row < 3} {incr row} {
    set bottom [lindex $row_y $row]
    set y [expr {$bottom + $half_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set left [lindex $column_x $column]
        box ${left}um ${bottom}um ${left}um ${bottom}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c_${row}_$column w $unit l $length
        set x [expr {$left + $half_x}]

        # the first unit of the pair row is the base: top plate on the join, bottom plate kept
        if {$row == 1 && $column == 0} {
            via via2 m2 m3 [expr {$x + $strip}] $via_y
            via via1 m1 m2 [expr {$x + $strip}] $via_y 0.13 0.17
            nfet xmk_base [expr {$x + $strip - 0.585}] $fet_y 0.15 "" $rail_low [expr {$via_y + 0.17}]
            rect m4 [expr {$x - 1.2}] [expr {$y + 0.5}] [expr {$x - 0.6}] [expr {$join_low + 0.4}]
            continue
        }

        if {$row != 1 || $column == 0 || $column == $columns - 1} {
            # dummy, both plates on vss
            rect m4 [expr {$x + $plate_left}] [expr {$y - $length/2 + 0.195}] [expr {$x + $half_x - 0.02}] [expr {$y + $length/2 - 0.195}]
            if {$row == 1} {
                via via2 m2 m3 [expr {$x + $strip}] $via_y
                via via1 m1 m2 [expr {$x + $strip}] $via_y 0.13 0.17
                rect m1 [expr {$x + $strip - 0.115}] $rail_low [expr {$x + $strip + 0.115}] $via_y
            } else {
                set rail [lindex $rails [expr {$row/2}]]
                via via2 m2 m3 [expr {$x + $strip}] [expr {$rail + 0.2}]
                via via1 m1 m2 [expr {$x + $strip}] [expr {$rail + 0.2}] 0.13 0.17
            }
            continue
        }

        # bottom plate down to its fet
        via via2 m2 m3 [expr {$x + $strip}] $via_y
        via via1 m1 m2 [expr {$x + $strip}] $via_y 0.13 0.17
        set fet_x [expr {$x + $strip - 0.585}]
        set pair [expr {($column - 1)/2}]
        set bit [lindex $slots $pair]
        if {($column - 1) % 2 == 0} {
            nfet xmk_$pair $fet_x $fet_y 0.15 "" $rail_low [expr {$via_y + 0.17}]

            # bridge to the lower unit's plate, stub up to the ramp join
            rect m4 [expr {$x + $strip - 0.24}] [expr {$y - 0.5}] [expr {$x + $cell + 1.2 + $plate_left + 0.4}] [expr {$y + 0.5}]
            rect m4 [expr {$x - 1.2}] [expr {$y + 0.5}] [expr {$x - 0.6}] [expr {$join_low + 0.4}]
        } else {
            nfet xms_$pair $fet_x $fet_y 0.15 [dict get $lines t$bit] $rail_low [expr {$via_y + 0.17}]
        }
    }
}

# shields, tied to vss through an m2 line above the fets
set shield_y [expr {[lindex $row_y 1] - 0.6}]
foreach shield_x $shields {
    rect m3 $shield_x [expr {$shield_y - 0.2}] [expr {$shield_x + 0.3}] [expr {[lindex $row_y 1] + 2*$half_y}]
    via via2 m2 m3 [expr {$shield_x + 0.15}] $shield_y 0.15 0.2
}
rect m2 -1.5 [expr {$shield_y - 0.15}] [expr {$right - 0.5}] [expr {$shield_y + 0.15}]
via via1 m1 m2 -1.25 $shield_y 0.13 0.17

# ramp join, out to the reset
rect m4 -4.0 $join_low [expr {$right + 3.0}] [expr {$join_low + 0.4}]
# labelled, so that the extraction keeps the name that the ton bench probes
tag cap m4 -4.0 $join_low -3.5 [expr {$join_low + 0.4}]

# ramp reset left of the array, its m3 landing well clear of every capm; its riser holds the
# resistor's tap and stops short of the join
set drain [nfet xmreset -5.4 $fet_y 0.35 [dict get $lines rst] $rail_low $via_y]
via via1 m1 m2 $drain $via_y 0.13 0.17
via via2 m2 m3 $drain $via_y 0.15 0.25
via via3 m3 m4 $drain $via_y 0.16 0.25
rect m4 [expr {$drain - 0.25}] $via_y [expr {$drain + 0.25}] [expr {$join_low + 0.4}]

# vdd has no device here
rect m1 -3.0 0.5 -2.5 1.0
tag vdd m1 -3.0 0.5 -2.5 1.0

# series resistor, four legs between dummy legs in the kit's guard ring, left of the reset
# Each leg's length sets the advance, about 2.5 um a nanosecond, and must equal the leg of
# cells/bort_ramp_netlist.tcl.
set leg 6.0

# corner placed so that the legs' heads land at the join's height
set top [expr {$join_low + 0.2}]
set x0 -11.7
set y0 [expr {$top - $leg - 3.645}]
box ${x0}um ${y0}um ${x0}um ${y0}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrs l $leg nx 6
lassign [lmap v [cellname property [instance list celldef xrs] FIXED_BBOX] {expr {$v * 0.005}}] x1 y1 x2 y2
set cx [expr {$x0 - $x1}]
set cy [expr {$y0 - $y1}]
set head [expr {$cy + $leg/2.0 + 1.0}]
set foot [expr {$cy - $leg/2.0 - 1.0}]
set legs [lmap k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {expr {$cx + 0.83*$k}}]
set ring_left [expr {$cx + $x1}]
set ring_right [expr {$cx + $x2}]

# dummies on the ring, and the ring on the lower rail
foreach x [list [lindex $legs 0] [lindex $legs 5]] ring [list $ring_left $ring_right] {
    foreach y [list $foot $head] {
        rect m1 [expr {min($x, $ring) - 0.125}] [expr {$y - 0.15}] [expr {max($x, $ring) + 0.125}] [expr {$y + 0.15}]
        rect mcon [expr {$ring - 0.085}] [expr {$y - 0.085}] [expr {$ring + 0.085}] [expr {$y + 0.085}]
    }
}
rect mcon [expr {$ring_right - 0.085}] [expr {$rail_low + 0.115}] [expr {$ring_right + 0.085}] [expr {$rail_low + 0.285}]
rect m1 [expr {$ring_right - 0.16}] $rail_low -5.0 [expr {$rail_low + 0.4}]

# legs in series
foreach {first y} [list 1 $foot 2 $head 3 $foot] {
    rect m1 [expr {[lindex $legs $first] - 0.125}] [expr {$y - 0.15}] [expr {[lindex $legs [expr {$first + 1}]] + 0.125}] [expr {$y + 0.15}]
}

# the ramp out to the left, cap over to the join
via via1 m1 m2 [lindex $legs 1] $head 0.13 0.17
rect m2 [expr {$cx - 3.8}] [expr {$head - 0.17}] [lindex $legs 1] [expr {$head + 0.17}]
tag ramp m2 [expr {$cx - 3.8}] [expr {$head - 0.17}] [expr {$cx - 3.4}] [expr {$head + 0.17}]
via via1 m1 m2 [lindex $legs 4] $head 0.13 0.17
set landing -3.6
rect m2 [lindex $legs 4] [expr {$head - 0.17}] $landing [expr {$head + 0.17}]
via via2 m2 m3 $landing $head 0.15 0.25
via via3 m3 m4 $landing $head 0.16 0.25

# tap up to the reset's riser, from below the contacts
set tap [expr {([lindex $legs 3] + [lindex $legs 4])/2.0}]
set drop [expr {$foot - 1.45}]
rect m1 [expr {$tap - 0.15}] $drop [expr {$tap + 0.15}] $foot
via via1 m1 m2 $tap $drop 0.13 0.17
via via2 m2 m3 $tap $drop 0.15 0.25
via via3 m3 m4 $tap $drop 0.16 0.25
rect m4 [expr {$tap - 0.25}] $drop [expr {$tap + 0.25}] [expr {$via_y + 0.6}]
rect m4 [expr {$tap - 0.25}] [expr {$via_y + 0.2}] $drain [expr {$via_y + 0.6}]

select top cell
save bort_ramp
gds write bort_ramp.gds
quit -noprompt
