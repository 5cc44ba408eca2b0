load bort_gen -force
snap internal
drc off

# start from an empty cell, since make reruns the script over its own last output
box -1000um -1000um 1000um 1000um
select area
delete
erase labels

# the resistor's segment length is read from the schematic, so that both follow one value
set root [file dirname [file dirname [file normalize [info script]]]]
set spice [open [file join $root cells bort_gen.spice]]
regexp -line {^\.param lseg=([0-9.]+)} [read $spice] -> lseg
close $spice

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# device table: name, generator, w, l, and the nets of drain, gate, source, ring
# a ring net of "-" leaves the ring to the substrate or to its abutted neighbours
set kind {
    n18 {sky130_fd_pr__nfet_01v8 n 0.785 0.715 0.275}
    n5  {sky130_fd_pr__nfet_g5v0d10v5 n 0.965 0.815 0.275}
    nlv {sky130_fd_pr__nfet_01v8_lvt n 0.785 0.715 0.275}
    p18 {sky130_fd_pr__pfet_01v8 p 0.83 0.715 0.32}
    plv {sky130_fd_pr__pfet_01v8_lvt p 0.83 0.715 0.32}
    p5  {sky130_fd_pr__pfet_g5v0d10v5 p 1.01 0.815 0.32}
}

set devices {
    mls1n n5 2 0.5 {sw en vss -}
    mls2n n5 2 0.5 {swb enb vss -}
    mhs n5 2 0.5 {swb hold vss -}
    mhn n5 0.42 4 {hold vdd vss vss}

    men1n n18 1 0.15 {enb en vss vss}
    mtgo n18 0.42 0.15 {tg enb vss -}
    mtgn n18 0.42 0.15 {ibd en tg -}
    mtz n18 0.42 0.15 {tail enb tb -}
    mmz n18 0.42 0.15 {pa enb mb -}
    mghn n18 0.42 0.15 {g enb ibias -}
    mbo n18 0.42 1 {vc enb vss -}
    mcs n18 0.42 0.15 {icomp en icd -}
    msc n18 4 0.5 {x vc s1 -}
    mxc nlv 4 0.5 {x x vout -}
    mcc n18 4 0.5 {pa vc s2 -}

    mib n5 4 2 {ibd ibd vss -}
    mcm n5 4 2 {icd ibd vss -}
    mtb n5 0.84 2 {tb ibd vss -}
    mmb n5 0.84 2 {mb ibd vss -}
    mtail n5 3 2 {tail tg vss -}
    mbc n5 1 11 {vc vc vss -}

    msd1 n5 1.5 12 {vss vss vss -}
    ms1 n5 1.5 12 {s1 g vss -}
    mc1 n5 1.5 12 {s2 g vss -}
    ms2 n5 1.5 12 {s1 g vss -}
    mc2 n5 1.5 12 {s2 g vss -}
    mb n5 1.5 12 {vpc g vss -}
    mc3 n5 1.5 12 {s2 g vss -}
    ms3 n5 1.5 12 {s1 g vss -}
    mc4 n5 1.5 12 {s2 g vss -}
    ms4 n5 1.5 12 {s1 g vss -}
    msd2 n5 1.5 12 {vss vss vss -}

    mid1 n5 4 4 {vss vss vss -}
    minp1 n5 4 4 {da x sp -}
    minn1 n5 4 4 {g vout sn -}
    minn2 n5 4 4 {g vout sn -}
    minp2 n5 4 4 {da x sp -}
    mid2 n5 4 4 {vss vss vss -}

    mls1p p5 0.42 2 {sw swb vin vin}
    mls2p p5 0.42 2 {swb sw vin -}
    mhp1 p5 0.42 16 {holdm vdd vin -}
    mhp2 p5 0.42 16 {hold vdd holdm -}
    mswen p5 1 0.5 {rtop sw vin -}
    mxh p5 0.42 0.5 {x swb vout -}

    men1p p18 2 0.15 {enb en vdd vdd}

    mtgp plv 0.42 0.35 {ibd enb tg vdd}
    mghp plv 0.42 0.35 {g en ibias vdd}
    mbp plv 0.55 8 {vpc vpc vdd -}
    mbq plv 0.55 8 {vc vpc vdd -}
    mpd1 plv 5.65 11.3 {vdd vdd vdd vdd}
    mpa1 plv 5.65 11.3 {pm pa vdd -}
    mpo1 plv 5.65 11.3 {qo pa vdd -}
    mpo2 plv 5.65 11.3 {qo pa vdd -}
    mpa2 plv 5.65 11.3 {pm pa vdd -}
    mpd2 plv 5.65 11.3 {vdd vdd vdd -}
    mcd1 plv 4 1 {vdd vdd vdd vdd}
    mpac1 plv 4 1 {pa vpc pm -}
    mpoc1 plv 4 1 {qo vpc iramp -}
    mpoc2 plv 4 1 {iramp vpc qo -}
    mpac2 plv 4 1 {pa vpc pm -}
    mcd2 plv 4 1 {vdd vdd vdd -}

    mld1 p18 0.7 5.6 {vdd vdd vdd vdd}
    mlda1 p18 0.7 5.6 {da da vdd -}
    mldo1 p18 0.7 5.6 {g da vdd -}
    mldo2 p18 0.7 5.6 {g da vdd -}
    mlda2 p18 0.7 5.6 {da da vdd -}
    mld2 p18 0.7 5.6 {vdd vdd vdd -}
}

