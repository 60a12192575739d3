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

# a gate wire that first clears the source and drain pads above the channel, and
# on a long gate also its contact pad, which runs out past the stub
proc gatewire {name x2} {
    lassign [pin $name G] x y
    set y2 [expr {$y + ([sizes::get $name l] > 0.5 ? 0.5 : 0.3)}]
    wire m2 $x $y $x $y2 0.3
    wire m2 $x $y2 $x2 $y2
    return $y2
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

    # the VB1 tab leaves the storage plate on the left, past the bottom plate
    set tabMargin 1.35

    # storage capacitors apart by room for a shield between their top plates
    capacitor CSTR1
    capacitor CSTR2
    capacitor CC
    capacitor CT1
    capacitor CT2
    place CSTR1 $tabMargin 0
    lassign [bounds CSTR1] store1Left - store1Right store1Top
    lassign [plate CSTR1] plateLeft plateBottom plateRight plateTop
    set plateInset [expr {$store1Right - $plateRight}]
    place CSTR2 [expr {$store1Right + 3 * $topMetal - 2 * $plateInset}] 0
    lassign [bounds CSTR2] store2Left - store2Right store2Top
    set cellRight $store2Right
    set capsTop [expr {max($store1Top, $store2Top)}]
    set islandY [expr {$capsTop + 1.0}]
    set stripBottom [expr {$capsTop + 0.6}]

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

    # timer capacitors in the top row, CT1 over the stage 1 timer with a VSS
    # shield between it and CC, whose top plate is IN2
    place CT1 $store1Left $stripBottom
    lassign [bounds CT1] ct1Left ct1Bottom ct1Right ct1Top
    lassign [plate CT1] ct1PlateLeft ct1PlateBottom ct1PlateRight ct1PlateTop
    set topShieldLeft [expr {$ct1PlateRight + $topMetal}]
    set topShieldRight [expr {$topShieldLeft + $topMetal}]
    rect m6 $topShieldLeft [expr {$plateTop + $topMetal}] $topShieldRight $ct1PlateTop
    set topShieldX [expr {($topShieldLeft + $topShieldRight) / 2.0}]
    rect m5 $ct1Left $store1Top [expr {$topShieldX + 0.5}] $ct1Top
    for {set y [expr {$ct1PlateBottom + 0.5}]} {$y < $ct1PlateTop - 0.4} {set y [expr {$y + 1.5}]} {
        square via5 $topShieldX $y 0.62
    }

    # stage 1 input, with the reset switch beside it in its own well
    device MIN1 sg13_lv_pmos 90h
    device MCAS1 sg13_lv_pmos 90h
    device MRST sg13_lv_pmos h
    device MSW1 sg13_lv_pmos 90
    device MLD1 sg13_lv_nmos h
    device MDIO1 sg13_lv_nmos h
    device MHD1 sg13_lv_nmos 0
    device MHP1 sg13_lv_pmos 0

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

    # Hold switch over the diode, with VB1 on its drain and VX1 on its source.
    # The two nodes share one level, VB1 to the left and VX1 to the right.
    set vb1Y [expr {max($load1Top, $diode1Top) + 0.5}]
    set vx1Left [pinx MDIO1 G]
    lassign [bounds MHD1] left bottom right top
    place MHD1 [expr {$left + $vx1Left - [pinx MHD1 S]}] [expr {$vb1Y + 0.4}]
    lassign [bounds MHD1] hold1Left - hold1Right hold1Top
    lassign [pin MHD1 D] x y
    if {$x > $vx1Left - 0.41} {
        fail "VB1 and VX1 meet on the hold level"
    }
    wire m2 $x $y $x $vb1Y
    set vb1Right $x
    lassign [pin MHD1 S] x y
    wire m2 $x $y $x $vb1Y
    lassign [pin MLD1 G] x y
    wire m2 $x $y $x $vb1Y
    lassign [pin MDIO1 G] x y
    wire m2 $x $y $x $vb1Y
    lassign [ring MHD1] x - - y
    stack $x $y 1 5

    # PMOS half of the hold left of MHD1, its n-well tied to VX1 through the ring;
    # the source reaches VX1 on Metal3 over MHD1's drain riser
    lassign [bounds MHP1] left bottom right top
    place MHP1 [expr {$hold1Left - $gap - ($right - $left)}] [expr {$vb1Y + 0.4}]
    lassign [bounds MHP1] holdPLeft - holdPRight holdPTop
    if {[pinx MHP1 S] < [pinx MHP1 D]} {
        fail "MHP1's source is not on the side of MHD1"
    }
    lassign [pin MHP1 D] x y
    wire m2 $x $y $x $vb1Y
    lassign [pin MHP1 S] x1 y1
    set x2 [pinx MHD1 S]
    set y2 [expr {$y1 - 0.25}]
    wire m2 $x1 $y1 $x1 $y2
    stack $x1 $y2 2 3
    stack $x2 $y2 2 3
    wire m3 $x1 $y2 $x2 $y2
    strap MHP1 S e
    set hold1NTop $hold1Top
    set hold1Top [expr {max($hold1Top, $holdPTop)}]

    # msw1 drain to vx1 past the diode, turning under the load row, as a riser
    # straight up would cross the Metal2 pads of the stage 2 column
    set jogY [expr {$loadRow - $gap / 2.0}]
    set linkX [expr {$diode1Right + 0.3}]
    lassign [pin MSW1 D] x y
    if {$y > $jogY - 0.4} {
        fail "MSW1 reaches the VX1 jog under the load row"
    }
    path m2 [list $x $y $x $jogY $linkX $jogY $linkX $vb1Y]
    wire m2 $vx1Left $vb1Y $linkX $vb1Y

    # mdio1 drain to vx1
    lassign [pin MDIO1 D] x y
    set x2 [expr {$x + 0.4}]
    wire m2 $x $y $x2 $y 0.3
    wire m2 $x2 $y $x2 $vb1Y

    # VB1 tab on the left edge, level with the VB1 wiring
    set tabX 0.82
    sidetap $tabX [expr {$vb1Y - 0.8}] [expr {$plateLeft + 0.5}] $store1Left
    wire m2 $tabX $vb1Y $vb1Right $vb1Y
    portlabel VB1 m6 $tabX [expr {$vb1Y - 0.8}] 12

    # PHI_C1_N to the bottom edge
    lassign [pin MSW1 G] x y
    set phiC1X [expr {$switch1Right + 0.2}]
    path m2 [list $x $y $phiC1X $y $phiC1X 0.12]
    portlabel PHI_C1_N m2 $phiC1X 0.12 5

    # coupling capacitor right of the shield over CT1
    lassign [bounds CC] left bottom right top
    place CC [expr {$topShieldRight + $topMetal - ($ct1PlateLeft - $ct1Left)}] $stripBottom
    lassign [bounds CC] ccLeft ccBottom ccRight ccTop
    set cellTop $ccTop

    # stage 1 timer over the hold switch, with the long sink on the left edge
    # and the inverters and the reset device in two columns beside it
    device MTS1 sg13_lv_nmos 90
    device MTN1 sg13_lv_nmos h
    device MTP1 sg13_lv_pmos h
    device MRT1 sg13_lv_pmos 0
    device MTN2 sg13_lv_nmos h
    device MTP2 sg13_lv_pmos h
    place MTS1 0.2 [expr {$vb1Y + 0.45}]
    lassign [bounds MTS1] - - sink1Right
    set col1 [expr {$sink1Right + $gap}]
    set row1 [expr {$hold1Top + $gap}]
    place MTN1 $col1 $row1
    lassign [bounds MTN1] - - col2
    set col2 [expr {$col2 + $gap}]
    place MTN2 $col2 $row1
    set row2 [expr {max([lindex [bounds MTN1] 3], [lindex [bounds MTN2] 3]) + $gap}]
    place MTP1 $col1 $row2
    place MTP2 $col2 $row2
    set row3 [expr {max([lindex [bounds MTP1] 3], [lindex [bounds MTP2] 3]) + $gap}]
    place MRT1 $col1 $row3
    lassign [bounds MTP2] - - timer1Right
    lassign [bounds MRT1] - - - timer1Top
    set cellTop [expr {max($cellTop, $timer1Top)}]

    # OUT1 from the load row out past the timer and up into CC
    set out1X [expr {max($timer1Right, $hold1Right) + 0.9}]
    if {$out1X < $ccLeft + 0.6 || $out1X > $ccRight - 0.6} {
        fail "the OUT1 riser misses the coupling capacitor"
    }
    set joinY [expr {$ccBottom + 0.6}]
    path m3 [list $column1 $out1Y $out1X $out1Y $out1X [expr {$cellTop - 0.12}]]
    stack $out1X $joinY 3 5
    portlabel OUT1 m3 $out1X [expr {$cellTop - 0.12}] 2

    # T1 joins the sink drain, the reset drain, the first inverter gates and
    # the CT1 tab on the left edge
    set t1X [expr {$sink1Right + $gap / 2.0}]
    lassign [pin MTS1 D] x y
    set t1Y [expr {$y + 0.55}]
    wire m2 $x $y $x $t1Y
    # the tab stays within the plate's height, with its stack clear of the sink's
    # drain pad, and Metal2 climbs the rest to T1
    set t1TabY [expr {min($t1Y - 0.8, $ct1PlateTop - 1.5)}]
    sidetap $tabX $t1TabY [expr {$ct1PlateLeft + 0.5}] $ct1Left
    wire m2 $tabX [expr {$t1TabY + 0.8}] $tabX $t1Y
    wire m2 $tabX $t1Y $x $t1Y 0.4
    wire m2 $tabX $t1Y $t1X $t1Y
    stack $t1X $t1Y 2 3
    set t1Bottom $t1Y
    lassign [pin MRT1 D] x y
    wire m2 $x $y $t1X $y
    stack $t1X $y 2 3
    foreach name {MTP1 MTN1} {
        set y [gatewire $name $t1X]
        stack $t1X $y 2 3
        set t1Bottom [expr {min($t1Bottom, $y)}]
    }
    wire m3 $t1X $t1Bottom $t1X $t1Y
    netlabel T1 m2 [pinx MTS1 D] [piny MTS1 D]

    # H1 between the columns
    set h1X [expr {$col2 - $gap / 2.0}]
    foreach name {MTN1 MTP1} {
        lassign [pin $name D] x y
        wire m2 $x $y $h1X $y
    }
    gatewire MTN2 $h1X
    set y [gatewire MTP2 $h1X]
    wire m2 $h1X [piny MTN1 D] $h1X $y
    netlabel H1 m2 $h1X [piny MTN1 D]

    # H1 down to MHP1's gate, above MHD1 and its H1N strap
    lassign [pin MHP1 G] x y
    set y2 [expr {max($hold1NTop + 0.25, [piny MHD1 G] + 0.7)}]
    if {$y2 > $row1 - 0.35} {
        fail "H1 finds no room between MHD1 and the timer row on its way to MHP1"
    }
    wire m2 $x $y $x [expr {$y + 0.2}] 0.3
    path m2 [list $x $y $x $y2 $h1X $y2 $h1X [piny MTN1 D]]

    # H1N down the right of the second column to the hold switch gate
    set h1nX [expr {[lindex [bounds MTN2] 2] - 0.35}]
    foreach name {MTN2 MTP2} {
        lassign [pin $name D] x y
        wire m2 $x $y $h1nX $y
    }
    lassign [pin MHD1 G] x y
    set y2 [expr {$y + 0.2}]
    path m2 [list $h1nX [piny MTP2 D] $h1nX $y2 $x $y2]
    wire m2 $x $y $x $y2 0.3
    netlabel H1N m2 $h1nX $y2

    # timer 1 sources to their rings, NMOS rings down to the VSS plate
    foreach name {MTN1 MTN2 MTP1 MTP2} {
        strap $name S w
    }
    strap MRT1 S e
    foreach name {MTN1 MTN2} {
        lassign [ring $name] x y
        stack [expr {$x - 0.075}] $y 1 5
    }
    lassign [ring MTS1] x y right
    strap MTS1 S s
    stack [expr {$right - 0.25}] $y 1 5

    # the PMOS rings joined, and VDD brought up the left edge on Metal3
    lassign [ring MTP1] left bottom right top
    lassign [ring MTP2] left2
    wire m1 $right $bottom $left2 $bottom 0.2
    lassign [ring MRT1] left3 bottom3
    wire m1 $left $top $left $bottom3 0.2
    set vddX 0.3
    set vddY $top
    set x $right
    stack $x $vddY 1 4
    stack $vddX $railMiddle 1 3
    wire m3 $vddX $railMiddle $vddX $vddY
    stack $vddX $vddY 3 4
    wire m4 $vddX $vddY $x $vddY

    # PHI_C1_N up beside the OUT1 riser on Metal3 to the reset device gate,
    # dropping to Metal2 just clear of the riser, left of VRST2; it leaves Metal2
    # at the turn past MSW1, as a short MSW1 puts its pads under the riser
    set phiUpX [expr {$out1X + 1.0}]
    set phiDropX [expr {$out1X + 0.55}]
    lassign [pin MSW1 G] - phiY
    stack $phiC1X $phiY 2 3
    wire m3 $phiC1X $phiY $phiUpX $phiY
    lassign [pin MRT1 G] x y
    set y [expr {$y + 0.1}]
    wire m2 $x [piny MRT1 G] $x $y
    wire m2 $x $y $phiDropX $y
    stack $phiDropX $y 2 3
    wire m3 $phiUpX $phiY $phiUpX $y
    wire m3 $phiDropX $y $phiUpX $y 0.4

    # IN2 tab from the coupling capacitor top plate
    set in2X [expr {max($ccRight + 1.0, $store2Left + 0.3)}]
    set in2Y [expr {($ccBottom + $ccTop) / 2.0}]
    rect m6 [expr {$ccRight - 1.3}] [expr {$in2Y - 0.82}] [expr {$in2X + 0.82}] [expr {$in2Y + 0.82}]
    square via5 $in2X $in2Y 0.62
    rect m5 [expr {$in2X - 0.31}] [expr {$in2Y - 1.0}] [expr {$in2X + 0.31}] [expr {$in2Y + 0.31}]
    stack $in2X [expr {$in2Y - 0.8}] 2 5
    portlabel IN2 m6 $in2X $in2Y 14

    # stage 2 input row under the VSS rail
    set vssBottom [expr {min($store1Top, $store2Top) - 1.2}]
    set rowTop [expr {$vssBottom - $gap}]
    device MIN2 sg13_lv_nmos 270
    device MCLP2 sg13_lv_nmos h
    device MSW2 sg13_lv_nmos 90v
    device MCAS2 sg13_lv_nmos 90v
    device MLD2 sg13_lv_pmos 90
    device MDIO2 sg13_lv_pmos 90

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
        fail "the stage 2 column runs into the VX1 jog"
    }

    # VX2 spine right of the stage 2 column
    set spineX [expr {max($load2Right, $switch2Right, $cas2Right) + 0.5}]

    # stage 2 timer sink along the bottom, its drain at the right edge
    device MTS2 sg13_lv_nmos h
    place MTS2 [expr {max($phiC1X + 0.6, $switch1Right + $gap)}] [expr {$railTop + $gap}]
    lassign [bounds MTS2] sink2Left - sink2Right sink2Top

    # shut-off diode under the load, left of the spine
    lassign [bounds MDIO2] left bottom right top
    place MDIO2 [expr {$spineX - 0.4 - ($right - $left)}] [expr {$sink2Top + $gap}]
    lassign [bounds MDIO2] - - - diode2Top
    if {$diode2Top > $load2TieY - 0.3} {
        fail "MDIO2 runs into the stage 2 load tie"
    }
    set edgeX [expr {$cellRight - 0.12}]

    # IN2 node
    lassign [pin MCLP2 D] x y
    wire m2 $x $y [pinx MIN2 G] $y
    wire m2 $in2X [expr {$in2Y - 0.8}] $in2X $y

    # VRST2 to the top edge
    lassign [pin MCLP2 S] x y
    set vrst2X [expr {$clampLeft - 0.3}]
    if {$vrst2X < $phiDropX + 0.51} {
        fail "VRST2 runs into the PHI_C1_N drop"
    }
    path m2 [list $x $y $vrst2X $y $vrst2X [expr {$cellTop - 0.12}]]
    portlabel VRST2 m2 $vrst2X [expr {$cellTop - 0.12}] 8

    # PHI_C2 over the input row and out to the right edge
    set phiC2Y [expr {$rowTop + 0.4}]
    lassign [lift MCLP2 G] x1 y1
    lassign [lift MSW2 G] phiC2X phiC2Gate
    path m3 [list $x1 $y1 $x1 $phiC2Y $phiC2X $phiC2Y $phiC2X $phiC2Gate]

    # N2, VCASN and OUT2
    wire m2 $column2 [piny MIN2 D] $column2 [piny MCAS2 S]
    netlabel N2 m2 $column2 [piny MIN2 D]
    lassign [lift MCAS2 G] x y
    wire m3 $x $y $edgeX $y
    portlabel VCASN m3 $edgeX $y 10
    wire m2 $column2 [piny MCAS2 D] $column2 [piny MLD2 D]
    stack $column2 $out2Y 2 3
    wire m3 $column2 $out2Y $edgeX $out2Y
    portlabel OUT2 m3 $edgeX $out2Y 3
    lassign [pin MDIO2 S] x y
    set y [expr {$y - 0.45}]
    wire m2 $x [piny MDIO2 S] $x $y
    set x2 [expr {$spineX - 0.45}]
    wire m2 $x $y $x2 $y
    stack $x2 $y 2 3
    wire m3 $x2 $y $x2 $out2Y

    # VX2 spine to the bias switch and the diode
    set branchY [expr {$switch2Bottom - 0.35}]
    lassign [pin MSW2 D] x y
    path m2 [list $x $y $x $branchY $spineX $branchY]
    lassign [pin MDIO2 D] x y
    wire m2 $x $y $x [expr {$y + 0.3}] 0.3
    wire m2 $x [expr {$y + 0.3}] $spineX [expr {$y + 0.3}]
    lassign [pin MDIO2 G] x y
    wire m2 $x $y $spineX $y

    # VB2 tab right of the IN2 tab, and CT2 right of it
    set vb2X [expr {$in2X + 2 * $topMetal + 0.02}]
    landing $vb2X $islandY [expr {$store2Top - 1.3}]
    portlabel VB2 m6 $vb2X $islandY 13
    lassign [bounds CT2] left bottom right top
    place CT2 [expr {$vb2X + 0.82 + $topMetal - ($ct1PlateLeft - $ct1Left)}] $stripBottom
    lassign [bounds CT2] - - ct2Right
    lassign [plate CT2] - - ct2PlateRight ct2PlateTop

    # stage 2 hold switch and H2 driver over the VSS rail, the rest of the
    # timer in a column right of the spine
    device MHD2 sg13_lv_nmos 0
    device MTP4 sg13_lv_pmos 0
    device MTN4 sg13_lv_nmos 0
    device MRT2 sg13_lv_pmos 180
    device MTP3 sg13_lv_pmos 0
    device MTN3 sg13_lv_nmos 0
    device MCP2 sg13_lv_pmos h
    device MCN2 sg13_lv_nmos h
    set stripRow [expr {$vssBottom + 0.6 + 0.1}]
    place MHD2 [expr {$vb2X + 0.6}] $stripRow
    set colR [expr {$spineX + 0.6}]
    place MTP4 $colR $stripRow
    place MTN4 $colR [expr {[lindex [bounds MTP4] 3] + $gap}]
    set y [expr {$sink2Top + $gap}]
    foreach name {MTN3 MTP3 MRT2 MCP2 MCN2} {
        place $name $colR $y
        set y [expr {[lindex [bounds $name] 3] + $gap}]
    }
    if {[lindex [bounds MCN2] 3] > $vssBottom - 0.3} {
        fail "the stage 2 timer column runs into the VSS rail"
    }
    if {[lindex [bounds MTN4] 3] > $cellTop} {
        fail "the H2 driver runs past the top edge"
    }
    if {$ct2Right + 1.34 > $cellRight} {
        fail "the CT2 tab runs past the right edge"
    }

    # VB2 to the hold switch drain, and down on Metal4 to the load gate
    lassign [pin MHD2 D] x y
    path m2 [list $vb2X [expr {$islandY + 0.8}] $vb2X $y $x $y]
    lassign [pin MLD2 G] x y
    set x [expr {max($x, $vb2X)}]
    wire m2 [pinx MLD2 G] $y $x $y
    stack $x $y 2 4
    wire m4 $x $y $x [expr {$islandY + 0.8}]

    # VX2 from the hold switch source down to the spine
    lassign [pin MHD2 S] x y
    set y2 [expr {$stripRow + 0.2}]
    path m2 [list $x $y $x $y2 $spineX $y2 $spineX $branchY]
    wire m2 $spineX [piny MDIO2 G] $spineX $branchY
    wire m2 $spineX [expr {[piny MDIO2 D] + 0.3}] $spineX $branchY
    netlabel VX2 m2 $spineX $branchY

    # H2 from the inverter drains to the hold switch gate
    set h2X [expr {$colR - 0.3}]
    lassign [pin MHD2 G] gx gy
    wire m2 $gx $gy $gx [expr {$gy + 0.2}] 0.3
    set gy [expr {$gy + 0.2}]
    lassign [pin MTP4 D] x y
    path m2 [list $x $y $h2X $y $h2X $gy $gx $gy]
    lassign [lift MTN4 D] x y
    stack $h2X [expr {$gy + 0.6}] 2 3
    path m3 [list $x $y $h2X $y $h2X [expr {$gy + 0.6}]]
    wire m2 $h2X $gy $h2X [expr {$gy + 0.6}]
    netlabel H2 m2 $h2X $gy

    # T2 riser at the right edge from the sink drain to the CT2 tab
    set t2X [expr {$cellRight - 0.45}]
    lassign [pin MTS2 D] x y
    wire m2 $x $y $t2X $y 0.3
    set t2Top [expr {$ct2PlateTop - 1.0}]
    sidetap [expr {$ct2Right + 0.52}] [expr {$t2Top - 0.8}] [expr {$ct2PlateRight - 0.5}] $ct2Right
    wire m2 [expr {$ct2Right + 0.52}] $t2Top $t2X $t2Top
    wire m2 $t2X $y $t2X $t2Top
    lassign [pin MRT2 D] x y
    wire m2 $x $y $t2X $y
    foreach name {MTP3 MTN3} {
        gatewire $name $t2X
    }
    netlabel T2 m2 $t2X [piny MTS2 D]

    # G2 from the first inverter up to the H2 driver gates on Metal4
    set g2X [expr {$spineX + 0.35}]
    foreach name {MTP3 MTN3} {
        lassign [lift $name D] x y
        wire m3 $x $y $g2X $y
        stack $g2X $y 3 4
    }
    set g2Top [piny MTN3 D]
    foreach name {MTP4 MTN4} {
        lassign [lift $name G] x y
        stack $x $y 3 4
        wire m4 $x $y $g2X $y
        set g2Top [expr {max($g2Top, $y)}]
    }
    wire m4 $g2X [piny MTN3 D] $g2X $g2Top
    netlabel G2 m3 $g2X [piny MTP3 D]

    # C2N from the clock inverter up the column to the reset device gate
    set c2nX [expr {[pinx MCP2 D] + 0.35}]
    foreach name {MCP2 MCN2} {
        lassign [pin $name D] x y
        wire m2 $x $y $c2nX $y 0.3
        stack $c2nX $y 2 4
    }
    lassign [lift MRT2 G] x y
    stack $x $y 3 4
    path m4 [list $x $y $c2nX $y $c2nX [piny MCN2 D]]
    netlabel C2N m2 [pinx MCP2 D] [piny MCP2 D]

    # PHI_C2 from MSW2's gate to the right edge, crossing the clock inverter gates
    # halfway between them, clear of the C2N pads at their drains
    lift MCP2 G
    lassign [lift MCN2 G] x y
    wire m3 $x [piny MCP2 G] $x $y 0.4
    set edgeY [expr {([piny MCP2 G] + $y) / 2.0}]
    path m3 [list $phiC2X $phiC2Gate $phiC2X $edgeY $edgeX $edgeY]
    portlabel PHI_C2 m3 $edgeX $edgeY 6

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
    lassign [ring MDIO2] left bottom right top
    stack $left [expr {($bottom + $top) / 2.0}] 1 5

    # timer 2 ties, PMOS rings up to the CSTR2 plate (VDD) and NMOS rings to VSS
    foreach name {MTP3 MTN3 MTP4 MTN4} {
        strap $name S e
    }
    foreach name {MRT2 MCP2 MCN2} {
        strap $name S w
    }
    lassign [ring MRT2] left bottom
    stack [expr {$left - 0.035}] $bottom 1 5
    lassign [ring MTP3] left bottom right
    stack [expr {$right + 0.035}] $bottom 1 5
    lassign [ring MCP2] left bottom right top
    stack [expr {$left - 0.115}] [expr {($bottom + $top) / 2.0}] 1 5
    lassign [ring MTP4] left bottom right top
    stack [expr {$right + 0.05}] $bottom 1 5
    lassign [ring MCN2] left bottom right top
    wire m1 [expr {$right - 0.1}] $top [expr {$right - 0.1}] $vssMiddle 0.2
    lassign [ring MTN3] left bottom right top
    wire m1 [expr {$right - 0.1}] $bottom [expr {$right - 0.1}] [lindex [ring MTS2] 3] 0.2
    lassign [ring MHD2] left bottom right top
    wire m1 [expr {$left + 0.1}] $bottom [expr {$left + 0.1}] $vssMiddle 0.2
    lassign [ring MTN4] left bottom right top
    stack [expr {$right - 0.1}] [expr {$top - 0.1}] 1 5
    lassign [ring MHD2] - - hold2RingRight hold2RingTop
    set x [expr {$hold2RingRight - 0.1}]
    path m1 [list $left [expr {$bottom + 0.1}] $x [expr {$bottom + 0.1}] $x $hold2RingTop]
    lassign [ring MTS2] left bottom right top
    strap MTS2 S w
    stack [expr {$left - 0.065}] $bottom 1 5

    # VTIM on Metal4 from the stage 2 sink gate along the bottom, up the left
    # edge and into the stage 1 sink gate
    lassign [pin MTS2 G] x y
    set vtimY [expr {$sink2Top + 0.35}]
    stack $x $y 2 4
    wire m4 $x $y $x $vtimY
    lassign [pin MTS1 G] x1 y1
    stack $x1 $y1 2 4
    path m4 [list $x $vtimY 0.12 $vtimY 0.12 $y1 $x1 $y1]
    portlabel VTIM m4 0.12 $y1 11

    foreach name {MRST MCAS1 MDIO1 MCLP2 MCAS2 MDIO2} {
        pads $name
    }
    foreach name {MIN1 MSW1 MLD1 MIN2 MLD2 MSW2} {
        pads $name S
    }
    pads MHP1
    foreach name {MHD1 MTN1 MTP1 MTN2 MTP2 MRT1 MHD2 MTP4 MTN4 MRT2 MTP3 MTN3 MCP2 MCN2} {
        pads $name S
    }
    pads MTS1 S
    pads MTS2 S

    # supply rails
    rect m1 0 $railBottom $cellRight $railTop
    set vddStackX [expr {max($store2Left + 0.6, $phiC1X + 0.8)}]
    stack $vddStackX $railMiddle 1 5
    portlabel VDD m1 0.12 $railMiddle 15

    # VDD strap on Metal2 from the rail up to the stage 2 load tie
    # it crosses the stage 2 sink on Metal3, clear of the sink's gate strap
    set y [expr {$sink2Top + 0.5}]
    wire m3 $vddStackX $railMiddle $vddStackX $y
    stack $vddStackX $y 2 3
    path m2 [list $vddStackX $y $vddStackX $load2TieY [pinx MLD2 S] $load2TieY]

    set vssStackX [expr {$viaX - 0.7}]
    rect m1 [expr {$vssStackX - 0.3}] $vssBottom $cellRight [expr {$vssBottom + 0.6}]
    stack $vssStackX $vssMiddle 1 5
    portlabel VSS m1 $edgeX $vssMiddle 16
}

# top plate tab: TopVia1 on a Metal5 island above the plate, a via stack
# down to Metal2 just above the island
proc landing {x y plateY} {
    rect m6 [expr {$x - 0.82}] $plateY [expr {$x + 0.82}] [expr {$y + 0.82}]
    square via5 $x $y 0.62
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 1.0}]
    stack $x [expr {$y + 0.8}] 2 5
}

# the same tab reaching the plate sideways, past the end of its bottom plate,
# whose side edge is at edge. The Metal5 island is 0.62 um wide and runs 1.31 um
# beside the bottom plate, so both lines are wider than 0.39 um and the space
# between them is 0.24 um (Mn.e); the island and its TopVia1 sit that far from
# the edge, and the stack and the TopMetal1 tab stay at x
proc sidetap {x y plateX edge} {
    set island [expr {$x < $edge ? $edge - 0.55 : $edge + 0.55}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] $plateX [expr {$y + 0.82}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    square via5 $island $y 0.62
    rect m5 [expr {$island - 0.31}] [expr {$y - 0.31}] [expr {$island + 0.31}] [expr {$y + 1.0}]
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
