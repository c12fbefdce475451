# recover.tcl: recovery of a band-pass filter from an in-band overload burst.
#
#   tclsh scripts/recover.tcl -ac FILE -gcol NAME -ref FILE -col NAME -drive NAME
#                             -burst-end SECONDS FILE
#
# Three ngspice wrdata files (wr_singlescale, wr_vecnames) of one deck:
#   -ac     the AC sweep, scale "frequency", the gain |out| in column -gcol (a complex
#           column is taken as its magnitude). f0 is the frequency of its largest
#           sample, the sample that the deck drove its tone at.
#   FILE    the transient with the burst, scale "time", the output in column -col and
#           the drive (the source's side of the source resistance) in column -drive;
#           the burst ends at -burst-end, after which the tone runs on at f0.
#   -ref    the same transient without the burst, the same columns.
# Both transients must reach 400 us after the burst's end.
#
# Amplitudes are those of the component at f0: the DFT bin of whole periods, from 64
# points a period at the middle of each 1/64 of it (so that a window is centred where
# it lies), linear between the file's samples:
#   a0_mvpp, a_mvpp  peak-to-peak of that component of the output over the whole
#                    periods that fit in 300 to 400 us after the burst's end, without
#                    (A0) and with (A) the burst
#   amp_err_pct      100 |A - A0| / A0
#   t_recover_us     time after the burst's end from which the per-period amplitude
#                    (over the one period that ends at t, taken every 1/16 period from
#                    the burst's end to 400 us after it) stays within 2 % of the
#                    reference run's over the same period; the last exit interpolated
#                    linearly; 400 if it is out at 400 us, 0 if it is never out
#   f0_khz           f0
#   a0_ac_ratio      A0 over the amplitude that the AC sweep predicts, |g(f0)| times
#                    the drive's amplitude in the reference run over the same periods
#   resid_err_mv     the residue against the reference's (review of the overload
#                    release, finding 3): over the same whole periods, on the same 64
#                    points a period, each run's output less its component at f0 (its DC
#                    and everything off f0 kept), and the largest |difference| of the two,
#                    in mV. A filter that recovered gives the reference's waveform, so
#                    near 0; a sustained oscillation off f0 (which may leave the f0
#                    amplitude right) or a DC shift gives about its own peak.
#
# A dead filter prints figures too, which fail: if the sweep's largest sample is at
# either of its ends (no resonance in it), or if the run without the burst gives less
# than half the amplitude that the AC sweep predicts (a0_ac_ratio < 0.5: that run is not
# the filter that the sweep found), amp_err_pct is 100 (none of the working amplitude
# is there) and t_recover_us is 400. A latched filter gives a large amp_err_pct and
# t_recover_us 400 by the definitions themselves.
#
# Fails (no figure, exit 1): a malformed file; a transient that does not reach 400 us
# after the burst's end or starts later than one period before it; a reference drive
# with no tone at f0; a burst run whose drive over the last period before the burst's
# end is not at least twice its drive after it (no burst: files swapped or a wrong
# -burst-end); drives of the two runs that differ by more than 1 % after the burst.

source [file join [file dirname [info script]] lib wrdata.tcl]

namespace eval recover {
    variable ppp 64          ;# grid points a period
    variable band 0.02       ;# the per-period amplitude band, relative to the reference's
    variable w0 300e-6       ;# the amplitude window, after the burst's end
    variable w1 400e-6
    variable sub 16          ;# per-period windows a period
}

