# ------------------------------------------------------------------------------
# limit.tcl  current limit layout from the kit's generators
# ------------------------------------------------------------------------------

# Coordinates are in um with the cell origin at the lower left. The matched
# resistors and the MIM fill the left half. The transistors sit in the right
# half, NMOS above the gnd rail and PMOS under the vin rail, each in its own
# ring. NMOS strips run down to metal2 tracks above the gnd rail, PMOS strips
# down to a channel between the rows, and metal3 risers join the two. XR1 lies
# above the vin rail and reaches out past the left edge, since its one body is
# longer than the cell is wide. The signal ports leave on metal2 at the right
# edge.

source [file join [file dirname [info script]] lib.tcl]

namespace eval limit_layout {

    namespace path ::lay

    # mcon where a strip crosses the bottom side of its ring
    proc tie {inst i ringBottom} {
        set x [sx $inst $i]
        rect mcon [expr {$x - 0.085}] [expr {$ringBottom + 0.12}] [expr {$x + 0.085}] [expr {$ringBottom + 0.29}]
    }

    # metal1 riser at x from a gate bar to a track, with a via1 on the track
    proc riser {inst x y} {
        namespace upvar ::lay dev dev
        rect metal1 [expr {$x - 0.13}] [expr {min($y - 0.13, $dev($inst,bar1))}] \
            [expr {$x + 0.13}] [expr {max($y + 0.13, $dev($inst,bar2))}]
        via1 $x $y h v
    }

    # metal3 riser between two metal2 tracks
    proc climb {x y1 y2} {
        upright metal3 $x $y1 $y2 0.2
        via2 $x $y1 narrow
        via2 $x $y2 narrow
    }

    # x of the far end of the gate bar of an instance
    proc barEnd {inst} {
        namespace upvar ::lay dev dev
        return [expr {[sx $inst [expr {$dev($inst,nf) - 1}]] + $dev($inst,pitch) / 2.0 + $dev($inst,pad)}]
    }

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------

    set width  88.0
    set height 29.0

    set nTop 14.0
    set pTop 25.4

    # NMOS tracks above the gnd rail; the last five run out to the ports
    set track(cg)    2.7
    set track(tail)  3.3
    set track(d1)    3.9
    set track(d2)    4.5
    set track(plim)  5.3
    set track(ib)    6.3
    set track(vref)  7.3
    set track(ssen)  8.3
    set track(enh)   9.3

    # channel between the rows, PMOS strips and NMOS gates; plim and d1 share
    # the sb height on stretches of their own
    set channel(foot) 15.6
    set channel(vfl)  16.2
    set channel(d2)   16.8
    set channel(thr)  17.4
    set channel(sb)   18.0
    set channel(plim) 18.0
    set channel(d1)   18.0
    set channel(vin)  18.6

    # metal3 risers
    set xPlim 59.6
    set xD2   76.5
    set xD1   78.0
    set xCap  43.5

    # metal1 risers and verticals
    set xCg   45.75
    set xIb   62.98
    set xVref 75.03
    set xVin  87.0
    set xSsen 0.6
    set xThr  39.9
    set xSb   41.1
    set xVfl  20.0
    set xTie  1.45

    # XM6 at the right end of the NMOS row and XM7 at the right end of the
    # PMOS row, each with its gate riser beside it
    set switchX 79.0
    set keepX   85.2
    set xEnh    81.4
    set xKeep   87.5
    set yFoot   10.6

    # resistors, turned so that the bars lie along x
    set resX     21.5
    set rtY      23.6
    set r1Y      30.6
    set rtPitch  1.17
    set rtHead   19.0
    set r1Head   53.5

    set capX    33.9
    set capY    9.0
    set capHalf 8.0

    # --------------------------------------------------------------------------
    # Cells
    # --------------------------------------------------------------------------

    begin limit
    namespace upvar ::lay dev dev

