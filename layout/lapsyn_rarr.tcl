# lapsyn_rarr.tcl: the R1/R2 array of the core, cell lapsyn_rarr, saved as
# build/layout/lapsyn_rarr.mag. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lapsyn_rarr.tcl
# R1 (x to vmid) is 71 and R2 (t to a) 69 units of res_high_po W 1.41 L 5.9 (lapsyn_runit of
# spice/lapsyn_core.spice), each unit a kit generator's device.
#
# Pattern: three rows of 47 slots, the centre slot a dummy, a dummy unit at both ends of every
# row (49 units a row, guard rings shared). R2/R1 sets the inductor's loss, so the two strings
# share one centroid: with the centre slot taken out, a set of slots whose offsets from the
# centre sum to zero has its centroid there, and then so has the rest of the array. R2 takes:
#   rows 1 and 3 (outer): every odd column offset c (24 units a row), R1 the even ones; the two
#       rows are images of each other through the centre
#   row 2 (middle): c = +-4, +-6 ... +-20 (nine pairs) and the triple -3, +1, +2 (sum zero)
# so R1 and R2 alternate along every row and both centroids sit on the centre slot exactly.
# Each string runs in series through its units: row 1 left to right, row 2 right to left,
# row 3 left to right. Within a row its units are joined on metal 2 alternately at the top and
# bottom heads, R1 at 0.5 um into a head and R2 at 1.5 um, so that a join passes over the other
# string's heads untouched; from row to row on metal 3 beside the array. The ends, all at the
# bottom edge: vmid and t at the left, x and a at the right (next to the blocks' X and Z+
# ports), vss at the far left. Dummies: both heads on their
# guard ring, which is vss; the rings of all units abut into one tap grid, tied to vss
# through the dummies' ring contacts and a metal-1 rail along every row edge.

source [file join [file dirname [file normalize [info script]]] lapsyn_draw.tcl]

namespace eval rarr {
    variable L 5.9
    variable C 23      ;# columns -C..C
}

# the string at row r (0, 1, 2 from the bottom), column offset c; D for a dummy
proc rarr::which {r c} {
    variable C
    if {abs($c) > $C} { return D }
    if {$r != 1} {
        return [expr {abs($c) % 2 == 1 ? "R2" : "R1"}]
    }
    if {$c == 0} { return D }
    if {$c in {-3 1 2}} { return R2 }
    if {$c in {3 -1 -2}} { return R1 }
    if {abs($c) >= 4 && abs($c) <= 20 && abs($c) % 2 == 0} { return R2 }
    return R1
}

