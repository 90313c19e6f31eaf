# ------------------------------------------------------------------------------
# lib.tcl  drawing helpers shared by the block scripts
# ------------------------------------------------------------------------------

# Coordinates are in um. A block script sources this file and resolves these
# procedures through its namespace path. The pads of via1 are stretched along
# y (v) for source and drain strips and along x (h) for bars and tracks.

namespace eval lay {

    variable outdir build/layout
    variable dev
    variable kind

    # half sizes of the via1 pads
    variable via1pads {
        v {0.13 0.16}
        h {0.16 0.13}
    }

    # half sizes of the via2 pads: metal2 x, metal2 y, metal3
    variable via2pads {
        wide   {0.2   0.2  0.25}
        narrow {0.185 0.14 0.2}
    }

    # --------------------------------------------------------------------------
    # Cells
    # --------------------------------------------------------------------------

    # empty top cell, and no subcell left from an earlier run
    proc begin {top} {
        variable outdir
        variable dev
        variable kind
        file mkdir $outdir
        array unset dev *
        array unset kind *
        load $top
        select top cell
        select area
        delete
        foreach cell [cellname list allcells] {
            if {[string match ${top}_* $cell]} {
                cellname delete $cell
            }
        }
    }

    # Cells are drawn straight from the kit's draw procedure under a name with
    # the block's prefix. The core reads every block's GDS into one session,
    # where two gencells of the same type and size would share the kit's name.
    proc generate {cell type args} {
        set params [dict merge [sky130::${type}_defaults] $args]
        catch {set params [sky130::${type}_check $params]}
        cellname create $cell
        pushstack $cell
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        popstack
    }

    proc place {cell instance x y {rotation {}}} {
        box values 0 0 0 0
        getcell $cell {*}$rotation child 0 0 parent [um $x] [um $y]
        identify $instance
    }

    # .mag files of the top cell and its subcells named after it, then the GDS.
    # Every cell gets its file path first, because Magic saves a cell without
    # one into the working folder.
    proc finish {top} {
        variable outdir
        select clear
        set cells [list $top]
        foreach cell [cellname list children $top] {
            if {[string match ${top}_* $cell]} {
                lappend cells $cell
            }
        }
        foreach cell $cells {
            cellname filepath $cell $outdir
        }
        writeall force {*}$cells
        gds write $outdir/$top.gds
    }

    # --------------------------------------------------------------------------
    # Shapes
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