# rows, left to right from their start; a number is a gap in um
# x is kept short, so the devices on it sit at the right end of both rows
set rows {
    n 0 {mls1n mls2n mhs mhn 3 men1n mtgo mtgn mcs mtz mmz 3
         mib mcm mtb mmb mtail 2 msd1 ms1 mc1 ms2 mc2 mb mc3 ms3 mc4 ms4 msd2 2
         mid1 minp1 minn1 minn2 minp2 mid2 mbc 3 mbo mcc msc mghn 2 mxc}
    p 0 {men1p 3 mtgp mbp mbq 2
          mpd1 mpa1 mpo1 mpo2 mpa2 mpd2 2 mcd1 mpac1 mpoc1 mpoc2 mpac2 mcd2 3 mghp 3
          mld1 mlda1 mldo1 mldo2 mlda2 mld2 4 mls1p mls2p mhp1 mhp2 mswen mxh}
}

# resistor blocks: leg length, then the nets at the lower end of each leg (dummies excluded)
# legs are joined in pairs at the upper end, and the pairs are joined at the lower end
# rmain and rz stand at the right end of the lower row, the others above the upper row
set resistors [list \
    rz {75 {g - - - - gz} c0} \
    rmain [list $lseg {rtop - - - - - - x} c0] \
    rsrc {100 {sp tail tail sn} c4} \
    rhold {20 {ibias ibd} c4} \
]

# each net gets one metal3 track in every channel that it reaches
set pitch 1.0
set channels {c0 c1 c2 c3 c4}
foreach c $channels {set tracks($c) {}}
set drops {}

proc track {net chan} {
    global tracks
    set i [lsearch -exact $tracks($chan) $net]
    if {$i < 0} {
        lappend tracks($chan) $net
        set i [expr {[llength $tracks($chan)] - 1}]
    }
    return $i
}

