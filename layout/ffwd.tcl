# ------------------------------------------------------------------------------
# ffwd.tcl  feed-forward sense layout from the kit's generators
# ------------------------------------------------------------------------------

# Coordinates are in um with the cell origin at the lower left. Rows from the
# bottom: NMOS logic, the source resistors, NMOS bias and sense, PMOS logic
# and sense with the pull-up common gate in a well of its own, and the PMOS
# reference fingers under the vin rail. Every row has a channel of metal2
# tracks below it for sources and drains and one above it for gates, reached
# by metal1 risers. Nets that leave a channel climb on metal1 lanes at the left
# edge, the sense nodes and the driver's inputs on lanes at the right edge. The
# sense devices sit at the right ends of their rows and near the top, with the
# diodes of the driver's mirrors last, on the side facing the driver and close
# to the outputs. The coupling and delay MIM arrays sit over everything on metal3 to
# metal5, so no signal is routed on metal3 under them.

source [file join [file dirname [info script]] lib.tcl]

namespace eval ffwd_layout {

    namespace path ::lay

    variable trackX
    variable trackY

    # --------------------------------------------------------------------------
    # Rows and channels
    # --------------------------------------------------------------------------

    # connection at x on the track of net in a channel
    proc tap {channel net x} {
        variable trackX
        variable trackY
        lappend trackX($channel,$net) $x
        via1 $x $trackY($channel,$net) v h
    }

    # mcon where a strip crosses the bottom side of its ring
    proc tie {inst i ringBottom} {
        set x [sx $inst $i]
        rect mcon [expr {$x - 0.085}] [expr {$ringBottom + 0.12}] [expr {$x + 0.085}] [expr {$ringBottom + 0.29}]
    }

    # gate bar up to its track
    proc gate {inst channel net} {
        namespace upvar ::lay dev dev
        variable trackY
        set x $dev($inst,centre)
        rect metal1 [expr {$x - 0.13}] $dev($inst,bar1) [expr {$x + 0.13}] [expr {$trackY($channel,$net) + 0.16}]
        tap $channel $net $x
    }

    # Places a row of transistors from the left, each given as instance,
    # cell, gap before it, the nets of its strips and its gate net. Strips on
    # the ring's net are tied to the ring, and on the rail net run down to it.
    # Returns the right edge of the last device.
    proc row {devices left top below above ringNet ringBottom {railNet {}}} {
        variable trackY
        set x $left
        foreach entry $devices {
            lassign $entry inst cell gap strips gateNet
            set x [expr {$x + $gap}]
            set x [device $inst $cell $x $top]
            set i 0
            set tied 0
            foreach net $strips {
                if {$net eq $gateNet} {
                    diode $inst $i
                    set tied 1
                } elseif {$net eq $railNet} {
                    ground $inst $i
                } else {
                    tap $below $net [strip $inst $i $trackY($below,$net) {}]
                }
                if {$net eq $ringNet} {
                    tie $inst $i $ringBottom
                }
                incr i
            }
            if {!$tied} {
                bar $inst
            }
            gate $inst $above $gateNet
        }
        return $x
    }

    # ordered nets of a channel from its lowest track, "-" for an empty track
    proc channel {name base nets} {
        variable trackY
        set y $base
        foreach net $nets {
            if {$net ne "-"} {
                set trackY($name,$net) $y
            }
            set y [expr {$y + 0.6}]
        }
        return [expr {$y - 0.6}]
    }

    # metal1 riser at x joining the tracks of net in several channels
    proc link {net x channels} {
        variable trackY
        set ys {}
        foreach channel $channels {
            tap $channel $net $x
            lappend ys $trackY($channel,$net)
        }
        set ys [lsort -real $ys]
        rect metal1 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] \
            [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
    }

    # widest finger of a row, for the ring below it
    proc widest {devices} {
        namespace upvar ::lay kind kind
        set most 0
        foreach entry $devices {
            set most [expr {max($most, [lindex $kind([lindex $entry 1]) 1])}]
        }
        return $most
    }

