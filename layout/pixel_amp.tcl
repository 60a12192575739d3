set root [pwd]
set cell pixel_amp

proc fail {message} {
    puts stderr "pixel_amp layout: $message"
    exit 1
}

# shapes, in um on the 5 nm grid

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a straight wire, or an L from the first point, bending at the second point's x
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2 || $x1 == $x2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        return
    }
    wire $layer $x1 $y1 $x2 $y1 $width
    wire $layer $x2 $y1 $x2 $y2 $width
}

proc path {layer points {width 0.2}} {
    set count [expr {[llength $points] / 2}]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] x1 y1 x2 y2
        wire $layer $x1 $y1 $x2 $y2 $width
    }
}

# via stack from metal level low to metal level high, centred on x y
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        square m$level $x $y 0.4
        square m[expr {$level + 1}] $x $y 0.4
    }
    for {set level $low} {$level < $high} {incr level} {
        square via$level $x $y 0.2
    }
}

# devices

# every transistor has its own guard ring. The ring is moved out and the gate
# contact away from the channel beyond the kit's defaults, which the KLayout
# deck fails on pSD.i, pSD.j and first and second metal spacing.
proc device {name type orient args} {
    global cell
    set width [sizes::get $name w]
    set steps [expr {round($width * 200.0)}]
    set drawn [expr {$steps % 2 ? ($steps - 1) / 200.0 : $width}]
    set parameters [list w $drawn l [sizes::get $name l] \
        m [sizes::get $name m] nf 1 guard 1 botc 0 \
        diff_gate_space 0.2 gate_to_polycont 0.36 {*}$args]
    set master [magic::gencell_makecell sg13g2::$type {*}$parameters]
    if {$drawn != $width} {
        if {[sizes::get $name m] != 1} {
            fail "$name: a width off the 10 nm grid is drawn only for m 1"
        }
        widen $master $type $width
    }
    load $cell
    instantiate $master $name $orient
    return $name
}

# The kit's generator centres the channel and rounds both of its edges out to
# the 5 nm grid, so a width of an odd number of 5 nm steps comes out 5 nm too
# wide, more than LVS allows on a narrow device. Such a device is generated
# 5 nm narrower and its diffusion grown by one step on the gate contact side,
# where the poly runs on to the contact. Masters are shared, so a master that
# already has the width is left alone.
proc widen {master type width} {
    set diffusion [expr {[string match *pmos $type] ? "pdiff" : "ndiff"}]
    set channel [expr {[string match *pmos $type] ? "pmos" : "nmos"}]
    load $master
    select top cell
    lassign [select bbox] left bottom right top
    box values ${left}um ${bottom}um ${right}um ${top}um
    select clear
    select area $channel
    lassign [select bbox] - channelBottom - channelTop
    select clear
    if {$channelTop - $channelBottom > $width - 0.001} {
        return
    }
    select area $diffusion
    lassign [select bbox] diffusionLeft - diffusionRight
    select clear
    findlabel G
    lassign [box values] - gateY
    if {$gateY > $channelTop} {
        rect $diffusion $diffusionLeft $channelTop $diffusionRight [expr {$channelTop + 0.005}]
    } else {
        rect $diffusion $diffusionLeft [expr {$channelBottom - 0.005}] $diffusionRight $channelBottom
    }
}

# each new instance goes to its own spot first, as Magic refuses to stack
# two uses of one master on top of each other
set spot 0
proc instantiate {master name {orient 0}} {
    global spot
    incr spot
    set x [expr {200 + 100 * $spot}]
    box values ${x}um 0um ${x}um 0um
    getcell $master $orient
    identify $name
}

proc capacitor {name} {
    global cell
    set master [magic::gencell_makecell sg13g2::cap_cmim \
        w [sizes::get $name w] l [sizes::get $name l] ny [sizes::get $name m]]
    load $cell
    instantiate $master $name
    return $name
}

proc bounds {name} {
    select cell $name
    set result [select bbox]
    select clear
    return $result
}

