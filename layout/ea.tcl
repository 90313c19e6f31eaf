# ------------------------------------------------------------------------------
# ea.tcl  error amplifier layout from the kit's generators
# ------------------------------------------------------------------------------

# Coordinates are in um with the cell origin at the lower left. Rows from the
# top: vin rail, folding sources, metal1 tracks, input pair and PMOS cascodes,
# metal1 tracks, the load resistors, NMOS mirrors, gnd rail. The load
# resistors are single bodies and set the width of the cell, whose right end
# holds only them and the port runs. Source and drain strips leave their
# devices on metal2 risers, tracks run on metal1, and the MIM array sits over
# everything on metal3 and metal4.

source [file join [file dirname [info script]] lib.tcl]

namespace eval ea_layout {

    namespace path ::lay

    # strip at x with a via at ys, a riser and a via on the track at yt
    proc drop {x ys yt} {
        via1 $x $ys
        upright metal2 $x $ys $yt 0.15 0.16
        via1 $x $yt h v
    }

    # gate bar at x, yg with a via, a riser and a via on the track at yt
    proc gatedrop {x yg yt} {
        via1 $x $yg h v
        upright metal2 $x $yg $yt 0.15 0.16
        via1 $x $yt h v
    }

    # --------------------------------------------------------------------------
    # Cell and devices
    # --------------------------------------------------------------------------

    begin ea

    # NMOS rows are drawn at 0.1 um more than the ring pitch, their rings
    # overlapping without contacts on the right side. Rings that coincide put
    # the n+ tip implants of neighbours 0.68 um apart, under hvntm.2.
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5

    generate ea_fold    $pfet w 4  l 4   topc 0 botc 1 viagt 100
    generate ea_casc    $pfet w 8  l 1   topc 0 botc 1 viagt 100
    generate ea_level   $pfet w 10 l 0.5 topc 0 botc 1 viagt 100
    generate ea_pcdiode $pfet w 1  l 10  topc 0 botc 1 viagt 100
    generate ea_pair    $nfet w 15 l 2   topc 0 botc 1 viagb 100 grc 0
    generate ea_bias    $nfet w 2  l 4   topc 1 botc 0 viagb 100 grc 0
    generate ea_bias2   $nfet w 2  l 4   nf 2 topc 1 botc 0 viagb 100 grc 0
    generate ea_mirror  $nfet w 8  l 4   topc 1 botc 0 viagb 100 grc 0
    generate ea_tail    $nfet w 8  l 4   nf 2 topc 1 botc 0 viagb 100 grc 0
    generate ea_load    sky130_fd_pr__res_xhigh_po_0p35 l 60 grc 0
    generate ea_lag     sky130_fd_pr__res_xhigh_po_0p35 l 130 viagr 100
    generate ea_cap     sky130_fd_pr__cap_mim_m3_1 w 16 l 16 nx 4 ny 4

    load ea

    # --------------------------------------------------------------------------
    # Outline, rails and tracks
    # --------------------------------------------------------------------------

    set width  138.0
    set height 76.0

    pin gnd metal1 0 0 $width 2.0 2
    pin vin metal1 0 [expr {$height - 2.0}] $width $height 1

    # metal1 tracks: height, left and right end
    foreach {net y x1 x2} {
        fold1     65.0   7.835  79.625
        fold2     64.0  11.565  73.995
        pb        63.0  38.900  45.845
        vin       62.0   2.145  80.965
        vfb       28.0   6.690  83.000
        vref      27.0  10.420  84.000
        tail      26.0   5.545  31.655
        mir       25.0  16.125  42.535
        out       24.0  21.855  85.000
        pc        23.0  40.565  65.825
        lev       22.0  46.295  80.065
        ib        21.0   3.000  86.000
        pb_lower  20.0  34.835  38.900
    } {
        set track_y($net) $y
        level metal1 $y $x1 $x2 0.15 0.2
    }

    # --------------------------------------------------------------------------
    # Folding sources and reference diode
    # --------------------------------------------------------------------------

    # XM4 units (A) and XM5 units (B) alternate about the diode XMB3 (M), with
    # a shorted dummy (D) at each end. Sources are the left strips.
    set fold_y     69.5
    set fold_order {D A B A B A B M B A B A B A D}
    array set fold_net {A fold1 B fold2 M pb}

