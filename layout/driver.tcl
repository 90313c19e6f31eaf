# ------------------------------------------------------------------------------
# driver.tcl  class-AB gate driver layout from the kit's generators
# ------------------------------------------------------------------------------

# Coordinates are in um with the cell origin at the lower left. Every device is
# a gencell without its own guard ring, with gate contacts on top only, so the
# source and drain strips can run down to the horizontal metal2 tracks below
# each row. Metal3 verticals join the rows. The demand group of the pull-up
# boost sits above the array, under a vin rail of its own.

source [file join [file dirname [info script]] lib.tcl]

namespace eval driver_layout {

    namespace path ::lay

    # via1 and via2 on one spot
    proc stack {x y {pads h}} {
        via1 $x $y $pads
        via2 $x $y narrow
    }

    # port on metal2 and metal3 at the left edge, reached on metal1 if asked
    proc pad {name x y {from metal2}} {
        if {$from eq "metal1"} {
            rect metal1 $x [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
            rect via1 [expr {$x + 0.27}] [expr {$y - 0.13}] [expr {$x + 0.53}] [expr {$y + 0.13}]
        }
        rect metal2 $x [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
        rect metal3 $x [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
        rect via2 [expr {$x + 0.26}] [expr {$y - 0.14}] [expr {$x + 0.54}] [expr {$y + 0.14}]
        caption $name metal3 $x [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
    }

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------

    set width      38.8
    set nTop       24.5
    set pTop       50.8
    set rowPitch   5.7
    set tapExtra   1.0
    set rows       4
    set fingers    35
    set arrayLeft  3.0
    set xr1Y       29.0
    set xr1X       22.45

    # N channel and P channel tracks
    set nGate  2.8
    set nDnb   3.7
    set nSplit 11.8
    set nNd    12.5
    set pVin   35.8
    set pLim   36.4
    set pSrc   37.0
    set pUpp   37.6
    set pGate  38.4

    # port lanes from the left edge
    set laneDn   27.0
    set lanePlim 31.0
    set laneEnh  32.2
    set laneEa   33.4
    set laneUpb  34.6
    set laneDem    78.5
    set laneRecent 80.0

    set tapRows  {2}

    # demand group above the array: rows and the tracks not on port lanes
    set nDemRing 77.6
    set nDemTop  81.6
    set pDemRing 84.1
    set pDemTop  92.3
    set nHeld    79.25
    set nDemh    79.25
    set pHeld    85.0
    set pRecent  85.7
    set dnDem    82.6
    set pEa      86.4

    # vertical wires
    set xVin   2.4
    set xPlim  7.15
    set xPup   9.9
    set xLim   12.95
    set xDn    19.635
    set xHeld  20.46
    set xRecent 21.895
    set xEnh   24.61
    set xEa    29.15
    set xNd    30.395
    set xSrc   31.95
    set xUpb   33.1
    set xUpp   34.9
    set xGnd   36.4
    set xGate  38.05

    # --------------------------------------------------------------------------
    # Cells
    # --------------------------------------------------------------------------

    begin driver
    namespace upvar ::lay dev dev

    transistor driver_nbias1      n 1  1   1
    transistor driver_nbias2      n 2  1   1
    transistor driver_nsink       n 15 1   1
    transistor driver_ncap        n 3  1   1
    transistor driver_nsplit      n 11 0.5 5
    transistor driver_ndn         n 5  0.5 2
    transistor driver_npull       n 5  1   9
    transistor driver_plim        p 10 1   10
    transistor driver_poff        p 1  0.5 1
    transistor driver_pgate       p 5  0.5 4
    transistor driver_pin         p 5  0.5 2
    transistor driver_pup         p 5  0.5 4
    transistor driver_pmirror     p 4  0.5 $fingers
    transistor driver_pmirror_ref p 4  0.5 [expr {$fingers + 1}]
    transistor driver_nheld       n 1  4   1
    transistor driver_ninv        n 1  0.5 1
    transistor driver_pcharge     p 1  4   1
    transistor driver_phold       p 6  6   1
    generate driver_rsrc sky130_fd_pr__res_high_po_0p69 w 0.69 l 17 hv_guard 1

    load driver

    # --------------------------------------------------------------------------
    # NMOS row
    # --------------------------------------------------------------------------

    # bias mirror, one orientation, sources on the left strip
    device xmb1 driver_nbias1 3.235 $nTop
    device xmb4 driver_nbias2 8.465 $nTop
    device xm6  driver_nsink  11.0  $nTop
    device xm7  driver_ndn    18.7  $nTop
    # XM4 and XM5 on fingers 0 to 7, the XM3 diode on finger 8
    device xm3  driver_npull  21.6  $nTop
    # The split's cap sits under the ib bar, which then contacts its gate.
    device xm13 driver_ncap   5.6   $nTop
    device xm12 driver_nsplit 13.6  $nTop

    foreach inst {xmb1 xmb4} { ground $inst 0 }
    ground xm6 0
    strip xm6 1 $nDnb
    ground xm13 0
    strip xm13 1 $nSplit
    foreach i {0 2 4} { strip xm12 $i $nSplit }
    strip xm12 1 $nNd
    foreach i {0 2} { strip xm7 $i $nDnb }
    strip xm7 1 $nGate
    foreach i {0 2 4 6 8} { ground xm3 $i }
    foreach i {1 3 5 7} { strip xm3 $i $nGate }

    level metal2 $nDnb [expr {[sx xm6 1] - 0.16}] [expr {[sx xm7 2] + 0.16}] 0.16 0
    level metal2 $nGate [expr {[sx xm7 1] - 0.16}] $width 0.4 0
    level metal2 $nSplit [expr {[sx xm13 1] - 0.16}] [expr {[sx xm12 4] + 0.16}] 0.16 0
    level metal2 $nNd [expr {[sx xm12 1] - 0.16}] [expr {$xNd + 0.185}] 0.16 0

    # ib bar from the port over the bias gates, and the boost sink's bar on
    # to the split's, which is nd
    rect metal1 0.4 $dev(xmb1,bar1) [expr {$dev(xm6,left) - 0.4}] $dev(xmb1,bar2)
    diode xmb1 1
    bar xm6 {} [expr {[sx xm12 0] + 0.3}]
    pad ib 0.0 [bary xmb1] metal1

    stack [sx xmb4 1] [expr {$nTop - 1.0}] v
    bar xm7
    diode xm3 9
    foreach i {1 3 5} { diode xm12 $i }

    ring 1.8 0.795 34.71 [expr {$nTop + 1.51}] mvpsubdiff mvpsubdiffcont
    rect mcon 1.92 0.915 34.59 1.085

    # --------------------------------------------------------------------------
    # Source resistor
    # --------------------------------------------------------------------------

    place driver_rsrc xr1 $xr1X $xr1Y 90
    stack $xLim $xr1Y
    stack $xSrc $xr1Y

    # --------------------------------------------------------------------------
    # PMOS row
    # --------------------------------------------------------------------------

    device xm1  driver_plim  7.85  $pTop
    device xm11 driver_poff  23.13 $pTop
    device xm10 driver_pgate 25.01 $pTop
    device xm2  driver_pin   29.46 $pTop
    device xm9  driver_pup   32.53 $pTop

    foreach i {0 2 4 6 8 10} { strip xm1 $i $pVin }
    foreach i {1 3 5 7 9} { strip xm1 $i $pLim }
    strip xm11 1 $pVin
    foreach i {0 2 4} { strip xm10 $i $pVin }
    foreach i {1 3} { strip xm10 $i $pGate }
    foreach i {0 2} { strip xm2 $i $pSrc }
    foreach i {0 2 4} { strip xm9 $i $pUpp }
    foreach i {1 3} { strip xm9 $i $pGate }

    level metal2 $pVin [expr {$xVin - 0.5}] [expr {[sx xm10 4] + 0.16}] 0.16 0
    level metal2 $pLim [expr {[sx xm1 1] - 0.16}] [expr {[sx xm1 9] + 0.16}] 0.16 0
    level metal2 $pSrc [expr {[sx xm2 0] - 0.16}] [expr {$xSrc + 0.2}] 0.16 0
    level metal2 $pUpp [expr {[sx xm9 0] - 0.16}] [expr {[sx xm9 4] + 0.16}] 0.16 0
    level metal2 $pGate [expr {[sx xm10 1] - 0.16}] $width 0.4 0

    # plim: limit device gates to the XM11 drain, around the end of XM1
    set xJoin  [expr {($dev(xm1,right) + $dev(xm11,left)) / 2.0}]
    set bridge [expr {$pTop - 1.6}]
    bar xm1 [expr {$xPlim - 0.2}] [expr {$xJoin + 0.115}]
    rect metal1 [expr {$xJoin - 0.115}] [expr {$bridge - 0.15}] [expr {$xJoin + 0.115}] $dev(xm1,bar2)
    rect metal1 [expr {$xJoin - 0.115}] [expr {$bridge - 0.15}] [expr {[sx xm11 0] + 0.115}] [expr {$bridge + 0.15}]
    rect metal1 [expr {[sx xm11 0] - 0.115}] [expr {$bridge - 0.15}] [expr {[sx xm11 0] + 0.115}] [expr {$dev(xm11,bottom) + 0.1}]

    rect metal1 [expr {[sx xm11 0] + 0.395 - 0.23}] $dev(xm11,bar1) [expr {[sx xm10 4] - 0.395 + 0.23}] $dev(xm11,bar2)
    bar xm2 [expr {$xEa - 0.2}]
    bar xm9
    stack [sx xm2 1] [expr {$pTop - 2.5}] v

    # --------------------------------------------------------------------------
    # Pull-up array
    # --------------------------------------------------------------------------

    # XM8a and XM8b fold into rows of 35 fingers. XMB5 is an extra finger at the
    # start of the third row, so it shares the finger size and orientation. Its
    # drain is the row's first strip, and the XM8 fingers then start on a source.
    # One channel also carries an N-tap across the array, because the side rings
    # alone leave the middle of the rows too far from a tap (LU.3).
    set below $pTop
    for {set row 0} {$row < $rows} {incr row} {
        if {[lsearch $tapRows $row] >= 0} {
            set tapY [expr {$below + 0.9}]
            rect mvnsubdiff 2.0 $tapY 37.0 [expr {$tapY + 0.41}]
            rect mvnsubdiffcont 2.0 [expr {$tapY + 0.12}] 37.0 [expr {$tapY + 0.29}]
            set below [expr {$below + $tapExtra}]
        }
        set top [expr {$below + $rowPitch}]
        if {$row == $rows / 2} {
            device xm8_$row driver_pmirror_ref $arrayLeft $top
            diode xm8_$row 0
            set first 1
        } else {
            device xm8_$row driver_pmirror $arrayLeft $top
            bar xm8_$row
            set first 0
        }
        set last [expr {$first + $fingers}]
        set yVin [expr {$below + 0.81}]
        set yUpp [expr {$below + 1.41}]
        for {set i $first} {$i <= $last} {incr i} {
            if {($i - $first) % 2 == 0} {
                strip xm8_$row $i $yVin
                set lastVin $i
            } else {
                strip xm8_$row $i $yUpp
            }
        }
        level metal2 $yVin [expr {$xVin - 0.5}] [expr {[sx xm8_$row $lastVin] + 0.16}] 0.16 0
        level metal2 $yUpp [expr {[sx xm8_$row [expr {$first + 1}]] - 0.16}] [expr {$xUpp + 0.5}] 0.16 0
        via2 $xVin $yVin narrow
        via2 $xUpp $yUpp narrow
        stack $xPup [bary xm8_$row]
        if {[lsearch $tapRows $row] >= 0} {
            for {set i $first} {$i <= $last} {incr i 2} {
                set x [sx xm8_$row $i]
                rect metal1 [expr {$x - 0.115}] [expr {$tapY + 0.06}] [expr {$x + 0.115}] $yVin
                rect mcon [expr {$x - 0.085}] [expr {$tapY + 0.12}] [expr {$x + 0.085}] [expr {$tapY + 0.29}]
            }
        }
        set below $top
    }
    set arrayTop $top
    set vinRail  [expr {$arrayTop + 2.8}]

    # --------------------------------------------------------------------------
    # Demand for the boosts
    # --------------------------------------------------------------------------

    # The group sits over the array's vin rail, NMOS below PMOS. The inverter
    # pair shares its x, so recent climbs straight; held climbs beside it. The
    # nd copies sit side by side under one gate bar.
    device xm19 driver_ninv   20.96 $nDemTop
    device xm15 driver_nheld  22.84 $nDemTop
    device xm14 driver_nbias1 28.2  $nDemTop
    device xm21 driver_nbias1 31.5  $nDemTop
    device xm22 driver_ninv   33.8  $nDemTop

    # sources down to the P-tap ring
    set nGnd [expr {$nDemRing + 0.205}]
    foreach {inst i} {xm19 0 xm15 1 xm14 1 xm21 1} { strip $inst $i $nGnd {} }
    strip xm19 1 $laneRecent
    strip xm15 0 $nHeld
    strip xm14 0 $laneDem
    strip xm22 0 $laneDem
    strip xm21 0 $nDemh
    strip xm22 1 $nDemh

    level metal2 $nHeld [expr {$xHeld - 0.2}] [expr {[sx xm15 0] + 0.16}] 0.16 0
    level metal2 $nDemh [expr {[sx xm21 0] - 0.16}] [expr {[sx xm22 1] + 0.16}] 0.16 0
    via2 $xHeld $nHeld narrow
    via2 $xRecent $laneRecent narrow

    # nd bar over XM15, XM14 and XM21, held bar from the vertical over XM19
    bar xm15 {} $xNd
    bar xm14
    bar xm21 $xNd
    stack $xNd [bary xm14]
    bar xm19 $xHeld
    stack $xHeld [bary xm19]

    # dn from the boost switch's vertical, over the row to the hold switch
    bar xm22
    set x [expr {$dev(xm22,centre)}]
    via2 $xDn $dnDem narrow
    level metal2 $dnDem $xDn $x 0.14 0.2
    via1 $x $dnDem h
    rect metal1 [expr {$x - 0.13}] $dev(xm22,bar1) [expr {$x + 0.13}] [expr {$dnDem + 0.13}]

    device xm16 driver_pcharge 8.0   $pDemTop
    device xm17 driver_phold   13.38 $pDemTop
    device xm18 driver_poff    20.96 $pDemTop
    device xm20 driver_poff    24.07 $pDemTop
    device xm23 driver_poff    25.9  $pDemTop

    # sources down to the N-tap ring
    set pVinDem [expr {$pDemRing + 0.205}]
    foreach {inst i} {xm16 0 xm17 0 xm17 1 xm18 0 xm20 1 xm23 1} { strip $inst $i $pVinDem {} }
    strip xm16 1 $pHeld
    strip xm20 0 $pHeld
    strip xm18 1 $pRecent

    level metal2 $pHeld [expr {[sx xm16 1] - 0.16}] [expr {[sx xm20 0] + 0.16}] 0.16 0
    via2 $xHeld $pHeld narrow
    via2 $xRecent $pRecent narrow

    # held bar over XM17 and XM18 through the vertical
    bar xm16
    stack $xPup [bary xm16]
    bar xm17 {} $xHeld
    bar xm18 $xHeld
    stack $xHeld [bary xm18]
    bar xm20 {} [expr {[sx xm23 0] + 0.4}]
    bar xm23
    stack $xEnh [bary xm20]

    # EA output held in sleep, from its vertical
    strip xm23 0 $pEa
    level metal2 $pEa [expr {[sx xm23 0] - 0.16}] $xEa 0.16 0
    via2 $xEa $pEa narrow

    upright metal3 $xHeld $nHeld [bary xm18] 0.2
    upright metal3 $xRecent $laneRecent $pRecent 0.2

    # gnd from the bottom rail
    upright metal3 $xGnd 1.0 $nGnd
    via2 $xGnd 1.0 narrow
    stack $xGnd $nGnd

    set height [expr {$pDemTop + 2.8}]

    # --------------------------------------------------------------------------
    # Verticals
    # --------------------------------------------------------------------------

    set pBar [bary xm1]
    set nBar [bary xmb1]

    upright metal3 $xPlim $lanePlim $pBar 0.2
    stack $xPlim $pBar
    upright metal3 $xPup [expr {$nTop - 1.0}] [bary xm16] 0.2
    upright metal3 $xLim $xr1Y $pLim 0.2
    via2 $xLim $pLim narrow
    upright metal3 $xSrc $xr1Y $pSrc 0.2
    via2 $xSrc $pSrc narrow
    upright metal3 $xNd $nNd [bary xm14] 0.2
    stack $xNd $nBar
    via2 $xNd $nNd narrow

    upright metal3 $xDn $nBar $dnDem 0.2
    stack $xDn $nBar
    upright metal3 $xEnh $laneEnh [bary xm20] 0.2
    stack $xEnh $pBar
    upright metal3 $xEa $laneEa $pEa 0.2
    stack $xEa $pBar
    upright metal3 $xUpb $laneUpb $pBar 0.2
    stack $xUpb $pBar

    foreach {y x} [list $laneDn $xDn $lanePlim $xPlim $laneEnh $xEnh $laneEa $xEa $laneUpb $xUpb] {
        level metal2 $y 0.4 [expr {$x + 0.2}] 0.16 0
        via2 $x $y narrow
    }

    upright metal3 $xUpp $pUpp $yUpp 0.5 0.2
    via2 $xUpp $pUpp narrow
    upright metal3 $xVin $pVin [expr {$vinRail - 1.0}] 0.5 0.2
    via2 $xVin $pVin narrow
    via2 $xVin [expr {$vinRail - 1.0}] narrow

    upright metal3 $xGate $nGate $pGate 0.75 0.2
    foreach dx {-0.45 0 0.45} {
        via2 [expr {$xGate + $dx}] $nGate narrow
        via2 [expr {$xGate + $dx}] $pGate narrow
    }

    # --------------------------------------------------------------------------
    # Well, rings and rails
    # --------------------------------------------------------------------------

    set ringTop [expr {$arrayTop + 1.51}]
    ring 1.8 39.4 37.21 $ringTop mvnsubdiff mvnsubdiffcont
    rect mcon 1.92 [expr {$ringTop - 0.29}] 37.09 [expr {$ringTop - 0.12}]
    rect nwell 1.47 39.07 37.54 [expr {$ringTop + 0.33}]

    # demand group: P-tap ring with gnd along its bottom, N-tap ring with vin
    # on the sides and the bottom and its top under the rail
    set x1 19.6
    set y1 $nDemRing
    set x2 36.61
    ring $x1 $y1 $x2 [expr {$nDemTop + 1.2}] mvpsubdiff mvpsubdiffcont
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y1 + 0.35}]

    set x1 6.8
    set y1 $pDemRing
    set x2 28.3
    set y2 [expr {$pDemTop + 1.51}]
    ring $x1 $y1 $x2 $y2 mvnsubdiff mvnsubdiffcont
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y2 - 0.29}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y1 + 0.35}]
    foreach x [list $x1 [expr {$x2 - 0.41}]] {
        rect mcon [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.29}] [expr {$y2 - 0.12}]
        rect metal1 [expr {$x + 0.06}] [expr {$y1 + 0.06}] [expr {$x + 0.35}] [expr {$y2 - 0.06}]
    }
    rect nwell [expr {$x1 - 0.33}] [expr {$y1 - 0.33}] [expr {$x2 + 0.33}] [expr {$y2 + 0.33}]

    rect metal1 0 0 $width 2.0
    rect metal2 0 0 $width 2.0
    rect via1 0.1 0.1 [expr {$width - 0.1}] 1.9
    foreach y [list $vinRail $height] {
        rect metal1 0 [expr {$y - 2.0}] $width $y
        rect metal2 0 [expr {$y - 2.0}] $width $y
        rect via1 0.1 [expr {$y - 1.9}] [expr {$width - 0.1}] [expr {$y - 0.1}]
    }

    # vin rails joined beside the group
    foreach x {2.0 36.8} {
        rect metal1 $x [expr {$vinRail - 2.0}] [expr {$x + 2.0}] $height
    }

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    caption gnd metal2 0 0 $width 2.0
    caption vin metal2 0 [expr {$height - 2.0}] $width $height
    pad dn   0.0 $laneDn
    pad plim 0.0 $lanePlim
    pad enh  0.0 $laneEnh
    pad ea   0.0 $laneEa
    pad upb  0.0 $laneUpb
    foreach {y x} [list $laneDem [sx xm22 0] $laneRecent $xRecent] {
        level metal2 $y 0.4 [expr {$x + 0.2}] 0.16 0
    }
    pad dem    0.0 $laneDem
    pad recent 0.0 $laneRecent
    caption gate metal3 [expr {$xGate - 0.75}] [expr {$nGate + 8.0}] $width [expr {$nGate + 9.0}]

    # --------------------------------------------------------------------------
    # Save
    # --------------------------------------------------------------------------

    finish driver
}