# top plate of a capacitor as the kit draws it, inside the bottom plate; the
# instance is expanded first, as Magic selects no paint in an unexpanded cell
proc plate {name} {
    lassign [bounds $name] left bottom right top
    box values ${left}um ${bottom}um ${right}um ${top}um
    expand
    select area mimcapcontact
    set result [select bbox]
    select clear
    return $result
}

proc place {name x y} {
    lassign [bounds $name] left bottom
    select cell $name
    move e [snap [expr {$x - $left}]]um
    move n [snap [expr {$y - $bottom}]]um
    select clear
}

proc pin {name terminal} {
    box values -1000um -1000um -1000um -1000um
    findlabel $name/$terminal
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000} {
        error "no terminal $terminal on $name"
    }
    return [list [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]]
}

proc pinx {name terminal} {
    return [lindex [pin $name $terminal] 0]
}

proc piny {name terminal} {
    return [lindex [pin $name $terminal] 1]
}

# centre line of a device's guard ring, found from its bulk label
proc ring {name} {
    lassign [bounds $name] left bottom right top
    lassign [pin $name B] x y
    set inset [expr {min($x - $left, $right - $x, $y - $bottom, $top - $y)}]
    return [list [expr {$left + $inset}] [expr {$bottom + $inset}] \
        [expr {$right - $inset}] [expr {$top - $inset}]]
}

# the kit's narrow devices get source and drain pads under the minimum metal
# area, so each pad gets a stub on the side away from the gate contact
proc pads {name args} {
    set width [sizes::get $name w]
    lassign [away $name] stepX stepY
    if {$width < 0.6} {
        foreach terminal {D S} {
            lassign [pin $name $terminal] x y
            wire m1 $x $y [expr {$x + 0.15 * $stepX}] [expr {$y + 0.15 * $stepY}] 0.3
        }
    }
    if {$width >= 1.0} {
        return
    }
    foreach terminal $args {
        lassign [pin $name $terminal] x y
        wire m2 $x $y [expr {$x + 0.6 * $stepX}] [expr {$y + 0.6 * $stepY}]
    }
}

# unit step across the channel, pointing away from the gate contact
proc away {name} {
    lassign [pin $name D] drainX drainY
    lassign [pin $name G] gateX gateY
    if {abs($drainY - [piny $name S]) < 0.01} {
        return [list 0 [expr {$gateY > $drainY ? -1 : 1}]]
    }
    return [list [expr {$gateX > $drainX ? -1 : 1}] 0]
}

# via stack to metal3 set off from a terminal, pointing out of the device, so
# that its pads clear the neighbouring contacts
proc lift {name terminal} {
    lassign [pin $name D] drainX drainY
    lassign [pin $name S] sourceX sourceY
    set centreX [expr {($drainX + $sourceX) / 2.0}]
    set centreY [expr {($drainY + $sourceY) / 2.0}]
    lassign [pin $name $terminal] x y
    set dx [expr {$x - $centreX}]
    set dy [expr {$y - $centreY}]
    if {abs($dx) > abs($dy)} {
        set x2 [expr {$x + ($dx > 0 ? 0.25 : -0.25)}]
        set y2 $y
    } else {
        set x2 $x
        set y2 [expr {$y + ($dy > 0 ? 0.25 : -0.25)}]
    }
    wire m2 $x $y $x2 $y2
    stack $x2 $y2 2 3
    return [list $x2 $y2]
}

# first metal from a terminal straight out to the guard ring on one side
proc strap {name terminal side} {
    lassign [pin $name $terminal] x y
    lassign [ring $name] left bottom right top
    switch $side {
        n {wire m1 $x $y $x $top 0.2}
        s {wire m1 $x $y $x $bottom 0.2}
        e {wire m1 $x $y $right $y 0.2}
        w {wire m1 $x $y $left $y 0.2}
    }
}

# a Magic port label, so that extraction and the GDS carry the pin
proc portlabel {name layer x y index} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
}

# a plain label, so that an inner net keeps its name when LVS cannot match the layout
proc netlabel {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
}