    transistor limit_nbias   n 2 4 1
    transistor limit_npair   n 5 2 2
    transistor limit_pmirror p 4 4 1
    transistor limit_pkeep   p 1 0.5 1
    transistor limit_pctrl   p 4 1 1
    transistor limit_pcg     p 5 2 2
    generate limit_rmatch sky130_fd_pr__res_high_po_0p69 w 0.69 l 36 nx 4
    generate limit_rvi    sky130_fd_pr__res_xhigh_po_0p35 l 105 guard 0
    transistor limit_nswitch n 2 0.5 2
    generate limit_cap    sky130_fd_pr__cap_mim_m3_1 w 16 l 16

    load limit

    # --------------------------------------------------------------------------
    # NMOS row
    # --------------------------------------------------------------------------

    # XMB1 to XMB3 share the ib bar, with their sources on the left strips.
    # XM1 and XM2 sit side by side in one orientation, sources outside.
    device xmb1 limit_nbias 46.21 $nTop
    device xmb2 limit_nbias 52.0  $nTop
    device xmb3 limit_nbias 57.79 $nTop
    device xm1  limit_npair 63.6  $nTop
    device xm2  limit_npair 69.7  $nTop
    device xm6  limit_nswitch $switchX $nTop

    foreach inst {xmb1 xmb2 xmb3} { ground $inst 0 }
    strip xmb1 1 $track(cg)
    strip xmb2 1 $track(plim)
    strip xmb3 1 $track(tail)
    foreach inst {xm1 xm2} {
        strip $inst 0 $track(tail)
        strip $inst 2 $track(tail)
    }
    strip xm1 1 $track(d1)
    strip xm2 1 $track(d2)

    bar xmb1 {} [expr {$xIb + 0.13}]
    riser xmb1 $xIb $track(ib)
    bar xm1
    riser xm1 $dev(xm1,centre) $channel(vfl)
    bar xm2 {} [expr {$xVref + 0.13}]
    riser xm2 $xVref $track(vref)

    # XM6 has its drain up a metal3 riser to the foot of XR1
    ground xm6 0
    ground xm6 2
    strip xm6 1 $yFoot
    bar xm6 {} [expr {$xEnh + 0.13}]
    riser xm6 $xEnh $track(enh)

    set nRingRight [expr {$dev(xm6,right) + 1.21}]
    ring 45.0 0.795 $nRingRight [expr {$nTop + 1.51}] mvpsubdiff mvpsubdiffcont
    rect mcon 45.12 0.915 [expr {$nRingRight - 0.12}] 1.085

    # --------------------------------------------------------------------------
    # PMOS row
    # --------------------------------------------------------------------------

    # XMA and XMB sit side by side in one orientation, each in a well of its
    # own on its source. XM5 has a well on thr too, and XM3, XM4 and XM7 share
    # the vin well. The wells are kept 2.5 um apart.
    device xmb limit_pcg     46.21 $pTop
    device xma limit_pcg     56.66 $pTop
    device xm5 limit_pctrl   67.11 $pTop
    device xm3 limit_pmirror 74.27 $pTop
    device xm4 limit_pmirror 80.05 $pTop
    device xm7 limit_pkeep   $keepX $pTop

    set pRingBottom [expr {$pTop - 5.0 - 1.21}]
    set pRingTop    [expr {$pTop + 1.5}]
    foreach {first last} {xmb xmb xma xma xm5 xm5 xm3 xm7} {
        set left  [expr {$dev($first,left) - 1.21}]
        set right [expr {$dev($last,right) + 1.21}]
        ring $left $pRingBottom $right $pRingTop mvnsubdiff mvnsubdiffcont
        rect nwell [expr {$left - 0.33}] [expr {$pRingBottom - 0.33}] [expr {$right + 0.33}] [expr {$pRingTop + 0.33}]
    }

    foreach {inst i net} {
        xmb 0 sb   xmb 2 sb
        xma 0 thr  xma 2 thr  xma 1 plim
        xm5 0 thr  xm5 1 vfl
        xm3 0 vin  xm3 1 d1
        xm4 0 vin  xm4 1 d2
        xm7 0 vfl  xm7 1 foot
    } {
        strip $inst $i $channel($net)
    }
    foreach {inst i} {xmb 0 xmb 2 xma 0 xma 2 xm5 0 xm3 0 xm4 0} {
        tie $inst $i $pRingBottom
    }

