# measure.test: tests of the measurement scripts f0q, settle and thd and of
# their shared reader, on generated files of known answer (tests/cases, from
# gen_cases.tcl, whose answers.tcl holds the answers). Each test runs a script
# as a subprocess, as a bench does, and checks its figures, its exit status
# and its error line. A broken circuit (a dead or latched filter) prints
# figures that fail their rows; a malformed file prints no figure.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $cases answers.tcl]

source [file join $root tests lib.tcl]

# Tolerances: at 5 or more sweep steps across the -3 dB band (the script's
# floor) second-order band-passes of Q 3 to 12 read within 0.6 % on Q,
# 0.05 % on f0 and 0.03 dB on the gain (f0q.tcl's header); bp_q6 has 7.
proc bp_checks {case} {
    list [list f0_khz [ans $case f0_khz] [expr {0.0005 * [ans $case f0_khz]}]] \
         [list q [ans $case q] [expr {0.006 * [ans $case q]}]] \
         [list gain_db [ans $case gain_db] 0.03]
}

# ------------------------------------------------------------------ f0q

test f0q-1.1 {band-pass of f0 94.4 kHz, Q 6, at 100 points a decade} -body {
    figures [run f0q -col g $cases/bp_q6_dec100.txt] [bp_checks bp_q6]
} -result ok

test f0q-1.2 {a complex column is taken as its magnitude} -body {
    figures [run f0q -col v(out) $cases/bp_q6_dec100.txt] [bp_checks bp_q6]
} -result ok

test f0q-1.3 {a spur more than 10 dB under the peak is not a second peak} -body {
    figures [run f0q -col g $cases/bp_spur.txt] [bp_checks bp_spur]
} -result ok

test f0q-2.1 {a second resonance 3 dB under the peak fails} -body {
    set f $cases/bp_two_peaks.txt
    failure [run f0q -col g $f] $f {second peak}
} -result ok

test f0q-2.2 {no peak in range: a low-pass} -body {
    set f $cases/no_peak_lp.txt
    failure [run f0q -col g $f] $f {no peak in range}
} -result ok

test f0q-2.3 {no peak in range: the lower -3 dB point is below the sweep} -body {
    set f $cases/no_peak_edge.txt
    failure [run f0q -col g $f] $f {no peak in range.*-3 dB point}
} -result ok

test f0q-2.4 {Q 6 at 20 points a decade is too coarse for the peak} -body {
    set f $cases/bp_q6_dec20.txt
    failure [run f0q -col g $f] $f {too coarse for this peak}
} -result ok

test f0q-2.5 {a sweep coarser than 20 points a decade fails} -body {
    set f $cases/bp_q6_dec10.txt
    failure [run f0q -col g $f] $f {coarser than 20 points}
} -result ok

test f0q-3.1 {a non-numeric field fails} -body {
    set f $cases/bp_bad_field.txt
    failure [run f0q -col g $f] $f {line 62: field 2 .*not a finite number}
} -result ok

test f0q-3.2 {a file cut mid-row fails} -body {
    set f $cases/bp_cut_row.txt
    failure [run f0q -col g $f] $f {truncated}
} -result ok

test f0q-3.3 {a transient is not a sweep} -body {
    set f $cases/tone_harm.txt
    failure [run f0q -col v(out) $f] $f {first column is "time", expected frequency}
} -result ok

test f0q-3.4 {the column option is required} -body {
    set f $cases/bp_q6_dec100.txt
    failure [run f0q $f] $f {option -col is required}
} -result ok

# ------------------------------------------------------------------ settle

proc settle {file args} {
    run settle -col v(out) -icol idd -en 10e-6 -vdd 1.8 {*}$args $file
}
# Tolerances: the known crossing is found by bisection on the waveform itself,
# the script interpolates between samples 0.25 us apart: 0.05 us. The ripple's
# peaks and every break of the current are on the sample grid, so osc, idd,
# level and drift are exact but for rounding.
proc wake_checks {case} {
    list [list t_settle_us [ans $case t_settle_us] 0.05] \
         [list osc_mvpp [ans $case osc_mvpp] 0.01] \
         [list idd_ua [ans $case idd_ua] 0.01] \
         [list level_v [ans $case level_v] 1e-6] \
         [list drift_mv [ans $case drift_mv] 0.001]
}