    set gate_y1 [expr {$fold_y - 2.255}]
    set gate_y2 [expr {$fold_y - 2.025}]
    set strip_y1 [expr {$fold_y - 1.82}]
    set strip_y2 [expr {$fold_y + 2.18}]
    set ring_y [expr {$fold_y + 2.72}]

    set index 0
    foreach role $fold_order {
        set x [expr {4.29 + 5.63 * $index}]
        place ea_fold fold$index $x $fold_y
        set source [expr {$x - 2.145}]
        set drain  [expr {$x + 2.145}]
        rect metal1 [expr {$source - 0.115}] [expr {$strip_y2 - 0.1}] [expr {$source + 0.115}] [expr {$ring_y + 0.1}]
        switch $role {
            D {
                rect metal1 [expr {$drain - 0.115}] [expr {$strip_y2 - 0.1}] [expr {$drain + 0.115}] [expr {$ring_y + 0.1}]
                rect metal1 [expr {$x - 2.26}] $gate_y1 [expr {$x + 2.26}] [expr {$strip_y1 + 0.12}]
            }
            M {
                rect metal1 [expr {$drain - 0.245}] $gate_y1 [expr {$drain + 0.13}] [expr {$fold_y - 1.3}]
                drop $drain [expr {$fold_y - 1.5}] $track_y($fold_net($role))
            }
            default {
                drop $drain [expr {$fold_y - 1.5}] $track_y($fold_net($role))
            }
        }
        incr index
    }

    # common gate, the vin sheet over the ring, and the rail down to the tracks
    rect metal1 7.94 $gate_y1 79.46 $gate_y2
    rect metal1 1.5 $ring_y 85.9 [expr {$height - 2.0}]
    foreach x {2.145 80.965} {
        via1 $x [expr {$height - 1.5}]
        upright metal2 $x $track_y(vin) [expr {$height - 1.5}] 0.15 0.16
        via1 $x $track_y(vin) h v
    }

    # --------------------------------------------------------------------------
    # Input pair
    # --------------------------------------------------------------------------

    # XM1 units (A) and XM2 units (B) in a common centroid, shorted dummies (D)
    # at the ends. Sources are the left strips, gates at the bottom.
    set pair_y     38.455
    set pair_order {D A B B A B A A B D}
    array set pair_drain {A fold1 B fold2}
    array set pair_gate  {A vfb B vref}

    set index 0
    foreach role $pair_order {
        set x [expr {2.96 + 3.73 * $index}]
        place ea_pair pair$index $x $pair_y
        if {$role eq "D"} {
            rect metal1 [expr {$x - 1.26}] [expr {$pair_y - 8.425}] [expr {$x + 1.26}] [expr {$pair_y - 7.2}]
        } else {
            drop [expr {$x + 1.145}] [expr {$pair_y + 7.35}] $track_y($pair_drain($role))
            drop [expr {$x - 1.145}] [expr {$pair_y - 7.05}] $track_y(tail)
            gatedrop $x [expr {$pair_y - 7.62}] $track_y($pair_gate($role))
        }
        incr index
    }
    rect metal1 1.17 [expr {$pair_y - 8.425}] 38.32 [expr {$pair_y - 8.195}]

    # --------------------------------------------------------------------------
    # Cascodes, cascode bias diode and output level diode
    # --------------------------------------------------------------------------

    set casc_y 35.31
    place ea_casc xm6 41.89 $casc_y
    place ea_casc xm7 44.52 $casc_y
    rect metal1 40.6 [expr {$casc_y + 4.72}] 45.81 [expr {$casc_y + 4.95}]
    rect metal1 41.41 [expr {$casc_y - 4.255}] 45.0 [expr {$casc_y - 4.025}]
    drop 41.245 [expr {$casc_y + 3.89}] $track_y(fold1)
    drop 42.535 [expr {$casc_y - 3.51}] $track_y(mir)
    drop 43.875 [expr {$casc_y + 3.89}] $track_y(fold2)
    drop 45.165 [expr {$casc_y - 3.51}] $track_y(out)
    gatedrop 43.2 [expr {$casc_y - 4.14}] $track_y(pc)
    gatedrop 44.52 [expr {$casc_y + 4.835}] $track_y(vin)

