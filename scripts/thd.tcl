# thd.tcl: harmonic distortion of a tone from a transient.
#
#   tclsh scripts/thd.tcl -col NAME -f0 HZ [-periods N] [-ppp P] FILE
#
# FILE: an ngspice wrdata file (wr_singlescale, wr_vecnames), scale "time",
# the output in column -col; its last part holds at least N whole periods of
# f0 (N = -periods, 10 by default). The samples may be uneven (the simulator's
# own steps) or even (a deck that ran `linearize`): either way the last N
# periods exactly are resampled by linear interpolation onto P points a period
# (-ppp, 64 by default and at least 64). Bin k*N of that N-period window
# holds harmonic k.
#
#   thd_db          10 log10(sum over k = 2..10 of |H(kN)|^2 / |H(N)|^2), H the
#                   DFT of the window under a Hann taper, at the harmonic bins
#   thd_residue_db  energy of every bin that is neither DC nor a multiple of
#                   f0, relative to the fundamental, from the plain DFT X at
#                   every bin; printed apart and kept out of thd_db, so that
#                   start-up ringing is not read as distortion (design review,
#                   finding DR13)
#   fund_mvpp       peak-to-peak of the fundamental, from H(N), mV
#
# Why the taper: the harmonics sit exactly on bins either way, but a ringing
# tone that decays across the window leaks into the harmonic bins through the
# window's edges. A tone at 1.37 f0 decaying with tau = 31 us, at -36 dB of
# the fundamental over the window, moved a -44.5 dB THD by 1.1 dB with the
# plain DFT and by 0.03 dB under the Hann taper. The taper's coherent gain is
# 1/2; its main lobe spreads each harmonic into the bins beside it, so the
# residue is taken from the plain DFT, whose harmonics stay on their bins.
#
# Fails (no figure, exit 1): malformed file, fewer than N periods in the
# file, no fundamental.

source [file join [file dirname [info script]] lib wrdata.tcl]

proc thd {argv} {
    set usage "tclsh thd.tcl -col NAME -f0 HZ \[-periods N\] \[-ppp P\] FILE"
    set o [wrdata::options $argv {-col "" -f0 "" -periods 10 -ppp 64} {-f0 -periods -ppp} $usage]
    set file [dict get $o file]
    set f0 [dict get $o -f0]
    set np [dict get $o -periods]
    set ppp [dict get $o -ppp]
    if {$f0 <= 0} { error "$file: option -f0 must be positive, got $f0" }
    if {![string is integer -strict $np] || $np < 1} { error "$file: option -periods must be a whole number of 1 or more, got $np" }
    if {![string is integer -strict $ppp] || $ppp < 64} { error "$file: option -ppp must be a whole number of 64 or more, got $ppp" }
    set d [wrdata::read $file]
    set t [wrdata::scale $d {time}]
    set v [wrdata::column $d [dict get $o -col]]
    wrdata::check_monotonic $d $t 0
    if {[llength $t] < 2} { error "$file: [llength $t] rows, too few for a transient" }

    # The last N periods exactly.
    set tp [expr {1.0 / $f0}]
    set t1 [lindex $t end]
    set t0 [expr {$t1 - $np * $tp}]
    if {$t0 < [lindex $t 0] - 1e-6 * $tp} {
        error "$file: holds [format %.3f [expr {($t1 - [lindex $t 0]) / $tp}]] periods of f0, needs $np"
    }
    set t0 [expr {max($t0, [lindex $t 0])}]

    # Resample onto ns even points over [t0, t1).
    set ns [expr {$np * $ppp}]
    set dt [expr {($t1 - $t0) / $ns}]
    set x [wrdata::resample $t $v $t0 $dt $ns]

    # Plain DFT at every bin 0..ns/2, from a table of cos and sin of 2 pi m / ns.
    set ctab {}
    set stab {}
    set pi [expr {acos(-1.0)}]
    for {set m 0} {$m < $ns} {incr m} {
        lappend ctab [expr {cos(2.0 * $pi * $m / $ns)}]
        lappend stab [expr {sin(2.0 * $pi * $m / $ns)}]
    }
    set half [expr {$ns / 2}]
    set pw {}
    for {set k 0} {$k <= $half} {incr k} {
        set re 0.0
        set im 0.0
        set m 0
        foreach xn $x {
            set re [expr {$re + $xn * [lindex $ctab $m]}]
            set im [expr {$im - $xn * [lindex $stab $m]}]
            set m [expr {($m + $k) % $ns}]
        }
        # one-sided power: the bins k and ns - k together
        set w [expr {($k == 0 || 2 * $k == $ns) ? 1.0 : 2.0}]
        lappend pw [expr {$w * ($re * $re + $im * $im) / double($ns) / double($ns)}]
    }

    # Hann-tapered DFT at the harmonic bins, one-sided power of each harmonic
    # (the coherent gain 1/2 taken out).
    set hw {}
    for {set h 1} {$h <= 10} {incr h} {
        set k [expr {$h * $np}]
        set re 0.0
        set im 0.0
        set m 0
        set j 0
        foreach xn $x {
            set wx [expr {(0.5 - 0.5 * [lindex $ctab $j]) * $xn}]
            set re [expr {$re + $wx * [lindex $ctab $m]}]
            set im [expr {$im - $wx * [lindex $stab $m]}]
            set m [expr {($m + $k) % $ns}]
            incr j
        }
        lappend hw [expr {8.0 * ($re * $re + $im * $im) / double($ns) / double($ns)}]
    }

    set p1 [lindex $pw $np]
    set h1 [lindex $hw 0]
    if {$p1 <= 0 || $h1 <= 0} { error "$file: no fundamental at [format %.6g $f0] Hz" }
    set ph [tcl::mathop::+ {*}[lrange $hw 1 end]]
    if {$ph <= 0} { error "$file: harmonics 2 to 10 are exactly zero: not a simulated waveform" }
    set pr 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k % $np != 0} { set pr [expr {$pr + [lindex $pw $k]}] }
    }
    # A residue of exactly zero reads as -300 dB.
    set pr [expr {max($pr, 1e-30 * $p1)}]

    wrdata::report [list \
        thd_db         [expr {10.0 * log10($ph / $h1)}] \
        thd_residue_db [expr {10.0 * log10($pr / $p1)}] \
        fund_mvpp      [expr {2.0 * sqrt(2.0 * $h1) * 1e3}]]
}

wrdata::main thd.tcl { thd $argv }
