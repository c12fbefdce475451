# lapsyn_ddcc_in.tcl: the layout of block 2 (the MDO-DDCC's differential-difference input),
# cell lapsyn_ddcc_in, saved as build/layout/lapsyn_ddcc_in.mag. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lapsyn_ddcc_in.tcl
# Devices, sizes and nets are those of xschem/lapsyn_ddcc_in.sch, drawn by the kit's generators.
#
# Floorplan, bottom to top; each row sits on its rail (vss, or vdd for the PMOS rows) and has
# its channel of metal-2 tracks above it (lapsyn_draw.tcl):
#   R   RA and RB, ten 21 um segments each (L 210 in all), ABBA five times: the two
#       degenerations share one centroid
#   N1  the split tails MTA1 MTA2 MTB1 MTB2, three 8 um fingers each, in thirteen slots round a
#       dummy, dummies at both ends; then MBT, their reference, and MSN3
#   N2  the pairs, each transistor in two halves (W 7.5): D A1 B1 A2 B2 D
#   N3  D B2 A2 B1 A1 D above it: every pair device has one half in each row, diagonally
#       opposite its mate about the quad's centre (cross-coupled)
#   N4  bias: MBD MSB MIN MN1 MN2 MNC MSN1 MSN2
#   N5  the NMOS cascode mirror: MNCA MNMA MNMB MNCB
#   P1  the fold sources MPA MPB (nine 8 um fingers each)
#   P2  MCA MCB MP4 MPD MP3 MPC MIP MSP1 MSP2
# Nets that more than one channel needs run on metal-3 trunks at the right edge; the signal
# ports are labelled on those trunks at the cell's top edge, vss and vdd on metal-2 trunks at
# the left edge that every rail joins.

source [file join [file dirname [file normalize [info script]]] lapsyn_draw.tcl]

namespace eval ddin {
    # gap between neighbouring devices' guard rings: room for two exits on metal 3
    variable gap 2.2
    variable rows {}
}

# units of a row, left to right from x0, each sitting on the rail at yr: {inst kind w l nf d g s}
proc ddin::row {name x0 yr rail units} {
    variable gap
    set x $x0
    set insts {}
    foreach u $units {
        lassign $u inst kind w l nf d g s
        lay::mos $kind $inst 0 -500 $w $l $nf
        set hx $lay::D($inst,hx)
        set hy $lay::D($inst,hy)
        lay::place $inst [expr {$x + $hx}] [expr {$yr + $hy}]
        set lay::D($inst,nets) [list $d $g $s]
        set lay::D($inst,rail) $rail
        set x [expr {$x + 2 * $hx + $gap}]
        lappend insts $inst
    }
    set xe [expr {$x - $gap}]
    puts "row $name: x $x0 to $xe, rail $yr"
    # the rail: metal 1 under the guard rings' bottom metal, from the left trunks to the end
    lay::wire metal1 0.3 -4.0 $yr $xe $yr
    set top $yr
    foreach i $insts { set top [expr {max($top, $lay::D($i,y) + $lay::D($i,hy))}] }
    return [list $insts $xe $top]
}

# the terminals of a row's units: rail terminals down, the others up to channel chan
proc ddin::wire_row {insts chan} {
    foreach i $insts {
        lassign $lay::D($i,nets) d g s
        set rail $lay::D($i,rail)
        set w $lay::D($i,w)
        if {$d eq $rail && $g eq $rail && $s eq $rail} {
            # a dummy: everything on the rail
            lay::to_rail $i 0
            lay::to_rail $i 1
            lay::gate_to_col0 $i
            continue
        }
        lay::rise [lay::gate $i] $chan $g
        set dyd [expr {$s eq $rail ? 0.0 : $w / 4.0}]
        set dys [expr {$d eq $rail ? 0.0 : -$w / 4.0}]
        if {$s eq $rail} {
            lay::to_rail $i 0
        } else {
            lay::rise [lay::bar $i 0 $dys [expr {[lay::left_x $i] - 0.6}]] $chan $s
        }
        if {$d eq $rail} {
            lay::to_rail $i 1
        } else {
            lay::rise [lay::bar $i 1 $dyd [expr {[lay::right_x $i] + 0.6}]] $chan $d
        }
    }
}

