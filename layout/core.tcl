drc off
snap internal
crashbackups stop

# painting

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut between metal N and N+1, with its own pads on both metals
proc via {level x y {lower {0.2 0.2}} {upper {0.2 0.2}}} {
    lassign $lower lx ly
    lassign $upper ux uy
    set below [expr {$level == 1 ? "metal1" : "metal$level"}]
    set above "metal[expr {$level + 1}]"
    rect $below [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect $above [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a device strip (metal2, 0.2 wide) onto a metal3 track
proc drop {x y} {
    via 2 $x $y {0.1 0.2} {0.2 0.15}
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Mask hints go into the leaf cell, in internal units. Magic wrote no EXTBlock
# for a hint set on the parent over its resistors.
proc hint {cell layer x1 y1 x2 y2} {
    set parent [cellname list self]
    load $cell
    units microns
    box $x1 $y1 $x2 $y2
    units internal
    property MASKHINTS_$layer [box values]
    load $parent
    units microns
}

proc pin {name layer x y {port 0} {half {0.3 0.15}}} {
    lassign $half hx hy
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    box $x $y $x $y
    label $name c $layer
    if {$port} {
        port make
    }
}

# units and ties

proc device {type args} {
    return [magic::gencell_makecell sg13g2::$type {*}$args]
}

# cell origin at (x, y); matched units keep orient 0
proc place {cell name x y {orient 0}} {
    box $x $y $x $y
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

# a MOS of one finger, l and w in um: strip and gate-pad positions from the generator
proc mos_pins {l w} {
    set strip [expr {$l / 2.0 + 0.19}]
    return [dict create d [expr {-$strip}] s $strip gate [expr {$w / 2.0 + 0.22}]]
}

# a dummy's drain, source and top gate pad shorted on metal2
proc short_dummy {x y l w} {
    set strip [expr {$l / 2.0 + 0.29}]
    rect metal2 [expr {$x - $strip}] [expr {$y + $w / 2.0 - 0.1}] [expr {$x + $strip}] [expr {$y + $w / 2.0 + 0.365}]
}

# contacts fill their whole area, so the diffusion is painted 0.07 um beyond them
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc substrate_ring {x1 y1 x2 y2 width} {
    tie psd psc $x1 $y1 $x2 [expr {$y1 + $width}]
    tie psd psc $x1 [expr {$y2 - $width}] $x2 $y2
    tie psd psc $x1 $y1 [expr {$x1 + $width}] $y2
    tie psd psc [expr {$x2 - $width}] $y1 $x2 $y2
}

proc well_tap {x1 y1 x2 y2} {
    tie nsd nsc $x1 $y1 $x2 $y2
}

proc open_block {name} {
    cellname create $name
    load $name
    units microns
}

proc write_block {name} {
    load $name
    select top cell
    file mkdir build/gds
    gds write build/gds/$name.gds
}

# amp_main: each row takes its nets on metal3 tracks to one metal4 spine per
# net, in a channel between the transistors and the capacitor

proc amp_main {} {
    open_block amp_main
    set width 96.5
    set height 56.5

    set pair_unit [device sg13_hv_pmos w 10 l 4]
    set mirror_unit [device sg13_hv_nmos w 2 l 4]
    set hold_cell [device sg13_hv_nmos w 1 l 0.5]
    set out_sink [device sg13_hv_nmos w 5 l 1]
    set bias_load [device sg13_hv_pmos w 4 l 4]
    set tail_source [device sg13_hv_pmos w 8 l 4]
    set out_source [device sg13_hv_pmos w 10 l 4 nf 2]
    set bleed [device sg13_hv_pmos w 0.3 l 40]
    set cap [device cap_cmim w 20 l 20]
    set resistor [device rppd w 0.5 l 25 bar 0 guard 0]
    hint $resistor EXTBLOCK -0.43 -13.11 0.43 13.11

    # spines, metal4
    set n1 44.0
    set d2 44.8
    set pb 45.6
    set tail 46.4
    set out 47.2

    substrate_ring 0 0 $width $height 0.5

    # mirror row, abba with a dummy at each end
    set y 4.5
    set pins [mos_pins 4 2]
    set names {mirror__dummy_0 mirror__m3_0 mirror__m4_0 mirror__m4_1 mirror__m3_1 mirror__dummy_1}
    set x0 4.8
    foreach name $names {
        set x $x0
        set x0 [expr {$x0 + 6.2}]
        place $mirror_unit $name $x $y
        set xd [expr {$x + [dict get $pins d]}]
        set xs [expr {$x + [dict get $pins s]}]
        set gate [expr {$y + [dict get $pins gate]}]
        drop $xs [expr {$y - 0.5}]
        switch -glob $name {
            *dummy* {
                short_dummy $x $y 4 2
                drop $xd [expr {$y - 0.5}]
            }
            *m3* {
                rect metal2 [expr {$xd - 0.1}] [expr {$y + 0.9}] [expr {$x - 1.7}] [expr {$gate + 0.145}]
                via 2 $x $gate
            }
            *m4* {
                drop $xd [expr {$y + 0.5}]
                via 2 $x $gate
            }
        }
    }
    hwire metal3 [expr {$y - 0.5}] 0.25 [expr {4.8 + 31 + 2.19}]
    stack 0.25 [expr {$y - 0.5}] 1 3
    hwire metal3 [expr {$y + 0.5}] [expr {4.8 + 12.4 - 2.19}] $n1
    hwire metal3 [expr {$y + 1.22}] 11.0 $d2

    # hold switch above the mirror tracks, its strips jogged clear of the gate pads
    set x 40.5
    set yh [expr {$y + 2.7}]
    place $hold_cell xmhold $x $yh
    rect metal2 [expr {$x - 1.0}] [expr {$yh - 0.47}] [expr {$x - 0.34}] [expr {$yh - 0.1}]
    rect metal2 [expr {$x + 0.34}] [expr {$yh - 0.47}] [expr {$x + 1.0}] [expr {$yh - 0.1}]
    vwire metal2 [expr {$x - 0.9}] [expr {$yh - 0.3}] [expr {$y + 0.5}] 0.2
    vwire metal2 [expr {$x + 0.9}] [expr {$yh - 0.3}] [expr {$y + 1.22}] 0.2
    drop [expr {$x - 0.9}] [expr {$y + 0.5}]
    drop [expr {$x + 0.9}] [expr {$y + 1.22}]
    rect metal2 [expr {$x - 0.14}] [expr {$yh - 1.2}] [expr {$x + 0.14}] [expr {$yh - 0.6}]
    rect metal2 [expr {$x - 0.14}] [expr {$yh + 0.6}] [expr {$x + 0.14}] [expr {$yh + 1.2}]
    via 2 $x [expr {$yh + 0.9}] {0.14 0.2} {0.4 0.2}
    pin hold metal3 [expr {$x + 0.3}] [expr {$yh + 0.9}] 1

    # bias mirror and output sink
    set y 10.5
    set pins [mos_pins 4 2]
    place $mirror_unit xmb 4.8 $y
    place $mirror_unit xmbn 11.0 $y
    set gate [expr {$y + [dict get $pins gate]}]
    rect metal2 [expr {4.8 - 2.29}] [expr {$y + 0.9}] [expr {4.8 - 1.7}] [expr {$gate + 0.145}]
    via 2 4.8 $gate
    via 2 11.0 $gate
    hwire metal3 $gate 2.5 11.0
    pin bias metal3 2.8 $gate 1
    drop [expr {4.8 + 2.19}] [expr {$y - 0.5}]
    drop [expr {11.0 + 2.19}] [expr {$y - 0.5}]
    drop [expr {11.0 - 2.19}] [expr {$y + 0.5}]
    hwire metal3 [expr {$y + 0.5}] [expr {11.0 - 2.19}] $pb
    place $out_sink xm6 16.2 $y
    set pins [mos_pins 1 5]
    drop [expr {16.2 + [dict get $pins s]}] [expr {$y - 0.5}]
    drop [expr {16.2 + [dict get $pins d]}] [expr {$y - 1.5}]
    via 2 16.2 [expr {$y + [dict get $pins gate]}]
    hwire metal3 [expr {$y - 0.5}] 0.25 [expr {16.2 + 0.69}]
    stack 0.25 [expr {$y - 0.5}] 1 3
    hwire metal3 [expr {$y - 1.5}] [expr {16.2 - 0.69}] $out
    hwire metal3 [expr {$y + 2.72}] 16.2 $n1

    # input pair, cross-quad in the tail well, dummies at both ends
    set px 6.5
    set rows {32.8 21.0}
    set layout {
        {pair__dummy_0 pair__m1_0 pair__m2_0 pair__dummy_1}
        {pair__dummy_2 pair__m2_1 pair__m1_1 pair__dummy_3}
    }
    set pins [mos_pins 4 10]
    foreach y $rows names $layout {
        set x $px
        foreach name $names {
            place $pair_unit $name $x $y
            set xd [expr {$x + [dict get $pins d]}]
            set xs [expr {$x + [dict get $pins s]}]
            drop $xs [expr {$y + 2.5}]
            switch -glob $name {
                *dummy* {
                    short_dummy $x $y 4 10
                    drop $xd [expr {$y + 2.5}]
                }
                *m1* { drop $xd $y }
                *m2* { drop $xd [expr {$y - 2.5}] }
            }
            set x [expr {$x + 6.4}]
        }
        set right [expr {$px + 19.2 + 3.6}]
        hwire metal3 [expr {$y + 2.5}] [expr {$px - 3.6}] $tail
        hwire metal3 $y [expr {$px + 6.4 - 2.19}] $n1
        hwire metal3 [expr {$y - 2.5}] [expr {$px + 6.4 - 2.19}] $d2
        stack [expr {$px - 3.6}] [expr {$y + 2.5}] 1 3
        stack $right [expr {$y + 2.5}] 1 3
    }
    lassign $rows top bottom
    well_tap [expr {$px - 3.8}] [expr {$bottom - 5}] [expr {$px - 3.4}] [expr {$top + 5}]
    well_tap [expr {$px + 22.6}] [expr {$bottom - 5}] [expr {$px + 23.0}] [expr {$top + 5}]
    rect nwell [expr {$px - 4.3}] [expr {$bottom - 5.92}] [expr {$px + 23.5}] [expr {$top + 5.92}]

    # pair gates: inp and inn on the left, each reaching both rows
    set xa [expr {$px + 6.4}]
    set xb [expr {$px + 12.8}]
    set gate [expr {$top + 5.22}]
    via 2 $xa $gate {0.2 0.2} {0.2 0.15}
    hwire metal3 $gate 1.2 $xa
    vwire metal2 $xb $gate [expr {$gate + 0.98}]
    via 2 $xb [expr {$gate + 0.98}] {0.2 0.2} {0.2 0.15}
    hwire metal3 [expr {$gate + 0.98}] 2.0 $xb
    set gate [expr {$bottom - 5.22}]
    via 2 $xa $gate {0.2 0.2} {0.2 0.15}
    hwire metal3 $gate 2.0 $xa
    vwire metal2 $xb $gate [expr {$gate - 0.98}]
    via 2 $xb [expr {$gate - 0.98}] {0.2 0.2} {0.2 0.15}
    hwire metal3 [expr {$gate - 0.98}] 1.2 $xb
    vwire metal4 1.2 [expr {$bottom - 6.2}] [expr {$top + 5.22}]
    vwire metal4 2.0 [expr {$bottom - 5.22}] [expr {$top + 6.2}]
    via 3 1.2 [expr {$bottom - 6.2}] {0.15 0.15} {0.15 0.15}
    via 3 1.2 [expr {$top + 5.22}] {0.15 0.15} {0.15 0.15}
    via 3 2.0 [expr {$bottom - 5.22}] {0.15 0.15} {0.15 0.15}
    via 3 2.0 [expr {$top + 6.2}] {0.15 0.15} {0.15 0.15}
    pin inp metal4 1.2 27.0 1 {0.15 0.3}
    pin inn metal4 2.0 29.0 1 {0.15 0.3}

    # vdd well: bias load, tail and output sources, bleed above them
    set y 46.5
    set bleed_y 53.27
    set pad [expr {$bleed_y - 0.37}]
    foreach {cell name x w drain} [list $bias_load xmbp 7.0 4 0.4 $tail_source xmt 13.4 8 -0.4] {
        place $cell $name $x $y
        set pins [mos_pins 4 $w]
        drop [expr {$x + [dict get $pins s]}] [expr {$y + 1.2}]
        drop [expr {$x + [dict get $pins d]}] [expr {$y + $drain}]
        vwire metal2 $x [expr {$y + [dict get $pins gate]}] $pad
    }
    set x 21.8
    place $out_source xmo $x $y
    drop $x [expr {$y + 1.2}]
    foreach side {-1 1} {
        drop [expr {$x + $side * 4.38}] [expr {$y - 1.2}]
        vwire metal2 [expr {$x + $side * 2.19}] [expr {$y + 5.22}] $pad
    }
    hwire metal3 [expr {$y + 1.2}] 1.81 21.8
    hwire metal3 [expr {$y + 0.4}] 4.81 $pb
    hwire metal3 [expr {$y - 0.4}] 11.21 $tail
    hwire metal3 [expr {$y - 1.2}] 17.42 $out
    stack 1.81 [expr {$y + 1.2}] 1 3

    # the bleed's strips leave sideways, clear of its gate pads
    place $bleed xmbl 23.2 $bleed_y
    set xd [expr {23.2 - 20.19}]
    set xs [expr {23.2 + 20.19}]
    rect metal1 2.35 [expr {$bleed_y - 0.2}] [expr {$xd - 0.15}] [expr {$bleed_y + 0.2}]
    rect metal2 2.35 [expr {$bleed_y - 0.2}] [expr {$xd - 0.1}] [expr {$bleed_y + 0.2}]
    stack 2.55 $bleed_y 1 3
    vwire metal3 2.55 $bleed_y [expr {$bleed_y + 0.8}]
    hwire metal3 [expr {$bleed_y + 0.8}] 2.55 $d2
    rect metal1 $xs [expr {$bleed_y - 0.105}] 44.1 [expr {$bleed_y + 0.105}]
    rect metal2 $xs [expr {$bleed_y - 0.1}] 44.1 [expr {$bleed_y + 0.1}]
    rect metal1 43.8 [expr {$bleed_y - 0.105}] 44.1 54.7
    via 2 42.5 $pad {0.2 0.2} {0.2 0.15}
    hwire metal3 $pad 42.5 $pb

    well_tap 1.6 41.5 2.02 55.02
    well_tap 1.6 54.6 44.2 55.02
    rect nwell 1.2 40.6 44.5 55.4
    pin vdd metal1 43.95 54.1 1 {0.15 0.3}

    # miller capacitor, 2 x 2, plates joined by bridges
    set xc 62.0
    set yc 19.9
    set index 1
    foreach dy {0 22.4} {
        foreach dx {0 22.4} {
            place $cap xcm$index [expr {$xc + $dx}] [expr {$yc + $dy}]
            incr index
        }
    }
    foreach dy {0 22.4} {
        rect metal5 [expr {$xc + 10.6}] [expr {$yc + $dy - 1.5}] [expr {$xc + 11.8}] [expr {$yc + $dy + 1.5}]
        rect metal6 [expr {$xc + 9.8}] [expr {$yc + $dy - 2.0}] [expr {$xc + 12.6}] [expr {$yc + $dy + 2.0}]
    }
    foreach dx {0 22.4} {
        rect metal5 [expr {$xc + $dx - 1.5}] [expr {$yc + 10.6}] [expr {$xc + $dx + 1.5}] [expr {$yc + 11.8}]
        rect metal6 [expr {$xc + $dx - 2.0}] [expr {$yc + 9.8}] [expr {$xc + $dx + 2.0}] [expr {$yc + 12.6}]
    }

    # top plate (n1) down to metal3 beside the plates
    rect metal6 48.18 [expr {$yc - 1.0}] [expr {$xc - 9.4}] [expr {$yc + 1.0}]
    rect metal5 48.6 [expr {$yc - 0.4}] 49.4 [expr {$yc + 0.4}]
    rect via5 48.69 [expr {$yc - 0.31}] 49.31 [expr {$yc + 0.31}]
    stack 49.0 $yc 3 5
    hwire metal3 $yc $n1 49.0

    # nulling resistor, four straight bars in series
    set xr 64.7
    set bars {7.3 5.7 4.1 2.5}
    set index 1
    foreach y $bars {
        place $resistor xrz$index $xr $y 90
        incr index
    }
    set left [expr {$xr - 12.74}]
    set right [expr {$xr + 12.74}]
    lassign $bars first second third last
    vwire metal2 $right $first $second 0.36
    vwire metal2 $left $second $third 0.36
    vwire metal2 $right $third $last 0.36

    # cz from the first bar up to the bottom plates, out from the last to its spine
    stack $left $first 2 5
    rect metal5 [expr {$left - 0.3}] [expr {$first - 0.2}] [expr {$left + 0.3}] [expr {$yc - 10.3}]
    rect metal2 [expr {$left - 0.18}] [expr {$last - 0.3}] [expr {$left + 0.18}] [expr {$last + 0.3}]
    via 2 $left $last {0.1 0.15} {0.2 0.15}
    hwire metal3 $last $out $left

    # spines
    vwire metal4 $n1 4.98 32.8
    vwire metal4 $d2 5.72 [expr {$bleed_y + 0.8}]
    vwire metal4 $pb 11.0 $pad
    vwire metal4 $tail 23.5 46.1
    vwire metal4 $out 2.5 45.3
    foreach {x y} [list \
            $n1 5.0 $n1 13.22 $n1 21.0 $n1 32.8 $n1 $yc \
            $d2 5.72 $d2 18.5 $d2 30.3 $d2 [expr {$bleed_y + 0.8}] \
            $pb 11.0 $pb 46.9 $pb $pad \
            $tail 23.5 $tail 35.3 $tail 46.1 \
            $out 2.5 $out 9.0 $out 45.3] {
        via 3 $x $y {0.15 0.15} {0.15 0.15}
    }

    rect metal1 48.0 0.3 48.6 0.9
    pin vss metal1 48.3 0.75 1
    pin out metal4 $out 30.0 1 {0.15 0.3}
    pin n1 metal4 $n1 25.0 0 {0.15 0.3}
    pin d2 metal4 $d2 25.0 0 {0.15 0.3}
    pin tail metal4 $tail 38.0 0 {0.15 0.3}

}

# bgr_core: the npn13G2 array at the left, the long resistors along the
# bottom, and a channel of metal4 trunks (cb e2 vb ca ve) between the array
# and the rest of the core

# one rppd strip, bar 0, with EXTBlock 0.18 um around body and heads
proc strip {w l} {
    set cell [device rppd w $w l $l bar 0 guard 0]
    set x [expr {$w / 2.0 + 0.18}]
    set y [expr {$l / 2.0 + 0.61}]
    hint $cell EXTBLOCK -$x -$y $x $y
    return $cell
}

# centre of a strip's head metal, along the strip from its middle
proc head {l} {
    return [expr {$l / 2.0 + 0.24}]
}

# a head's metal2 run out to x, then up to metal4
proc head_out {x y head_x} {
    hwire metal2 $y $x $head_x 0.36
    stack $x $y 2 4
}

# a head tied to the ring: metal2 to x, down to the ring's metal1
proc head_to_ring {x y head_x} {
    hwire metal2 $y $x $head_x 0.36
    via 1 $x $y {0.2 0.18} {0.2 0.18}
}

proc bgr_band {} {
    global bgr
    set unit [strip 0.5 192.5]
    set reach [head 192.5]
    set left [expr {$bgr(band,x) - $reach}]
    set right [expr {$bgr(band,x) + $reach}]
    set names {
        xrcm10 xrcm9 xrcm8 xrcm7 xrcm6 xrcm5 xrcm4 xrcm3 xrcm2 xrcm1
        mean__dummy_0 mean__rma_0 mean__rmb_0 mean__rmb_1 mean__rma_1 mean__dummy_1
    }
    set rows {}
    foreach name $names {
        set y [expr {$bgr(band,y) + 1.6 * [llength $rows]}]
        place $unit $name $bgr(band,x) $y 90
        lappend rows $y
    }

    # load string, cm at the top unit down to vb at the bottom one
    foreach {first second net side} {
        9 8 rc1 right  8 7 rc2 left  7 6 rc3 right  6 5 rc4 left  5 4 rc5 right
        4 3 rc6 left  3 2 rc7 right  2 1 rc8 left  1 0 rc9 right
        12 11 cm left  13 12 mb right
    } {
        set x [set $side]
        vwire metal2 $x [lindex $rows $first] [lindex $rows $second] 0.36
        if {$net eq "cm"} {
            continue
        }
        pin $net metal2 $x [expr {([lindex $rows $first] + [lindex $rows $second]) / 2.0}] 0 {0.18 0.3}
    }

    # mean pair: ma jumps over the mb units on metal3
    via 2 $right [lindex $rows 11] {0.25 0.2} {0.2 0.2}
    via 2 $right [lindex $rows 14] {0.25 0.2} {0.2 0.2}
    vwire metal3 $right [lindex $rows 11] [lindex $rows 14]
    pin ma metal3 $right [lindex $rows 13] 0 {0.15 0.3}

    # cm joins the load string over the dummy
    foreach row {9 11} {
        hwire metal2 [lindex $rows $row] $bgr(band,cm) $left 0.36
        via 2 $bgr(band,cm) [lindex $rows $row] {0.2 0.18} {0.2 0.2}
    }
    vwire metal3 $bgr(band,cm) [lindex $rows 9] [lindex $rows 11]
    pin cm metal3 $bgr(band,cm) [lindex $rows 10] 1 {0.15 0.3}

    # vb, cb and ca up to the bus
    foreach {net row} {vb 0 cb 13 ca 14} {
        set x $bgr(band,$net)
        set y [lindex $rows $row]
        head_out $x $y $left
        vwire metal4 $x $y $bgr(bus,$net)
        via 3 $x $bgr(bus,$net)
        hwire metal3 $bgr(bus,$net) $x $bgr(trunk,$net)
        via 3 $bgr(trunk,$net) $bgr(bus,$net)
    }

    foreach row {10 15} {
        head_to_ring 0.25 [lindex $rows $row] $left
        head_to_ring [expr {$bgr(width) - 0.25}] [lindex $rows $row] $right
    }
}

# npn13G2 units: Q1 at the centre 2 x 2, Q2 around it, a ring of dummies
proc bgr_hbt {} {
    global bgr
    set x0 $bgr(hbt,x)
    set y0 $bgr(hbt,y)
    set pitch_x 6.7
    set pitch_y 7.11
    set count(q1) 0
    set count(q2) 0
    set count(dummy) 0
    for {set row 0} {$row < 10} {incr row} {
        for {set column 0} {$column < 10} {incr column} {
            set x [expr {$x0 + $pitch_x * $column}]
            set y [expr {$y0 + $pitch_y * $row}]
            if {$row in {0 9} || $column in {0 9}} {
                set member dummy
            } elseif {$row in {4 5} && $column in {4 5}} {
                set member q1
            } else {
                set member q2
            }
            place npn13G2 hbt__${member}_$count($member) $x $y
            incr count($member)
            if {$member eq "dummy"} {
                # collector, base and emitter shorted to the ring below
                rect metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
                rect metal1 [expr {$x - 0.3}] [expr {$y - 2.9}] [expr {$x + 0.3}] [expr {$y - 1.2}]
                continue
            }
            # the base strap keeps 0.24 um from the wide emitter metal2 (M2.e)
            foreach {offset half} {1.13 0.12 -1.145 0.115} {
                set yp [expr {$y + $offset}]
                via 1 [expr {$x - 0.45}] $yp [list 0.25 $half] [list 0.25 $half]
                rect metal2 [expr {$x - 0.9}] [expr {$yp - $half}] [expr {$x + 0.9}] [expr {$yp + $half}]
                via 2 [expr {$x + 0.45}] $yp [list 0.25 $half] {0.25 0.15}
            }
            via 2 $x $y {0.3 0.3} {0.3 0.15}
        }
    }

    # substrate taps on every unit's ring, joined into one mesh
    set left [expr {$x0 - 3.15}]
    set right [expr {$x0 + 9 * $pitch_x + 3.15}]
    set bottom [expr {$y0 - 3.13}]
    set top [expr {$y0 + 9 * $pitch_y + 3.58}]
    tie psd psc $left $bottom $right [expr {$bottom + 0.5}]
    tie psd psc $left [expr {$top - 0.5}] $right $top
    tie psd psc $left $bottom [expr {$left + 0.5}] $top
    tie psd psc [expr {$right - 0.5}] $bottom $right $top
    for {set gap 0} {$gap < 9} {incr gap} {
        set y [expr {$y0 + $pitch_y * $gap + 3.08}]
        tie psd psc $left $y $right [expr {$y + 1.4}]
        rect metal1 0.3 [expr {$y + 0.4}] [expr {$left + 0.2}] [expr {$y + 1.0}]
        set x [expr {$x0 + $pitch_x * $gap + 2.65}]
        tie psd psc $x $bottom [expr {$x + 1.4}] $top
    }

    # collector (c), emitter (e) and base (b) tracks of each row to the trunks
    set first [expr {$x0 + $pitch_x - 0.9}]
    for {set row 1} {$row < 9} {incr row} {
        set y [expr {$y0 + $pitch_y * $row}]
        foreach {net offset} {cb 1.13 e2 0} {
            set yt [expr {$y + $offset}]
            if {$row in {4 5}} {
                hwire metal3 $yt $first [expr {$x0 + 3 * $pitch_x + 0.9}]
                hwire metal3 $yt [expr {$x0 + 4 * $pitch_x - 0.9}] [expr {$x0 + 5 * $pitch_x + 0.9}]
                hwire metal3 $yt [expr {$x0 + 6 * $pitch_x - 0.9}] $bgr(trunk,$net)
            } else {
                hwire metal3 $yt $first $bgr(trunk,$net)
            }
            via 3 $bgr(trunk,$net) $yt
        }
        hwire metal3 [expr {$y - 1.145}] $first $bgr(trunk,vb)
        via 3 $bgr(trunk,vb) [expr {$y - 1.145}]
    }

    # the Q2 tracks left of Q1 reach rows 3 and 6 on metal4
    set low [expr {$y0 + 3 * $pitch_y}]
    set high [expr {$y0 + 6 * $pitch_y}]
    foreach {x offset} [list [expr {$x0 + 2 * $pitch_x - 1.2}] 1.13 [expr {$x0 + 2 * $pitch_x + 1.2}] 0] {
        vwire metal4 $x [expr {$low + $offset}] [expr {$high + $offset}]
        for {set row 3} {$row < 7} {incr row} {
            via 3 $x [expr {$y0 + $pitch_y * $row + $offset}]
        }
    }

    # Q1 leaves upwards on metal4 and over the top dummy row on metal3
    set top_row [expr {$y0 + 9 * $pitch_y}]
    foreach {net x offset exit} [list \
            ca [expr {$x0 + 4 * $pitch_x + 2.35}] 1.13 1.0 \
            ve [expr {$x0 + 4 * $pitch_x + 4.35}] 0 -1.0] {
        set exit_y [expr {$top_row + $exit}]
        vwire metal4 $x [expr {$y0 + 4 * $pitch_y + $offset}] $exit_y
        via 3 $x [expr {$y0 + 4 * $pitch_y + $offset}]
        via 3 $x [expr {$y0 + 5 * $pitch_y + $offset}]
        via 3 $x $exit_y
        hwire metal3 $exit_y $x $bgr(trunk,$net)
        via 3 $bgr(trunk,$net) $exit_y
        set bgr(top,$net) $exit_y
    }
    set bgr(hbt,top_row) [expr {$y0 + 8 * $pitch_y}]
}

# ratio resistors: one row of 1 x 5 um units, R2 at every fourth place about
# the centre, R1 and its trim segments in the others, a dummy at each end.
# Units join on metal3 tracks above (top) and below (bottom) the row.
proc bgr_ratio {} {
    global bgr
    set unit [strip 1 5]
    set x0 $bgr(ratio,x)
    set y $bgr(ratio,y)
    set pitch 2.0
    set reach [head 5]

    set r2_places {3 7 11 15 19 23 27 31 35 39 43}
    set r1_places {}
    for {set place 45} {$place > 0} {incr place -1} {
        if {$place ni $r2_places} {
            lappend r1_places $place
        }
    }
    set r2_nets {e2}
    for {set index 1} {$index <= 10} {incr index} {
        lappend r2_nets r2_$index
    }
    lappend r2_nets ve
    set r1_nets {ve}
    for {set index 1} {$index <= 24} {incr index} {
        lappend r1_nets r1_$index
    }
    lappend r1_nets t3 s3a s3b s3c t2 s2a t1 t0 vss

    # R2 runs left to right from e2 and R1 right to left from ve. Each unit
    # enters on the side where the one before it left.
    set heads {}
    set index 0
    foreach place $r2_places {
        set x [expr {$x0 + $pitch * $place}]
        place $unit ratio__r2_$index $x $y
        set in [expr {$index % 2 ? "top" : "bottom"}]
        set out [expr {$index % 2 ? "bottom" : "top"}]
        dict lappend heads [list [lindex $r2_nets $index] $in] $x
        dict lappend heads [list [lindex $r2_nets [expr {$index + 1}]] $out] $x
        incr index
    }
    set index 0
    foreach place $r1_places {
        set x [expr {$x0 + $pitch * $place}]
        place $unit ratio__r1_$index $x $y
        # the last two units are the parallel pair from t0 to vss
        set link [expr {min($index, 32)}]
        set in [expr {$link % 2 ? "bottom" : "top"}]
        set out [expr {$link % 2 ? "top" : "bottom"}]
        dict lappend heads [list [lindex $r1_nets $link] $in] $x
        dict lappend heads [list [lindex $r1_nets [expr {$link + 1}]] $out] $x
        incr index
    }

    # dummies and the vss ends drop to the tie strip under the row
    set strip_y $bgr(substrate,low)
    foreach {place side_x} [list 0 [expr {$x0 - 1.0}] 46 [expr {$x0 + $pitch * 46 + 1.0}]] {
        set x [expr {$x0 + $pitch * $place}]
        place $unit ratio__dummy_[expr {$place / 46}] $x $y
        foreach sign {1 -1} {
            hwire metal2 [expr {$y + $sign * $reach}] $side_x $x 0.37
        }
        vwire metal2 $side_x [expr {$y + $reach}] $strip_y
        via 1 $side_x $strip_y
    }
    foreach x [dict get $heads {vss bottom}] {
        vwire metal2 $x [expr {$y - $reach}] $strip_y
        via 1 $x $strip_y
    }
    dict unset heads {vss bottom}

    # where nets leave the row: e2 and ve to their trunks, ve also to the
    # clamps, the trim taps up to the switches on metal4
    set exits [dict create \
        {e2 bottom} [list $bgr(trunk,e2)] \
        {ve top} [list $bgr(trunk,ve) $bgr(clamp,ve)] \
        {t0 top} [list $bgr(tap,t0)] \
        {t1 bottom} [list $bgr(tap,t1)] \
        {t2 bottom} [list $bgr(tap,t2)] \
        {t3 bottom} [list $bgr(tap,t3)]]

    # each side's tracks, filled from the left
    set spans {}
    dict for {key xs} $heads {
        set all $xs
        if {[dict exists $exits $key]} {
            lappend all {*}[dict get $exits $key]
        }
        lappend spans [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] $key]
    }
    set ends(top) {}
    set ends(bottom) {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high key
        lassign $key net side
        set track 0
        while {$track < [llength $ends($side)] && [lindex $ends($side) $track] + 1.0 > $low} {
            incr track
        }
        if {$track < [llength $ends($side)]} {
            lset ends($side) $track $high
        } else {
            lappend ends($side) $high
        }
        set sign [expr {$side eq "top" ? 1 : -1}]
        set yt [expr {$y + $sign * (3.4 + 0.7 * $track)}]
        hwire metal3 $yt $low $high
        foreach x [dict get $heads $key] {
            vwire metal2 $x [expr {$y + $sign * $reach}] $yt 0.3
            via 2 $x $yt {0.15 0.2} {0.2 0.15}
        }
        if {[dict exists $exits $key]} {
            foreach x [dict get $exits $key] {
                via 3 $x $yt
            }
        }
        set bgr(track,$net) $yt
        set label_x [expr {[lindex [dict get $heads $key] 0] + 1.0}]
        if {$label_x + 0.3 > $high} {
            set label_x [expr {$high - 0.3}]
        }
        pin $net metal3 $label_x $yt
    }
}

# trim switches in a row, sw0 at the left. Drain and source strips land on
# two metal3 lines each, below (lower) or above (upper) the middle, and a net
# shared by neighbours runs on through the gap.
proc bgr_switches {} {
    global bgr
    set unit [device sg13_hv_nmos w 10 l 0.45 nf 14]
    set y $bgr(switch,y)
    set lower {-1.5 -3.5}
    set upper {1.5 3.5}
    foreach index {0 1 2 3} {
        set x [lindex $bgr(switch,x) $index]
        place $unit xsw$index $x $y
        # odd strips to t0 (lower), t1 (upper), t2 (lower), t3 (upper)
        for {set strip -7} {$strip <= 7} {incr strip} {
            set odd [expr {$strip % 2 != 0}]
            set offsets [expr {($odd ^ ($index % 2)) ? $lower : $upper}]
            foreach offset $offsets {
                drop [expr {$x + 0.83 * $strip}] [expr {$y + $offset}]
            }
        }
        # gate contacts joined over the fingers, and their metal2 combed
        # above and below, each pad alone being under the M2.d area
        rect metal1 [expr {$x - 5.61}] [expr {$y + 5.115}] [expr {$x + 5.61}] [expr {$y + 5.325}]
        foreach sign {1 -1} {
            for {set finger -7} {$finger < 7} {incr finger} {
                set xf [expr {$x + 0.415 * (2 * $finger + 1)}]
                rect metal2 [expr {$xf - 0.115}] [expr {$y + $sign * 5.075}] [expr {$xf + 0.115}] [expr {$y + $sign * 5.8}]
            }
            rect metal2 [expr {$x - 5.51}] [expr {$y + $sign * 5.5}] [expr {$x + 5.51}] [expr {$y + $sign * 5.8}]
        }
    }

    foreach {net first last offsets} [list t0 0 1 $lower t2 2 3 $lower vss 0 0 $upper t1 1 2 $upper t3 3 3 $upper] {
        set from [expr {[lindex $bgr(switch,x) $first] - 6.0}]
        set to [expr {[lindex $bgr(switch,x) $last] + 6.0}]
        foreach offset $offsets {
            hwire metal3 [expr {$y + $offset}] $from $to 0.8
        }
    }

    # taps from the ratio row
    foreach {net offset} {t0 -3.5 t1 1.5 t2 -3.5 t3 1.5} {
        set x $bgr(tap,$net)
        vwire metal4 $x $bgr(track,$net) [expr {$y + $offset}]
        via 3 $x [expr {$y + $offset}]
    }

    # sw0 source down to the tie strip
    set x [expr {[lindex $bgr(switch,x) 0] - 5.0}]
    vwire metal4 $x $bgr(substrate,middle) [expr {$y + 1.5}]
    via 3 $x [expr {$y + 1.5}]
    stack $x $bgr(substrate,middle) 1 4
}

# switch drivers: an inverter for each switch, nmos below, pmos above in one
# well. Each output runs on its own metal3 line to the last gate contact of
# its switch. The lines nest with sw0 outermost, so none crosses another.
proc bgr_drivers {} {
    global bgr
    set nmos [device sg13_hv_nmos w 1 l 0.5]
    set pmos [device sg13_hv_pmos w 2 l 0.5]
    set yn $bgr(driver,y)
    set yp [expr {$yn + 3.5}]
    set gate [expr {$bgr(switch,y) + 5.22}]
    foreach index {0 1 2 3} {
        set x [expr {$bgr(driver,x) - 4.0 * $index}]
        set line [expr {$gate + 0.78 + 0.7 * (3 - $index)}]
        place $nmos xin${index}n $x $yn
        place $pmos xin${index}p $x $yp

        # input, gate contacts joined on metal2
        rect metal2 [expr {$x - 0.14}] [expr {$yn + 0.575}] [expr {$x + 0.14}] [expr {$yp - 1.075}]
        rect metal2 [expr {$x - 0.14}] [expr {$yn - 1.4}] [expr {$x + 0.14}] [expr {$yn - 0.575}]
        rect metal2 [expr {$x - 0.14}] [expr {$yp + 1.075}] [expr {$x + 0.14}] [expr {$yp + 1.7}]
        pin tv$index metal2 $x [expr {($yn + $yp) / 2.0}] 1 {0.14 0.3}

        # output to the switch gate
        drop [expr {$x - 0.44}] $yn
        drop [expr {$x - 0.44}] $yp
        vwire metal3 [expr {$x - 0.44}] $yn $line
        set xg [expr {[lindex $bgr(switch,x) $index] + 5.395}]
        via 2 $xg $gate {0.1 0.145} {0.2 0.15}
        vwire metal3 $xg $gate $line
        hwire metal3 $line $xg [expr {$x - 0.44}]
        pin tvn$index metal3 [expr {$xg + 1.0}] $line

        # sources jog clear of the gate contacts, to the tie strip and the well tap
        rect metal2 [expr {$x + 0.34}] [expr {$yn - 0.47}] [expr {$x + 0.9}] [expr {$yn - 0.17}]
        rect metal2 [expr {$x + 0.6}] [expr {$bgr(substrate,middle) - 0.2}] [expr {$x + 0.9}] [expr {$yn - 0.17}]
        via 1 [expr {$x + 0.75}] $bgr(substrate,middle) {0.2 0.2} {0.15 0.2}
        rect metal2 [expr {$x + 0.34}] [expr {$yp + 0.5}] [expr {$x + 0.9}] [expr {$yp + 0.97}]
        rect metal2 [expr {$x + 0.6}] [expr {$yp + 0.5}] [expr {$x + 0.9}] [expr {$yp + 2.35}]
        via 1 [expr {$x + 0.75}] [expr {$yp + 2.15}] {0.2 0.2} {0.15 0.2}
    }

    set left [expr {$bgr(driver,x) - 12.0 - 1.7}]
    set right [expr {$bgr(driver,x) + 1.7}]
    well_tap [expr {$left + 0.5}] [expr {$yp + 1.9}] [expr {$right - 0.5}] [expr {$yp + 2.4}]
    rect nwell $left [expr {$yp - 1.7}] $right [expr {$yp + 2.8}]

    # well tap to the vdd line, which comes from the spine at the left
    set x [expr {$right + 1.3}]
    rect metal1 [expr {$right - 0.5}] [expr {$yp + 1.9}] [expr {$x + 0.2}] [expr {$yp + 2.4}]
    stack $x [expr {$yp + 2.15}] 1 4
    vwire metal4 $x [expr {$yp + 2.15}] $bgr(vdd,line)
    via 3 $x $bgr(vdd,line)
    hwire metal3 $bgr(vdd,line) $bgr(vdd,x) $x
}

# MPA and MPB, ABBA with a dummy at each end, in one well. Sources and
# drains land on four metal3 lines: sa, sb, ca, cb from the top.
proc bgr_sources {} {
    global bgr
    set unit [device sg13_hv_pmos w 4 l 4]
    set x0 $bgr(source,x)
    set y $bgr(source,y)
    set lines [dict create sa [expr {$y + 1.2}] sb [expr {$y + 0.4}] ca [expr {$y - 0.4}] cb [expr {$y - 1.2}]]
    set names {src__dummy_0 src__mpa_0 src__mpb_0 src__mpb_1 src__mpa_1 src__dummy_1}
    set xs {}
    foreach name $names {
        set x [expr {$x0 + 6.4 * [llength $xs]}]
        lappend xs $x
        place $unit $name $x $y
        switch -glob $name {
            *dummy* {
                short_dummy $x $y 4 4
            }
            *mpa* {
                drop [expr {$x - 2.19}] [dict get $lines ca]
                drop [expr {$x + 2.19}] [dict get $lines sa]
                via 2 $x [expr {$y + 2.22}] {0.2 0.145} {0.2 0.15}
            }
            *mpb* {
                drop [expr {$x - 2.19}] [dict get $lines cb]
                drop [expr {$x + 2.19}] [dict get $lines sb]
                via 2 $x [expr {$y + 2.22}] {0.2 0.145} {0.2 0.15}
            }
        }
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]

    # well with taps on three sides, the dummies tied to the side taps
    set left [expr {$first - 3.6}]
    set right [expr {$last + 3.6}]
    well_tap [expr {$left - 0.2}] [expr {$y - 2.4}] [expr {$left + 0.2}] [expr {$y + 3.6}]
    well_tap [expr {$right - 0.2}] [expr {$y - 2.4}] [expr {$right + 0.2}] [expr {$y + 3.6}]
    well_tap [expr {$left - 0.2}] [expr {$y + 3.2}] [expr {$right + 0.2}] [expr {$y + 3.6}]
    rect nwell [expr {$left - 0.7}] [expr {$y - 2.9}] [expr {$right + 0.7}] [expr {$y + 4.0}]
    foreach {x tap} [list $first $left $last $right] {
        rect metal2 [expr {min($x, $tap)}] [expr {$y + 1.9}] [expr {max($x, $tap)}] [expr {$y + 2.365}]
        via 1 $tap [expr {$y + 2.13}] {0.2 0.2} {0.2 0.2}
    }
    rect metal1 [expr {$bgr(vdd,x) - 0.2}] [expr {$y - 2.2}] [expr {$left + 0.2}] [expr {$y - 1.8}]
    stack $bgr(vdd,x) [expr {$y - 2.0}] 1 4

    # drains out to the trunks and on to the clamps, sources to the
    # degeneration resistors
    hwire metal3 [dict get $lines ca] $bgr(trunk,ca) $bgr(clamp,ca)
    hwire metal3 [dict get $lines cb] $bgr(trunk,cb) $bgr(clamp,cb)
    via 3 $bgr(trunk,ca) [dict get $lines ca]
    via 3 $bgr(trunk,cb) [dict get $lines cb]
    hwire metal3 [dict get $lines sa] $bgr(degeneration,sa) [expr {[lindex $xs 4] + 2.19}]
    hwire metal3 [dict get $lines sb] $bgr(degeneration,sb) [expr {[lindex $xs 3] + 2.19}]
    via 3 $bgr(degeneration,sa) [dict get $lines sa]
    via 3 $bgr(degeneration,sb) [dict get $lines sb]

    # pg across the gates to the capacitor
    hwire metal3 [expr {$y + 2.22}] [lindex $xs 1] $bgr(cap,x)
    pin pg metal3 [expr {$last + 8.0}] [expr {$y + 2.22}] 1
    set bgr(pg,y) [expr {$y + 2.22}]
    foreach {net line} $lines {
        set bgr(line,$net) $line
    }
}

# degeneration units, ABBA with dummies, above the sources
proc bgr_degeneration {} {
    global bgr
    set unit [strip 0.5 57.5]
    set reach [head 57.5]
    set left $bgr(degeneration,x)
    set xc [expr {$left + $reach}]
    set right [expr {$xc + $reach}]
    set names {deg__dummy_0 deg__rsa_0 deg__rsb_0 deg__rsb_1 deg__rsa_1 deg__dummy_1}
    set rows {}
    foreach name $names {
        set y [expr {$bgr(degeneration,y) + 1.6 * [llength $rows]}]
        place $unit $name $xc $y 90
        lappend rows $y
    }
    lassign $rows dummy_low rsa1 rsb1 rsb2 rsa2 dummy_high

    # rsa1 and rsb1 from vdd, rsb2 to sb, rsa2 to sa
    vwire metal2 $left $rsa1 $rsb1 0.36
    vwire metal2 $right $rsb1 $rsb2 0.36
    pin sb1 metal2 $right [expr {($rsb1 + $rsb2) / 2.0}] 0 {0.18 0.3}
    via 2 $right $rsa1 {0.25 0.2} {0.2 0.2}
    via 2 $right $rsa2 {0.25 0.2} {0.2 0.2}
    vwire metal3 $right $rsa1 $rsa2
    pin sa1 metal3 $right $rsb2 0 {0.15 0.3}

    foreach {y net} [list $dummy_low vdd $rsa1 vdd $dummy_high vdd $rsb2 sb $rsa2 sa] {
        set x [expr {$net eq "vdd" ? $bgr(vdd,x) : $bgr(degeneration,$net)}]
        head_out $x $y $left
    }
    vwire metal4 $bgr(vdd,x) $bgr(vdd,line) $dummy_high
    via 3 $bgr(vdd,x) $bgr(vdd,line)
    foreach net {sa sb} {
        set x $bgr(degeneration,$net)
        set top [expr {$net eq "sa" ? $rsa2 : $rsb2}]
        vwire metal4 $x $bgr(line,$net) $top
        pin $net metal4 $x [expr {$bgr(line,$net) + 2.0}] 0 {0.15 0.3}
    }
    pin vdd metal4 $bgr(vdd,x) [expr {$dummy_low - 2.0}] 1 {0.15 0.3}

    # the dummies' right heads join the capacitor's vdd plate
    set x $bgr(cap,vdd)
    foreach y [list $dummy_low $dummy_high] {
        hwire metal2 $y $right $x 0.36
        via 2 $x $y {0.2 0.18} {0.2 0.2}
    }
    vwire metal3 $x $dummy_low $dummy_high
    via 3 $x $dummy_low
    vwire metal4 $x $bgr(vdd,line) $dummy_low
    via 3 $x $bgr(vdd,line)
    set bgr(degeneration,middle) [expr {($dummy_low + $dummy_high) / 2.0}]
}

# pg to vdd capacitor: bottom plate (pg) from below, top plate (vdd) from the left
proc bgr_cap {} {
    global bgr
    set cell [device cap_cmim w 10 l 10]
    set xc $bgr(cap,x)
    set yc $bgr(degeneration,middle)
    place $cell xcpv $xc $yc
    set x $bgr(cap,vdd)
    rect metal6 [expr {$x - 0.82}] [expr {$yc - 1.0}] [expr {$xc - 4.6}] [expr {$yc + 1.0}]
    rect metal5 [expr {$x - 0.4}] [expr {$yc - 0.4}] [expr {$x + 0.4}] [expr {$yc + 0.4}]
    rect via5 [expr {$x - 0.31}] [expr {$yc - 0.31}] [expr {$x + 0.31}] [expr {$yc + 0.31}]
    stack $x $yc 3 5
    set bottom [expr {$yc - 5.2}]
    vwire metal3 $xc $bgr(pg,y) $bottom
    stack $xc $bottom 3 5
}

# collector clamps, two diodes in series from each collector to ve, and the
# tie switches from the collectors to vb
proc bgr_clamps {} {
    global bgr
    set clamp [device sg13_hv_nmos w 1 l 10]
    set tie [device sg13_hv_nmos w 4 l 0.5]
    foreach {collector first second middle y x} [list \
            ca xmcla1 xmcla2 ka $bgr(clamp,ya) [expr {$bgr(clamp,ca) + 5.19}] \
            cb xmclb1 xmclb2 kb $bgr(clamp,yb) [expr {$bgr(clamp,cb) + 5.19}]] {
        set xs [expr {$x + 11.2}]
        place $clamp $first $x $y
        place $clamp $second $xs $y
        rect metal2 [expr {$x - 5.29}] [expr {$y + 0.3}] [expr {$x - 4.7}] [expr {$y + 0.865}]
        rect metal2 [expr {$x + 5.09}] [expr {$y - 0.3}] [expr {$xs - 5.09}] [expr {$y + 0.3}]
        rect metal2 [expr {$xs - 5.29}] [expr {$y + 0.3}] [expr {$xs - 4.7}] [expr {$y + 0.865}]
        pin $middle metal2 [expr {$x + 5.6}] $y 0 {0.3 0.2}
        drop [expr {$x - 5.19}] $y
        via 3 [expr {$x - 5.19}] $y
        set bgr(clamp,ve,$collector) [expr {$xs + 5.19}]
    }

    # ve straight into the upper row, jogged into the lower one
    set x $bgr(clamp,ve)
    vwire metal4 $x $bgr(track,ve) $bgr(clamp,ya)
    drop $x $bgr(clamp,ya)
    via 3 $x $bgr(clamp,ya)
    via 3 $x $bgr(clamp,yb)
    hwire metal3 $bgr(clamp,yb) $x $bgr(clamp,ve,cb)
    drop $bgr(clamp,ve,cb) $bgr(clamp,yb)

    # tie switches
    set y $bgr(tie,y)
    set xa [expr {$bgr(clamp,ca) + 4.2}]
    set xb [expr {$xa + 2.8}]
    place $tie xmpca $xa $y
    place $tie xmpcb $xb $y
    foreach x [list $xa $xb] {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 2.9}] [expr {$x + 0.14}] [expr {$y - 2.075}]
        rect metal2 [expr {$x - 0.14}] [expr {$y + 2.075}] [expr {$x + 0.14}] [expr {$y + 2.8}]
    }
    foreach {net x jog} [list ca $xa -1.0 cb $xb -1.8] {
        set column $bgr(clamp,$net)
        vwire metal4 $column $bgr(line,$net) [expr {$y + $jog}]
        via 3 $column $bgr(line,$net)
        via 3 $column [expr {$y + $jog}]
        hwire metal3 [expr {$y + $jog}] $column [expr {$x - 0.44}]
        drop [expr {$x - 0.44}] [expr {$y + $jog}]
    }
    set column [expr {$xb + 1.7}]
    drop [expr {$xa + 0.44}] [expr {$y + 1.0}]
    drop [expr {$xb + 0.44}] [expr {$y + 1.0}]
    hwire metal3 [expr {$y + 1.0}] [expr {$xa + 0.44}] $column
    via 3 $column [expr {$y + 1.0}]
    vwire metal4 $column [expr {$y + 1.0}] $bgr(vb,line)
    via 3 $column $bgr(vb,line)
    hwire metal3 $bgr(vb,line) $bgr(trunk,vb) $column
    via 3 $bgr(trunk,vb) $bgr(vb,line)
    via 2 $xa [expr {$y + 2.22}] {0.14 0.145} {0.2 0.15}
    via 2 $xb [expr {$y + 2.22}] {0.14 0.145} {0.2 0.15}
    hwire metal3 [expr {$y + 2.22}] $xa $xb
    pin tie metal3 [expr {($xa + $xb) / 2.0}] [expr {$y + 2.22}] 1
}

proc bgr_core {} {
    global bgr env
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    open_block bgr_core

    # floor plan, um
    array set bgr {
        width 199.2 height 102.5
        trunk,cb 69.4 trunk,e2 70.2 trunk,vb 71.0 trunk,ca 71.8 trunk,ve 72.6
        bus,vb 27.4 bus,cb 28.1 bus,ca 28.8
        band,x 100.8 band,y 2.0 band,ca 1.0 band,cb 1.8 band,cm 2.6 band,vb 3.4
        hbt,x 4.5 hbt,y 33.0
        substrate,low 31.0 substrate,middle 49.2 substrate,high 70.1
        ratio,x 77.0 ratio,y 41.0
        tap,t0 84.0 tap,t1 94.0 tap,t2 108.0 tap,t3 122.0
        switch,x {84.0 98.0 112.0 126.0} switch,y 56.0
        driver,x 150.0 driver,y 53.0
        vb,line 72.0 vdd,line 74.5 vdd,x 74.2
        source,x 80.0 source,y 79.5
        degeneration,x 78.0 degeneration,y 85.5 degeneration,sa 75.0 degeneration,sb 75.8
        cap,x 145.5 cap,vdd 137.5
        clamp,ca 156.81 clamp,cb 157.81 clamp,ve 178.39 clamp,ya 68.0 clamp,yb 64.0
        tie,y 56.0
    }
    set width $bgr(width)
    set height $bgr(height)

    # substrate ties: the ring, and strips under the ratio row, under the
    # switches and over the clamps
    substrate_ring 0 0 $width $height 0.5
    set left [expr {$bgr(ratio,x) - 3.0}]
    tie psd psc $left [expr {$bgr(substrate,low) - 0.5}] $width [expr {$bgr(substrate,low) + 0.5}]
    tie psd psc $left [expr {$bgr(substrate,middle) - 0.4}] $width [expr {$bgr(substrate,middle) + 0.4}]
    set left [expr {$bgr(clamp,ca) - 1.8}]
    tie psd psc $left [expr {$bgr(substrate,high) - 0.3}] $width [expr {$bgr(substrate,high) + 0.3}]

    bgr_band
    bgr_hbt
    bgr_ratio
    bgr_switches
    bgr_drivers
    bgr_sources
    bgr_degeneration
    bgr_cap
    bgr_clamps

    # trunks
    set top_row $bgr(hbt,top_row)
    vwire metal4 $bgr(trunk,cb) $bgr(bus,cb) [expr {$top_row + 1.13}]
    vwire metal4 $bgr(trunk,e2) $bgr(track,e2) $top_row
    vwire metal4 $bgr(trunk,vb) $bgr(bus,vb) [expr {$top_row - 1.145}]
    vwire metal4 $bgr(trunk,ca) $bgr(bus,ca) $bgr(top,ca)
    vwire metal4 $bgr(trunk,ve) $bgr(track,ve) $bgr(top,ve)
    foreach {net y} {cb 38.0 vb 38.0 ca 38.0 e2 60.0 ve 60.0} {
        pin $net metal4 $bgr(trunk,$net) $y [expr {$net in {cb vb ca}}] {0.15 0.3}
    }
    pin vss metal1 [expr {$width - 0.8}] 40.0 1 {0.35 0.3}
}

amp_main
write_block amp_main
bgr_core
write_block bgr_core
quit -noprompt