    # width of a row of devices with their gaps
    proc span {devices} {
        namespace upvar ::lay kind kind
        set total 0
        foreach entry $devices {
            lassign $kind([lindex $entry 1]) polarity w l nf
            set total [expr {$total + [lindex $entry 2] + $nf * ($l + 0.29) + 0.29}]
        }
        return $total
    }

    # gap that puts a last device's right edge at x
    proc gapTo {devices left cell x} {
        set last [list {} $cell 0]
        return [expr {$x - $left - [span $devices] - [span [list $last]]}]
    }
    # --------------------------------------------------------------------------
    # Cells
    # --------------------------------------------------------------------------

    begin ffwd
    namespace upvar ::lay dev dev

    # sizes from src/ffwd.spice: finger width, length, fingers
    transistor ffwd_nbias   n 2    4   1
    transistor ffwd_nsink   n 0.7  4   1
    transistor ffwd_nsinkup n 1    4   1
    transistor ffwd_nbn     n 0.42 8   1
    transistor ffwd_ncg     n 4    1   1
    transistor ffwd_ncatch  n 2    0.5 1
    transistor ffwd_ngain   n 0.42 4   1
    transistor ffwd_nshunt  n 2    1   1
    transistor ffwd_ndiode  n 2    0.5 2
    transistor ffwd_n1      n 1    0.5 1
    transistor ffwd_n2      n 2    0.5 1
    transistor ffwd_nlong   n 1    4   1
    transistor ffwd_pcg     p 4    1   1
    transistor ffwd_pgain   p 0.42 4   1
    transistor ffwd_pshunt  p 2    1   1
    transistor ffwd_pdiode  p 4    0.5 1
    transistor ffwd_p1      p 1    0.5 1
    transistor ffwd_plong   p 1    4   1
    transistor ffwd_pweak   p 1    8   1

    set refW       2
    set refL       16
    set loadUnit   26
    set downLength 52
    set upLength   26
    set coupleSide 25
    set relaxSide  16

    # The wider end spacing keeps the bottom plate strips of the lower array
    # 1.34 um from the upper capacitor (cap2m.11).
    set coupleEnd 1.45

    # XRN1 and XRP1 in bars of one length
    set downBars [expr {round($downLength / $loadUnit)}]
    set upBars   [expr {round($upLength / $loadUnit)}]
    set bars     [expr {$downBars + $upBars}]

    generate ffwd_load   sky130_fd_pr__res_xhigh_po_0p35 l $loadUnit nx $bars
    generate ffwd_ref    sky130_fd_pr__pfet_g5v0d10v5 w $refW l $refL guard 0 topc 1 botc 0
    generate ffwd_couple sky130_fd_pr__cap_mim_m3_1 w $coupleSide l $coupleSide nx 4 ny 4 end_spacing $coupleEnd
    generate ffwd_relax  sky130_fd_pr__cap_mim_m3_1 w $relaxSide l $relaxSide nx 1 ny 4

    load ffwd

    # --------------------------------------------------------------------------
    # Outline and channels
    # --------------------------------------------------------------------------

    set width   134.0
    set height  115.0
    set rowLeft 16.5

    # right end of the driver's mirror diodes, clear of the delay capacitor's
    # riser
    set mirrorRight 120.5

    set logicTop 12.21
    set senseTop 60.11
    set pmosTop  81.11

    channel bB 3.6  {gnd uvl trkb trk clr clr2 arm relaxc}
    channel tB 14.4 {trk enhb uv uvl enh relaxc trkb}
    channel r  43.0 {gnd vin}
    channel bA 50.0 {gnd pref sdn ydn yup sup upb dn dns}
    channel tA 62.3 {ib bn sdn yup dn trk enhb}
    channel bC 66.6 {sup yup dn upb - ups pref sdn uvs uvl trkb trk arm rlxs relaxc vin}
    channel tC 83.4 {gnd pref enh enhb ydn trk trkb relaxc arm upb}
    channel p  89.4 {bn - ydn - sup - upb pref}