proc ddin::draw {} {
    variable gap
    cellname create lapsyn_ddcc_in
    load lapsyn_ddcc_in
    select top cell

    # ---- R: RA (sa1 to sa2) and RB (sb1 to sb2), W 0.69, ten segments of L 21 each --------
    # ABBA x5: both strings' centroids at the row's centre. Each string runs left to right,
    # joined alternately at the bottom and top heads: RA on metal 2 at 0.5 um into the head,
    # RB at 1.5 um, so that a join passes over the other string's heads without touching.
    set pattern {A B B A A B B A A B B A A B B A A B B A}
    set ls 21.0
    set segs {A {} B {}}
    set x 0.0
    set k 0
    foreach c $pattern {
        set inst R${c}_$k
        lay::gen sky130_fd_pr__res_high_po_0p69 $inst 0 -500 [list l $ls guard 1]
        set hx $lay::D($inst,hx)
        set hy $lay::D($inst,hy)
        # neighbouring segments share their guard ring's edge
        lay::place $inst [expr {$x + $hx}] $hy
        set x [expr {$x + 2 * $hx}]
        dict lappend segs $c $inst
        incr k
    }
    set yrow [expr {2 * $hy}]
    set c0 [expr {$yrow + 1.2}]
    set c0top [lay::channel C0 $c0 {sa1 sa2 sb1 sb2}]
    foreach c {A B} ends {{sa1 sa2} {sb1 sb2}} off {0.5 1.5} {
        set ss [dict get $segs $c]
        for {set j 0} {$j < [llength $ss] - 1} {incr j} {
            set a [lindex $ss $j]
            set b [lindex $ss [expr {$j + 1}]]
            # even joins at the bottom heads, odd at the top: both ends at the top
            set sgn [expr {$j % 2 == 0 ? -1 : 1}]
            set yj [expr {$lay::D($a,y) + $sgn * ($ls / 2.0 + $off)}]
            lay::via1 $lay::D($a,x) $yj
            lay::via1 $lay::D($b,x) $yj
            lay::wire metal2 0.3 $lay::D($a,x) $yj $lay::D($b,x) $yj
        }
        foreach i [list [lindex $ss 0] [lindex $ss end]] n $ends {
            set yj [expr {$lay::D($i,y) + $ls / 2.0 + $off}]
            lay::via12 $lay::D($i,x) $yj
            lay::rise [list $lay::D($i,x) $yj] C0 $n
        }
    }

    # ---- N1: the tails -----------------------------------------------------------------
    # Thirteen slots round a centre dummy (slot 6); each tail's three units sit at slots whose
    # offsets from the centre sum to zero: MTA1 {0 8 10}, MTA2 {1 5 12}, MTB1 {2 7 9},
    # MTB2 {3 4 11}.
    set yr [expr {$c0top + 1.6}]
    set slots {MTA1 MTA2 MTB1 MTB2 MTB2 MTA2 DUM MTB1 MTA1 MTB1 MTA1 MTB2 MTA2}
    set drains {MTA1 sa1 MTA2 sa2 MTB1 sb1 MTB2 sb2}
    set units [list {DT_l nfet 8 2 1 vss vss vss}]
    set k 0
    foreach s $slots {
        if {$s eq "DUM"} {
            lappend units [list DT_c nfet 8 2 1 vss vss vss]
        } else {
            lappend units [list ${s}_$k nfet 8 2 1 [dict get $drains $s] ibt vss]
        }
        incr k
    }
    lappend units {DT_r nfet 8 2 1 vss vss vss}
    lappend units {MBT nfet 8 2 2 ibt ibt vss}
    lappend units {MSN3 nfet 0.5 0.15 1 ibt pd vss}
    lassign [row N1 0.0 $yr vss $units] n1 xe1 top
    set xmax $xe1
    set c1top [lay::channel C1 [expr {$top + 1.2}] {ibt sa1 sa2 sb1 sb2 pd}]
    wire_row $n1 C1

    # ---- N2, N3: the pairs, cross-coupled ------------------------------------------------
    set pair {MA1 {fb y1 sa1} MA2 {fa y2 sa2} MB1 {fb y3 sb1} MB2 {fa xf sb2}}
    set c [expr {$c1top + 1.6}]
    foreach rn {N2 N3} order {{MA1 MB1 MA2 MB2} {MB2 MA2 MB1 MA1}} half {a b} ch {C2 C3} {
        set units [list [list DP_${rn}l nfet 7.5 0.5 1 vss vss vss]]
        foreach m $order {
            lappend units [list ${m}_$half nfet 7.5 0.5 1 {*}[dict get $pair $m]]
        }
        lappend units [list DP_${rn}r nfet 7.5 0.5 1 vss vss vss]
        # the quad centred over the tails' centre dummy (units 1.93 um wide)
        set x0 [expr {$lay::D(DT_c,x) - (6 * 1.93 + 5 * $gap) / 2.0}]
        lassign [row $rn $x0 $c vss $units] insts xe top
        set xmax [expr {max($xmax, $xe)}]
        # the inputs' tracks (y1 y3 = a, y2 = t, xf = x) each between two others, never side by side
        set ctop [lay::channel $ch [expr {$top + 1.2}] {y1 fa y2 fb y3 sa1 xf sa2 sb1 sb2}]
        wire_row $insts $ch
        set c [expr {$ctop + 1.6}]
    }

    # ---- N4: bias -------------------------------------------------------------------------
    set units {
        {MBD  nfet 4   2    1 ib  ib  vss}
        {MSB  nfet 0.5 0.15 1 ib  pd  vss}
        {MIN  nfet 0.5 0.15 1 pd  pd_n vss}
        {MN1  nfet 4   2    1 vbp ib  vss}
        {MN2  nfet 4   2    1 vcp ib  vss}
        {MNC  nfet 1   4    1 vcn vcn vss}
        {MSN1 nfet 0.5 0.15 1 vcn pd  vss}
        {MSN2 nfet 0.5 0.15 1 la  pd  vss}
    }
    lassign [row N4 0.0 $c vss $units] n4 xe top
    set xmax [expr {max($xmax, $xe)}]
    set c4top [lay::channel C4 [expr {$top + 1.2}] {ib pd pd_n vbp vcp vcn la}]
    wire_row $n4 C4

    # ---- N5: the cascode mirror -------------------------------------------------------------
    set units {
        {MNCA nfet 24 1 1 la  vcn nla}
        {MNMA nfet 8  4 6 nla la  vss}
        {MNMB nfet 8  4 6 nlb la  vss}
        {MNCB nfet 24 1 1 o   vcn nlb}
    }
    lassign [row N5 0.0 [expr {$c4top + 1.6}] vss $units] n5 xe top
    set xmax [expr {max($xmax, $xe)}]
    set c5top [lay::channel C5 [expr {$top + 1.2}] {la vcn nla nlb o}]
    wire_row $n5 C5

    # ---- P1: the fold sources ----------------------------------------------------------------
    set yp1 [expr {$c5top + 3.0}]
    set units {
        {MPA pfet 8 4 9 fa vbp vdd}
        {MPB pfet 8 4 9 fb vbp vdd}
    }
    lassign [row P1 0.0 $yp1 vdd $units] p1 xe top
    set xmax [expr {max($xmax, $xe)}]
    set c6top [lay::channel C6 [expr {$top + 1.2}] {fa fb vbp}]
    wire_row $p1 C6

    # ---- P2: cascodes and the PMOS bias ---------------------------------------------------
    set units {
        {MCA  pfet 20  1    1 la  vcp  fa}
        {MCB  pfet 20  1    1 o   vcp  fb}
        {MP4  pfet 8   4    1 ibt vbp  vdd}
        {MPD  pfet 8   4    1 vbp vbp  vdd}
        {MP3  pfet 8   4    1 vcn vbp  vdd}
        {MPC  pfet 1   4    1 vcp vcp  vdd}
        {MIP  pfet 1   0.15 1 pd  pd_n vdd}
        {MSP1 pfet 0.5 0.15 1 vbp pd_n vdd}
        {MSP2 pfet 0.5 0.15 1 vcp pd_n vdd}
    }
    lassign [row P2 0.0 [expr {$c6top + 1.6}] vdd $units] p2 xe top
    set xmax [expr {max($xmax, $xe)}]
    set c7top [lay::channel C7 [expr {$top + 1.2}] {la o vcp fa fb ibt vbp vcn pd pd_n}]
    wire_row $p2 C7
    # one n-well over both PMOS rows and the channel between them
    lay::rect nwell -1.0 [expr {$yp1 - 0.6}] [expr {$xmax + 0.6}] [expr {$top + 0.6}]

    # ---- trunks at the right edge; ports at the top edge -------------------------------------
    set ytop [expr {$c7top + 1.5}]
    set xt [expr {$xmax + 1.5}]
    # the inputs' trunks (y1 y3 = a, y2 = t, xf = x) each between two bias or supply nets
    set trunks {
        sa1  {C0 C1 C2 C3} {}
        sa2  {C0 C1 C2 C3} {}
        sb1  {C0 C1 C2 C3} {}
        sb2  {C0 C1 C2 C3} {}
        y1   {C2 C3}       input
        ibt  {C1 C7}       {}
        y2   {C2 C3}       input
        pd   {C1 C4 C7}    {}
        y3   {C2 C3}       input
        ib   {C4}          inout
        xf   {C2 C3}       input
        pd_n {C4 C7}       input
        fa   {C2 C3 C6 C7} {}
        fb   {C2 C3 C6 C7} {}
        vbp  {C4 C6 C7}    {}
        vcp  {C4 C7}       {}
        vcn  {C4 C5 C7}    {}
        la   {C4 C5 C7}    {}
        o    {C5 C7}       output
    }
    foreach {n cs dir} $trunks {
        set ys {}
        foreach c $cs { lappend ys [lay::track_y $c $n] }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [expr {$dir eq {} ? [tcl::mathfunc::max {*}$ys] : $ytop}]
        lay::trunk $n $xt $y0 $y1 $cs
        if {$dir ne {}} {
            lay::pin $n metal3 [expr {$xt - 0.15}] [expr {$ytop - 0.6}] [expr {$xt + 0.15}] $ytop $dir
        }
        set xt [expr {$xt + 0.8}]
    }
    lay::tracks

    # ---- vss and vdd: metal-2 trunks at the left edge, joined to every rail ---------------
    set rails_vdd [list [lay::rail_y [lindex $p1 0]] [lay::rail_y [lindex $p2 0]]]
    set rails_vss [list [lay::rail_y [lindex $n1 0]] [lay::rail_y DP_N2l] [lay::rail_y DP_N3l] \
        [lay::rail_y [lindex $n4 0]] [lay::rail_y [lindex $n5 0]]]
    foreach {n xl rs} [list vss -2.6 $rails_vss vdd -3.6 $rails_vdd] {
        lay::wire metal2 0.6 $xl [expr {[lindex $rs 0] - 0.3}] $xl $ytop
        foreach y $rs { lay::via1 $xl $y }
        lay::pin $n metal2 [expr {$xl - 0.3}] [expr {$ytop - 0.6}] [expr {$xl + 0.3}] $ytop inout
    }

    select top cell
    return [list $xt $ytop]
}

set ddin_size [ddin::draw]
lay::save_cells
puts "lapsyn_ddcc_in: [lindex $ddin_size 0] x [lindex $ddin_size 1] um"
if {![info exists ::lapsyn_inner]} { quit -noprompt }