    # cg: XMB diode, XMA gate and the XMB1 drain
    diode xmb 1
    bar xmb [expr {$xCg - 0.13}] [barEnd xma]
    riser xmb $xCg $track(cg)

    # d1: XM3 diode on the XM4 gate
    diode xm3 1
    bar xm3 {} [barEnd xm4]

    # d2 to the XM5 gate, on the left inside its ring
    set xGate5 [expr {$dev(xm5,left) - 0.46}]
    bar xm5 [expr {$xGate5 - 0.13}]
    riser xm5 $xGate5 $channel(d2)

    # enh down the right edge to the XM7 gate
    bar xm7 {} [expr {$xKeep + 0.13}]
    riser xm7 $xKeep $track(enh)

    # --------------------------------------------------------------------------
    # Tracks and risers
    # --------------------------------------------------------------------------

    level metal2 $track(cg)   [expr {$xCg - 0.16}] [expr {[sx xmb1 1] + 0.16}] 0.16 0
    level metal2 $track(tail) [expr {[sx xmb3 1] - 0.16}] [expr {[sx xm2 2] + 0.16}] 0.16 0
    level metal2 $track(d1)   [expr {[sx xm1 1] - 0.16}] [expr {$xD1 + 0.2}] 0.16 0
    level metal2 $track(d2)   [expr {[sx xm2 1] - 0.16}] [expr {$xD2 + 0.2}] 0.16 0
    level metal2 $track(plim) [expr {[sx xmb2 1] - 0.16}] $width 0.16 0
    level metal2 $track(ib)   [expr {$xIb - 0.16}] $width 0.16 0
    level metal2 $track(vref) [expr {$xVref - 0.16}] $width 0.16 0
    level metal2 $track(ssen) [expr {$xSsen - 0.15}] $width 0.16 0
    level metal2 $track(enh)  [expr {$xEnh - 0.16}] $width 0.16 0

    level metal2 $channel(foot) [sx xm6 1] [expr {[sx xm7 1] + 0.16}] 0.16 0
    level metal2 $channel(vfl) [expr {$xVfl - 0.2}] [expr {[sx xm7 0] + 0.16}] 0.16 0
    level metal2 $channel(d2)  [expr {$xCap - 0.2}] [expr {[sx xm4 1] + 0.16}] 0.16 0
    level metal2 $channel(thr) [expr {$xThr - 0.15}] [expr {[sx xm5 0] + 0.16}] 0.16 0
    level metal2 $channel(sb)  [expr {$xSb - 0.15}] [expr {[sx xmb 2] + 0.16}] 0.16 0
    level metal2 $channel(plim) [expr {[sx xma 1] - 0.16}] [expr {$xPlim + 0.2}] 0.16 0
    level metal2 $channel(d1)   [expr {$xD1 - 0.2}] [expr {[sx xm3 1] + 0.16}] 0.16 0
    level metal2 $channel(vin) [expr {[sx xm3 0] - 0.16}] [expr {$xVin + 0.15}] 0.16 0

    climb $xPlim $track(plim) $channel(plim)
    climb $xD1   $track(d1)   $channel(d1)
    climb $xD2   $track(d2)   $channel(d2)

    # vin up the right edge to the rail
    upright metal2 $xVin $channel(vin) [expr {$height - 1.0}] 0.15 0

    # --------------------------------------------------------------------------
    # Matched resistors
    # --------------------------------------------------------------------------

    # Four bars from the bottom: dummy, XRB, XRT, dummy. Current runs left to
    # right in both, from vin to thr and from ssen to sb. The upper dummy is
    # tied to vin, the lower one to its ring.
    place limit_rmatch xrmatch $resX $rtY 90
    set left  [expr {$resX - $rtHead}]
    set right [expr {$resX + $rtHead}]
    set yDummy1 [expr {$rtY - 1.5 * $rtPitch}]
    set yRb     [expr {$rtY - 0.5 * $rtPitch}]
    set yRt     [expr {$rtY + 0.5 * $rtPitch}]
    set yDummy2 [expr {$rtY + 1.5 * $rtPitch}]