    # upright and level wires of a half width, ends reaching past by overhang
    proc upright {layer x y1 y2 {half 0.25} {overhang {}}} {
        if {$overhang eq {}} {
            set overhang $half
        }
        rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $overhang}] \
            [expr {$x + $half}] [expr {max($y1, $y2) + $overhang}]
    }

    proc level {layer y x1 x2 {half 0.25} {overhang {}}} {
        if {$overhang eq {}} {
            set overhang $half
        }
        rect $layer [expr {min($x1, $x2) - $overhang}] [expr {$y - $half}] \
            [expr {max($x1, $x2) + $overhang}] [expr {$y + $half}]
    }

    # tap ring of width 0.41 with contacts and local interconnect on every
    # side, outer edges given; metal1 only where mcon is added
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

    # --------------------------------------------------------------------------
    # Vias
    # --------------------------------------------------------------------------

    # the metal2 pad follows the metal1 pad unless given
    proc via1 {x y {pad1 v} {pad2 {}}} {
        variable via1pads
        if {$pad2 eq {}} {
            set pad2 $pad1
        }
        centred metal1 $x $y {*}[dict get $via1pads $pad1]
        centred metal2 $x $y {*}[dict get $via1pads $pad2]
        centred via1   $x $y 0.13 0.13
    }

    proc via2 {x y {pads wide}} {
        variable via2pads
        lassign [dict get $via2pads $pads] dx dy half
        centred metal2 $x $y $dx $dy
        centred metal3 $x $y $half $half
        centred via2   $x $y 0.14 0.14
    }

    proc via3 {x y} {
        centred metal3 $x $y 0.25 0.25
        centred metal4 $x $y 0.25 0.25
        centred via3   $x $y 0.16 0.16
    }

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------

    # label on a box, made a port when an index is given
    proc caption {name layer x1 y1 x2 y2 {index {}}} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        if {$index ne {}} {
            port make $index
        }
    }

    proc pin {name layer x1 y1 x2 y2 {index {}}} {
        rect $layer $x1 $y1 $x2 $y2
        caption $name $layer $x1 $y1 $x2 $y2 $index
    }

    # --------------------------------------------------------------------------
    # Transistor rows
    # --------------------------------------------------------------------------

    # Row transistors have no guard ring and gate contacts on top only, so
    # their strips can run down to tracks below the row.
    proc transistor {cell polarity w l nf} {
        variable kind
        generate $cell sky130_fd_pr__${polarity}fet_g5v0d10v5 \
            w $w l $l nf $nf guard 0 topc 1 botc 0
        set kind($cell) [list $polarity $w $l $nf]
    }

    # A transistor is placed by the left edge of its diffusion and its top
    # edge, so that rows are top aligned and the gate bars line up. Returns
    # the right edge.
    proc device {inst cell left top} {
        variable dev
        variable kind
        lassign $kind($cell) polarity w l nf
        if {$polarity eq "n"} {
            set shift -0.155
            set barlow 0.16
        } else {
            set shift -0.18
            set barlow 0.205
        }
        set pitch [expr {$l + 0.29}]
        set width [expr {$nf * $pitch + 0.29}]
        set xc [expr {$left + $width / 2.0}]
        set yc [expr {$top - $w / 2.0 - $shift}]
        place $cell $inst $xc $yc
        set dev($inst,left)   $left
        set dev($inst,right)  [expr {$left + $width}]
        set dev($inst,centre) $xc
        set dev($inst,bottom) [expr {$top - $w}]
        set dev($inst,top)    $top
        set dev($inst,pitch)  $pitch
        set dev($inst,nf)     $nf
        set dev($inst,pad)    [expr {$l / 2.0 - 0.02}]
        set dev($inst,bar1)   [expr {$top + $barlow}]
        set dev($inst,bar2)   [expr {$top + $barlow + 0.23}]
        return [expr {$left + $width}]
    }

    # x of strip i
    proc sx {inst i} {
        variable dev
        return [expr {$dev($inst,left) + 0.145 + $i * $dev($inst,pitch)}]
    }

    # y of the middle of the gate bar
    proc bary {inst} {
        variable dev
        return [expr {($dev($inst,bar1) + $dev($inst,bar2)) / 2.0}]
    }

    # strip i down to a track at y, with a via1 of those pads unless empty
    proc strip {inst i y {pads v}} {
        variable dev
        set x [sx $inst $i]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$dev($inst,bottom) + 0.1}]
        if {$pads ne {}} {
            via1 $x $y $pads
        }
        return $x
    }

    # strip i down to the gnd rail, no via
    proc ground {inst i} {
        variable dev
        set x [sx $inst $i]
        rect metal1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] [expr {$dev($inst,bottom) + 0.1}]
    }

    # metal1 bar over the gate contacts of every finger, optionally stretched
    proc bar {inst {x1 {}} {x2 {}}} {
        variable dev
        set first [expr {[sx $inst 0] + $dev($inst,pitch) / 2.0 - $dev($inst,pad)}]
        set last  [expr {[sx $inst [expr {$dev($inst,nf) - 1}]] + $dev($inst,pitch) / 2.0 + $dev($inst,pad)}]
        if {$x1 eq {} || $x1 > $first} { set x1 $first }
        if {$x2 eq {} || $x2 < $last}  { set x2 $last }
        rect metal1 $x1 $dev($inst,bar1) $x2 $dev($inst,bar2)
    }

    # strip i tied up to the gate bar
    proc diode {inst i} {
        variable dev
        set x [sx $inst $i]
        rect metal1 [expr {$x - 0.115}] [expr {$dev($inst,top) - 0.1}] [expr {$x + 0.115}] $dev($inst,bar2)
        bar $inst [expr {$x - 0.115}] [expr {$x + 0.115}]
    }
}