    # left lanes, port nets outermost
    set index 0
    foreach net {enhb enh sdn pref gnd trk trkb relaxc arm uvl vin} {
        set laneX($net) [expr {2.5 + 0.6 * $index}]
        incr index
    }

    # Right lanes for the sense nodes and the driver inputs. The sense
    # devices sit at the right ends of their rows, outside the coupling
    # array where they can, so that these nets stay short and clear of the
    # sdn plate.
    # ydn runs between two quiet nets.
    set index 0
    foreach net {bn sup ydn dns ups} {
        set laneX($net) [expr {124.6 + 0.6 * $index}]
        incr index
    }
    set dnsX $laneX(dns)
    set upsX $laneX(ups)
    unset laneX(dns) laneX(ups)
    set laneX(dn)   129.2
    set laneX(upb)  133.2

    # --------------------------------------------------------------------------
    # NMOS bias and sense
    # --------------------------------------------------------------------------

    # The ib mirror inputs on the left, the sense devices at the right end,
    # the pull-up's then the pull-down's. XMP5 and XMP6 stay side by side in
    # one orientation, and the pull-down drive's sink and hold-offs sit next
    # to XMN10, last.
    set biasRow {
        {xmb1  ffwd_nbias   0   {gnd ib}      ib}
        {xmb3  ffwd_nbias   1.0 {gnd pref}    ib}
    }
    set senseRow {
        {xmp3  ffwd_nsinkup 0   {gnd yup}     ib}
        {xmp4  ffwd_ngain   1.2 {gnd yup}     yup}
        {xmp5  ffwd_nshunt  1.2 {gnd sup}     yup}
        {xmp6  ffwd_nshunt  1.2 {gnd upb}     yup}
        {xmn3  ffwd_nbias   1.2 {gnd sdn}     ib}
        {xmn13 ffwd_ncatch  1.2 {gnd sdn}     sdn}
        {xmn1  ffwd_nbn     1.2 {gnd bn}      bn}
        {xmn4  ffwd_ncg     1.2 {sdn ydn}     bn}
        {xmn9  ffwd_nsink   1.2 {gnd dn}      ib}
        {xmn11 ffwd_n1      1.2 {dn gnd}      trk}
        {xmn12 ffwd_n1      1.2 {dn gnd}      enhb}
        {xmn10 ffwd_ndiode  1.2 {dns dn dns}  dn}
    }
    set senseRing [expr {$senseTop - max([widest $biasRow], [widest $senseRow]) - 1.21}]
    row $biasRow $rowLeft $senseTop bA tA gnd $senseRing
    set senseLeft [expr {$mirrorRight - [span $senseRow]}]
    set senseRight [row $senseRow $senseLeft $senseTop bA tA gnd $senseRing]
    ring [expr {$rowLeft - 1.21}] $senseRing [expr {$senseRight + 1.21}] [expr {$senseTop + 1.45}] \
        mvpsubdiff mvpsubdiffcont

    # yup rises beside the pull-up's devices, in the gap of the row
    link yup [expr {$senseLeft - 1.6}] {bA tA bC}

    # --------------------------------------------------------------------------
    # PMOS logic and sense
    # --------------------------------------------------------------------------