# Phasor {re im} of the component at f (Hz) of y(t) over n whole periods starting at a,
# from ppp points a period; its magnitude is that component's amplitude.
proc recover::phasor {t y f a n} {
    variable ppp
    set pi [expr {acos(-1.0)}]
    set per [expr {1.0 / $f}]
    set ns [expr {$n * $ppp}]
    set dt [expr {$per / $ppp}]
    set re 0.0
    set im 0.0
    set k 0
    foreach v [wrdata::resample $t $y $a $dt $ns 0.5] {
        set ph [expr {2.0 * $pi * (($k % $ppp) + 0.5) / $ppp}]
        set re [expr {$re + $v * cos($ph)}]
        set im [expr {$im - $v * sin($ph)}]
        incr k
    }
    return [list [expr {2.0 * $re / $ns}] [expr {2.0 * $im / $ns}]]
}
# The largest |difference| of the two outputs' residues (each less its component at f over
# n whole periods from a), on ppp points a period.
proc recover::residue {tr yr tb yb f a n} {
    variable ppp
    set pi [expr {acos(-1.0)}]
    set dt [expr {1.0 / $f / $ppp}]
    set ns [expr {$n * $ppp}]
    lassign [recover::phasor $tr $yr $f $a $n] rr ir
    lassign [recover::phasor $tb $yb $f $a $n] rb ib
    set dre [expr {$rb - $rr}]
    set dim [expr {$ib - $ir}]
    set m 0.0
    set k 0
    foreach vr [wrdata::resample $tr $yr $a $dt $ns 0.5] vb [wrdata::resample $tb $yb $a $dt $ns 0.5] {
        set ph [expr {2.0 * $pi * (($k % $ppp) + 0.5) / $ppp}]
        set d [expr {abs($vb - $vr - ($dre * cos($ph) - $dim * sin($ph)))}]
        if {$d > $m} { set m $d }
        incr k
    }
    return $m
}
proc recover::amp {t y f a n} {
    lassign [recover::phasor $t $y $f $a $n] re im
    return [expr {hypot($re, $im)}]
}

# Per-period amplitudes of y at f over the periods that end at tb + i per/sub,
# i = 0 .. m: one resampling of [tb - per, tb + span] onto ppp points a period, then a
# sliding one-period DFT.
proc recover::sliding {t y f tb span} {
    variable ppp
    variable sub
    set pi [expr {acos(-1.0)}]
    set per [expr {1.0 / $f}]
    set dt [expr {$per / $ppp}]
    set hop [expr {$ppp / $sub}]
    set m [expr {int(floor($span / ($per / $sub) + 1e-9))}]
    set ns [expr {$ppp + $m * $hop}]
    set a [expr {$tb - $per}]
    set x [wrdata::resample $t $y $a $dt $ns 0.5]
    set c {}
    set s {}
    for {set k 0} {$k < $ppp} {incr k} {
        lappend c [expr {cos(2.0 * $pi * $k / $ppp)}]
        lappend s [expr {sin(2.0 * $pi * $k / $ppp)}]
    }
    set out {}
    for {set i 0} {$i <= $m} {incr i} {
        set re 0.0
        set im 0.0
        set j [expr {$i * $hop}]
        foreach v [lrange $x $j [expr {$j + $ppp - 1}]] cj $c sj $s {
            set re [expr {$re + $v * $cj}]
            set im [expr {$im - $v * $sj}]
        }
        lappend out [expr {2.0 * hypot($re, $im) / $ppp}]
    }
    return $out
}

# A transient file's time and the two columns, checked to cover [from, to].
proc recover::tran {file col drive from to} {
    set d [wrdata::read $file]
    set t [wrdata::scale $d {time}]
    set y [wrdata::column $d $col]
    set v [wrdata::column $d $drive]
    wrdata::check_monotonic $d $t 0
    if {[llength $t] < 2} { error "$file: [llength $t] rows, too few for a transient" }
    set eps 1e-12
    if {[lindex $t 0] > $from + $eps} {
        error "$file: starts at [format %.6g [expr {[lindex $t 0] * 1e6}]] us, after [format %.6g [expr {$from * 1e6}]] us (one period before the burst's end)"
    }
    if {[lindex $t end] < $to - $eps} {
        error "$file: ends at [format %.6g [expr {[lindex $t end] * 1e6}]] us, needs [format %.6g [expr {$to * 1e6}]] us (400 us after the burst's end)"
    }
    return [list $t $y $v]
}

