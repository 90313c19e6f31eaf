# ------------------------------------------------------------------------------
# ffwd.tcl  feed-forward sensor layout from the kit's generators
# ------------------------------------------------------------------------------

# Coordinates are in um with the cell origin at the lower left. Rows from the
# bottom: gnd rail, NMOS bias, NMOS logic, the sense device in its own well
# beside the PMOS logic, NMOS mirror copies and detectors, PMOS reference
# fingers under the vin rail. Every row has a channel of metal2 tracks below it
# for sources and drains and one above it for gates, reached by metal1 risers.
# Nets that leave a channel climb on metal1 lanes at the left edge, except the
# high-impedance comparison and detector nets, which stay local to the fingers
# that drive them. The coupling and delay MIM arrays sit over everything on
# metal3 to metal5, so no signal is routed on metal3 under them.

source [file join [file dirname [info script]] lib.tcl]

namespace eval ffwd_layout {

    namespace path ::lay

    variable trackX
    variable trackY
    variable laneX
    variable trackLayer

    # --------------------------------------------------------------------------
    # Rows and channels
    # --------------------------------------------------------------------------

    # connection at x on the track of net in a channel
    proc tap {channel net x} {
        variable trackX
        variable trackY
        variable trackLayer
        lappend trackX($channel,$net) $x
        if {![info exists trackLayer($channel,$net)]} {
            via1 $x $trackY($channel,$net) v h
        }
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
    # cell, gap before it, the nets of its strips, its gate net and, if its
    # gate bar is joined in the row instead, 0 for no gate riser. Strips on
    # the ring's net are tied to the ring, and on the rail net run down to it.
    proc row {devices left top below above ringNet ringBottom {railNet {}}} {
        variable trackY
        set x $left
        foreach entry $devices {
            lassign $entry inst cell gap strips gateNet riser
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
            if {$riser ne "0"} {
                gate $inst $above $gateNet
            }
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

    # metal1 at gate bar height from x1 to x2
    proc jumper {inst x1 x2} {
        namespace upvar ::lay dev dev
        rect metal1 $x1 $dev($inst,bar1) $x2 $dev($inst,bar2)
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

    # --------------------------------------------------------------------------
    # Cell and devices
    # --------------------------------------------------------------------------

    begin ffwd
    namespace upvar ::lay dev dev

    # The wider end spacing keeps the bottom plate strips of the lower array
    # 1.34 um from the upper capacitor (cap2m.11).
    set coupleEnd 1.45

    transistor ffwd_n1        n 1 0.5 1
    transistor ffwd_n2        n 2 0.5 1
    transistor ffwd_nlong     n 1 4   1
    transistor ffwd_nbias     n 2 4   1
    transistor ffwd_nmirror   n 5 8   2
    transistor ffwd_ncasc     n 4 0.5 2
    transistor ffwd_nclamp    n 4 6   1
    transistor ffwd_ndetect   n 4 6   2
    transistor ffwd_p1        p 1 0.5 1
    transistor ffwd_p2        p 2 0.5 1
    transistor ffwd_plong     p 1 4   1
    transistor ffwd_pweak     p 1 8   1
    transistor ffwd_pslow     p 1 16  1
    transistor ffwd_precharge p 2 1   5
    transistor ffwd_sense     p 2 1   10
    generate ffwd_ref    sky130_fd_pr__pfet_g5v0d10v5 w 2 l 16 guard 0 topc 1 botc 0
    generate ffwd_couple sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 4 ny 4 end_spacing $coupleEnd
    generate ffwd_relax  sky130_fd_pr__cap_mim_m3_1 w 16 l 16 nx 1 ny 4

    load ffwd

    # --------------------------------------------------------------------------
    # Outline and channels
    # --------------------------------------------------------------------------

    set width  134.0
    set height 115.0
    set rowLeft 16.5

    set mirrorTop 15.71
    set logicTop  34.11
    set pmosTop   57.31

    set bandRing 74.3
    set bandTop  80.51

    # The comparison and detector nets get empty tracks beside them to keep
    # their coupling down. recent takes the first track of t2, which keeps the
    # uv pad at y 39.9, where the core reaches it.
    channel b1 4.0  {pref sen}
    channel t1 17.9 {ib enhb}
    channel b2 21.0 {gnd dna dns dem dn upb ups upr uvl trkb trk clr clr2 arm relaxc limb upn}
    channel t2 36.3 {recent enhb dip arm dna upa uv trk trkb uvl enh relaxc}
    channel b3 43.8 {vin pref dip dna dn upb arm trkb trk uvs uvl rlxs relaxc limb sen sense preq prer}
    channel t3 59.6 {enh dnx dip arm dna upa trk trkb pref enhb relaxc gnd}
    channel b4 67.0 {gnd dip clr2 xdnc clr3 xdn clr4 dnx - upa - xup}
    channel t4 82.5 {sense ib enhb upn relaxc}
    channel p  90.6 {sen - dnx - - xup pref}

    # Under the groups of XM52, XM8 and XM10 only their own strips come down
    # this far, so their tracks are metal1, which is further from the MIM plate.
    # The three groups do not overlap and share one track height.
    foreach net {upa xdn xup} {
        set trackY(p,$net) $trackY(p,xup)
        set trackLayer(p,$net) metal1
    }

    # upn and prer, and gnd and recent, are far apart in x and share a track
    set trackY(b3,upn)    $trackY(b3,prer)
    set trackY(t3,recent) $trackY(t3,gnd)

    # left lanes, port nets outermost
    set index 0
    foreach net {enhb enh pref sense ib clr2 upn sen gnd dip dna arm uvl trkb trk relaxc vin} {
        set laneX($net) [expr {2.5 + 0.6 * $index}]
        incr index
    }
    # right lanes, to and from the driver
    set laneX(recent) 131.0
    set laneX(dem)    131.6
    set laneX(dn)     132.2
    set laneX(upb)    132.8
    set laneX(limb)   133.4

    # --------------------------------------------------------------------------
    # NMOS bias
    # --------------------------------------------------------------------------

    set mirrorRing 9.5
    set mirrorRight [row {
        {xmb1 ffwd_nbias   0   {gnd ib}             ib}
        {xmb3 ffwd_nbias   1.0 {gnd pref}           ib}
        {xm3  ffwd_n1      1.2 {gnd sen}            enhb}
    } $rowLeft $mirrorTop b1 t1 gnd $mirrorRing gnd]
    ring [expr {$rowLeft - 1.21}] $mirrorRing [expr {$mirrorRight + 1.21}] [expr {$mirrorTop + 1.45}] \
        mvpsubdiff mvpsubdiffcont

    # --------------------------------------------------------------------------
    # NMOS logic
    # --------------------------------------------------------------------------

    set logicRing 30.9
    set logicRight [row {
        {xm13 ffwd_n1    0   {dna dns}     dip}
        {xm14 ffwd_n1    1.2 {dns dem}     arm}
        {xm16 ffwd_n1    1.2 {dn gnd}      dna}
        {xm23 ffwd_n1    1.2 {uvl gnd}     uv}
        {xm27 ffwd_nlong 1.2 {trkb gnd}    trk}
        {xm21 ffwd_n2    1.74 {upb ups}    upa}
        {xm60 ffwd_n1    1.2 {upn gnd}     upa}
        {xm22 ffwd_n2    1.2 {ups upr}     arm}
        {xm63 ffwd_n2    1.2 {upr gnd}     recent}
        {xm29 ffwd_nlong 1.2 {trk gnd}     trkb}
        {xm30 ffwd_n2    1.2 {trkb gnd}    enhb}
        {xm56 ffwd_n2    1.2 {trkb gnd}    uv}
        {xm31 ffwd_n2    1.2 {trk clr}     uvl}
        {xm32 ffwd_n2    1.2 {clr clr2}    enh}
        {xm34 ffwd_n1    1.2 {arm gnd}     trk}
        {xm39 ffwd_n1    1.2 {relaxc gnd}  uv}
        {xm40 ffwd_n1    1.2 {relaxc gnd}  enhb}
        {xm44 ffwd_n1    1.2 {limb gnd}    relaxc}
    } $rowLeft $logicTop b2 t2 gnd $logicRing]
    ring [expr {$rowLeft - 1.21}] $logicRing [expr {$logicRight + 1.21}] [expr {$logicTop + 1.45}] \
        mvpsubdiff mvpsubdiffcont

    # --------------------------------------------------------------------------
    # PMOS logic and sense device
    # --------------------------------------------------------------------------

    # XM5 has its body on its own source, so its well and ring are on sen and
    # are kept 2.5 um clear of the vin well. The gap between the wells carries
    # the upa riser.
    set pmosRing 54.1
    set pmosRingTop [expr {$pmosTop + 1.5}]
    set senseRight [row {
        {xm5 ffwd_sense 0 {sen sense sen sense sen sense sen sense sen sense sen} gnd}
    } $rowLeft $pmosTop b3 t3 sen $pmosRing]
    set senseRingRight [expr {$senseRight + 1.21}]
    ring [expr {$rowLeft - 1.21}] $pmosRing $senseRingRight $pmosRingTop mvnsubdiff mvnsubdiffcont
    rect nwell [expr {$rowLeft - 1.54}] [expr {$pmosRing - 0.33}] [expr {$senseRingRight + 0.33}] [expr {$pmosRingTop + 0.33}]

    # The vin row is spaced closer than the other rows, so that it ends clear
    # of the delay capacitor. XM62 sits at its right end, nearest the recent
    # lane, because t3 has a free track only there.
    set pmosLeft [expr {$senseRingRight + 0.33 + 2.5 + 0.33 + 1.21}]
    set pmosRight [row {
        {xm19 ffwd_p1    0    {upb vin}     upa}
        {xm59 ffwd_p1    0.75 {upn vin}     upa}
        {xmb5 ffwd_p1    0.75 {pref vin}    enh}
        {xm11 ffwd_p1    0.75 {dna vin}     dip}
        {xm12 ffwd_p1    0.75 {dna vin}     arm}
        {xm61 ffwd_plong 0.75 {dna vin}     pref}
        {xm15 ffwd_p2    0.75 {dn vin}      dna}
        {xm20 ffwd_p1    0.75 {upb vin}     arm}
        {xm33 ffwd_p1    0.75 {arm vin}     trk}
        {xm26 ffwd_plong 0.75 {trkb vin}    trk}
        {xm28 ffwd_plong 0.75 {trk vin}     trkb}
        {xm25 ffwd_pweak 0.75 {uvs vin}     pref}
        {xm24 ffwd_p1    0.75 {uvl uvs}     enhb}
        {xm41 ffwd_pslow 0.75 {rlxs vin}    pref}
        {xm42 ffwd_p1    0.75 {relaxc rlxs} enhb}
        {xm43 ffwd_p1    0.75 {limb vin}    relaxc}
        {xm53 ffwd_precharge 0.75 {preq vin preq vin preq vin} pref}
        {xm54 ffwd_p2    0.75 {preq prer}   arm}
        {xm55 ffwd_p2    0.75 {prer sen}    dnx}
        {xm45 ffwd_p1    0.75 {dip vin}     dnx}
        {xm62 ffwd_p1    0.75 {upb vin}     recent}
    } $pmosLeft $pmosTop b3 t3 vin $pmosRing]
    set pmosRingRight [expr {$pmosRight + 1.21}]
    ring [expr {$pmosLeft - 1.21}] $pmosRing $pmosRingRight $pmosRingTop mvnsubdiff mvnsubdiffcont
    rect nwell [expr {$pmosLeft - 1.54}] [expr {$pmosRing - 0.33}] [expr {$pmosRingRight + 0.33}] [expr {$pmosRingTop + 0.33}]

    # --------------------------------------------------------------------------
    # NMOS detectors
    # --------------------------------------------------------------------------

    # The mirror copies, cascode, clamp and detectors sit in the band under
    # the reference fingers that feed them. XM9, XM6 and XM7 stay side by
    # side in one orientation.
    set bandRight [row {
        {xm51 ffwd_n1      0   {upa gnd}         enhb}
        {xm49 ffwd_ndetect 1.2 {gnd upa gnd}     xup   0}
        {xm48 ffwd_nclamp  1.2 {gnd xup}         xup   0}
        {xm9  ffwd_nmirror 1.2 {gnd xup gnd}     sense}
        {xm6  ffwd_nmirror 1.0 {gnd sense gnd}   sense}
        {xm7  ffwd_nmirror 1.0 {gnd xdnc gnd}    sense}
        {xm7c ffwd_ncasc   1.2 {xdnc xdn xdnc}   ib}
        {xm37 ffwd_n1      1.2 {xdn gnd}         enhb}
        {xm17 ffwd_n2      1.2 {gnd dnx}         xdn   0}
        {xm50 ffwd_n1      1.2 {gnd dnx}         enhb}
        {xm46 ffwd_n1      1.2 {dip gnd}         dnx   0}
        {xm47 ffwd_n2      1.2 {clr2 clr3}       dnx   0}
        {xm58 ffwd_n2      1.2 {clr3 clr4}       upn}
        {xm73 ffwd_n2      1.2 {clr4 gnd}        relaxc}
    } $rowLeft $bandTop b4 t4 gnd $bandRing]
    ring [expr {$rowLeft - 1.21}] $bandRing [expr {$bandRight + 1.21}] [expr {$bandTop + 1.45}] \
        mvpsubdiff mvpsubdiffcont

    # risers of the comparison and detector nets
    # Each one sits in a gap of the band row and, in the reference channel,
    # clear of the finger strips. The gates on these nets are joined to the
    # risers at bar height, so none of them has a track above the row. XM21
    # sits under the gap between the wells.
    link upa  18.0   {p b4}
    link upa  $dev(xm21,centre) {b4 t3 t2}
    link xup  40.2   {p b4}
    link xdn  99.0   {p b4}
    link dnx  103.65 {p b4 t3}
    jumper xm49 $dev(xm49,centre) 40.33
    jumper xm17 98.87 $dev(xm17,centre)
    jumper xm46 103.52 $dev(xm47,centre)

    # --------------------------------------------------------------------------
    # PMOS reference fingers
    # --------------------------------------------------------------------------

    # 36 single fingers turned upright, so that the 16 um gates share one row
    # in one orientation. The fingers of XM52 (R), XM10 (U), XM8 (D) and XM18
    # (T) are grouped over the devices they feed, with XMB4 (A) and XMS (S)
    # around and between them. Sources are on top under the vin rail.
    set refOrder {S R R R U U U U U U U U U U A S A S A S A S D D D D D D D T A S A S A S}
    array set refNet {A pref S sen D xdn U xup T dnx R upa}
    set refY 104.1
    set refLeft 17.5
    set refPitch 3.0

    set index 0
    foreach role $refOrder {
        set x [expr {$refLeft + $refPitch * $index}]
        place ffwd_ref ref$index $x $refY 90
        rect metal1 [expr {$x - 1.18}] [expr {$refY + 8.03}] [expr {$x + 0.82}] 113.5
        rect metal1 [expr {$x - 0.295}] [expr {$trackY(p,$refNet($role)) - 0.16}] [expr {$x - 0.065}] [expr {$refY - 8.03}]
        tap p $refNet($role) [expr {$x - 0.18}]
        rect metal1 [expr {$x + 1.025}] [expr {$trackY(p,pref) - 0.16}] [expr {$x + 1.255}] [expr {$refY - 7.9}]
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
    # (vout) are joined by a metal4 strap above the array, bottom plates (sen)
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
    rect metal3 [expr {$laneX(sen) - 0.3}] 1.7 [expr {$bottom + 0.3}] 2.5
    via2 $laneX(sen) 2.1
    rect metal2 [expr {$laneX(sen) - 0.16}] 1.9 [expr {$laneX(sen) + 0.16}] 3.06
    via1 $laneX(sen) 2.9 v h

    # upper MIM units
    # Each unit sits on the lower unit's vout plate, widened to enclose it.
    # The metal5 top plates are one sheet on sen, tied through via4 at the
    # foot of every bottom plate strip.
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$firstX + $pitchX * $column}]
        for {set unit 0} {$unit < 4} {incr unit} {
            set y [expr {$firstY + $pitchY * $unit}]
            centred metal4  $x $y 12.64 12.64
            centred mimcap2 $x $y 12.5  12.5
            centred mim2cc  $x $y 12.3  12.3
        }
        set foot [expr {$x + $contactDX + 0.3}]
        centred metal4 $foot 2.0 0.6 0.6
        centred via4   $foot 2.0 0.59 0.59
    }
    rect metal5 [expr {$firstX - 12.5}] 1.2 [expr {$foot + 0.75}] [expr {$firstY + 3 * $pitchY + 12.5}]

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
    rect metal1 [expr {$top - 0.15}] $trackY(t3,relaxc) [expr {$top + 0.15}] $relaxStack
    tap t3 relaxc $top

    set bottom [expr {$relaxX + 8.67}]
    rect metal4 [expr {$bottom - 0.26}] 0.75 [expr {$bottom + 0.26}] 2.5
    via3 $bottom 1.0
    via2 $bottom 1.0
    via1 $bottom 1.0 v h

    # --------------------------------------------------------------------------
    # Lanes, tracks and rails
    # --------------------------------------------------------------------------

    set laneEnd(vin)    114.0
    set laneEnd(gnd)    1.0
    set laneEnd(sen)    2.9
    set laneEnd(enhb)   75.0
    set laneEnd(enh)    77.0
    set laneEnd(dem)    78.5
    set laneEnd(recent) 80.0
    set laneEnd(dn)     82.0
    set laneEnd(upb)    84.0
    set laneEnd(limb)   86.0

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
    lappend trackX(t1,ib) 0.2
    lappend trackX(t2,uv) 0.2

    foreach key [array names trackX] {
        set xs [lsort -real $trackX($key)]
        set layer metal2
        if {[info exists trackLayer($key)]} {
            set layer $trackLayer($key)
        }
        rect $layer [expr {[lindex $xs 0] - 0.2}] [expr {$trackY($key) - 0.16}] \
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

    foreach {net y} [list ib $trackY(t1,ib) uv $trackY(t2,uv)] {
        pin $net metal2 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
    }
    foreach net {enhb enh} {
        set y $laneEnd($net)
        via1 $laneX($net) $y v h
        rect metal2 0 [expr {$y - 0.4}] [expr {$laneX($net) + 0.15}] [expr {$y + 0.4}]
        pin $net metal2 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
    }
    foreach net {dem recent dn upb limb} {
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
