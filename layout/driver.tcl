# ------------------------------------------------------------------------------
# driver.tcl  class-AB gate driver layout from the kit's generators
# ------------------------------------------------------------------------------

# Coordinates are in um with the cell origin at the lower left. Every device is
# a gencell without its own guard ring, with gate contacts on top only, so the
# source and drain strips can run down to the horizontal metal2 tracks below
# each row. Metal3 verticals join the rows. The mirror outputs XM6 and XM8 sit
# at the left edge, the side facing the feed-forward block, in fingers of the
# size of its diodes and in their orientation.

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
    set arrayLeft  3.0
    set xr1Y       29.0
    set xr1Length  10.6

    # N channel and P channel tracks
    set nGate 2.8
    set nDnb  3.7
    set pVin  35.8
    set pLim  36.4
    set pSrc  37.0
    set pGate 38.4
    set nLow  21.0
    set limxY 33.6
    set ibY   26.1

    # port lanes from the left edge
    set laneDn   27.0
    set lanePlim 31.0
    set laneEnh  32.2
    set laneEa   23.5
    set laneUpb  29.0

    # vertical wires
    set xVin   2.4
    set xPlim  7.15
    set xEnh   24.61
    set xEa    29.15
    set xNd    30.395
    set xSrc   31.95
    set xGate  38.05
    set xDrop  11.2
    set xLimx  13.3
    set xDet   32.3

    # XR1 ends under the src and lim risers, whatever its length
    set xr1Head [expr {$xr1Length / 2.0 + 1.0}]
    set xr1X    [expr {$xSrc - $xr1Head}]
    set xLim    [expr {$xr1X - $xr1Head}]

    # --------------------------------------------------------------------------
    # Cells
    # --------------------------------------------------------------------------

    begin driver
    namespace upvar ::lay dev dev

    # XM6 is 10 um in fingers of the 2 um XMN10 finger, XM8 20 um in fingers
    # of the 4 um XMP8.
    set downFinger 2
    set downWidth  10
    set upFinger   4
    set upWidth    20

    transistor driver_nbias1 n 1  1   1
    transistor driver_npull  n 5  1   9
    transistor driver_ndown  n $downFinger 0.5 [expr {round($downWidth / $downFinger)}]
    transistor driver_plim   p 10 1   10
    transistor driver_poff   p 1  0.5 1
    transistor driver_nclamp n 1  0.5 1
    transistor driver_nhold  n 1  4   1
    transistor driver_pgate  p 5  0.5 4
    transistor driver_pin    p 5  0.5 2
    transistor driver_pup    p $upFinger 0.5 [expr {round($upWidth / $upFinger)}]
    generate driver_rsrc sky130_fd_pr__res_high_po_0p69 w 0.69 l $xr1Length hv_guard 1

    load driver

    # --------------------------------------------------------------------------
    # NMOS row
    # --------------------------------------------------------------------------

    # input diode, pull-down mirror output, then the x8 pull-down
    device xmb1 driver_nbias1 3.235 $nTop
    set downRight [device xm6 driver_ndown [expr {$dev(xmb1,right) + 1.2}] $nTop]
    # XM4 and XM5 on fingers 0 to 7, the XM3 diode on finger 8
    device xm3  driver_npull  21.6  $nTop
    device xm15 driver_nclamp 11.6  $nTop
    device xm14 driver_nhold  14.0  $nTop

    ground xmb1 0
    for {set i 0} {$i <= $dev(xm6,nf)} {incr i} {
        if {$i % 2 == 0} {
            ground xm6 $i
        } else {
            strip xm6 $i $nGate
        }
    }
    foreach i {0 2 4 6 8} { ground xm3 $i }
    foreach i {1 3 5 7} { strip xm3 $i $nGate }

    level metal2 $nGate [expr {[sx xm6 1] - 0.16}] $width 0.4 0

    # ib from the port to the diode
    rect metal1 0.4 $dev(xmb1,bar1) [expr {[sx xmb1 1] + 0.115}] $dev(xmb1,bar2)
    diode xmb1 1
    pad ib 0.0 [bary xmb1] metal1

    bar xm6
    set xDn $dev(xm6,centre)
    diode xm3 9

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
    device xm13 driver_poff  33.0  $pTop

    foreach i {0 2 4 6 8 10} { strip xm1 $i $pVin }
    foreach i {1 3 5 7 9} { strip xm1 $i $pLim }
    strip xm11 1 $pVin
    foreach i {0 2 4} { strip xm10 $i $pVin }
    foreach i {1 3} { strip xm10 $i $pGate }
    foreach i {0 2} { strip xm2 $i $pSrc }

    level metal2 $pVin [expr {$xVin - 0.5}] [expr {[sx xm13 0] + 0.16}] 0.16 0
    level metal2 $pLim [expr {[sx xm1 1] - 0.16}] [expr {$xDet + 0.13}] 0.16 0
    level metal2 $pSrc [expr {[sx xm2 0] - 0.16}] [expr {$xSrc + 0.2}] 0.16 0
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
    stack [sx xm2 1] [expr {$pTop - 2.5}] v

    # --------------------------------------------------------------------------
    # Pull-up mirror output
    # --------------------------------------------------------------------------

    # XM8 has a row of its own over the left end of the PMOS row, with its
    # vin and gate tracks in the channel between them.
    set below  $pTop
    set upTop  [expr {$below + $rowPitch}]
    set yVin   [expr {$below + 0.81}]
    set yGate  [expr {$below + 1.41}]
    device xm8 driver_pup $arrayLeft $upTop
    bar xm8
    for {set i 0} {$i <= $dev(xm8,nf)} {incr i} {
        if {$i % 2 == 0} {
            strip xm8 $i $yVin
            set lastVin $i
        } else {
            strip xm8 $i $yGate
        }
    }
    level metal2 $yVin [expr {$xVin - 0.5}] [expr {[sx xm8 $lastVin] + 0.16}] 0.16 0
    level metal2 $yGate [expr {[sx xm8 1] - 0.16}] [expr {$xGate + 0.5}] 0.16 0
    via2 $xVin $yVin narrow
    set xUpb $dev(xm8,centre)
    set arrayTop $upTop
    set height   [expr {$arrayTop + 2.8}]

    # --------------------------------------------------------------------------
    # Verticals
    # --------------------------------------------------------------------------

    set pBar [bary xm1]
    set nBar [bary xmb1]

    upright metal3 $xPlim $lanePlim $pBar 0.2
    stack $xPlim $pBar
    upright metal3 $xLim $xr1Y $pLim 0.2
    via2 $xLim $pLim narrow
    upright metal3 $xSrc $xr1Y $pSrc 0.2
    via2 $xSrc $pSrc narrow
    upright metal3 $xNd $nBar [expr {$pTop - 2.5}] 0.2
    stack $xNd $nBar

    upright metal3 $xDn $nBar $laneDn 0.2
    stack $xDn $nBar
    upright metal3 $xEnh $laneEnh $pBar 0.2
    stack $xEnh $pBar
    upright metal3 $xEa $laneEa $pBar 0.2
    stack $xEa $pBar
    upright metal3 $xUpb $laneUpb [bary xm8] 0.2
    stack $xUpb [bary xm8]

    foreach {y x} [list $laneDn $xDn $lanePlim $xPlim $laneEnh $xEnh $laneEa $xEa $laneUpb $xUpb] {
        level metal2 $y 0.4 [expr {$x + 0.2}] 0.16 0
        via2 $x $y narrow
    }

    upright metal3 $xVin $pVin [expr {$height - 1.0}] 0.5 0.2
    via2 $xVin $pVin narrow
    via2 $xVin [expr {$height - 1.0}] narrow

    upright metal3 $xGate $nGate $yGate 0.75 0.2
    foreach dx {-0.45 0 0.45} {
        via2 [expr {$xGate + $dx}] $nGate narrow
        via2 [expr {$xGate + $dx}] $pGate narrow
    }
    via2 $xGate $yGate narrow

    # --------------------------------------------------------------------------
    # Feed-forward clamp
    # --------------------------------------------------------------------------

    # XM15 and XM14 sit in the gap of the NMOS row, XM13 at the right end of
    # the PMOS row. limx climbs between the rows on metal1 at xLimx and crosses
    # to the detector on metal2.

    # clamp, drain on dn from the XM6 bar, under the ea lane on metal1
    ground xm15 1
    set xDrain [strip xm15 0 $nLow {}]
    level metal1 $nLow $xDrop $xDrain 0.13 0.115
    upright metal1 $xDrop $nLow $nBar 0.13
    via1 $xDrop $nBar h v
    level metal2 $nBar $xDn $xDrop 0.16
    bar xm15 {} [expr {$xLimx + 0.13}]

    # hold-down, gate on ib from the port
    ground xm14 0
    strip xm14 1 $nLow
    bar xm14
    set xHold $dev(xm14,centre)
    rect metal1 [expr {$xHold - 0.13}] $dev(xm14,bar1) [expr {$xHold + 0.13}] [expr {$ibY + 0.13}]
    via1 $xHold $ibY h v
    upright metal2 0.4 $nBar $ibY 0.16 0
    level metal2 $ibY 0.4 $xHold 0.16

    # detector, gate on lim
    strip xm13 0 $pVin
    strip xm13 1 $limxY
    bar xm13 [expr {$xDet - 0.13}]
    rect metal1 [expr {$xDet - 0.13}] [expr {$pLim - 0.13}] [expr {$xDet + 0.13}] $dev(xm13,bar2)
    via1 $xDet $pLim h v

    # limx
    level metal2 $nLow $xLimx [sx xm14 1] 0.16
    via1 $xLimx $nLow h v
    upright metal1 $xLimx $nLow $limxY 0.13
    via1 $xLimx $limxY h v
    level metal2 $limxY $xLimx [sx xm13 1] 0.16

    # --------------------------------------------------------------------------
    # Well, rings and rails
    # --------------------------------------------------------------------------

    set ringTop [expr {$arrayTop + 1.51}]
    ring 1.8 39.4 37.21 $ringTop mvnsubdiff mvnsubdiffcont
    rect mcon 1.92 [expr {$ringTop - 0.29}] 37.09 [expr {$ringTop - 0.12}]
    rect nwell 1.47 39.07 37.54 [expr {$ringTop + 0.33}]

    rect metal1 0 0 $width 2.0
    rect metal2 0 0 $width 2.0
    rect via1 0.1 0.1 [expr {$width - 0.1}] 1.9
    rect metal1 0 [expr {$height - 2.0}] $width $height
    rect metal2 0 [expr {$height - 2.0}] $width $height
    rect via1 0.1 [expr {$height - 1.9}] [expr {$width - 0.1}] [expr {$height - 0.1}]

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
    caption gate metal3 [expr {$xGate - 0.75}] [expr {$nGate + 8.0}] $width [expr {$nGate + 9.0}]

    # --------------------------------------------------------------------------
    # Save
    # --------------------------------------------------------------------------

    finish driver
}