    # Three wells from the right: the sense devices with XMN7 and XMN8 side
    # by side in one orientation and the pull-up diode XMP8 last, then XMP2,
    # whose body is on its own source, so its well and ring are on sup, and
    # the logic on the left. Wells on different nets are kept 2.5 um apart.
    set pmosSense {
        {xmn6  ffwd_pgain  0   {ydn vin}      ydn}
        {xmn7  ffwd_pshunt 1.2 {sdn vin}      ydn}
        {xmn8  ffwd_pshunt 1.2 {dn vin}       ydn}
        {xmp9  ffwd_p1     1.2 {upb vin}      arm}
        {xmp10 ffwd_p1     1.2 {upb vin}      enh}
        {xmp8  ffwd_pdiode 1.2 {ups upb}      upb}
    }
    set cgRow {
        {xmp2  ffwd_pcg    0   {sup yup}      gnd}
    }
    set pmosLogic {
        {xmb5  ffwd_p1     0   {pref vin}     enh}
        {xm25  ffwd_pweak  1.2 {uvs vin}      pref}
        {xm24  ffwd_p1     1.2 {uvl uvs}      enhb}
        {xm26  ffwd_plong  1.2 {trkb vin}     trk}
        {xm28  ffwd_plong  1.2 {trk vin}      trkb}
        {xm33  ffwd_p1     1.2 {arm vin}      trk}
        {xm41  ffwd_pweak  1.2 {rlxs vin}     pref}
        {xm42  ffwd_p1     1.2 {relaxc rlxs}  enhb}
    }
    set pmosRing [expr {$pmosTop - max([widest $cgRow], [widest $pmosSense], [widest $pmosLogic]) - 1.21}]
    set pmosRingTop [expr {$pmosTop + 1.5}]
    set wellGap [expr {1.21 + 0.33 + 2.5 + 0.33 + 1.21}]

    proc well {left right bottom top} {
        ring [expr {$left - 1.21}] $bottom [expr {$right + 1.21}] $top mvnsubdiff mvnsubdiffcont
        rect nwell [expr {$left - 1.54}] [expr {$bottom - 0.33}] [expr {$right + 1.54}] [expr {$top + 0.33}]
    }

    set senseLeft [expr {$mirrorRight - [span $pmosSense]}]
    row $pmosSense $senseLeft $pmosTop bC tC vin $pmosRing
    well $senseLeft $mirrorRight $pmosRing $pmosRingTop

    set cgRight [expr {$senseLeft - $wellGap}]
    set cgLeft  [expr {$cgRight - [span $cgRow]}]
    row $cgRow $cgLeft $pmosTop bC tC sup $pmosRing
    well $cgLeft $cgRight $pmosRing $pmosRingTop

    set logicRight [row $pmosLogic $rowLeft $pmosTop bC tC vin $pmosRing]
    if {$logicRight + $wellGap > $cgLeft} {
        error "PMOS row too long"
    }
    well $rowLeft $logicRight $pmosRing $pmosRingTop

    # --------------------------------------------------------------------------
    # NMOS logic
    # --------------------------------------------------------------------------

    set logicRow {
        {xm23  ffwd_n1     0   {uvl gnd}     uv}
        {xm27  ffwd_nlong  1.2 {trkb gnd}    trk}
        {xm29  ffwd_nlong  1.2 {trk gnd}     trkb}
        {xm30  ffwd_n2     1.2 {trkb gnd}    enhb}
        {xm56  ffwd_n2     1.2 {trkb gnd}    uv}
        {xm31  ffwd_n2     1.2 {trk clr}     uvl}
        {xm32  ffwd_n2     1.2 {clr clr2}    enh}
        {xm73  ffwd_n2     1.2 {clr2 gnd}    relaxc}
        {xm34  ffwd_n1     1.2 {arm gnd}     trk}
        {xm39  ffwd_n1     1.2 {relaxc gnd}  uv}
        {xm40  ffwd_n1     1.2 {relaxc gnd}  enhb}
    }
    set logicRing [expr {$logicTop - [widest $logicRow] - 1.21}]
    set logicRight [row $logicRow $rowLeft $logicTop bB tB gnd $logicRing]
    ring [expr {$rowLeft - 1.21}] $logicRing [expr {$logicRight + 1.21}] [expr {$logicTop + 1.45}] \
        mvpsubdiff mvpsubdiffcont

    # --------------------------------------------------------------------------
    # Source resistors
    # --------------------------------------------------------------------------

