load bort_comp -force
snap internal
drc off

# start from an empty cell, since make reruns the script over its own last output
box -1000um -1000um 1000um 1000um
select area
delete
erase labels

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# generator, polarity, and the generator's margins beyond w/2 and l/2 and to the gate contact
set kind {
    n18 {sky130_fd_pr__nfet_01v8 n 0.785 0.715 0.275}
    nlv {sky130_fd_pr__nfet_01v8_lvt n 0.785 0.715 0.275}
    p18 {sky130_fd_pr__pfet_01v8 p 0.83 0.715 0.32}
    plv {sky130_fd_pr__pfet_01v8_lvt p 0.83 0.715 0.32}
}

# name, kind, w, l, and the nets of drain, gate, source and guard ring
# a ring net of "-" leaves the ring to its row's substrate or well
# the pair, the loads and the tail source are drawn as halves that the tracks join
set devices {
    men1 n18 0.42 0.15 {enb en vss -}
    mtr n18 0.42 0.15 {tc enb vss -}
    md1n n18 0.42 0.15 {ed1 tc vss -}
    mtie n18 0.42 2 {vss vss vss vss}
    md2n n18 0.42 0.15 {ed2 ed1 vss -}
    mk1n n18 0.84 0.15 {connb en kn -}
    mk2n n18 0.84 0.15 {kn ed2 vss -}
    mk3n n18 0.42 0.15 {conn connb vss -}
    mid n18 0.84 0.15 {inp connb inp -}
    mis n18 0.84 0.15 {gate conn inp -}
    mih n18 0.42 0.15 {gate connb vss -}
    mc1 n18 0.42 0.15 {d1 enb vss -}
    mc2 n18 0.42 0.15 {d2 enb vss -}
    mc3 n18 0.42 0.15 {tail enb vss -}
    mc4 n18 0.42 0.15 {nb enb vss -}

    mld1 nlv 1.2 1.2 {vss vss vss -}
    ml1a nlv 1.2 1.2 {d1 d1 vss -}
    ml2a nlv 1.2 1.2 {d2 d2 vss -}
    ml2b nlv 1.2 1.2 {d2 d2 vss -}
    ml1b nlv 1.2 1.2 {d1 d1 vss -}
    mld2 nlv 1.2 1.2 {vss vss vss -}

    mn4 nlv 5 0.35 {bias d1 ns -}
    mn3 nlv 6 0.35 {ns bias vss -}
    mn5 nlv 5 0.35 {ns d2 o -}
    mcb n18 0.42 0.15 {bias enb vss -}
    mo5 n18 0.84 0.15 {out o vss -}
    mo6 n18 0.42 0.15 {out enb vss -}

    men2 p18 0.84 0.15 {enb en vdd -}
    md1p p18 0.42 0.15 {ed1 tc vdd -}
    mts plv 5 0.5 {tc ibias top -}
    md2p p18 0.84 0.15 {ed2 ed1 vdd -}
    mk1p p18 0.84 0.15 {connb en vdd -}
    mk2p p18 0.84 0.15 {connb ed2 vdd -}
    mk3p p18 0.84 0.15 {conn connb vdd -}
    mb0 plv 0.5 0.5 {ibias ibias vdd -}
    mbyp plv 6 6 {vdd ibias vdd vdd}
    msw p18 4 0.15 {top enb vdd -}
    mta plv 8 0.5 {tail ibias top -}
    mtb plv 8 0.5 {tail ibias top -}
    mtc plv 8 0.5 {tail ibias top -}
    mbsa plv 8 0.5 {nb ibias top -}
    mbsb plv 8 0.5 {nb ibias top -}
    mbdm p18 0.84 0.15 {d1 vdd d1 -}

    mpd1 plv 8 0.35 {vdd vdd vdd -}
    m1a plv 8 0.35 {d1 gate tail -}
    m2a plv 8 0.35 {d2 inn tail -}
    m2b plv 8 0.35 {d2 inn tail -}
    m1b plv 8 0.35 {d1 gate tail -}
    mpd2 plv 8 0.35 {vdd vdd vdd -}

    mbsw p18 0.84 0.15 {d2 conn nb -}
    mp4 plv 1.05 0.35 {bias d1 ps4 -}
    ms4 p18 3.36 0.15 {ps4 enb ps -}
    mp3 plv 1.5 0.35 {ps bias vdd -}
    ms5 p18 3.36 0.15 {ps5 enb ps -}
    mp5 plv 1.05 0.35 {ps5 d2 o -}
    mco p18 0.42 0.15 {o en vdd -}
    mo7 p18 2.52 0.15 {vdd o nor vdd}
    mo8 p18 2.52 0.15 {nor enb out -}
}

