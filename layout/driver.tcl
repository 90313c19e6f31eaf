# ------------------------------------------------------------------------------
# driver.tcl  class-AB gate driver layout from the kit's generators
# ------------------------------------------------------------------------------

# Coordinates are in um with the cell origin at the lower left. Every device is
# a gencell without its own guard ring, with gate contacts on top only, so the
# source and drain strips can run down to the horizontal metal2 tracks below
# each row. Metal3 verticals join the rows.

# Everything lives in the driver_layout namespace, so that the core script
# that sources this file keeps its own helpers and variables.

namespace eval driver_layout {

    variable dev

    # --------------------------------------------------------------------------
    # Drawing helpers
    # --------------------------------------------------------------------------

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc centred {layer x y dx dy} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }

    # via1 with pads stretched along x (bars, tracks) or y (strips)
    proc via1 {x y {dir h}} {
        if {$dir eq "h"} {
            set dx 0.16
            set dy 0.13
        } else {
            set dx 0.13
            set dy 0.16
        }
        centred metal1 $x $y $dx $dy
        centred metal2 $x $y $dx $dy
        centred via1   $x $y 0.13 0.13
    }

    proc via2 {x y} {
        centred metal2 $x $y 0.185 0.14
        centred metal3 $x $y 0.2 0.2
        centred via2   $x $y 0.14 0.14
    }

    proc stack {x y {dir h}} {
        via1 $x $y $dir
        via2 $x $y
    }

    proc track {y x1 x2 {height 0.32}} {
        set half [expr {$height / 2.0}]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    proc vertical {x y1 y2 {width 0.4}} {
        set half [expr {$width / 2.0}]
        rect metal3 [expr {$x - $half}] [expr {$y1 - 0.2}] [expr {$x + $half}] [expr {$y2 + 0.2}]
    }

    # tap ring of width 0.41 with one contact line, outer edges given
    proc ring {x1 y1 x2 y2 diff contact} {
        set w 0.41
        foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] \
                                $x1 [expr {$y2 - $w}] $x2 $y2 \
                                $x1 $y1 [expr {$x1 + $w}] $y2 \
                                [expr {$x2 - $w}] $y1 $x2 $y2] {
            rect $diff $a $b $c $d
        }
        set i 0.12
        foreach {a b c d} [list [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y1 + $w - $i}] \
                                [expr {$x1 + $i}] [expr {$y2 - $w + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}] \
                                [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x1 + $w - $i}] [expr {$y2 - $i}] \
                                [expr {$x2 - $w + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]] {
            rect $contact $a $b $c $d
        }
        set i 0.04
        set o [expr {$w - 0.12}]
        foreach {a b c d} [list [expr {$x1 + $i}] [expr {$y1 + 0.12}] [expr {$x2 - $i}] [expr {$y1 + $o}] \
                                [expr {$x1 + $i}] [expr {$y2 - $o}] [expr {$x2 - $i}] [expr {$y2 - 0.12}] \
                                [expr {$x1 + 0.12}] [expr {$y1 + $i}] [expr {$x1 + $o}] [expr {$y2 - $i}] \
                                [expr {$x2 - $o}] [expr {$y1 + $i}] [expr {$x2 - 0.12}] [expr {$y2 - $i}]] {
            rect locali $a $b $c $d
        }
    }

    proc pad {name x y {from metal2}} {
        if {$from eq "metal1"} {
            rect metal1 $x [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
            rect via1 [expr {$x + 0.27}] [expr {$y - 0.13}] [expr {$x + 0.53}] [expr {$y + 0.13}]
        }
        rect metal2 $x [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
        rect metal3 $x [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
        rect via2 [expr {$x + 0.26}] [expr {$y - 0.14}] [expr {$x + 0.54}] [expr {$y + 0.14}]
        box values [um $x] [um [expr {$y - 0.4}]] [um [expr {$x + 0.8}]] [um [expr {$y + 0.4}]]
        label $name c metal3
    }

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    # A device is placed by the left edge of its diffusion and the top edge, so
    # that rows are top aligned and their gate bars line up.
    proc device {inst cell kind w l nf left top} {
        variable dev
        if {$kind eq "n"} {
            set type sky130_fd_pr__nfet_g5v0d10v5
            set shift -0.155
            set barlow 0.16
        } else {
            set type sky130_fd_pr__pfet_g5v0d10v5
            set shift -0.18
            set barlow 0.205
        }
        if {[lsearch [cellname list allcells] $cell] < 0} {
            set generated [magic::gencell_makecell sky130::$type \
                w $w l $l nf $nf guard 0 topc 1 botc 0]
            cellname rename $generated $cell
        }
        set pitch [expr {$l + 0.29}]
        set width [expr {$nf * $pitch + 0.29}]
        set xc [expr {$left + $width / 2.0}]
        set yc [expr {$top - $w / 2.0 - $shift}]
        box values [um $xc] [um $yc] [um $xc] [um $yc]
        getcell $cell child 0 0 parent [um $xc] [um $yc]
        identify $inst
        set dev($inst,left)   $left
        set dev($inst,right)  [expr {$left + $width}]
        set dev($inst,top)    $top
        set dev($inst,bottom) [expr {$top - $w}]
        set dev($inst,pitch)  $pitch
        set dev($inst,nf)     $nf
        set dev($inst,pad)    [expr {$l / 2.0 - 0.02}]
        set dev($inst,bar1)   [expr {$top + $barlow}]
        set dev($inst,bar2)   [expr {$top + $barlow + 0.23}]
    }

    proc sx {inst i} {
        variable dev
        return [expr {$dev($inst,left) + 0.145 + $i * $dev($inst,pitch)}]
    }

    proc bary {inst} {
        variable dev
        return [expr {($dev($inst,bar1) + $dev($inst,bar2)) / 2.0}]
    }

    # strip i down to a track centred at y, with its via
    proc strip {inst i y} {
        variable dev
        set x [sx $inst $i]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$dev($inst,bottom) + 0.1}]
        via1 $x $y v
    }

    # strip i down to the ground rail, no via
    proc ground {inst i} {
        variable dev
        set x [sx $inst $i]
        rect metal1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] [expr {$dev($inst,bottom) + 0.1}]
    }

    # metal1 bar over the gate contacts, optionally stretched
    proc bar {inst {x1 {}} {x2 {}}} {
        variable dev
        set first [expr {[sx $inst 0] + $dev($inst,pitch) / 2.0 - $dev($inst,pad)}]
        set last  [expr {[sx $inst [expr {$dev($inst,nf) - 1}]] + $dev($inst,pitch) / 2.0 + $dev($inst,pad)}]
        if {$x1 eq {} || $x1 > $first} { set x1 $first }
        if {$x2 eq {} || $x2 < $last}  { set x2 $last }
        rect metal1 $x1 $dev($inst,bar1) $x2 $dev($inst,bar2)
    }

    # outer strip tied to the gate bar (diode)
    proc diode {inst i} {
        variable dev
        set x [sx $inst $i]
        rect metal1 [expr {$x - 0.115}] [expr {$dev($inst,top) - 0.1}] [expr {$x + 0.115}] $dev($inst,bar2)
        bar $inst [expr {$x - 0.115}] [expr {$x + 0.115}]
    }

    # --------------------------------------------------------------------------
    # Build
    # --------------------------------------------------------------------------

    proc build {} {
        variable dev

        set out build/layout
        file mkdir $out

        # ----------------------------------------------------------------------
        # Floorplan
        # ----------------------------------------------------------------------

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
        set nGate 2.8
        set nDnb  3.7
        set pVin  35.8
        set pLim  36.4
        set pSrc  37.0
        set pUpp  37.6
        set pGate 38.4

        # port lanes from the left edge
        set laneDn   27.0
        set laneLimb 31.0
        set laneEnh  32.2
        set laneEa   33.4
        set laneUpb  34.6

        set tapRows  {2}

        # vertical wires
        set xVin   2.4
        set xLimb  4.3
        set xPlim  7.15
        set xPup   9.9
        set xLim   12.95
        set xDn    19.635
        set xEnh   24.61
        set xEa    29.15
        set xNd    30.395
        set xSrc   31.95
        set xUpb   33.1
        set xUpp   34.9
        set xGate  38.05

        load driver
        select top cell
        select area
        delete

        # ----------------------------------------------------------------------
        # NMOS row
        # ----------------------------------------------------------------------

        # bias mirror, one orientation, sources on the left strip
        device xmb1 driver_nbias1 n 1 1 1  3.235 $nTop
        device xmb2 driver_nbias2 n 2 1 1  5.715 $nTop
        device xmb4 driver_nbias2 n 2 1 1  8.465 $nTop
        device xm6  driver_nsink  n 20 1 1 11.0  $nTop
        device xm7  driver_ndn    n 5 0.5 2 18.7 $nTop
        # XM4 and XM5 on fingers 0 to 7, the XM3 diode on finger 8
        device xm3  driver_npull  n 5 1 9 21.6   $nTop

        foreach inst {xmb1 xmb2 xmb4} { ground $inst 0 }
        ground xm6 0
        strip xm6 1 $nDnb
        foreach i {0 2} { strip xm7 $i $nDnb }
        strip xm7 1 $nGate
        foreach i {0 2 4 6 8} { ground xm3 $i }
        foreach i {1 3 5 7} { strip xm3 $i $nGate }

        track $nDnb [expr {[sx xm6 1] - 0.16}] [expr {[sx xm7 2] + 0.16}]
        track $nGate [expr {[sx xm7 1] - 0.16}] $width 0.8

        # ib bar from the port over all four bias gates
        rect metal1 0.4 $dev(xmb1,bar1) [expr {[sx xm6 1] - 0.3}] $dev(xmb1,bar2)
        diode xmb1 1
        bar xm6
        pad ib 0.0 [bary xmb1] metal1

        stack [sx xmb2 1] [expr {$nTop - 1.0}] v
        stack [sx xmb4 1] [expr {$nTop - 1.0}] v
        bar xm7
        diode xm3 9

        ring 1.8 0.795 34.71 [expr {$nTop + 1.51}] mvpsubdiff mvpsubdiffcont
        rect mcon 1.92 0.915 34.59 1.085

        # ----------------------------------------------------------------------
        # Source resistor
        # ----------------------------------------------------------------------

        if {[lsearch [cellname list allcells] driver_rsrc] < 0} {
            set generated [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
                w 0.69 l 17 hv_guard 1]
            cellname rename $generated driver_rsrc
        }
        box values [um $xr1X] [um $xr1Y] [um $xr1X] [um $xr1Y]
        getcell driver_rsrc 90 child 0 0 parent [um $xr1X] [um $xr1Y]
        identify xr1
        stack $xLim $xr1Y
        stack $xSrc $xr1Y

        # ----------------------------------------------------------------------
        # PMOS row
        # ----------------------------------------------------------------------

        device xm12 driver_plimb p 5 0.5 4  3.0  $pTop
        # XM1 on fingers 0 to 9, the XMB3 reference on finger 10
        device xm1  driver_plim  p 10 1 11  7.85 $pTop
        device xm11 driver_poff  p 1 0.5 1  23.13 $pTop
        device xm10 driver_pgate p 5 0.5 4  25.01 $pTop
        device xm2  driver_pin   p 5 0.5 2  29.46 $pTop
        device xm9  driver_pup   p 5 0.5 4  32.53 $pTop

        foreach i {0 2 4} { strip xm12 $i $pVin }
        foreach i {1 3} { strip xm12 $i $pLim }
        foreach i {0 2 4 6 8 10} { strip xm1 $i $pVin }
        foreach i {1 3 5 7 9} { strip xm1 $i $pLim }
        strip xm11 1 $pVin
        foreach i {0 2 4} { strip xm10 $i $pVin }
        foreach i {1 3} { strip xm10 $i $pGate }
        foreach i {0 2} { strip xm2 $i $pSrc }
        foreach i {0 2 4} { strip xm9 $i $pUpp }
        foreach i {1 3} { strip xm9 $i $pGate }

        track $pVin [expr {$xVin - 0.5}] [expr {[sx xm10 4] + 0.16}]
        track $pLim [expr {[sx xm12 1] - 0.16}] [expr {[sx xm1 9] + 0.16}]
        track $pSrc [expr {[sx xm2 0] - 0.16}] [expr {$xSrc + 0.2}]
        track $pUpp [expr {[sx xm9 0] - 0.16}] [expr {[sx xm9 4] + 0.16}]
        track $pGate [expr {[sx xm10 1] - 0.16}] $width 0.8

        # plim: reference drain to the clamp gates and the XM11 drain
        diode xm1 11
        bar xm1 [expr {$xPlim - 0.2}]
        set bridge [expr {$pTop - 1.6}]
        rect metal1 [expr {[sx xm1 11] - 0.115}] [expr {$bridge - 0.15}] [expr {[sx xm11 0] + 0.115}] [expr {$bridge + 0.15}]
        rect metal1 [expr {[sx xm11 0] - 0.115}] [expr {$bridge - 0.15}] [expr {[sx xm11 0] + 0.115}] [expr {$dev(xm11,bottom) + 0.1}]

        bar xm12
        rect metal1 [expr {[sx xm11 0] + 0.395 - 0.23}] $dev(xm11,bar1) [expr {[sx xm10 4] - 0.395 + 0.23}] $dev(xm11,bar2)
        bar xm2 [expr {$xEa - 0.2}]
        bar xm9
        stack [sx xm2 1] [expr {$pTop - 2.5}] v

        # ----------------------------------------------------------------------
        # Pull-up array
        # ----------------------------------------------------------------------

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
                device xm8_$row driver_pmirror_ref p 4 0.5 [expr {$fingers + 1}] $arrayLeft $top
                diode xm8_$row 0
                set first 1
            } else {
                device xm8_$row driver_pmirror p 4 0.5 $fingers $arrayLeft $top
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
            track $yVin [expr {$xVin - 0.5}] [expr {[sx xm8_$row $lastVin] + 0.16}]
            track $yUpp [expr {[sx xm8_$row [expr {$first + 1}]] - 0.16}] [expr {$xUpp + 0.5}]
            via2 $xVin $yVin
            via2 $xUpp $yUpp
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
        set height   [expr {$arrayTop + 2.8}]

        # ----------------------------------------------------------------------
        # Verticals
        # ----------------------------------------------------------------------

        set pBar [bary xm1]
        set nBar [bary xmb1]

        vertical $xPlim [expr {$nTop - 1.0}] $pBar
        stack $xPlim $pBar
        vertical $xPup [expr {$nTop - 1.0}] [bary xm8_[expr {$rows - 1}]]
        vertical $xLim $xr1Y $pLim
        via2 $xLim $pLim
        vertical $xSrc $xr1Y $pSrc
        via2 $xSrc $pSrc
        vertical $xNd $nBar [expr {$pTop - 2.5}]
        stack $xNd $nBar

        vertical $xDn $nBar $laneDn
        stack $xDn $nBar
        vertical $xLimb $laneLimb $pBar
        stack $xLimb $pBar
        vertical $xEnh $laneEnh $pBar
        stack $xEnh $pBar
        vertical $xEa $laneEa $pBar
        stack $xEa $pBar
        vertical $xUpb $laneUpb $pBar
        stack $xUpb $pBar

        foreach {y x} [list $laneDn $xDn $laneLimb $xLimb $laneEnh $xEnh $laneEa $xEa $laneUpb $xUpb] {
            track $y 0.4 [expr {$x + 0.2}]
            via2 $x $y
        }

        vertical $xUpp $pUpp $yUpp 1.0
        via2 $xUpp $pUpp
        vertical $xVin $pVin [expr {$height - 1.0}] 1.0
        via2 $xVin $pVin
        via2 $xVin [expr {$height - 1.0}]

        vertical $xGate $nGate $pGate 1.5
        foreach dx {-0.45 0 0.45} {
            via2 [expr {$xGate + $dx}] $nGate
            via2 [expr {$xGate + $dx}] $pGate
        }

        # ----------------------------------------------------------------------
        # Well, rings and rails
        # ----------------------------------------------------------------------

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

        # ----------------------------------------------------------------------
        # Ports
        # ----------------------------------------------------------------------

        box values 0um 0um [um $width] 2.0um
        label gnd c metal2
        box values 0um [um [expr {$height - 2.0}]] [um $width] [um $height]
        label vin c metal2
        pad dn   0.0 $laneDn
        pad limb 0.0 $laneLimb
        pad enh  0.0 $laneEnh
        pad ea   0.0 $laneEa
        pad upb  0.0 $laneUpb
        box values [um [expr {$xGate - 0.75}]] [um [expr {$nGate + 8.0}]] [um $width] [um [expr {$nGate + 9.0}]]
        label gate c metal3

        # ----------------------------------------------------------------------
        # Save
        # ----------------------------------------------------------------------

        # Magic names a cell after the path given to save, so the cells are saved from
        # inside the output folder.
        select clear
        set home [pwd]
        cd $out
        foreach cell [cellname list children driver] {
            load $cell
            save $cell
        }
        load driver
        save driver
        cd $home
        gds write $out/driver.gds
    }
}

driver_layout::build