    rect metal1 [expr {$left - 0.3}] $yRt [expr {$left + 0.3}] [expr {$height - 1.0}]
    rect metal1 [expr {$right - 0.3}] $yDummy2 [expr {$right + 0.3}] [expr {$height - 1.0}]
    foreach x [list $left $right] {
        rect locali [expr {$x - 0.5}] [expr {$rtY - 2.6}] [expr {$x + 0.5}] $yDummy1
    }

    # ring to the gnd rail, with an mcon on its bottom side
    set ringBottom [expr {$rtY - 2.75}]
    rect metal1 [expr {$xTie - 0.15}] 1.0 [expr {$xTie + 0.15}] [expr {$ringBottom + 0.25}]
    rect mcon [expr {$xTie - 0.085}] $ringBottom [expr {$xTie + 0.085}] [expr {$ringBottom + 0.17}]

    via1 $xThr $yRt h v
    upright metal2 $xThr $channel(thr) $yRt 0.15 0.16
    via1 $xSb $yRb h v
    upright metal2 $xSb $channel(sb) $yRb 0.15 0.16

    via1 [expr {$left - 0.5}] $yRb h v
    level metal2 $yRb [expr {$xSsen - 0.15}] [expr {$left - 0.5}] 0.15 0.16
    upright metal2 $xSsen $track(ssen) $yRb 0.15 0.16

    # --------------------------------------------------------------------------
    # V-to-I resistor
    # --------------------------------------------------------------------------

    # XR1 is one straight body. A node between drawn segments is held only by
    # poly bodies and wire, and can jump onto the body model's spurious branch.
    # The vfl head is taken back over the body on metal2 to a riser left of the
    # MIM, and the foot head sits straight above the XM6 drain. The kit's guard
    # ring is left off, since no gnd reaches the top edge to tie it to.
    set r1X [expr {[sx xm6 1] - $r1Head}]
    place limit_rvi xr1 $r1X $r1Y 90
    set left  [expr {$r1X - $r1Head}]
    set right [expr {$r1X + $r1Head}]

    via1 $left $r1Y h v
    level metal2 $r1Y $left $xVfl 0.15 0.16
    climb $xVfl $channel(vfl) $r1Y

    via1 $right $r1Y h v
    climb $right $yFoot $r1Y
    via2 $right $channel(foot) narrow

    # --------------------------------------------------------------------------
    # Miller capacitor
    # --------------------------------------------------------------------------

    # d2 on the top plate, out through metal4 above the plate and down to its
    # channel at xCap. The bottom plate (vfl) reaches the vfl channel beside
    # the MIM, clear of the d2 riser.
    place limit_cap xc1 $capX $capY
    set above [expr {$capY + $capHalf + 1.45}]
    rect metal4 [expr {$capX + 1.5}] [expr {$capY + $capHalf - 0.5}] [expr {$capX + 2.5}] [expr {$above + 0.25}]
    rect metal4 [expr {$capX + 1.5}] [expr {$above - 0.25}] [expr {$xCap + 0.25}] [expr {$above + 0.25}]
    via3 $xCap $above
    upright metal3 $xCap $above $channel(d2) 0.25 0
    via2 $xCap $channel(d2)

    via2 [expr {$capX + 7.9}] $channel(vfl)

    # --------------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------------

    # The metal1 gnd rail stops short of the right edge, where the core runs a
    # vin strap past it.
    rect metal1 0 0 [expr {$width - 1.0}] 2.0
    rect metal2 0 0 $width 2.0
    rect via1 0.1 0.1 [expr {$width - 1.1}] 1.9
    rect metal1 0 [expr {$height - 2.0}] $width $height
    rect metal2 0 [expr {$height - 2.0}] $width $height
    rect via1 0.1 [expr {$height - 1.9}] [expr {$width - 0.1}] [expr {$height - 0.1}]

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    caption vin metal2 0 [expr {$height - 2.0}] $width $height 1
    caption gnd metal2 0 0 $width 2.0 2
    set index 3
    foreach net {vref enh ib ssen plim} {
        pin $net metal2 [expr {$width - 0.8}] [expr {$track($net) - 0.16}] $width [expr {$track($net) + 0.16}] $index
        incr index
    }

    # --------------------------------------------------------------------------
    # Save
    # --------------------------------------------------------------------------

    finish limit
}