    set level_y 36.31
    place ea_level xm10 50.35 $level_y
    rect metal1 49.84 [expr {$level_y + 5.1}] 50.07 [expr {$level_y + 5.8}]
    rect metal1 49.84 [expr {$level_y + 5.64}] 50.51 [expr {$level_y + 5.95}]
    rect metal1 50.5 [expr {$level_y - 5.255}] 50.86 [expr {$level_y - 4.7}]
    drop 50.745 [expr {$level_y - 4.31}] $track_y(lev)
    gatedrop 50.35 [expr {$level_y + 5.835}] $track_y(vin)

    set pcdiode_y 31.81
    place ea_pcdiode xmb5 60.68 $pcdiode_y
    rect metal1 55.42 [expr {$pcdiode_y + 0.6}] 55.65 [expr {$pcdiode_y + 1.3}]
    rect metal1 65.5 [expr {$pcdiode_y - 0.755}] 65.94 [expr {$pcdiode_y - 0.2}]
    drop 65.825 [expr {$pcdiode_y + 0.29}] $track_y(pc)
    gatedrop 60.68 [expr {$pcdiode_y + 1.335}] $track_y(vin)

    # --------------------------------------------------------------------------
    # Tail source and output mirror
    # --------------------------------------------------------------------------

    # XM8 and XM9 sit side by side in the same orientation, drains on the right.
    set mirror_y 7.955
    place ea_tail   xm3 6.105 $mirror_y
    place ea_mirror xm8 13.98 $mirror_y
    place ea_mirror xm9 19.71 $mirror_y
    foreach x {1.815 10.395 11.835 17.565} {
        rect metal1 [expr {$x - 0.115}] 3.2 [expr {$x + 0.115}] [expr {$mirror_y - 4.05}]
    }
    rect metal1 1.98 [expr {$mirror_y + 4.005}] 10.23 [expr {$mirror_y + 4.235}]
    rect metal1 12.0 [expr {$mirror_y + 4.005}] 21.69 [expr {$mirror_y + 4.235}]
    rect metal1 15.9 [expr {$mirror_y + 3.75}] 16.24 [expr {$mirror_y + 4.235}]
    drop 6.105  [expr {$mirror_y + 3.45}] $track_y(tail)
    drop 16.125 [expr {$mirror_y + 3.45}] $track_y(mir)
    drop 21.855 [expr {$mirror_y + 3.45}] $track_y(out)
    gatedrop 3.0 [expr {$mirror_y + 4.12}] $track_y(ib)
    rect metal1 1.17 2.0 22.5 [expr {$mirror_y - 4.695}]

    # --------------------------------------------------------------------------
    # Bias mirrors
    # --------------------------------------------------------------------------

    set bias_y 4.955
    place ea_bias  xmb1 26.96  $bias_y
    place ea_bias2 xmb2 34.835 $bias_y
    place ea_bias  xmb4 42.71  $bias_y
    place ea_bias  xmb6 48.44  $bias_y
    foreach x {29.105 30.545 39.125 44.855 50.585} {
        rect metal1 [expr {$x - 0.115}] 3.2 [expr {$x + 0.115}] [expr {$bias_y - 1.05}]
    }
    rect metal1 24.98 [expr {$bias_y + 1.005}] 50.42 [expr {$bias_y + 1.235}]
    rect metal1 24.7 [expr {$bias_y + 0.75}] 25.06 [expr {$bias_y + 1.235}]
    drop 24.815 [expr {$bias_y + 0.445}] $track_y(ib)
    drop 34.835 [expr {$bias_y + 0.445}] $track_y(pb_lower)
    drop 40.565 [expr {$bias_y + 0.445}] $track_y(pc)
    drop 46.295 [expr {$bias_y + 0.445}] $track_y(lev)
    rect metal1 24.17 2.0 51.23 [expr {$bias_y - 1.695}]

    # pb climbs to the folding row between the pair and the cascodes
    upright metal2 38.9 $track_y(pb_lower) $track_y(pb) 0.15 0.16
    via1 38.9 $track_y(pb_lower) h v
    via1 38.9 $track_y(pb) h v

    # --------------------------------------------------------------------------
    # Load resistors
    # --------------------------------------------------------------------------

    # XR1 and XR2 are one straight body each, side by side across the cell
    # above the mirrors, XR2 below. A node between drawn segments would hang
    # only on the body model, which can jump onto a spurious branch at
    # thousands of volts within one time step. The rings share their middle
    # side and are tied to gnd along the bottom one.