    # XRN1 and XRP1 are built from bars of one length in one cell, turned
    # level under the sense row: XRN1 from the bottom, XRP1 above it, each a
    # meander that starts at the right end of its first bar, where dns and ups
    # come down the right side and cross over on metal2. The far ends drop to
    # gnd and vin tracks under the cell from whichever end their last bars
    # stop at, and the gnd end is also tied to the ring.
    set termInner [expr {$loadUnit / 2.0 - 0.055}]
    set termOuter [expr {$loadUnit / 2.0 + 2.05}]
    set ringOuter [expr {$loadUnit / 2.0 + 2.73}]
    set loadX     [expr {$mirrorRight - $ringOuter - 2.0}]
    set loadY     [expr {44.4 + 1.365 + ($bars - 1) * 0.415}]
    place ffwd_load xrload $loadX $loadY 90

    for {set i 0} {$i < $bars} {incr i} {
        set barY($i) [expr {$loadY + ($i - ($bars - 1) / 2.0) * 0.83}]
    }

    # terminal metal of bar i at one end, from the inner edge to x
    proc terminal {i side x} {
        variable loadX
        variable termInner
        variable barY
        set inner [expr {$loadX + $side * $termInner}]
        rect metal1 [expr {min($inner, $x)}] [expr {$barY($i) - 0.125}] [expr {max($inner, $x)}] [expr {$barY($i) + 0.125}]
    }

    # series links, alternating ends from the left
    foreach {first count} [list 0 $downBars $downBars $upBars] {
        for {set j 0} {$j < $count - 1} {incr j} {
            set side [expr {$j % 2 == 0 ? -1 : 1}]
            set i [expr {$first + $j}]
            set a [expr {$loadX + $side * $termInner}]
            set b [expr {$loadX + $side * $termOuter}]
            rect metal1 [expr {min($a, $b)}] [expr {$barY($i) - 0.125}] [expr {max($a, $b)}] [expr {$barY([expr {$i + 1}]) + 0.125}]
        }
    }

    set end [expr {$loadX + $ringOuter + 0.6}]
    foreach {net i riser below} [list dns 0 $dnsX bA ups $downBars $upsX bC] {
        set y $barY($i)
        terminal $i 1 $end
        via1 $end $y h
        level metal2 $y $end $riser 0.16 0.16
        via1 $riser $y h
        tap $below $net $riser
        upright metal1 $riser $trackY($below,$net) $y 0.13 0.16
    }

    set last [expr {$downBars - 1}]
    if {$downBars % 2 == 1} {
        set gndX [expr {$loadX - $ringOuter - 0.6}]
        terminal $last -1 [expr {$gndX - 0.15}]
        set tie [list [expr {$loadX - $ringOuter + 0.08}] [expr {$loadX - $termOuter + 0.1}]]
    } else {
        set gndX [expr {$end + 0.7}]
        terminal $last 1 [expr {$gndX + 0.15}]
        set tie [list [expr {$loadX + $termOuter - 0.1}] [expr {$loadX + $ringOuter - 0.08}]]
    }
    upright metal1 $gndX $trackY(r,gnd) $barY($last) 0.15 0.16
    tap r gnd $gndX
    rect locali [lindex $tie 0] [expr {$barY($last) - 0.175}] [lindex $tie 1] [expr {$barY($last) + 0.175}]

    set last [expr {$bars - 1}]
    if {$upBars % 2 == 1} {
        set vinX [expr {$loadX - $ringOuter - 1.3}]
        terminal $last -1 [expr {$vinX - 0.15}]
    } else {
        set vinX [expr {$end + 1.4}]
        terminal $last 1 [expr {$vinX + 0.15}]
    }
    upright metal1 $vinX $trackY(r,vin) $barY($last) 0.15 0.16
    tap r vin $vinX

    # --------------------------------------------------------------------------
    # PMOS reference fingers
    # --------------------------------------------------------------------------

    # Single fingers turned upright, so that the long gates share one row in
    # one orientation: XMB4 (A) and XMP1 (S) interleaved, then XMN2 (B), XMP7
    # (U) and XMN5 (Y) about their own middle at the right end, next to the
    # sense devices' lanes. Sources are on top under the vin rail.
    set refOrder {S A S A S A S A S A S A S A B U Y Y Y Y U B}
    array set refNet {A pref S sup Y ydn B bn U upb}
    set refY 104.1
    set refPitch 3.0
    set refLeft [expr {$mirrorRight - 1.5 - $refPitch * ([llength $refOrder] - 1)}]
    set refReach [expr {$refL / 2.0 + 0.03}]