# rows, left to right; a number is a gap in um
set rows {
    n {men1 mtr md1n mtie md2n mk1n mk2n mk3n 1 mid mis mih 1
       mc1 mld1 ml1a ml2a ml2b ml1b mld2 mc2 mc3 mc4 1 mcb mn4 mn3 mn5}
    p {men2 md1p mts md2p mk1p mk2p mk3p 1 mb0 mbyp msw mta mtb mtc mbsa mbsb mbdm
       mpd1 m1a m2a m2b m1b mpd2 mbsw mp4 ms4 mp3 ms5}
}

# output chain, drawn right of the rows as facing columns across a gap of its own
# each column holds an nmos below and a pmos above, and only o, out and nor use the gap
# the pmos devices' other nets rise to their tracks in the rows' upper channel, the nmos devices' fall to rails
set chain {{- mp5} {- mco} {mo5 mo7} {mo6 mo8}}
set outer(n) {vss enb}
set outer(p) {vdd en enb d2 ps5}
set links {vss c1 enb c1}

foreach {name type w l nets} $devices {
    set dev($name) [list $type $w $l $nets]
}

# via stacks
proc via1 {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    square via2 $x $y 0.28
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
}

proc via3 {x y} {
    square via3 $x $y 0.32
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.19}] [expr {$x + 0.22}] [expr {$y + 0.19}]
    square metal4 $x $y 0.36
}

proc mcon {x y} {
    square mcon $x $y 0.17
    square metal1 $x $y 0.32
}

# Every terminal drops on metal2 into the channel between the two rows: c1 above the nmos
# row, c2 below the pmos row. Gate contacts therefore face the channel. A net in both
# channels is joined by a metal4 spine.
set chan(n) c1
set chan(p) c2

# pads of one device: net, x, and height above the device's centre (nmos; pmos mirrored)
# drain and source pads sit 0.3 um from the channel end of their strips
# short devices move their drain and source pads out by 0.3 um to clear the gate pad
proc pads {item cx} {
    global dev kind
    lassign $dev($item) type w l nets
    lassign [dict get $kind $type] gen pol hyoff hxoff gdy
    lassign $nets d g s b
    set sdx [expr {$l / 2.0 + 0.145}]
    set jog [expr {$l < 1 ? 0.3 : 0.0}]
    set sdy [expr {max(0.0, $w / 2.0 - 0.3)}]
    set list [list $d [expr {$cx - $sdx - $jog}] $sdy $s [expr {$cx + $sdx + $jog}] $sdy \
                   $g $cx [expr {$w / 2.0 + $gdy}]]
    if {$b ne "-"} {
        # the ring tap leaves between the gate and the source drop
        lappend list $b [expr {$cx + ($sdx + $jog) / 2.0}] [expr {$w / 2.0 + $hyoff}]
    }
    return $list
}

proc halfx {item} {
    global dev kind
    lassign $dev($item) type w l
    return [expr {$l / 2.0 + [lindex [dict get $kind $type] 3]}]
}

proc halfy {item} {
    global dev kind
    lassign $dev($item) type w l
    return [expr {$w / 2.0 + [lindex [dict get $kind $type] 2]}]
}

# device centres along each row
foreach {row items} $rows {
    set x 0.0
    set half($row) 0.0
    set last 0.0
    foreach item $items {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            set last 0.0
            continue
        }
        # rings of unequal height do not abut, since their tap contacts would not line up
        if {$last > 0 && abs([halfy $item] - $last) > 0.001} {set x [expr {$x + 0.6}]}
        set last [halfy $item]
        set hx [halfx $item]
        set centre($item) [expr {$x + $hx}]
        set x [expr {$x + 2 * $hx}]
        set half($row) [expr {max($half($row), [halfy $item])}]
    }
    set right($row) $x
}

