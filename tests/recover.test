# recover.test: tests of scripts/recover.tcl (the overload-recovery measurement of
# benches/ovl.sp) on generated files of known answer (tests/cases/rec_*, from
# gen_cases.tcl, whose answers.tcl holds the answers). Each test runs the script as a
# subprocess, as the bench does, and checks its figures, its exit status and its error
# line: a failing case prints no figure, while a latched or dead filter prints figures
# that fail the row.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $cases answers.tcl]

source [file join $root tests lib.tcl]

# The bench's command line, on the cases: burst run FILE, reference REF, sweep AC.
proc recover {file {ref rec_ref.txt} {ac rec_ac.txt} args} {
    global cases
    run recover -ac $cases/$ac -gcol g -ref $cases/$ref -col v(out) -drive v(drv) \
        -burst-end 150e-6 {*}$args $cases/$file
}
# Tolerances. The files' grid (steps of 0.2 and 0.4 us by turns, 0.4 and 0.8 us at
# 40 kHz) read linearly reads every amplitude about 0.35 % low (0.26 % at 40 kHz), the
# same for the output and the drive and for both runs, so ratios keep only about 4e-5 of
# that: amp_err_pct to 0.001, a0_ac_ratio to 0.001, and t_recover to 0.1 us (4e-5 of
# the amplitude is 0.04 us at tau 20 us, where the error falls 1e-3 a microsecond).
# resid_err_mv to 0.6 mV: where the two runs' outputs differ at f0 (the latched case: 6.35
# against 70 mV), the linear reading misses up to (w h)^2 / 8 of the difference between the
# samples, 0.45 mV at h = 0.4 us; equal outputs read equally.
proc rec_checks {case} {
    list [list amp_err_pct [ans $case amp_err_pct] 0.001] \
         [list t_recover_us [ans $case t_recover_us] 0.1] \
         [list f0_khz [ans $case f0_khz] 1e-6] \
         [list a0_mvpp [ans $case a0_mvpp] [expr {0.005 * [ans $case a0_mvpp]}]] \
         [list a_mvpp [ans $case a_mvpp] [expr {0.005 * [ans $case a_mvpp]}]] \
         [list a0_ac_ratio [ans $case a0_ac_ratio] 0.001] \
         [list resid_err_mv [ans $case resid_err_mv] 0.6]
}

# ------------------------------------------------------------------ recoveries

# The sweep's peak lies at 94.6 kHz between samples; f0 is its largest sample, 94.5 kHz,
# where the deck drove its tone.
test recover-1.1 {a known recovery: a disturbance decaying with tau 20 us} -body {
    figures [recover rec_fast.txt] [rec_checks rec_fast]
} -result ok

test recover-1.2 {an antiphase dip through zero, back in the band, then a later bump: the last exit counts} -body {
    figures [recover rec_anti.txt] [rec_checks rec_anti]
} -result ok

test recover-1.3 {a slow recovery (tau 60 us): back near 349 us, 2.1 % off in the window} -body {
    figures [recover rec_slow.txt] [rec_checks rec_slow]
} -result ok

test recover-1.4 {an output that the burst leaves untouched never leaves the band: t_recover 0} -body {
    figures [recover rec_immune.txt] [rec_checks rec_immune]
} -result ok

test recover-1.5 {a sustained oscillation off f0 under a right f0 amplitude: amp_err_pct near 0, the residue 300 mV} -body {
    figures [recover rec_offosc.txt] [rec_checks rec_offosc]
} -result ok

# ------------------------------------------------------------------ latched and dead

test recover-2.1 {a latched filter prints figures that fail: 91 % off, t_recover at the window's end} -body {
    figures [recover rec_latched.txt] [rec_checks rec_latched]
} -result ok

test recover-2.2 {a dead filter whose two runs agree still fails: amp_err_pct 100} -body {
    figures [recover rec_small.txt rec_small_ref.txt] [rec_checks rec_small]
} -result ok

test recover-2.3 {no resonance in the sweep (largest sample at its start): amp_err_pct 100} -body {
    figures [recover rec_lp.txt rec_lp_ref.txt rec_ac_lp.txt] [rec_checks rec_lp]
} -result ok

# ------------------------------------------------------------------ failures

test recover-3.1 {a non-numeric field in the burst run fails} -body {
    set f $cases/rec_garbled.txt
    failure [recover rec_garbled.txt] $f {line 32: field 2 \("abc"\) is not a finite number}
} -result ok

test recover-3.2 {a reference cut mid-row fails} -body {
    set f $cases/rec_cut.txt
    failure [recover rec_fast.txt rec_cut.txt] $f {truncated}
} -result ok

test recover-3.3 {runs given the wrong way round: no burst in the burst run} -body {
    set f $cases/rec_ref.txt
    failure [recover rec_ref.txt rec_fast.txt] $f {no burst before 150 us}
} -result ok

test recover-3.4 {runs driven at different frequencies fail} -body {
    set f $cases/rec_fast.txt
    failure [recover rec_fast.txt rec_lp_ref.txt] $f {drive after the burst .* differs from the reference's}
} -result ok

test recover-3.5 {a run that ends before 400 us after the burst's end fails} -body {
    set f $cases/rec_ref.txt
    failure [run recover -ac $cases/rec_ac.txt -gcol g -ref $f -col v(out) -drive v(drv) \
        -burst-end 200e-6 $cases/rec_fast.txt] $f {ends at 550 us, needs 600 us}
} -result ok

test recover-3.6 {a run that starts later than one period before the burst's end fails} -body {
    set f $cases/rec_ref.txt
    failure [run recover -ac $cases/rec_ac.txt -gcol g -ref $f -col v(out) -drive v(drv) \
        -burst-end 140e-6 $cases/rec_fast.txt] $f {starts at 135 us, after 129.4}
} -result ok

test recover-3.7 {a missing column fails} -body {
    set f $cases/rec_ref.txt
    failure [run recover -ac $cases/rec_ac.txt -gcol g -ref $f -col v(outp) -drive v(drv) \
        -burst-end 150e-6 $cases/rec_fast.txt] $f {no column "v\(outp\)"}
} -result ok

test recover-3.8 {a transient given as the sweep fails} -body {
    set f $cases/rec_ref.txt
    failure [recover rec_fast.txt rec_ref.txt rec_ref.txt] $f {first column is "time", expected frequency}
} -result ok

test recover-3.9 {a reference drive with no tone at f0 fails} -body {
    set f $cases/rec_small_ref.txt
    failure [run recover -ac $cases/rec_ac.txt -gcol g -ref $f -col v(out) -drive v(vmid) \
        -burst-end 150e-6 $cases/rec_small.txt] $f {the drive holds no tone at f0}
} -result ok

test recover-3.10 {the burst's end must be a number} -body {
    set f $cases/rec_fast.txt
    failure [run recover -ac $cases/rec_ac.txt -gcol g -ref $cases/rec_ref.txt -col v(out) -drive v(drv) \
        -burst-end abc $f] $f {option -burst-end needs a number}
} -result ok

test recover-3.11 {the reference run is required} -body {
    set f $cases/rec_fast.txt
    failure [run recover -ac $cases/rec_ac.txt -gcol g -col v(out) -drive v(drv) -burst-end 150e-6 $f] \
        $f {option -ref is required}
} -result ok

cleanupTests