# The current is 200 uA for 10 us, 100 uA after, sampled four times denser
# early on: its time-weighted mean is 111 uA, a plain mean of the samples
# 118.5 uA.
# The last exit from the band is a bump at 120 us, after the first entry
# near 92 us.
test settle-1.1 {a wake-up of known last exit, ripple and mean current} -body {
    figures [settle $cases/wake_ok.txt] [wake_checks wake_ok]
} -result ok

test settle-1.2 {a drift of 0.8 mV passes and is printed} -body {
    figures [settle $cases/wake_drift_small.txt] [wake_checks wake_drift_small]
} -result ok

test settle-1.3 {an output that never leaves the band settles at 0} -body {
    figures [settle $cases/wake_flat_mid.txt] [wake_checks wake_flat_mid]
} -result ok

# A filter that never reaches its working level prints a figure that fails
# wake_settle (at most 150 us): t_settle is the time from en to the file's
# end, 610 us (design-review findings DR10, DR16). Its other figures are
# printed too.
test settle-2.1 {a filter that never starts, flat at 0 V: t_settle at the file's end (DR10, DR16)} -body {
    figures [settle $cases/wake_dead_0v.txt] [wake_checks wake_dead_0v]
} -result ok

test settle-2.2 {a filter that never starts, flat at 4 mV: t_settle at the file's end (DR10, DR16)} -body {
    figures [settle $cases/wake_dead_4mv.txt] [wake_checks wake_dead_4mv]
} -result ok

test settle-2.3 {an output stuck at 0.70 V: t_settle at the file's end} -body {
    figures [settle $cases/wake_stuck_0v7.txt] [wake_checks wake_stuck_0v7]
} -result ok

test settle-2.4 {a drift of 2 mV: t_settle at the file's end} -body {
    figures [settle $cases/wake_drift.txt] [wake_checks wake_drift]
} -result ok

test settle-2.9 {a latched, quiet output at 1.2 V: osc 0, t_settle at the file's end (DR22)} -body {
    figures [settle $cases/wake_latched_1v2.txt] [wake_checks wake_latched_1v2]
} -result ok

test settle-2.5 {a file that ends 550 us after en fails} -body {
    set f $cases/wake_short.txt
    failure [settle $f] $f {ends 550 us after en, needs 600 us}
} -result ok

test settle-2.6 {en at 30 us leaves the file 590 us after en: fails} -body {
    set f $cases/wake_ok.txt
    failure [run settle -col v(out) -icol idd -en 30e-6 -vdd 1.8 $f] $f {needs 600 us}
} -result ok

test settle-2.7 {the level is checked against the given vdd} -body {
    set f $cases/wake_ok.txt
    set r [run settle -col v(out) -icol idd -en 10e-6 -vdd 1.62 $f]
    figures $r [list {t_settle_us 610.0 0.05} {osc_mvpp - -} {idd_ua - -} {level_v - -} {drift_mv - -}]
} -result ok