# output chain columns, right of the rows, then the links that carry the supplies and enables to its rails
set x [expr {max($right(n), $right(p)) + 1.0}]
set left(chain) $x
foreach column $chain {
    set hx 0.0
    foreach item $column {
        if {$item ne "-"} {set hx [expr {max($hx, [halfx $item])}]}
    }
    foreach item $column {
        if {$item ne "-"} {set centre($item) [expr {$x + $hx}]}
    }
    set x [expr {$x + 2 * $hx + 0.6}]
}
set right(chain) $x
set xlink [expr {$x + 0.6}]
foreach {net c} $links {
    set link($net) $xlink
    set xlink [expr {$xlink + 0.8}]
}

# x extent of each net, over both rows, so that its tracks and spine fit inside it
foreach {row items} $rows {
    foreach item $items {
        if {[string is double $item]} continue
        foreach {net px dy} [pads $item $centre($item)] {
            lappend xs($net) $px
            set in($net,$chan($row)) 1
        }
    }
}
# the chain's gap nets share the first tracks of the nmos channel, and nor joins its two pads directly
foreach column $chain {
    foreach item $column {
        if {$item eq "-"} continue
        set pol [lindex [dict get $kind [lindex $dev($item) 0]] 1]
        foreach {net px dy} [pads $item $centre($item)] {
            if {$net eq "nor" || ($pol eq "n" && $net in $outer(n))} continue
            lappend xs($net) $px
            if {$net in $outer($pol)} {set in($net,c2) 1} else {set in($net,c1) 1}
        }
    }
}
foreach {net c} $links {
    lappend xs($net) $link($net)
}
foreach net [array names xs] {
    set lo [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.3}]
    set hi [expr {max([tcl::mathfunc::max {*}$xs($net)] + 0.3, $lo + 2.0)}]
    set extent($net) [list $lo $hi]
}

# left-edge track assignment in each channel: a track is reused once the previous net on it
# has ended 1 um before the next begins
# the ramp's nets are placed first, on the tracks nearest the rows
set pitch 0.8
foreach c {c1 c2} {
    set order {}
    foreach net [array names xs] {
        if {[info exists in($net,$c)]} {lappend order [list $net {*}$extent($net)]}
    }
    set order [lsort -real -index 1 $order]
    set first {}
    # ibias takes the track next to the pmos row, and vdd the next one, so that no switching
    # net runs beside it: its coupling to top, tail, nb and conn had kicked it by 60 mV at turn-off
    set lead [expr {$c eq "c2" ? {ibias inp gate vdd} : {inp gate}}]
    foreach name $lead {
        set k [lsearch -exact -index 0 $order $name]
        if {$k >= 0} {
            lappend first [lindex $order $k]
            set order [lreplace $order $k $k]
        }
    }
    set ends {}
    foreach entry [concat $first $order] {
        lassign $entry net lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $lo - 1.0} {incr t}
        if {$t == [llength $ends]} {lappend ends $hi} else {lset ends $t $hi}
        set track($net,$c) $t
    }
    set count($c) [llength $ends]
}

# a channel's first track lies next to the row whose drops it takes
set rowy(n) 0.0
set base(c1) [expr {$half(n) + 1.5}]
set rowy(p) [expr {$base(c1) + ($count(c1) - 1) * $pitch + 1.2 + ($count(c2) - 1) * $pitch + 1.5 + $half(p)}]
# the pmos row moves up when the output chain's pmos devices need more room than the channel gives
set reach 0
set tallest 0.0
foreach column $chain {
    foreach item $column {
        if {$item eq "-"} continue
        set pol [lindex [dict get $kind [lindex $dev($item) 0]] 1]
        if {$pol eq "p"} {set tallest [expr {max($tallest, 2 * [halfy $item])}]}
        foreach {net px dy} [pads $item 0] {
            if {[info exists track($net,c1)] && $net ni $outer($pol) && $net ne "nor"} {
                set reach [expr {max($reach, $track($net,c1))}]
            }
        }
    }
}
set need [expr {$base(c1) + $reach * $pitch + 1.5 + $tallest + 0.8 + ($count(c2) - 1) * $pitch + 1.5 + $half(p)}]
set rowy(p) [expr {max($rowy(p), $need)}]
set base(c2) [expr {$rowy(p) - $half(p) - 1.5}]