    set index 0
    foreach role $refOrder {
        set x [expr {$refLeft + $refPitch * $index}]
        place ffwd_ref ref$index $x $refY 90
        rect metal1 [expr {$x - 1.18}] [expr {$refY + $refReach}] [expr {$x + 0.82}] 113.5
        rect metal1 [expr {$x - 0.295}] [expr {$trackY(p,$refNet($role)) - 0.16}] [expr {$x - 0.065}] [expr {$refY - $refReach}]
        tap p $refNet($role) [expr {$x - 0.18}]
        rect metal1 [expr {$x + 1.025}] [expr {$trackY(p,pref) - 0.16}] [expr {$x + 1.255}] [expr {$refY - $refReach + 0.13}]
        tap p pref [expr {$x + 1.14}]
        incr index
    }
    set refRight [expr {$x + 1.305}]
    ring [expr {$refLeft - 1.98 - 0.41}] 94.6 [expr {$refRight + 1.0}] 113.61 mvnsubdiff mvnsubdiffcont
    rect mcon [expr {$refLeft - 2.27}] 113.32 [expr {$refRight + 0.88}] 113.49
    rect nwell [expr {$refLeft - 2.72}] 94.27 [expr {$refRight + 1.33}] 113.94

    # --------------------------------------------------------------------------
    # MIM arrays
    # --------------------------------------------------------------------------

    # Each column of the coupling array has its own plate stubs. Top plates
    # (vout) are joined by a metal4 strap above the array, bottom plates (sdn)
    # by a metal3 strap below it.
    set coupleX 56.6
    set coupleY 56.4
    place ffwd_couple xcc $coupleX $coupleY

    set extra     [expr {$coupleEnd - 1.2}]
    set pitchX    [expr {28.06 + 2 * $extra}]
    set pitchY    26.6
    set firstX    [expr {$coupleX - 42.82 - 3.5 * $extra}]
    set firstY    [expr {$coupleY - 39.9}]
    set contactDX [expr {13.9 + $extra}]

    for {set column 0} {$column < 4} {incr column} {
        set top [expr {$firstX + $pitchX * $column}]
        set bottom [expr {$top + $contactDX}]
        rect metal4 [expr {$top - 0.26}] 109.4 [expr {$top + 0.26}] 110.7
        rect metal4 [expr {$bottom - 0.26}] 1.7 [expr {$bottom + 0.26}] 3.3
        via3 $bottom 2.1
    }
    rect metal4 0 110.2 [expr {$top + 0.26}] 111.2
    rect metal3 [expr {$laneX(sdn) - 0.3}] 1.7 [expr {$bottom + 0.3}] 2.5
    via2 $laneX(sdn) 2.1
    rect metal2 [expr {$laneX(sdn) - 0.16}] 1.9 [expr {$laneX(sdn) + 0.16}] 3.06
    via1 $laneX(sdn) 2.9 v h