proc drop {net chan x y} {
    global drops
    track $net $chan
    lappend drops [list $net $chan $x $y]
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

set sdchan(n) c1
set gchan(n) c0
set sdchan(p) c2
set gchan(p) c3

foreach {name type w l nets} $devices {
    set dev($name) [list $type $w $l $nets]
}

set capacitors {
    cc 10 {x gz} c0
    ckick 8.6 {vc en} c0
}

# tracks first, so that the rows can be stacked around their channels
# x and g take the tracks nearest the rows, since their wiring slows the clamp,
# and iramp, whose wiring adds to the ramp capacitor
foreach c $channels {
    track x $c
    track g $c
}
track iramp c2
foreach {row start items} $rows {
    foreach item $items {
        if {[string is double $item]} continue
        lassign [lindex $dev($item) 3] d g s b
        foreach net [list $d $s $b] {
            if {$net ne "-"} {track $net $sdchan($row)}
        }
        track $g $gchan($row)
    }
}
foreach {name spec} $resistors {
    lassign $spec l nets chan
    foreach net $nets {
        if {$net ne "-"} {track $net $chan}
    }
}
foreach {name w nets chan} $capacitors {
    foreach net $nets {track $net $chan}
}

proc span {chan} {return [expr {([llength $::tracks($chan)] - 1) * $::pitch}]}

# long matched units stand upright, which keeps their blocks and the nets along them short
proc upright {w l} {return [expr {$l >= 8 && $w >= 1.5}]}

foreach {row start items} $rows {
    set half($row) 0.0
    foreach item $items {
        if {[string is double $item]} continue
        lassign $dev($item) type w l
        lassign [dict get $kind $type] gen pol hyoff hxoff
        set h [expr {[upright $w $l] ? $l / 2.0 + $hxoff : $w / 2.0 + $hyoff}]
        set half($row) [expr {max($half($row), $h)}]
    }
}

# a channel's first track lies next to the row whose drops it takes
set rowy(n) 0.0
set base(c0) [expr {-$half(n) - 1.5}]
set base(c1) [expr {$half(n) + 1.5}]
set rowy(p) [expr {$base(c1) + [span c1] + 1.0 + [span c2] + 1.5 + $half(p)}]
set base(c2) [expr {$rowy(p) - $half(p) - 1.5}]
set base(c3) [expr {$rowy(p) + $half(p) + 1.5}]
set rowr [expr {$base(c3) + [span c3] + 1.0 + [span c4] + 1.5}]
set base(c4) [expr {$rowr - 1.5}]

proc tracky {net chan} {
    set i [lsearch -exact $::tracks($chan) $net]
    if {$chan in {c0 c2 c4}} {
        return [expr {$::base($chan) - $i * $::pitch}]
    }
    return [expr {$::base($chan) + $i * $::pitch}]
}

proc bbox {inst} {
    lmap v [cellname property [instance list celldef $inst] FIXED_BBOX] {expr {$v * 0.005}}
}

# transistors
# thick nmos are set 0.6 um apart, because their tip implants may not abut
foreach {row start items} $rows {
    set x $start
    set last ""
    foreach item $items {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            set last ""
            continue
        }
        lassign $dev($item) type w l nets
        if {$type eq "n5" && $last eq "n5"} {
            set x [expr {$x + 0.6}]
        }
        set last $type
        lassign [dict get $kind $type] gen pol hyoff hxoff gdy
        lassign $nets d g s b
        set hx [expr {$l / 2.0 + $hxoff}]
        set hy [expr {$w / 2.0 + $hyoff}]
        set cy $rowy($row)
        set sdx [expr {$l / 2.0 + 0.145}]
        set gdx [expr {$w / 2.0 + $gdy}]

        if {[upright $w $l]} {
            # turned a quarter clockwise: drain on top, source below, gate strips at the sides
            set cx [expr {$x + $hy}]
            box [um $x] [um [expr {$cy - $hx}]] [um $x] [um [expr {$cy - $hx}]]
            magic::gencell sky130::$gen $item w $w l $l nf 1
            select cell $item
            rotate 90
            set x [expr {$x + 2 * $hy}]
            set pads [list $d [expr {$cx + $w / 4.0}] [expr {$cy + $sdx}] \
                           $s [expr {$cx - $w / 4.0}] [expr {$cy - $sdx}]]
            foreach {net px py} $pads {
                via1 $px $py
                drop $net $sdchan($row) $px $py
            }
            via1 [expr {$cx + $gdx}] $cy
            drop $g $gchan($row) [expr {$cx + $gdx}] $cy
            set ring [expr {$pol eq "n" ? $cy + $hx : $cy - $hx}]
        } else {
            set cx [expr {$x + $hx}]
            box [um $x] [um [expr {$cy - $hy}]] [um $x] [um [expr {$cy - $hy}]]
            magic::gencell sky130::$gen $item w $w l $l nf 1
            set x [expr {$x + 2 * $hx}]
            set jog [expr {$l < 1 ? 0.3 : 0.0}]
            foreach net [list $d $s] side {-1 1} {
                set strip [expr {$cx + $side * $sdx}]
                set padx [expr {$cx + $side * ($sdx + $jog)}]
                if {$jog > 0} {
                    rect metal1 $strip [expr {$cy - 0.13}] $padx [expr {$cy + 0.13}]
                }
                via1 $padx $cy
                drop $net $sdchan($row) $padx $cy
            }
            set gy [expr {$pol eq "n" ? $cy - $gdx : $cy + $gdx}]
            via1 $cx $gy
            drop $g $gchan($row) $cx $gy
            # the unused gate contact gets enough metal1 for the area rule
            set unused [expr {2 * $cy - $gy}]
            rect metal1 [expr {$cx - 0.18}] [expr {$unused - 0.13}] [expr {$cx + 0.18}] [expr {$unused + 0.13}]
            set ring [expr {$pol eq "n" ? $cy + $hy : $cy - $hy}]
        }
        set right($row) $x

        if {$b ne "-"} {
            mcon $cx $ring
            via1 $cx $ring
            drop $b $sdchan($row) $cx $ring
        }
    }
}