proc tracky {net c} {
    set t $::track($net,$c)
    if {$c eq "c2"} {return [expr {$::base(c2) - $t * $::pitch}]}
    return [expr {$::base(c1) + $t * $::pitch}]
}

# transistors, with their pads and drops
foreach {row items} $rows {
    set sign [expr {$row eq "n" ? 1.0 : -1.0}]
    foreach item $items {
        if {[string is double $item]} continue
        lassign $dev($item) type w l
        set gen [lindex [dict get $kind $type] 0]
        set cx $centre($item)
        set hx [halfx $item]
        set hy [halfy $item]
        # each device stands on its row's channel edge
        set cy [expr {$rowy($row) + $sign * ($half($row) - $hy)}]
        box [um [expr {$cx - $hx}]] [um [expr {$cy - $hy}]] [um [expr {$cx - $hx}]] [um [expr {$cy - $hy}]]
        magic::gencell sky130::$gen $item w $w l $l nf 1

        set sdx [expr {$l / 2.0 + 0.145}]
        foreach {net px dy} [pads $item $cx] {
            set py [expr {$cy + $sign * $dy}]
            if {$dy < $w / 2.0 && abs($px - $cx) > $sdx + 0.01} {
                # jog from the source or drain strip out to the pad
                set strip [expr {$px < $cx ? $cx - $sdx : $cx + $sdx}]
                rect metal1 $strip [expr {$py - 0.13}] $px [expr {$py + 0.13}]
            }
            if {$dy > [expr {$w / 2.0 + 0.5}]} {mcon $px $py}
            via1 $px $py
            lappend drops [list $net $chan($row) $px $py]
        }
        # the gate contact away from the channel gets enough metal1 for the area rule
        set gy [expr {$cy - $sign * ($w / 2.0 + [lindex [dict get $kind $type] 4])}]
        rect metal1 [expr {$cx - 0.18}] [expr {$gy - 0.13}] [expr {$cx + 0.18}] [expr {$gy + 0.13}]
    }
}

# one well under the whole pmos row, since wells of unequal height leave notches
rect nwell 0 [expr {$rowy(p) - $half(p) - 0.3}] $right(p) [expr {$rowy(p) + $half(p)}]

# output chain: nmos devices stand on the rows' channel edge, pmos devices just above the chain's own tracks
set top 0
foreach column $chain {
    foreach item $column {
        if {$item eq "-"} continue
        set pol [lindex [dict get $kind [lindex $dev($item) 0]] 1]
        foreach {net px dy} [pads $item 0] {
            if {[info exists track($net,c1)] && $net ni $outer($pol) && $net ne "nor"} {
                set top [expr {max($top, $track($net,c1))}]
            }
        }
    }
}
set edge(n) $half(n)
set edge(p) [expr {$base(c1) + $top * $pitch + 1.5}]
set low $edge(n)
set high $edge(p)
foreach column $chain {
    foreach item $column {
        if {$item eq "-"} continue
        lassign $dev($item) type w l
        lassign [dict get $kind $type] gen pol hyoff hxoff gdy
        set sign [expr {$pol eq "n" ? 1.0 : -1.0}]
        set cx $centre($item)
        set hx [halfx $item]
        set hy [halfy $item]
        set cy [expr {$edge($pol) - $sign * $hy}]
        set low [expr {min($low, $cy - $hy)}]
        set high [expr {max($high, $cy + $hy)}]
        box [um [expr {$cx - $hx}]] [um [expr {$cy - $hy}]] [um [expr {$cx - $hx}]] [um [expr {$cy - $hy}]]
        magic::gencell sky130::$gen $item w $w l $l nf 1

        set sdx [expr {$l / 2.0 + 0.145}]
        lassign [lindex $dev($item) 3] d g s
        foreach {net px dy} [pads $item $cx] {
            set side [expr {$net in $outer($pol) ? -$sign : $sign}]
            set py [expr {$cy + $side * $dy}]
            if {$dy < $w / 2.0 && abs($px - $cx) > $sdx + 0.01} {
                set strip [expr {$px < $cx ? $cx - $sdx : $cx + $sdx}]
                rect metal1 $strip [expr {$py - 0.13}] $px [expr {$py + 0.13}]
            }
            if {$dy > [expr {$w / 2.0 + 0.5}]} {mcon $px $py}
            via1 $px $py
            if {$pol eq "p" && $net in $outer(p)} {
                lappend drops [list $net c2 $px $py chain]
            } elseif {$net in $outer(n)} {
                lappend rail($net) [list $px $py]
            } elseif {$net eq "nor"} {
                lappend hop [list $px $py]
            } else {
                lappend drops [list $net c1 $px $py chain]
            }
        }
        set gy [expr {$cy + ($g in $outer($pol) ? $sign : -$sign) * ($w / 2.0 + $gdy)}]
        rect metal1 [expr {$cx - 0.18}] [expr {$gy - 0.13}] [expr {$cx + 0.18}] [expr {$gy + 0.13}]
    }
}
rect nwell $left(chain) [expr {$edge(p) - 0.3}] $right(chain) [expr {$high + 0.3}]
if {$base(c2) - ($count(c2) - 1) * $pitch < $high + 0.8} {error "the output chain reaches the upper channel"}