    # upper MIM units
    # Each unit sits on the lower unit's vout plate, widened to enclose it.
    # The metal5 top plates are one sheet on sup, reached by a via stack on
    # the sup lane, right of the array.
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$firstX + $pitchX * $column}]
        for {set unit 0} {$unit < 4} {incr unit} {
            set y [expr {$firstY + $pitchY * $unit}]
            centred metal4  $x $y [expr {$coupleSide / 2.0 + 0.14}] [expr {$coupleSide / 2.0 + 0.14}]
            centred mimcap2 $x $y [expr {$coupleSide / 2.0}] [expr {$coupleSide / 2.0}]
            centred mim2cc  $x $y [expr {$coupleSide / 2.0 - 0.2}] [expr {$coupleSide / 2.0 - 0.2}]
        }
    }
    set sheetRight [expr {$x + $contactDX + 1.05}]
    set sheetTop   [expr {$firstY + 3 * $pitchY + $coupleSide / 2.0}]
    rect metal5 [expr {$firstX - $coupleSide / 2.0}] [expr {$firstY - $coupleSide / 2.0}] $sheetRight $sheetTop

    set supX $laneX(sup)
    set supY 88.0
    via1 $supX $supY v h
    via2 $supX $supY
    via3 $supX $supY
    centred metal4 $supX $supY 0.6 0.6
    centred via4   $supX $supY 0.59 0.59
    rect metal5 [expr {$sheetRight - 1.0}] [expr {$supY - 0.85}] [expr {$supX + 0.85}] [expr {$supY + 0.85}]

    # delay capacitor, relaxc on top, bottom plates on the gnd rail
    set relaxX 123.5
    set relaxY 37.6
    place ffwd_relax xc2 $relaxX $relaxY

    set top [expr {$relaxX - 0.73}]
    set relaxStack 74.0
    rect metal4 [expr {$top - 0.26}] 72.7 [expr {$top + 0.26}] [expr {$relaxStack + 0.25}]
    via3 $top $relaxStack
    via2 $top $relaxStack
    via1 $top $relaxStack v h
    upright metal1 $top $relaxStack $trackY(bC,relaxc) 0.15 0.16
    tap bC relaxc $top

    set bottom [expr {$relaxX + 8.67}]
    rect metal4 [expr {$bottom - 0.26}] 0.75 [expr {$bottom + 0.26}] 2.5
    via3 $bottom 1.0
    via2 $bottom 1.0
    via1 $bottom 1.0 v h

    # --------------------------------------------------------------------------
    # Lanes, tracks and rails
    # --------------------------------------------------------------------------

    set laneEnd(vin)  114.0
    set laneEnd(gnd)  1.0
    set laneEnd(sdn)  2.9
    set laneEnd(enhb) 30.0
    set laneEnd(enh)  32.0
    set laneEnd(dn)   79.5
    set laneEnd(upb)  84.0

    foreach key [array names trackX] {
        lassign [split $key ,] channel net
        if {[info exists laneX($net)]} {
            tap $channel $net $laneX($net)
            lappend laneY($net) $trackY($key)
        }
    }
    foreach net [array names laneY] {
        set ys $laneY($net)
        if {[info exists laneEnd($net)]} {
            lappend ys $laneEnd($net)
        }
        set ys [lsort -real $ys]
        rect metal1 [expr {$laneX($net) - 0.15}] [expr {[lindex $ys 0] - 0.16}] \
            [expr {$laneX($net) + 0.15}] [expr {[lindex $ys end] + 0.16}]
    }

    # ib and uv stay in one channel each, so their tracks run to the edge
    lappend trackX(tA,ib) 0.2
    lappend trackX(tB,uv) 0.2

    foreach key [array names trackX] {
        set xs [lsort -real $trackX($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$trackY($key) - 0.16}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$trackY($key) + 0.16}]
    }

    rect metal1 0 0 $width 2.0
    rect metal1 0 [expr {$height - 2.0}] $width $height

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    caption gnd  metal1 0 0 $width 2.0
    caption vin  metal1 0 [expr {$height - 2.0}] $width $height
    caption vout metal4 0 110.2 1.0 111.2

    foreach {net y} [list ib $trackY(tA,ib) uv $trackY(tB,uv)] {
        pin $net metal2 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
    }
    foreach net {enhb enh} {
        set y $laneEnd($net)
        via1 $laneX($net) $y v h
        rect metal2 0 [expr {$y - 0.4}] [expr {$laneX($net) + 0.15}] [expr {$y + 0.4}]
        pin $net metal2 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
    }
    foreach net {dn upb} {
        set y $laneEnd($net)
        via1 $laneX($net) $y v h
        rect metal2 [expr {$laneX($net) - 0.15}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]
        pin $net metal2 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]
    }

    # --------------------------------------------------------------------------
    # Save
    # --------------------------------------------------------------------------

    finish ffwd
}