proc rarr::draw {} {
    variable L
    variable C
    cellname create lapsyn_rarr
    load lapsyn_rarr
    set hl [expr {$L / 2.0}]
    set units {}
    set hx 0; set hy 0
    # place: column i = c + C + 1 (0 and 2C+2 are the end dummies)
    for {set r 0} {$r < 3} {incr r} {
        for {set c [expr {-$C - 1}]} {$c <= $C + 1} {incr c} {
            set inst U${r}_[expr {$c + $C + 1}]
            # the rings abut and share their edges; only the dummies' carry contacts to
            # metal (two rows of contacts on one edge would collide)
            set v [expr {[which $r $c] eq "D" ? 100 : 0}]
            lay::gen sky130_fd_pr__res_high_po_1p41 $inst 0 -500 \
                [list l $L guard 1 viagb $v viagt $v]
            set hx $lay::D($inst,hx)
            set hy $lay::D($inst,hy)
            lay::place $inst [expr {(2 * ($c + $C + 1) + 1) * $hx}] [expr {(2 * $r + 1) * $hy}]
            set kind($r,$c) [which $r $c]
            set at($r,$c) $inst
        }
    }
    set xr [expr {2 * (2 * $C + 3) * $hx}]
    set yt [expr {6 * $hy}]

    # dummies: each head on its guard ring's metal
    foreach k [array names kind] {
        if {$kind($k) ne "D"} { continue }
        set i $at($k)
        set x $lay::D($i,x)
        set y $lay::D($i,y)
        lay::rect metal1 [expr {$x - 0.3}] [expr {$y + $hl + 1.8}] [expr {$x + 0.3}] [expr {$y + $hy}]
        lay::rect metal1 [expr {$x - 0.3}] [expr {$y - $hl - 1.8}] [expr {$x + 0.3}] [expr {$y - $hy}]
    }

    # vss: the rings' metal at every row edge, joined by a metal-2 trunk at the left
    set xv -3.6
    for {set r 0} {$r <= 3} {incr r} {
        set y [expr {2 * $r * $hy}]
        lay::wire metal1 0.3 $xv $y $xr $y
        lay::via1 $xv $y
    }
    lay::wire metal2 0.6 $xv -2.0 $xv $yt
    lay::pin vss metal2 [expr {$xv - 0.3}] -2.0 [expr {$xv + 0.3}] -1.4 inout

    # the strings: metal-3 columns beside the array, left (x0) and right (x1) for each string
    set xcol(R1,L) -1.2; set xcol(R2,L) -2.2
    set xcol(R1,R) [expr {$xr + 1.2}]; set xcol(R2,R) [expr {$xr + 2.2}]
    set off(R1) 0.55; set off(R2) 1.5
    set ends {R1 {vmid x} R2 {t a}}
    foreach s {R1 R2} {
        set prev {}
        for {set r 0} {$r < 3} {incr r} {
            set cs {}
            for {set c -$C} {$c <= $C} {incr c} { if {$kind($r,$c) eq $s} { lappend cs $c } }
            if {$r == 1} { set cs [lreverse $cs] }
            # enter every row at a bottom head; joins alternate top, bottom, ...
            set n [llength $cs]
            for {set j 0} {$j < $n - 1} {incr j} {
                set a $at($r,[lindex $cs $j])
                set b $at($r,[lindex $cs [expr {$j + 1}]])
                set sg [expr {$j % 2 == 0 ? 1 : -1}]
                set yj [expr {$lay::D($a,y) + $sg * ($hl + $off($s))}]
                lay::via1 $lay::D($a,x) $yj
                lay::via1 $lay::D($b,x) $yj
                lay::wire metal2 0.3 $lay::D($a,x) $yj $lay::D($b,x) $yj
            }
            set first $at($r,[lindex $cs 0])
            set last $at($r,[lindex $cs end])
            set yin [expr {$lay::D($first,y) - $hl - $off($s)}]
            set sg [expr {($n - 1) % 2 == 0 ? 1 : -1}]
            set yout [expr {$lay::D($last,y) + $sg * ($hl + $off($s))}]
            # the row's entry: from the side column where the previous row left, or the pin
            set sd [expr {$r == 1 ? "R" : "L"}]
            set xc $xcol($s,$sd)
            lay::via1 $lay::D($first,x) $yin
            lay::wire metal2 0.3 $xc $yin $lay::D($first,x) $yin
            lay::via2 $xc $yin
            if {$prev eq {}} {
                # the string's first end, down to the bottom edge
                lay::wire metal3 0.3 $xc -2.0 $xc $yin
                lay::pin [lindex [dict get $ends $s] 0] metal3 [expr {$xc - 0.15}] -2.0 [expr {$xc + 0.15}] -1.4 inout
            } else {
                lay::wire metal3 0.3 $xc $prev $xc $yin
            }
            # the row's exit, to the side column of the next row's entry
            set sd [expr {$r == 1 ? "L" : "R"}]
            set xc $xcol($s,$sd)
            lay::via1 $lay::D($last,x) $yout
            lay::wire metal2 0.3 $lay::D($last,x) $yout $xc $yout
            lay::via2 $xc $yout
            set prev $yout
        }
        # the string's last end, beside the row-to-row columns down to the bottom edge; R2's
        # (a) 2 um from R1's (x), so that the two ends do not run side by side
        set xe [expr {$xc + ($s eq "R2" ? 3.0 : 2.0)}]
        lay::wire metal2 0.3 $xc $prev $xe $prev
        lay::via2 $xe $prev
        lay::wire metal3 0.3 $xe -2.0 $xe $prev
        lay::pin [lindex [dict get $ends $s] 1] metal3 [expr {$xe - 0.15}] -2.0 [expr {$xe + 0.15}] -1.4 inout
    }
    select top cell
    return [list $xr $yt]
}

set rarr_size [rarr::draw]
lay::save_cells
puts "lapsyn_rarr: [lindex $rarr_size 0] x [lindex $rarr_size 1] um"
if {![info exists ::lapsyn_inner]} { quit -noprompt }
