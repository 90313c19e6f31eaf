# ------------------------------------------------------------------------------
# core.tcl  places and wires ffwd, ea, driver and limit into core
# ------------------------------------------------------------------------------

# The blocks sit left to right on a common gnd rail: ffwd, ea, a routing
# channel and the driver. The limit block sits above the right end of ea,
# under the vin rail.
# The feed-forward outputs cross between ea and the limit block on metal2,
# every net in the channel runs upright on metal3, and the error amplifier's
# output climbs the channel on metal2 so that it crosses the metal3 jogs into
# the driver. Metal3 and metal4 stay off ea and ffwd, whose MIM arrays use them.
# The space above the driver is left free.

source [file join [file dirname [info script]] lib.tcl]

namespace eval core_layout {

    namespace path ::lay

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------

    # The blocks are read back from their own GDS, drawn each in a Magic of its
    # own. Drawn in one session with the core, the xhigh_po resistors of ea lost
    # their urpm layer in the core's GDS and extracted as generic poly.
    gds readonly true
    foreach block {ffwd ea driver limit} {
        gds read $lay::outdir/$block.gds
    }

    begin core

    set ffwdX    0.0
    set eaX      138.0
    set eaRight  276.0
    set limitX   188.0
    set driverX  292.0
    set driverW  38.8
    set driverH  95.1
    set limitY   86.0
    set vinY     114.0
    set topY     121.0

    place ffwd   xffwd   $ffwdX   0
    place ea     xea     $eaX     0
    place driver xdriver $driverX 0
    place limit  xlimit  $limitX  $limitY

    # channel lanes, left to right
    set lane(vfb)   277.5
    set lane(vref)  279.0
    set lane(iea)   280.5
    set lane(idrv)  282.0
    set lane(dn)    283.5
    set lane(plim)  285.0
    set lane(enh)   286.5
    set lane(upb)   288.0
    set lane(eaout) 289.5
    set lane(gnd)   291.0

    # ssen comes down the dn lane's x from the top edge, above the end of dn
    set lane(ssen)  283.5

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------

    # gnd rails meet across the gaps
    rect metal1 134.0 0 $eaX 2.0
    rect metal1 $eaRight 0 $driverX 2.0

    # gnd up the channel's last lane on metal2 to the limit block's rail
    upright metal2 $lane(gnd) 0.5 [expr {$limitY + 1.0}]
    rect via1 [expr {$lane(gnd) - 0.2}] 0.3 [expr {$lane(gnd) + 0.2}] 1.7
    rect metal2 [expr {$eaRight - 0.5}] $limitY [expr {$lane(gnd) + 0.25}] [expr {$limitY + 2.0}]

    # vin: the ffwd rail runs on over the whole core and the limit block. ea
    # climbs to it on metal1 straps at both ends, past the limit block, and the
    # driver on straps of its own.
    set right [expr {$driverX + $driverW}]
    rect metal1 134.0 [expr {$vinY - 1.0}] $right [expr {$vinY + 1.0}]
    rect metal1 135.0 74.0 137.0 $vinY
    rect metal1 135.0 74.0 $eaX 76.0
    rect metal1 $eaRight 74.0 [expr {$eaRight + 1.0}] $vinY
    foreach x {8.0 28.0} {
        rect metal1 [expr {$driverX + $x - 1.0}] [expr {$driverH - 2.0}] [expr {$driverX + $x + 1.0}] $vinY
    }

    # --------------------------------------------------------------------------
    # Error amplifier pads, from the top edge down the channel
    # --------------------------------------------------------------------------

    foreach {net padY} {vfb 33.0 vref 29.0 iea 21.0} {
        upright metal3 $lane($net) $padY $topY
        via2 $lane($net) $padY
        level metal2 $padY [expr {$eaRight - 0.5}] $lane($net)
    }

    # --------------------------------------------------------------------------
    # Driver pads
    # --------------------------------------------------------------------------

    # from the top edge
    foreach {net padY} {idrv 24.775 enh 32.2} {
        upright metal3 $lane($net) $padY $topY
        level metal3 $padY $lane($net) [expr {$driverX + 0.5}]
    }

    # from the feed-forward outputs, above ea on metal2
    foreach {net padY busY} {dn 27.0 82.0 upb 34.6 84.0} {
        level metal2 $busY 133.5 $lane($net)
        via2 $lane($net) $busY
        upright metal3 $lane($net) $padY $busY
        level metal3 $padY $lane($net) [expr {$driverX + 0.5}]
    }

    # demand nets from the driver's top left to the feed-forward block, over ea
    # below the boost buses, on metal3 only across the channel's gnd lane
    foreach {net busY} {dem 78.5 recent 80.0} {
        level metal2 $busY 133.5 $lane(eaout)
        via2 $lane(eaout) $busY
        level metal3 $busY $lane(eaout) [expr {$driverX + 0.5}]
    }

    # error amplifier output, on metal2 until its last jog
    level metal2 25.0 [expr {$eaRight - 0.5}] $lane(eaout)
    upright metal2 $lane(eaout) 25.0 33.4
    via2 $lane(eaout) 33.4
    level metal3 33.4 $lane(eaout) [expr {$driverX + 0.5}]

    # --------------------------------------------------------------------------
    # Limit block pads
    # --------------------------------------------------------------------------

    # from the channel lanes
    foreach {net padY} {vref 93.3 idrv 92.3 enh 95.3} {
        level metal2 $padY [expr {$eaRight - 0.5}] $lane($net)
        via2 $lane($net) $padY
    }

    # plim down to the driver, ssen up to the top edge
    level metal2 91.3 [expr {$eaRight - 0.5}] $lane(plim)
    via2 $lane(plim) 91.3
    upright metal3 $lane(plim) 31.0 91.3
    level metal3 31.0 $lane(plim) [expr {$driverX + 0.5}]

    level metal2 94.3 [expr {$eaRight - 0.5}] $lane(ssen)
    via2 $lane(ssen) 94.3
    upright metal3 $lane(ssen) 94.3 $topY

    # --------------------------------------------------------------------------
    # Enable to the feed-forward block, over its top
    # --------------------------------------------------------------------------

    set enhX -2.0
    set enhTop 118.5
    level metal2 77.0 $enhX 0.5
    via2 $enhX 77.0
    upright metal3 $enhX 77.0 $enhTop
    via2 $enhX $enhTop
    level metal2 $enhTop $enhX $lane(enh)
    via2 $lane(enh) $enhTop

    # --------------------------------------------------------------------------
    # Ports, in the order of the subcircuit
    # --------------------------------------------------------------------------

    set index 0
    foreach {net layer x y} [list \
        vin   metal1 [expr {$right - 1.0}]      $vinY \
        gnd   metal1 [expr {$right - 1.0}]      1.0   \
        vout  metal4 0.5                        110.7 \
        vref  metal3 $lane(vref)                $topY \
        vfb   metal3 $lane(vfb)                 $topY \
        enh   metal3 $lane(enh)                 $topY \
        enhb  metal2 0.5                        75.0  \
        uv    metal2 0.5                        39.9  \
        iea   metal3 $lane(iea)                 $topY \
        iffwd metal2 0.5                        17.9  \
        idrv  metal3 $lane(idrv)                $topY \
        gate  metal3 [expr {$driverX + 38.05}]  11.3  \
        ssen  metal3 $lane(ssen)                $topY ] {
        pin $net $layer [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] [incr index]
    }

    # --------------------------------------------------------------------------
    # Save
    # --------------------------------------------------------------------------

    finish core
}