proc recover::main {argv} {
    variable band
    variable w0
    variable w1
    variable sub
    set usage "tclsh recover.tcl -ac FILE -gcol NAME -ref FILE -col NAME -drive NAME -burst-end SECONDS FILE"
    set o [wrdata::options $argv {-ac "" -gcol "" -ref "" -col "" -drive "" -burst-end ""} {-burst-end} $usage]
    set file [dict get $o file]
    set reff [dict get $o -ref]
    set acf [dict get $o -ac]
    set tb [dict get $o -burst-end]
    if {$tb <= 0} { error "$file: option -burst-end must be positive, got $tb" }

    # f0: the sweep's largest sample
    set d [wrdata::read $acf]
    set f [wrdata::scale $d {frequency}]
    set g [wrdata::magnitude $d [dict get $o -gcol]]
    wrdata::check_monotonic $d $f 1
    if {[llength $f] < 3} { error "$acf: [llength $f] points, too few for a sweep" }
    if {[lindex $f 0] <= 0} { error "$acf: frequency [lindex $f 0] is not positive" }
    set im 0
    for {set i 1} {$i < [llength $g]} {incr i} {
        if {[lindex $g $i] > [lindex $g $im]} { set im $i }
    }
    set f0 [lindex $f $im]
    set g0 [lindex $g $im]
    set resonant [expr {$im > 0 && $im < [llength $f] - 1}]

    set per [expr {1.0 / $f0}]
    set from [expr {$tb - $per}]
    set to [expr {$tb + $w1}]
    # the amplitude window: the whole periods in 300 to 400 us after the burst's end
    set a [expr {$tb + $w0}]
    set n [expr {int(floor(($w1 - $w0) * $f0 + 1e-9))}]
    if {$n < 1} { error "$acf: f0 [format %.6g $f0] Hz leaves no whole period in 100 us" }

    lassign [recover::tran $reff [dict get $o -col] [dict get $o -drive] $from $to] tr yr vr
    set a0 [recover::amp $tr $yr $f0 $a $n]
    set dr [recover::amp $tr $vr $f0 $a $n]
    if {$dr <= 1e-9} { error "$reff: the drive holds no tone at f0 = [format %.6g $f0] Hz" }
    lassign [recover::tran $file [dict get $o -col] [dict get $o -drive] $from $to] tb_ yb vb
    set a1 [recover::amp $tb_ $yb $f0 $a $n]
    set db [recover::amp $tb_ $vb $f0 $a $n]
    if {abs($db - $dr) > 0.01 * $dr} {
        error "$file: its drive after the burst ([format %.6g $db] V at f0) differs from the reference's ([format %.6g $dr] V) by more than 1 %"
    }
    set dburst [recover::amp $tb_ $vb $f0 [expr {$tb - $per}] 1]
    if {$dburst < 2.0 * $db} {
        error "$file: no burst before [format %.6g [expr {$tb * 1e6}]] us: its drive over the last period before is [format %.6g $dburst] V at f0, against [format %.6g $db] V after"
    }
    set ratio [expr {$a0 / ($g0 * $dr)}]
    set resid [recover::residue $tr $yr $tb_ $yb $f0 $a $n]

    if {!$resonant || $ratio < 0.5} {
        # dead: no resonance in the sweep, or the reference run is not the swept filter
        set err 100.0
        set trec [expr {$w1 * 1e6}]
    } else {
        set err [expr {100.0 * abs($a1 - $a0) / $a0}]
        # per-period amplitudes, the last exit from the band
        set sr [recover::sliding $tr $yr $f0 $tb $w1]
        set sb [recover::sliding $tb_ $yb $f0 $tb $w1]
        set step [expr {$per / $sub}]
        set last -1
        set i 0
        set e {}
        foreach ar $sr ab $sb {
            set ei [expr {$ar > 0 ? abs($ab - $ar) / $ar - $band : 1.0}]
            lappend e $ei
            if {$ei > 0} { set last $i }
            incr i
        }
        if {$last < 0} {
            set trec 0.0
        } elseif {$last == [llength $e] - 1} {
            set trec [expr {$w1 * 1e6}]
        } else {
            set e0 [lindex $e $last]
            set e1 [lindex $e [expr {$last + 1}]]
            set trec [expr {($last + $e0 / ($e0 - $e1)) * $step * 1e6}]
        }
    }

    wrdata::report [list \
        amp_err_pct  $err \
        t_recover_us $trec \
        f0_khz       [expr {$f0 / 1e3}] \
        a0_mvpp      [expr {2e3 * $a0}] \
        a_mvpp       [expr {2e3 * $a1}] \
        a0_ac_ratio  $ratio \
        resid_err_mv [expr {1e3 * $resid}]]
}

wrdata::main recover.tcl { recover::main $argv }