test settle-2.8 {a current of the wrong sign fails} -body {
    set f $cases/wake_ok.txt
    failure [run settle -col v(out) -icol vdd#branch -en 10e-6 -vdd 1.8 $f] $f {negative}
} -result ok

test settle-3.1 {a file cut mid-row fails} -body {
    set f $cases/wake_cut_row.txt
    failure [settle $f] $f {truncated}
} -result ok

test settle-3.2 {a field reading nan fails} -body {
    set f $cases/wake_nan.txt
    failure [settle $f] $f {field 2 \("nan"\) is not a finite number}
} -result ok

test settle-3.3 {a missing column fails} -body {
    set f $cases/wake_ok.txt
    failure [run settle -col v(outp) -icol idd -en 10e-6 -vdd 1.8 $f] $f {no column "v\(outp\)"}
} -result ok

test settle-3.4 {a file cut inside its last number fails} -body {
    set f $cases/wake_cut_exp.txt
    failure [settle $f] $f {truncated \(the last line has no end of line\)}
} -result ok

# ------------------------------------------------------------------ thd

proc thd {file args} {
    run thd -col v(out) -f0 100e3 {*}$args $file
}
# Tolerances: linear interpolation of the uneven grid (steps of 0.09 and
# 0.21 us by turns, 67 a period) reads the fundamental 0.11 % low and THD
# 0.04 dB low, and leaves a residue near -62 dB: 0.5 mV and 0.1 dB.
proc tone_checks {} {
    list [list thd_db [ans tone thd_db] 0.1] \
         [list fund_mvpp [ans tone fund_mvpp] 0.5]
}
# The figures of a run, as a dict, or an error.
proc figs {res} {
    lassign $res st out err
    if {$st != 0} { error "status $st: $err" }
    set d {}
    foreach line [split [string trimright $out \n] \n] {
        regexp {^(\w+) = (\S+)$} $line -> k v
        dict set d $k $v
    }
    return $d
}

test thd-1.1 {harmonics at -46 and -50 dB, uneven samples} -body {
    set r [thd $cases/tone_harm.txt -periods 10]
    set res [figures $r [concat [tone_checks] {{thd_residue_db - -}}]]
    if {$res eq "ok" && [dict get [figs $r] thd_residue_db] > -55} { set res "residue [dict get [figs $r] thd_residue_db] dB" }
    set res
} -result ok

test thd-1.2 {the same tone on even samples, as after linearize} -body {
    set r [thd $cases/tone_harm_lin.txt -periods 10]
    set res [figures $r [concat [tone_checks] {{thd_residue_db - -}}]]
    if {$res eq "ok" && [dict get [figs $r] thd_residue_db] > -100} { set res "residue [dict get [figs $r] thd_residue_db] dB" }
    set res
} -result ok

# A ringing tone at 1.37 f0 decaying with tau 31 us, 10 lead periods: THD
# stays within 0.5 dB of the harmonics' own, while the residue, printed
# apart, is near -36 dB: counted in, it would read THD above -40 dB (DR13).
test thd-1.3 {a decaying off-harmonic tone stays out of THD (DR13)} -body {
    set d [figs [thd $cases/tone_offtone.txt -periods 10]]
    set thd [dict get $d thd_db]
    set res [dict get $d thd_residue_db]
    set all [expr {10.0 * log10(10**($thd / 10.0) + 10**($res / 10.0))}]
    expr {abs($thd - [ans tone thd_db]) <= 0.5 && $res > -40 && $res < -30 && $all > -40
          ? "ok" : "thd $thd, residue $res, both $all"}
} -result ok

test thd-1.4 {the last 5 periods give the same figures} -body {
    figures [thd $cases/tone_harm.txt -periods 5] [concat [tone_checks] {{thd_residue_db - -}}]
} -result ok

test thd-2.1 {a file of 9.5 periods fails} -body {
    set f $cases/tone_short.txt
    failure [thd $f -periods 10] $f {holds 9.500 periods of f0, needs 10}
} -result ok

test thd-2.2 {asking more periods than the file holds fails} -body {
    set f $cases/tone_harm.txt
    failure [thd $f -periods 12] $f {needs 12}
} -result ok

test thd-2.3 {a row with an extra field fails} -body {
    set f $cases/tone_extra_field.txt
    failure [thd $f] $f {3 fields, the header names 2}
} -result ok

test thd-2.4 {fewer than 64 points a period is refused} -body {
    set f $cases/tone_harm.txt
    failure [thd $f -ppp 32] $f {-ppp must be a whole number of 64 or more}
} -result ok

# ------------------------------------------------------------------ reader

test reader-1.1 {a missing file fails} -body {
    set f $cases/no_such_case.txt
    failure [thd $f] $f {no such file}
} -result ok

test reader-1.2 {a file with no header or rows fails} -body {
    set f $cases/empty.txt
    failure [settle $f] $f {no header line}
} -result ok

test reader-1.3 {rows without a header line fail} -body {
    set f $cases/no_header.txt
    failure [thd $f] $f {no header line of column names}
} -result ok

test reader-1.4 {a sweep is not a transient} -body {
    set f $cases/bp_q6_dec100.txt
    failure [run thd -col v(out) -f0 100e3 $f] $f {first column is "frequency", expected time}
} -result ok

test reader-1.5 {a complex column is refused where a real one is needed} -body {
    set f $cases/tran_complex.txt
    failure [thd $f] $f {column "v\(out\)" appears 2 times}
} -result ok

test reader-1.6 {a directory is not a data file} -body {
    set f $cases
    failure [thd $f] $f {not a readable file}
} -result ok

cleanupTests
