# lapsyn_rarr.tcl: the R1/R2 array of the core, cell lapsyn_rarr, saved as
# build/layout/lapsyn_rarr.mag. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lapsyn_rarr.tcl
# R1 (x to vmid, lapsyn_r71h of spice/lapsyn_r.spice) is 71 units and a half unit, R2 (t to a,
# lapsyn_r69) 69 units: each unit res_high_po W 1.41 L 5.85 (lapsyn_runit), the half unit
# W 1.41 L 2.925 (lapsyn_runit_half), each a kit generator's device.
#
# Pattern: three rows of 47 slots, the centre slot a dummy, a dummy unit at both ends of every
# row (49 units a row, guard rings shared). R2/R1 sets the inductor's loss, so the two strings
# share one centroid: with the centre slot taken out, a set of slots whose offsets from the
# centre sum to zero has its centroid there, and then so has the rest of the array. R2 takes:
#   rows 1 and 3 (outer): every odd column offset c (24 units a row), R1 the even ones; the two
#       rows are images of each other through the centre
#   row 2 (middle): c = +-4, +-6 ... +-20 (nine pairs) and the triple -3, +1, +2 (sum zero)
# so R1 and R2 alternate along every row and both strings' units centre on the centre slot.
# R1's half unit sits outside the array, left of the bottom row's end dummy, at R1's vmid end,
# on a guard ring of its own 0.5 um from the dummy's (a shorter ring abutting a full one would
# put their contact rows out of step). It moves R1's centroid (units weighted 1, the half 0.5)
# by under 0.5 um, which the script prints; the units carry the match of R2/R1, and the half
# unit is 0.7 % of R1.
# Each string runs in series through its units: row 1 left to right, row 2 right to left,
# row 3 left to right. Within a row its units are joined on metal 2 alternately at the top and
# bottom heads, R1 at 0.55 um into a head and R2 at 1.5 um, so that a join passes over the other
# string's heads untouched; from row to row on metal 3 beside the array. The ends, all at the
# bottom edge: vmid (through the half unit) and t at the left, x and a at the right (next to
# the blocks' X and Z+ ports), vss at the far left. Dummies: both heads on their
# guard ring, which is vss; the rings of all units abut into one tap grid, tied to vss
# through the dummies' ring contacts and a metal-1 rail along every row edge; the half unit's
# ring has its own contacts on the bottom rail.
#
# LVS: the kit's netgen setup merges series res_high_po of one W, adding L (tolerance 1 %).
# R1 reduces as lapsyn_r71h does, to 71 units of 5.85 and the half unit; R2 to 69 units.
# Where the merged records do not pair one to one, netgen compares the summed L (R1 418.275,
# R2 403.65). The half unit is drawn L 2.93: the generator centres its body, and the body of
# L 2.925 (2.765) would put its ends off the 5 nm grid.

source [file join [file dirname [file normalize [info script]]] lapsyn_draw.tcl]

namespace eval rarr {
    variable L 5.85    ;# the unit
    variable Lh 2.925  ;# R1's half unit
    variable C 23      ;# columns -C..C
    variable gh 0.5    ;# from the half unit's ring to the end dummy's (centre lines)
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
    variable Lh
    variable C
    variable gh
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
    set cnt(R1) 0; set cnt(R2) 0; set cnt(D) 0
    foreach k [array names kind] { incr cnt($kind($k)) }
    puts "lapsyn_rarr: R1 $cnt(R1) units and a half unit, R2 $cnt(R2) units, $cnt(D) dummies"

    # R1's half unit: left of the bottom row's end dummy, its ring's bottom on the row's vss rail
    lay::gen sky130_fd_pr__res_high_po_1p41 UH 0 -500 [list l $Lh guard 1 viagb 100 viagt 0]
    lay::place UH [expr {-$gh - $lay::D(UH,hx)}] $lay::D(UH,hy)
    # its heads (the polysilicon contacts), relative to its centre
    set hh {}
    foreach rc [dict get $lay::D(UH,geom) xpolycontact] { lappend hh [lindex $rc 1] [lindex $rc 3] }
    set hh [lsort -real $hh]
    # R1's centroid: the units on the centre, the half unit weighted by its L
    set wh [expr {$Lh / $L}]
    set dcx [expr {$wh * ($lay::D(UH,x) - $xr / 2.0) / (71 + $wh)}]
    set dcy [expr {$wh * ($lay::D(UH,y) - $yt / 2.0) / (71 + $wh)}]
    puts [format "lapsyn_rarr: R1's centroid %.3f um in x, %.3f um in y from the centre (the half unit)" $dcx $dcy]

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
            if {$prev eq {} && $s eq "R1"} {
                # R1 enters the bottom row from the half unit's bottom head; the half unit's
                # top head goes over to the vmid column, which drops to the bottom edge
                set xh $lay::D(UH,x)
                set yhb [expr {$lay::D(UH,y) + [lindex $hh 0]}]
                set yht [expr {$lay::D(UH,y) + [lindex $hh 3]}]
                set ytop [expr {round(($lay::D(UH,y) + $Lh / 2.0 + $off($s)) * 200.0) / 200.0}]
                if {$yin - 0.16 < $yhb || $yin + 0.16 > $lay::D(UH,y) + [lindex $hh 1] ||
                    $ytop - 0.16 < $lay::D(UH,y) + [lindex $hh 2] || $ytop + 0.16 > $yht} {
                    error "rarr: the half unit's joins miss its heads"
                }
                lay::via1 $xh $yin
                lay::via1 $lay::D($first,x) $yin
                lay::wire metal2 0.3 $xh $yin $lay::D($first,x) $yin
                lay::via1 $xh $ytop
                lay::wire metal2 0.3 $xh $ytop $xc $ytop
                lay::via2 $xc $ytop
                lay::wire metal3 0.3 $xc -2.0 $xc $ytop
                lay::pin [lindex [dict get $ends $s] 0] metal3 [expr {$xc - 0.15}] -2.0 [expr {$xc + 0.15}] -1.4 inout
            } elseif {$prev eq {}} {
                # the string's first end, down to the bottom edge
                lay::via1 $lay::D($first,x) $yin
                lay::wire metal2 0.3 $xc $yin $lay::D($first,x) $yin
                lay::via2 $xc $yin
                lay::wire metal3 0.3 $xc -2.0 $xc $yin
                lay::pin [lindex [dict get $ends $s] 0] metal3 [expr {$xc - 0.15}] -2.0 [expr {$xc + 0.15}] -1.4 inout
            } else {
                lay::via1 $lay::D($first,x) $yin
                lay::wire metal2 0.3 $xc $yin $lay::D($first,x) $yin
                lay::via2 $xc $yin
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