proc draw {} {
    global cell root

    # wells on different nets need 1.8 um between them (NW.b1)
    set gap 0.8
    set wellGap 1.9

    # TopMetal1 width and space (TM1.a, TM1.b)
    set topMetal 1.64

    # storage capacitors apart by room for a shield between their top plates
    capacitor CSTR1
    capacitor CSTR2
    capacitor CC
    place CSTR1 0 0
    lassign [bounds CSTR1] - - store1Right store1Top
    lassign [plate CSTR1] - plateBottom plateRight plateTop
    set plateInset [expr {$store1Right - $plateRight}]
    place CSTR2 [expr {$store1Right + 3 * $topMetal - 2 * $plateInset}] 0
    lassign [bounds CSTR2] store2Left - store2Right store2Top
    set cellRight $store2Right
    set capsTop [expr {max($store1Top, $store2Top)}]
    set islandY [expr {$capsTop + 1.0}]

    # VB1 and VB2 sit on the two top plates, and VB2 steps when PHI_C2 rises,
    # so a VSS TopMetal1 shield runs between the plates
    set shieldLeft [expr {$plateRight + $topMetal}]
    rect m6 $shieldLeft $plateBottom [expr {$shieldLeft + $topMetal}] $plateTop

    # The shield's vias keep the TopMetal1 enclosure (TV1.d) from its left
    # edge and land on a Metal5 strip that widens the CSTR1 bottom plate (VSS).
    # The CSTR2 bottom plate (VDD) is widened to 0.6 um from the strip (Mn.f),
    # so that the gap in Metal5 lies under the shield, not over VB1 wiring.
    set viaX [expr {$shieldLeft + 0.63}]
    for {set y [expr {$plateBottom + 0.8}]} {$y < $plateTop - 0.8} {set y [expr {$y + 2.0}]} {
        square via5 $viaX $y 0.62
    }
    set stripRight [expr {$viaX + 0.31}]
    rect m5 $store1Right 0 $stripRight $store1Top
    rect m5 [expr {$stripRight + 0.6}] 0 $store2Left $store2Top

    # stage 1 input, with the reset switch beside it in its own well
    device MIN1 sg13_lv_pmos 90h
    device MCAS1 sg13_lv_pmos 90h
    device MRST sg13_lv_pmos h
    device MSW1 sg13_lv_pmos 90
    device MLD1 sg13_lv_nmos h
    device MDIO1 sg13_lv_nmos h

    set railTop 0.6
    lassign [bounds MRST] - - resetWidth
    set resetWidth [expr {$resetWidth - [lindex [bounds MRST] 0]}]
    place MIN1 [expr {0.2 + $resetWidth + $wellGap}] [expr {$railTop + $gap}]
    lassign [bounds MRST] - resetBottom
    place MRST 0.2 [expr {$resetBottom + [piny MIN1 G] - [piny MRST D]}]
    set raise [expr {$railTop + $gap - [lindex [bounds MRST] 1]}]
    if {$raise > 0} {
        foreach name {MIN1 MRST} {
            lassign [bounds $name] left bottom
            place $name $left [expr {$bottom + $raise}]
        }
    }
    lassign [bounds MIN1] - - in1Right in1Top

    place MCAS1 0 [expr {$in1Top + $gap}]
    set column1 [pinx MIN1 D]
    lassign [bounds MCAS1] cas1Left cas1Bottom cas1Right cas1Top
    place MCAS1 [expr {$cas1Left + $column1 - [pinx MCAS1 S]}] $cas1Bottom
    lassign [bounds MCAS1] cas1Left cas1Bottom cas1Right cas1Top

    # a wide cascode reaches back over the reset switch, whose well is on VRST
    lassign [bounds MRST] - - resetRight resetTop
    if {$cas1Left < $resetRight + $wellGap && $cas1Bottom < $resetTop + $wellGap} {
        place MCAS1 $cas1Left [expr {$resetTop + $wellGap}]
        lassign [bounds MCAS1] cas1Left cas1Bottom cas1Right cas1Top
    }

    # stage 1 load and diode, split about the OUT1 riser
    set loadRow [expr {$cas1Top + $gap}]
    lassign [bounds MLD1] left bottom right top
    place MLD1 [expr {$column1 - $gap / 2.0 - ($right - $left)}] $loadRow
    lassign [bounds MDIO1] left bottom right top
    place MDIO1 [expr {$column1 + $gap / 2.0}] $loadRow
    set out1Y [piny MLD1 D]
    lassign [bounds MDIO1] left bottom right top
    place MDIO1 $left [expr {$bottom + $out1Y - [piny MDIO1 S]}]
    lassign [bounds MLD1] - - - load1Top
    lassign [bounds MDIO1] - - diode1Right diode1Top

    # bias clock switch right of the input device, clear of the diode
    lassign [bounds MSW1] left bottom right top
    set switchWidth [expr {$right - $left}]
    set switchLeft [expr {max($in1Right, $cas1Right) + $gap}]
    set switchLeft [expr {max($switchLeft, $diode1Right + 0.6 - $switchWidth / 2.0)}]
    place MSW1 $switchLeft [expr {$railTop + $gap}]
    lassign [bounds MSW1] - - switch1Right

    # stage 1 supplies and ties
    set railBottom 0.0
    set railMiddle [expr {($railBottom + $railTop) / 2.0}]
    lassign [pin MIN1 S] x y
    wire m1 $x $y $x $railMiddle 0.2
    lassign [pin MSW1 S] x y
    wire m1 $x $y $x $railMiddle 0.2
    lassign [ring MIN1] - - - in1RingTop
    lassign [ring MCAS1] - cas1RingBottom
    wire m1 $column1 $cas1RingBottom $column1 $in1RingTop 0.2
    strap MRST S w
    strap MLD1 S w
    lassign [ring MLD1] load1RingLeft load1RingBottom load1RingRight
    lassign [ring MDIO1] diode1RingLeft
    wire m1 $load1RingRight $out1Y $diode1RingLeft $out1Y 0.2
    set x [expr {$load1RingLeft + 0.4}]
    set y [expr {$loadRow - $gap / 2.0}]
    wire m1 $x $load1RingBottom $x $y 0.2
    stack $x $y 1 5

    # IN between the reset drain and the input gate
    lassign [pin MRST D] x1 y1
    lassign [pin MIN1 G] x2 y2
    wire m2 $x1 $y1 $x2 $y1
    portlabel IN m2 [expr {($x1 + $x2) / 2.0}] $y1 1

    # VRST and PHI_RST_N to the left edge
    lassign [pin MRST S] x y
    wire m2 $x $y 0.12 $y
    portlabel VRST m2 0.12 $y 7
    lassign [pin MRST G] x y
    set y2 [expr {[lindex [bounds MRST] 3] + 0.3}]
    path m2 [list $x $y $x $y2 0.12 $y2]
    portlabel PHI_RST_N m2 0.12 $y2 4

    # N1 and VCASP
    wire m2 [pinx MIN1 D] [piny MIN1 D] [pinx MCAS1 S] [piny MCAS1 S]
    netlabel N1 m2 [pinx MIN1 D] [piny MIN1 D]
    lassign [pin MCAS1 G] x y
    wire m2 $x $y 0.12 $y
    portlabel VCASP m2 0.12 $y 9

    # OUT1 node
    lassign [pin MCAS1 D] x y
    wire m2 $x $y $x $out1Y
    wire m2 [pinx MLD1 D] $out1Y [pinx MDIO1 S] $out1Y
    stack $column1 $out1Y 2 3

    # VB1 node
    set vb1Y [expr {max($load1Top, $diode1Top) + 0.5}]
    set vb1Span {}
    foreach {name terminal} {MLD1 G MDIO1 G} {
        lassign [pin $name $terminal] x y
        wire m2 $x $y $x $vb1Y
        lappend vb1Span $x
    }

    # msw1 drain to vb1 past the diode, turning under the load row, as a riser
    # straight up would cross the Metal2 pads of the stage 2 column
    set jogY [expr {$loadRow - $gap / 2.0}]
    set linkX [expr {$diode1Right + 0.3}]
    lassign [pin MSW1 D] x y
    if {$y > $jogY - 0.4} {
        fail "MSW1 reaches the VB1 jog under the load row"
    }
    path m2 [list $x $y $x $jogY $linkX $jogY $linkX $vb1Y]
    lappend vb1Span $linkX

    # mdio1 drain to vb1
    lassign [pin MDIO1 D] x y
    set x2 [expr {$x + 0.4}]
    wire m2 $x $y $x2 $y 0.3
    wire m2 $x2 $y $x2 $vb1Y
    lappend vb1Span $x2

    # PHI_C1_N to the bottom edge
    lassign [pin MSW1 G] x y
    set phiC1X [expr {$switch1Right + 0.2}]
    path m2 [list $x $y $phiC1X $y $phiC1X 0.12]
    portlabel PHI_C1_N m2 $phiC1X 0.12 5

    # coupling capacitor above the stage 1 riser, leaving room on its left for
    # the VB1 tab at the TopMetal1 spacing
    lassign [bounds CC] left bottom right top
    place CC [expr {max($column1 - 1.0, 3.28)}] [expr {$capsTop + 0.6}]
    lassign [bounds CC] ccLeft ccBottom ccRight ccTop
    set cellTop $ccTop

    # OUT1 riser into the coupling capacitor bottom plate
    set out1X [expr {min(max($column1, $ccLeft + 0.6), $ccRight - 0.6)}]
    set joinY [expr {$ccBottom + 0.6}]
    path m3 [list $column1 $out1Y $column1 $joinY $out1X $joinY $out1X [expr {$cellTop - 0.12}]]
    stack $out1X $joinY 3 5
    portlabel OUT1 m3 $out1X [expr {$cellTop - 0.12}] 2

    # VB1 tab from the storage capacitor top plate
    set vb1X [expr {$ccLeft + 0.8 - 1.64 - 0.82}]
    landing $vb1X $islandY [expr {$store1Top - 1.3}]
    lappend vb1Span $vb1X
    wire m2 [tcl::mathfunc::min {*}$vb1Span] $vb1Y [tcl::mathfunc::max {*}$vb1Span] $vb1Y
    wire m2 $vb1X $vb1Y $vb1X [expr {$islandY + 0.8}]
    portlabel VB1 m6 $vb1X $islandY 11

    # IN2 tab from the coupling capacitor top plate
    set in2X [expr {max($ccRight + 1.0, $store2Left + 0.3)}]
    set in2Y [expr {($ccBottom + $ccTop) / 2.0}]
    rect m6 [expr {$ccRight - 1.3}] [expr {$in2Y - 0.82}] [expr {$in2X + 0.82}] [expr {$in2Y + 0.82}]
    square via5 $in2X $in2Y 0.62
    rect m5 [expr {$in2X - 0.31}] [expr {$in2Y - 1.0}] [expr {$in2X + 0.31}] [expr {$in2Y + 0.31}]
    stack $in2X [expr {$in2Y - 0.8}] 2 5
    portlabel IN2 m6 $in2X $in2Y 13

    # stage 2 input row under the VSS rail
    set vssBottom [expr {min($store1Top, $store2Top) - 1.2}]
    set rowTop [expr {$vssBottom - $gap}]
    device MIN2 sg13_lv_nmos 270
    device MCLP2 sg13_lv_nmos h
    device MSW2 sg13_lv_nmos 90v
    device MCAS2 sg13_lv_nmos 90v
    device MLD2 sg13_lv_pmos 90
    device MDIO2 sg13_lv_pmos 90h

    lassign [bounds MIN2] left bottom right top
    place MIN2 [expr {$in2X + $gap / 2.0}] [expr {$rowTop - ($top - $bottom)}]
    lassign [bounds MIN2] - in2Bottom in2Right
    lassign [bounds MCLP2] left bottom right top
    place MCLP2 [expr {$in2X - $gap / 2.0 - ($right - $left)}] $bottom
    lassign [bounds MCLP2] left bottom right top
    place MCLP2 $left [expr {$bottom + [piny MIN2 G] - [piny MCLP2 D]}]
    lassign [bounds MCLP2] clampLeft - - clampTop
    if {$clampTop > $vssBottom - 0.3} {
        fail "MCLP2 runs into the VSS rail"
    }
    lassign [bounds MSW2] left bottom right top
    place MSW2 [expr {$in2Right + $gap}] [expr {$rowTop - ($top - $bottom)}]
    lassign [bounds MSW2] - switch2Bottom switch2Right

    set column2 [pinx MIN2 D]
    lassign [bounds MCAS2] left bottom right top
    place MCAS2 $left [expr {$in2Bottom - $gap - ($top - $bottom)}]
    lassign [bounds MCAS2] left bottom right top
    place MCAS2 [expr {$left + $column2 - [pinx MCAS2 S]}] $bottom
    lassign [bounds MCAS2] - cas2Bottom cas2Right
    lassign [bounds MLD2] left bottom right top
    place MLD2 $left [expr {$cas2Bottom - $gap - ($top - $bottom)}]
    lassign [bounds MLD2] left bottom right top
    place MLD2 [expr {$left + $column2 - [pinx MLD2 D]}] $bottom
    lassign [bounds MLD2] - - load2Right load2Top
    set out2Y [expr {($load2Top + $cas2Bottom) / 2.0}]
    lassign [ring MLD2] - load2RingBottom
    set load2TieY [expr {$load2RingBottom - 0.6}]
    if {$load2TieY - 0.2 < $jogY + 0.35} {
        fail "the stage 2 column runs into the VB1 jog"
    }
    foreach name {MCAS2 MLD2} {
        lassign [ring $name] left bottom
        if {$left < $linkX + 0.3 && $bottom < $vb1Y + 0.3} {
            fail "$name runs into the VB1 link"
        }
    }

    # VB2 spine between the load column and the long diode
    set spineX [expr {max($load2Right, $switch2Right, $cas2Right) + 0.5}]
    set spineX [expr {max($spineX, $in2X + 3.3)}]
    lassign [bounds MDIO2] left bottom right top
    place MDIO2 [expr {$spineX + 0.5}] [expr {$railTop + $gap}]
    lassign [bounds MDIO2] - - diode2Right diode2Top
    if {$diode2Top > $vssBottom - $gap} {
        fail "MDIO2 is too long for the stage 2 column"
    }
    set cellRight [expr {max($cellRight, $diode2Right)}]
    set edgeX [expr {$cellRight - 0.12}]

    # IN2 node
    lassign [pin MCLP2 D] x y
    wire m2 $x $y [pinx MIN2 G] $y
    wire m2 $in2X [expr {$in2Y - 0.8}] $in2X $y

    # VRST2 to the top edge
    lassign [pin MCLP2 S] x y
    set vrst2X [expr {$clampLeft - 0.3}]
    path m2 [list $x $y $vrst2X $y $vrst2X [expr {$cellTop - 0.12}]]
    portlabel VRST2 m2 $vrst2X [expr {$cellTop - 0.12}] 8

    # PHI_C2 over the input row and out to the right edge
    set phiC2Y [expr {$rowTop + 0.4}]
    lassign [lift MCLP2 G] x1 y1
    lassign [lift MSW2 G] x2 y2
    path m3 [list $x1 $y1 $x1 $phiC2Y $x2 $phiC2Y $x2 $y2 $edgeX $y2]
    portlabel PHI_C2 m3 $edgeX $y2 6

    # N2, VCASN and OUT2
    wire m2 $column2 [piny MIN2 D] $column2 [piny MCAS2 S]
    netlabel N2 m2 $column2 [piny MIN2 D]
    lassign [lift MCAS2 G] x y
    wire m3 $x $y $edgeX $y
    portlabel VCASN m3 $edgeX $y 10
    wire m2 $column2 [piny MCAS2 D] $column2 [piny MLD2 D]
    stack $column2 $out2Y 2 3
    lassign [lift MDIO2 S] x y
    wire m3 $x $y $x $out2Y
    wire m3 $column2 $out2Y $edgeX $out2Y
    portlabel OUT2 m3 $edgeX $out2Y 3

    # VB2 spine and its tab
    set vb2X [expr {min($spineX, $store2Right - 1.62)}]
    if {$vb2X < $in2X + 3.3} {
        fail "no room for the VB2 tab beside the IN2 tab"
    }
    landing $vb2X $islandY [expr {$store2Top - 1.3}]
    set branchY [expr {$switch2Bottom - 0.35}]
    lassign [pin MSW2 D] x y
    path m2 [list $x $y $x $branchY $spineX $branchY]
    lassign [pin MDIO2 D] x y
    set y2 [expr {$y + 0.6}]
    path m2 [list $x $y $x $y2 $spineX $y2]
    foreach {name terminal} {MDIO2 G MLD2 G} {
        lassign [pin $name $terminal] x y
        wire m2 $x $y $spineX $y
        set branchY [expr {min($branchY, $y)}]
    }
    path m2 [list $spineX $branchY $spineX [expr {$islandY + 0.8}] $vb2X [expr {$islandY + 0.8}]]
    portlabel VB2 m6 $vb2X $islandY 12

    # stage 2 ties
    set vssMiddle [expr {$vssBottom + 0.3}]
    foreach name {MIN2 MSW2} {
        lassign [pin $name S] x y
        wire m1 $x $y $x $vssMiddle 0.2
    }
    lassign [ring MCLP2] x - - top
    wire m1 $x $top $x $vssMiddle 0.2
    lassign [ring MIN2] - in2RingBottom
    lassign [ring MCAS2] - - - cas2RingTop
    wire m1 $column2 $cas2RingTop $column2 $in2RingBottom 0.2
    lassign [pin MLD2 S] x y
    wire m1 $x $y $x $load2TieY 0.2
    stack $x $load2TieY 1 5
    lassign [ring MDIO2] - - x
    wire m1 $x [lindex [ring MDIO2] 1] $x $railMiddle 0.2

    foreach name {MRST MCAS1 MDIO1 MCLP2 MCAS2 MDIO2} {
        pads $name
    }
    foreach name {MIN1 MSW1 MLD1 MIN2 MLD2 MSW2} {
        pads $name S
    }

    # supply rails
    rect m1 0 $railBottom $cellRight $railTop
    set vddStackX [expr {max($store2Left + 0.6, $phiC1X + 0.8)}]
    stack $vddStackX $railMiddle 1 5
    portlabel VDD m1 0.12 $railMiddle 14

    # VDD strap on Metal2 from the rail up to the stage 2 load tie, between
    # the MSW1 drain riser (VB1) and the VB2 wiring of the stage 2 column
    path m2 [list $vddStackX $railMiddle $vddStackX $load2TieY [pinx MLD2 S] $load2TieY]

    set vssStackX [expr {min($vrst2X - 1.0, $store1Right - 0.8)}]
    if {abs($vssStackX - $column1) < 0.8} {
        set vssStackX [expr {$column1 - 0.8}]
    }
    rect m1 [expr {$vssStackX - 0.3}] $vssBottom $cellRight [expr {$vssBottom + 0.6}]
    stack $vssStackX $vssMiddle 1 5
    portlabel VSS m1 $edgeX $vssMiddle 15
}

# top plate tab: TopVia1 on a Metal5 island above the plate, a via stack
# down to Metal2 just above the island
proc landing {x y plateY} {
    rect m6 [expr {$x - 0.82}] $plateY [expr {$x + 0.82}] [expr {$y + 0.82}]
    square via5 $x $y 0.62
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 1.0}]
    stack $x [expr {$y + 0.8}] 2 5
}

if {[catch {
    source $root/sizer/sizes.tcl
    sizes::load $root/design/pixel_amp.sizes
} message]} {
    fail $message
}

if {[catch {
    drc off
    cellname create $cell
    load $cell
    edit
    draw
} message]} {
    fail "$message\n$::errorInfo"
}

# the generated device cells are saved beside the top cell
if {[catch {
    file mkdir $root/build/mag $root/build/gds
    file delete $root/build/gds/$cell.gds
    set names [concat [cellname list children $cell] $cell]
    foreach name $names {
        cellname filepath $name $root/build/mag
    }
    load $cell
    writeall force {*}$names
    gds write $root/build/gds/$cell.gds
} message]} {
    fail $message
}
if {![file exists $root/build/gds/$cell.gds]} {
    fail "no GDS written"
}
quit -noprompt