# nor joins mo7 and mo8 on metal2 at their pads
lassign [lsort -real -index 0 $hop] first second
rect metal2 [expr {[lindex $first 0] - 0.13}] [expr {[lindex $first 1] - 0.13}] \
    [expr {[lindex $second 0] + 0.13}] [expr {[lindex $second 1] + 0.13}]
box [um [lindex $first 0]] [um [lindex $first 1]] [um [lindex $first 0]] [um [lindex $first 1]]
label nor c metal2

# rails under the chain's nmos devices, vss nearest, each tied up to its own track in the lower channel
set y [expr {$low - 1.5}]
foreach {net c} $links {
    set xs_rail {}
    foreach pad $rail($net) {
        lassign $pad px py
        rect metal2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] $y
        via2 $px $y
        lappend xs_rail $px
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs_rail] - 0.3}] [expr {$y - 0.2}] [expr {$link($net) + 0.3}] [expr {$y + 0.2}]
    set linky($net) $y
    set y [expr {$y - $pitch}]
}

# drops to the tracks
foreach item $drops {
    lassign $item net c x y
    set ty [tracky $net $c]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via2 $x $ty
    lappend tx($net,$c) $x
    if {[llength $item] < 5} {lappend rowtx($net,$c) $x}
}

# links from the rows' tracks to the chain's rails
foreach {net c} $links {
    set x $link($net)
    set ty [tracky $net $c]
    lappend tx($net,$c) $x
    set ys [concat $linky($net) $ty]
    foreach y $ys {via3 $x $y}
    rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# spines, at least 1 um apart, inside the net's extent
set spines [lmap {net c} $links {set link($net)}]
proc clear {x} {
    foreach s $::spines {
        if {abs($s - $x) < 1.0} {return 0}
    }
    return 1
}
foreach net [lsort [array names xs]] {
    set chans {}
    foreach c {c1 c2} {
        if {[info exists in($net,$c)]} {lappend chans $c}
    }
    if {[llength $chans] == 2} {
        set all [lsort -real [concat $rowtx($net,c1) $rowtx($net,c2)]]
        set x [lindex $all [expr {[llength $all] / 2}]]
        lassign $extent($net) lo hi
        set step 0.6
        while {![clear $x]} {
            set x [expr {$x + $step}]
            set step [expr {$step > 0 ? -$step - 0.6 : -$step + 0.6}]
        }
        lappend spines $x
        set y1 [tracky $net c1]
        set y2 [tracky $net c2]
        via3 $x $y1
        via3 $x $y2
        rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        lappend tx($net,c1) $x
        lappend tx($net,c2) $x
    }
    foreach c $chans {
        set ty [tracky $net $c]
        set lo [expr {[tcl::mathfunc::min {*}$tx($net,$c)] - 0.3}]
        set hi [expr {max([tcl::mathfunc::max {*}$tx($net,$c)] + 0.3, $lo + 2.0)}]
        rect metal3 $lo [expr {$ty - 0.2}] $hi [expr {$ty + 0.2}]
        if {![info exists labelled($net)]} {
            box [um [expr {$lo + 0.2}]] [um $ty] [um [expr {$lo + 0.2}]] [um $ty]
            label $net c metal3
            set labelled($net) 1
        }
    }
}

save bort_comp
gds write bort_comp.gds
quit -noprompt
