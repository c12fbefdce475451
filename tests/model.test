# model.test: tests of scripts/model.tcl's comparison (-compare MODEL_AC TR_AC), the step
# that turns the model's and the transistors' AC sweeps into model.f0_err_pct and
# q_err_pct, on generated sweeps of known answer (tests/cases, from gen_cases.tcl). The
# transistors' sweep is bp_q6_dec100.txt (f0 94.4 kHz, Q 6). The rest of the bench (OpenVAF,
# the parameter runs) is simulation and is run by signoff's bench model, not here.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $cases answers.tcl]
source [file join $root tests lib.tcl]

proc compare {model {tr bp_q6_dec100.txt}} {
    global cases
    run model -compare $cases/$model $cases/$tr
}
# Tolerances from f0q.tcl's accuracy at this sweep (its header): 0.05 % on f0 and 0.6 % on
# Q of each sweep, so about 0.1 points on f0_err_pct and 1.2 points on q_err_pct.
proc model_checks {case} {
    list [list f0_err_pct [ans $case f0_err_pct] 0.1] \
         [list q_err_pct [ans $case q_err_pct] 1.2] \
         [list f0_model_khz [ans $case f0_model_khz] [expr {0.0005 * [ans $case f0_model_khz]}]] \
         [list f0_tr_khz [ans $case f0_tr_khz] [expr {0.0005 * [ans $case f0_tr_khz]}]] \
         [list q_model [ans $case q_model] [expr {0.006 * [ans $case q_model]}]] \
         [list q_tr [ans $case q_tr] [expr {0.006 * [ans $case q_tr]}]]
}

# The second review of the plan, case 3: a model that reads 15 % low must fail model_f0
# (at most 3 %). The figure is 15, and it is over the limit.
test model-1.1 {a model 15 % low in f0: f0_err_pct 15, over model_f0's 3 %} -body {
    set res [compare model_low15.txt]
    set r [figures $res [model_checks model_low15]]
    if {$r eq "ok" && ![regexp -line {^f0_err_pct = (\S+)$} [lindex $res 1] -> e]} { set r "no f0_err_pct" }
    if {$r eq "ok" && $e <= 3} { set r "f0_err_pct $e is within 3 %" }
    set r
} -result ok

test model-1.2 {a model 2 % high in f0 with Q 10 % low: both errors as magnitudes} -body {
    figures [compare model_hi2.txt] [model_checks model_hi2]
} -result ok

test model-1.3 {the transistors against themselves: no error} -body {
    figures [compare bp_q6_dec100.txt] [list {f0_err_pct 0 1e-9} {q_err_pct 0 1e-9} \
        [list f0_model_khz 94.4 0.05] [list f0_tr_khz 94.4 0.05] {q_model 6 0.04} {q_tr 6 0.04}]
} -result ok

test model-2.1 {a model sweep with a non-numeric field fails, with no figure} -body {
    failure [compare bp_bad_field.txt] bp_bad_field.txt {not a number|abc}
} -result ok

test model-2.2 {a model sweep with no peak (a low-pass) fails, with no figure} -body {
    failure [compare no_peak_lp.txt] no_peak_lp.txt {no peak}
} -result ok

test model-2.3 {a missing transistors' sweep fails, with no figure} -body {
    failure [compare model_low15.txt no_such_file.txt] no_such_file.txt {.}
} -result ok

test model-2.4 {one file only is a usage error} -body {
    lassign [run model -compare $cases/model_low15.txt] st out err
    expr {$st != 0 && $out eq "" && [string match *usage* $err] ? "ok" : "status $st out $out err $err"}
} -result ok

cleanupTests