    # strip origin and pitch, and the generated outline of each body
    set strip_x     1.0
    set strip_y     15.0
    set strip_pitch 1.48
    set load_y      [expr {$strip_y + $strip_pitch}]
    set load_length 65.82
    set lag_length  135.82
    set load_right  [expr {$strip_x + $load_length}]
    set lag_right   [expr {$strip_x + $lag_length}]

    place ea_load xr1 [expr {$strip_x + $load_length / 2.0}] $load_y  90
    place ea_lag  xr2 [expr {$strip_x + $lag_length / 2.0}]  $strip_y 90

    # lag links the left heads
    set lag_x [expr {$strip_x + 1.39}]
    rect metal1 [expr {$lag_x - 0.25}] [expr {$strip_y - 0.25}] [expr {$lag_x + 0.25}] [expr {$load_y + 0.25}]

    # ring tie down to the gnd rail
    rect metal1 99.5 1.0 100.5 [expr {$strip_y - 0.7}]

    # out from the right head of XR1 up to its track
    set out_x [expr {$load_right - 2.3}]
    via1 $out_x $load_y h
    upright metal2 $out_x $load_y $track_y(out) 0.15 0.16
    via1 $out_x $track_y(out) h v

    # --------------------------------------------------------------------------
    # Lag capacitor
    # --------------------------------------------------------------------------

    # 16 units of 16 x 16 um. Each column of the array has its own top and
    # bottom plate stubs, which are joined below it: lev on a metal3 strap,
    # lag on a metal4 strap further down.
    set cap_x 44.0
    set cap_y 38.6
    place ea_cap xc1 $cap_x $cap_y

    rect metal4 [expr {$lag_x - 0.25}] 0.2 72.12 1.0
    foreach x {14.42 33.48 52.54 71.6} {
        rect metal4 $x 0.2 [expr {$x + 0.52}] [expr {$cap_y - 35.1}]
    }
    rect metal3 23.82 2.0 [expr {$lag_right - 2.05}] 2.8
    foreach x {23.82 42.88 61.94 81.0} {
        rect metal4 $x 2.0 [expr {$x + 0.52}] [expr {$cap_y - 35.1}]
        via3 [expr {$x + 0.26}] 2.4
    }

    # lev from the metal3 strap up to its track and to the right head of XR2
    via2 80.065 2.4
    upright metal2 80.065 2.4 $track_y(lev) 0.15 0.16
    via1 80.065 $track_y(lev) h v

    set lev_x [expr {$lag_right - 2.3}]
    via2 $lev_x 2.4
    upright metal2 $lev_x 2.4 $strip_y 0.15 0.16
    via1 $lev_x $strip_y h

    # lag from the link of the left heads down to the metal4 strap
    set link_y [expr {$strip_y + $strip_pitch / 2.0}]
    via1 $lag_x $link_y h v
    upright metal2 $lag_x 0.6 $link_y 0.15 0.16
    via2 $lag_x 0.6
    rect metal3 [expr {$lag_x - 0.25}] 0.35 [expr {$lag_x + 1.25}] 0.85
    via3 [expr {$lag_x + 1.0}] 0.6

    # --------------------------------------------------------------------------
    # Signal ports on the right edge
    # --------------------------------------------------------------------------

    # Each port is a 1 um square at the edge, reached by a narrow metal2 run
    # across the resistors' end of the cell.
    set edge [expr {$width - 1.0}]

    via1 86.0 $track_y(ib) h v
    level metal2 21.0 86.0 $edge 0.15 0.16
    pin ib metal2 $edge 20.5 $width 21.5 5

    via1 85.0 $track_y(out) h v
    upright metal2 85.0 $track_y(out) 25.0 0.15 0.16
    level metal2 25.0 85.0 $edge 0.15 0.16
    pin out metal2 $edge 24.5 $width 25.5 6

    via1 84.0 $track_y(vref) h v
    upright metal2 84.0 $track_y(vref) 29.0 0.15 0.16
    level metal2 29.0 84.0 $edge 0.15 0.16
    pin vref metal2 $edge 28.5 $width 29.5 3

    via1 83.0 $track_y(vfb) h v
    upright metal2 83.0 $track_y(vfb) 33.0 0.15 0.16
    level metal2 33.0 83.0 $edge 0.15 0.16
    pin vfb metal2 $edge 32.5 $width 33.5 4

    # --------------------------------------------------------------------------
    # Save
    # --------------------------------------------------------------------------

    finish ea
}
