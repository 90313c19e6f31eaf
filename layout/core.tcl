# ------------------------------------------------------------------------------
# core.tcl  places and wires ffwd, ea and driver into core
# ------------------------------------------------------------------------------

# The blocks sit left to right on a common gnd rail: ffwd, ea, a routing
# channel and the driver. The feed-forward outputs cross above ea on metal2,
# every net in the channel runs upright on metal3, and the error amplifier's
# output climbs the channel on metal2 so that it crosses the metal3 jogs into
# the driver. Metal3 and metal4 stay off ea and ffwd, whose MIM arrays use them.

namespace eval core_layout {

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

    proc via2 {x y} {
        centred metal2 $x $y 0.2 0.2
        centred metal3 $x $y 0.25 0.25
        centred via2   $x $y 0.14 0.14
    }

    # upright metal3 wire and level metal2 wire, 0.5 um wide
    proc up3 {x y1 y2} {
        rect metal3 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
    }

    proc up2 {x y1 y2} {
        rect metal2 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
    }

    proc level2 {y x1 x2} {
        rect metal2 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.25}]
    }

    proc level3 {y x1 x2} {
        rect metal3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.25}]
    }

    # port label on a square of the given metal, drawn in the top cell
    proc pin {name layer x y index} {
        centred $layer $x $y 0.4 0.4
        label $name c $layer
        port make $index
    }

    proc place {cell instance x y} {
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $y]
        identify $instance
    }

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------

    # The blocks are read back from their own GDS, drawn each in a Magic of its
    # own. Drawn in one session with the core, the xhigh_po segments of ea lost
    # their urpm layer in the core's GDS and extracted as generic poly.
    set outdir build/layout
    gds readonly true
    foreach block {ffwd ea driver} {
        gds read $outdir/$block.gds
    }

    load core
    select top cell
    select area
    delete

    set ffwdX    0.0
    set eaX      138.0
    set eaRight  226.0
    set driverX  242.0
    set driverW  38.8
    set vinY     114.0
    set topY     121.0

    place ffwd   xffwd   $ffwdX   0
    place ea     xea     $eaX     0
    place driver xdriver $driverX 0

    # channel lanes, left to right
    set lane(vfb)   227.5
    set lane(vref)  229.0
    set lane(iea)   230.5
    set lane(idrv)  232.0
    set lane(dn)    233.5
    set lane(limb)  235.0
    set lane(enh)   236.5
    set lane(upb)   238.0
    set lane(eaout) 239.5

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------

    # gnd rails meet across the gaps
    rect metal1 134.0 0 $eaX 2.0
    rect metal1 $eaRight 0 $driverX 2.0

    # vin: the ffwd rail runs on over the whole core, and ea and the driver
    # climb to it on metal1 straps
    set right [expr {$driverX + $driverW}]
    rect metal1 134.0 [expr {$vinY - 1.0}] $right [expr {$vinY + 1.0}]
    foreach x {150.0 180.0 210.0} {
        rect metal1 [expr {$x - 1.0}] 74.0 [expr {$x + 1.0}] $vinY
    }
    foreach x {250.0 270.0} {
        rect metal1 [expr {$x - 1.0}] 75.4 [expr {$x + 1.0}] $vinY
    }

    # --------------------------------------------------------------------------
    # Error amplifier pads, from the top edge down the channel
    # --------------------------------------------------------------------------

    foreach {net padY} {vfb 33.0 vref 29.0 iea 21.0} {
        up3 $lane($net) $padY $topY
        via2 $lane($net) $padY
        level2 $padY [expr {$eaRight - 0.5}] $lane($net)
    }

    # --------------------------------------------------------------------------
    # Driver pads
    # --------------------------------------------------------------------------

    # from the top edge
    foreach {net padY} {idrv 24.775 enh 32.2} {
        up3 $lane($net) $padY $topY
        level3 $padY $lane($net) [expr {$driverX + 0.5}]
    }

    # from the feed-forward outputs, above ea on metal2
    foreach {net padY busY} {dn 27.0 82.0 upb 34.6 84.0 limb 31.0 86.0} {
        level2 $busY 133.5 $lane($net)
        via2 $lane($net) $busY
        up3 $lane($net) $padY $busY
        level3 $padY $lane($net) [expr {$driverX + 0.5}]
    }

    # error amplifier output, on metal2 until its last jog
    level2 25.0 [expr {$eaRight - 0.5}] $lane(eaout)
    up2 $lane(eaout) 25.0 33.4
    via2 $lane(eaout) 33.4
    level3 33.4 $lane(eaout) [expr {$driverX + 0.5}]

    # --------------------------------------------------------------------------
    # Enable to the feed-forward block, over its top
    # --------------------------------------------------------------------------

    set enhX -2.0
    set enhTop 118.5
    level2 77.0 $enhX 0.5
    via2 $enhX 77.0
    up3 $enhX 77.0 $enhTop
    via2 $enhX $enhTop
    level2 $enhTop $enhX $lane(enh)
    via2 $lane(enh) $enhTop

    # --------------------------------------------------------------------------
    # Ports, in the order of the subcircuit
    # --------------------------------------------------------------------------

    pin vin   metal1 [expr {$right - 1.0}] $vinY 1
    pin gnd   metal1 [expr {$right - 1.0}] 1.0 2
    pin vout  metal4 0.5 110.7 3
    pin vref  metal3 $lane(vref) $topY 4
    pin vfb   metal3 $lane(vfb) $topY 5
    pin enh   metal3 $lane(enh) $topY 6
    pin enhb  metal2 0.5 75.0 7
    pin uv    metal2 0.5 39.9 8
    pin iea   metal3 $lane(iea) $topY 9
    pin iffwd metal2 0.5 17.9 10
    pin idrv  metal3 $lane(idrv) $topY 11
    pin gate  metal3 [expr {$driverX + 38.05}] 11.3 12

    # --------------------------------------------------------------------------
    # Save
    # --------------------------------------------------------------------------

    select clear
    cellname filepath core $outdir
    save core
    gds write $outdir/core.gds
}
