# lapsyn_core.tcl: the drawn core (spice/lapsyn_core.spice): block 2, block 3 and the R1/R2
# array, placed by coordinates and wired by explicit paths; writes build/layout/lapsyn_core.mag
# and build/layout/lapsyn_core.gds. Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lapsyn_core.tcl
#
# Floorplan: blocks 2 and 3 side by side, their ports on their top edges and the two top edges
# level (block 3, the taller, reaches further down); above them one channel of metal-4
# tracks, one a net; the R1/R2 array above the channel, its ports on its bottom edge. Each
# port drops (or rises) on metal 3 to its net's track; the core's ports are labelled on the
# tracks' left ends, in the schematic's order.
#   block 2: vdd vss pd_n ib=ib_in y1=a y2=t y3=a xf=x o=o
#   block 3: vdd vss pd_n ib=ib_out o=oi x=x zp=a zn=t
#   array:   x vmid t a vss

set ::lapsyn_inner 1
set core_dir [file dirname [file normalize [info script]]]
source [file join $core_dir lapsyn_ddcc_in.tcl]
source [file join $core_dir lapsyn_rarr.tcl]
source [file join $core_dir lapsyn_ddcc_out.tcl]

namespace eval core {
    # the core's ports, in the order of the schematic's subckt line
    variable ports {vdd vss pd_n ib_in ib_out t a x vmid o oi}
    # the channel's tracks, bottom to top (nets the array needs nearest to it); '-' is an
    # empty slot: the X loop's o and oi and the signals x, t, a never run side by side
    variable tracks {vss vdd pd_n ib_in ib_out - o - - oi - - x - - t - - a - vmid}
    variable pitch 1.2
}

proc core::draw {} {
    variable ports
    variable tracks
    variable pitch
    cellname create lapsyn_core
    load lapsyn_core

    # ---- placement (origins of the block cells, um) ------------------------------------------
    set blocks {}
    lay::place xin 0.0 0.0 lapsyn_ddcc_in
    lappend blocks xin 0.0 0.0 lapsyn_ddcc_in \
        {vdd vdd vss vss pd_n pd_n ib ib_in y1 a y2 t y3 a xf x o o}
    # block 3: right of block 2 (its spine's left edge 5.7 um from block 2's right edge at
    # 110.6), its top edge (its ports) level with block 2's, so that neither block's ports
    # rise further than the other's to the channel; the map of its ports to the core's nets
    set top2 [tcl::mathfunc::max {*}[lmap r [dict values [lay::labels build/layout/lapsyn_ddcc_in.mag]] { lindex $r 4 }]]
    set top3 [tcl::mathfunc::max {*}[lmap r [dict values [lay::labels build/layout/lapsyn_ddcc_out.mag]] { lindex $r 4 }]]
    set y3 [expr {round(($top2 - $top3) * 200.0) / 200.0}]
    lay::place xout 149.5 $y3 lapsyn_ddcc_out
    lappend blocks xout 149.5 $y3 lapsyn_ddcc_out \
        {vdd vdd vss vss pd_n pd_n ib ib_out o oi x x zp a zn t}
    puts [format "lapsyn_core: block 3 at x 149.5, y %.3f (tops %.3f and %.3f)" $y3 $top2 $top3]
    set pins {}
    set ytop 0.0
    foreach {inst ox oy cell map} $blocks {
        dict for {n r} [lay::labels build/layout/$cell.mag] {
            lassign $r ly x1 y1 x2 y2
            if {![dict exists $map $n]} { error "core: $cell has a port $n that the core does not wire" }
            lappend pins [list [dict get $map $n] $ly [expr {$ox + $x1}] [expr {$oy + $y1}] \
                              [expr {$ox + $x2}] [expr {$oy + $y2}] up]
            set ytop [expr {max($ytop, $oy + $y2)}]
        }
    }
    set y0 [expr {$ytop + 3.0}]
    set yc [expr {$y0 + $pitch * ([llength $tracks] - 1)}]
    # the array, above the channel, shifted right so that its ports clear block 2's
    set ax 6.0
    set ay [expr {$yc + 5.0}]
    lay::place xr $ax $ay lapsyn_rarr
    dict for {n r} [lay::labels build/layout/lapsyn_rarr.mag] {
        lassign $r ly x1 y1 x2 y2
        lappend pins [list $n $ly [expr {$ax + $x1}] [expr {$ay + $y1}] [expr {$ax + $x2}] \
                          [expr {$ay + $y2}] down]
    }

    # ---- the channel ---------------------------------------------------------------------
    set i 0
    foreach n $tracks { set ty($n) [expr {$y0 + $pitch * $i}]; set txs($n) {}; incr i }
    set tnets [lsearch -all -inline -not -exact $tracks -]
    set stubs {}
    foreach p $pins {
        lassign $p n ly x1 y1 x2 y2 dir
        set x [expr {($x1 + $x2) / 2.0}]
        if {$dir eq "up"} { set yp $y1 } else { set yp $y2 }
        if {$ly eq "metal2"} {
            set yp [expr {($y1 + $y2) / 2.0}]
            lay::via2 $x $yp
        } elseif {$ly ne "metal3"} {
            error "core: port $n on $ly, not metal 2 or 3"
        }
        lay::wire metal3 0.3 $x $yp $x $ty($n)
        lay::via3 $x $ty($n)
        lappend txs($n) $x
        # no two stubs on metal 3 may meet: closer than 0.65 um (0.7 leaves 0.3 between a via-3 pad and the next stub) and overlapping heights
        foreach s $stubs {
            lassign $s sx sa sb sn
            if {abs($sx - $x) < 0.65 && min($yp, $ty($n)) < max($sa, $sb) && max($yp, $ty($n)) > min($sa, $sb)} {
                error "core: the stubs of $n and $sn meet at x $x"
            }
        }
        lappend stubs [list $x $yp $ty($n) $n]
    }
    foreach n $tnets {
        if {[llength $txs($n)] == 0} { error "core: no connection to track $n" }
        # each track runs only from its first tap to its last
        set xl($n) [expr {[tcl::mathfunc::min {*}$txs($n)] - 0.3}]
        lay::wire metal4 0.6 $xl($n) $ty($n) [expr {[tcl::mathfunc::max {*}$txs($n)] + 0.3}] $ty($n)
    }
    # the core's ports on the tracks' left ends
    foreach n $ports {
        lay::pin $n metal4 $xl($n) [expr {$ty($n) - 0.3}] [expr {$xl($n) + 0.6}] [expr {$ty($n) + 0.3}] inout
    }
    select top cell
}

core::draw
lay::save_cells {} lapsyn_core.gds
puts "lapsyn_core written"
quit -noprompt