# resistors, one row of legs each with a dummy leg at both ends tied to the guard ring
proc resistor {name l nets x y chan} {
    set n [llength $nets]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx [expr {$n + 2}]
    lassign [bbox $name] x1 y1 x2 y2
    set cx [expr {$x - $x1}]
    set cy [expr {$y - $y1}]
    set low [expr {$cy - ($l / 2.0 + 1.0)}]
    set high [expr {$cy + ($l / 2.0 + 1.0)}]
    for {set k 0} {$k <= $n + 1} {incr k} {
        set leg($k) [expr {$cx + ($k - ($n + 1) / 2.0) * 0.83}]
    }
    foreach k [list 0 [expr {$n + 1}]] ring [list [expr {$cx + $x1}] [expr {$cx + $x2}]] {
        foreach py [list $low $high] {
            rect metal1 $leg($k) [expr {$py - 0.15}] $ring [expr {$py + 0.15}]
            mcon $ring $py
        }
    }
    for {set k 1} {$k < $n} {incr k 2} {
        rect metal1 $leg($k) [expr {$high - 0.15}] $leg([expr {$k + 1}]) [expr {$high + 0.15}]
    }
    for {set k 2} {$k < $n} {incr k 2} {
        rect metal1 $leg($k) [expr {$low - 0.15}] $leg([expr {$k + 1}]) [expr {$low + 0.15}]
    }
    for {set k 1} {$k <= $n} {incr k} {
        set net [lindex $nets [expr {$k - 1}]]
        if {$net ne "-"} {
            via1 $leg($k) $low
            drop $net $chan $leg($k) $low
        }
    }
    return [expr {$cx + $x2}]
}

# mim capacitors; the top plate leaves on metal4 to the left, the bottom plate on metal3 to the right
set mims {}
proc capacitor {name w nets x y chan} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    lassign [bbox $name] x1 y1 x2 y2
    set cx [expr {$x - $x1}]
    set cy [expr {$y - $y1}]
    lassign $nets top bottom
    set tx [expr {$cx - ($w / 2.0 + 0.93) - 2.0}]
    rect metal4 $tx [expr {$cy - 0.2}] [expr {$cx - $w / 2.0}] [expr {$cy + 0.2}]
    via3 $tx $cy
    square metal3 $tx $cy 0.5
    via2 $tx $cy
    drop $top $chan $tx $cy
    set bx [expr {$cx + $w / 2.0 + 0.1}]
    via2 $bx $cy
    drop $bottom $chan $bx $cy
    lappend ::mims [list [expr {$tx - 2.0}] [expr {$cx + $x2 + 1.0}]]
    return [expr {$cx + $x2}]
}

set upper 0.0
set lower [expr {max($right(n), $right(p)) + 3.0}]
foreach {name spec} $resistors {
    lassign $spec l nets chan
    if {$chan eq "c0"} {
        set lower [expr {[resistor $name $l $nets $lower [expr {-$half(n)}] c0] + 2.0}]
    } else {
        set upper [expr {[resistor $name $l $nets $upper $rowr c4] + 2.0}]
    }
}
# each capacitor keeps 3 um clear on its left for its top-plate via, which the mim rules
# want well away from any other metal3
foreach {name w nets chan} $capacitors {
    set lower [expr {[capacitor $name $w $nets [expr {$lower + 3.0}] [expr {-$half(n)}] $chan] + 3.0}]
}

# drops to the tracks
foreach item $drops {
    lassign $item net chan x y
    set ty [tracky $net $chan]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via2 $x $ty
    lappend reach($net) $chan
    lappend xs($net,$chan) $x
}

# a metal4 spine joins the tracks of a net that reaches more than one channel
set spines {}
proc clear {x} {
    foreach s $::spines {
        if {abs($s - $x) < 1.0} {return 0}
    }
    foreach m $::mims {
        if {$x > [lindex $m 0] && $x < [lindex $m 1]} {return 0}
    }
    return 1
}

foreach net [lsort [array names reach]] {
    set chans [lsort -unique $reach($net)]
    if {[llength $chans] > 1} {
        set all {}
        foreach chan $chans {lappend all {*}$xs($net,$chan)}
        set all [lsort -real $all]
        set x [lindex $all [expr {[llength $all] / 2}]]
        while {![clear $x]} {set x [expr {$x + 0.6}]}
        lappend spines $x
        set ys {}
        foreach chan $chans {
            set ty [tracky $net $chan]
            via3 $x $ty
            lappend ys $ty
            lappend xs($net,$chan) $x
        }
        rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    }
    foreach chan $chans {
        set ty [tracky $net $chan]
        set lo [expr {[tcl::mathfunc::min {*}$xs($net,$chan)] - 0.3}]
        set hi [expr {max([tcl::mathfunc::max {*}$xs($net,$chan)] + 0.3, $lo + 2.0)}]
        rect metal3 $lo [expr {$ty - 0.2}] $hi [expr {$ty + 0.2}]
        if {![info exists labelled($net)]} {
            box [um [expr {$lo + 0.2}]] [um $ty] [um [expr {$lo + 0.2}]] [um $ty]
            label $net c metal3
            set labelled($net) 1
        }
    }
}

save bort_gen
gds write bort_gen.gds
quit -noprompt
