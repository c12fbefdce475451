# model.tcl: the filter's Verilog-A model against its transistors, at one corner.
#
#   tclsh scripts/model.tcl                     the command bench model (and make model)
#   tclsh scripts/model.tcl -compare M T        the comparison alone: two AC sweeps (wrdata,
#                                               column g), the model's and the transistors'
#
# The corner is signoff's (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD) or, from
# make, CORNER, TEMP and VDD as scripts/run.tcl takes them; the run folder is SIGNOFF_DIR or
# build/model/CORNER_TEMP_VDD. Steps, each a run of scripts/run.tcl in a folder of its own:
#   1. OpenVAF compiles model/lapsyn_ddcc.va into the run folder.
#   2. benches/model_par.sp: the core alone (schematic or extraction, as the corner's netlist
#      holds it) gives the MDO-DDCC's parameters; benches/model_aux.sp gives vmid's offset
#      and output impedance and the output buffer's pole.
#   3. The parameters become the model card lapsyn_ddcc.mod (below, how each is taken).
#   4. benches/model_ac.sp: the filter's AC on the model; benches/ac.sp: on the transistors.
#   5. Prints f0_err_pct = 100 |f0_model - f0_tr| / f0_tr and q_err_pct likewise (f0 and Q
#      of each sweep by scripts/f0q.tcl), both f0 and both Q, and every parameter of the card.
# The parameters, from the figures of model_par (m_*):
#   beta2 = m_b2 and beta1 + beta3 = m_b13 (1 kHz gains of x to t and to a). Y1 and Y3 are one
#     net in the core, so the card splits the sum evenly: beta1 = beta3 = m_b13 / 2.
#   vos: x - vmid with t and a at vmid.
#   fc: from the phase of x / a at 1 MHz, fc = f / tan(-phase), times (1 + rx / R1) for the
#     model's own stage (R1 = 1 / m_ir1, x's current into vmid per volt).
#   alpha1 = -m_izp / d, alpha2 = m_izn / d: the currents of a and t per ampere into x, at
#     1 kHz, over d = 1 - m_ir1i - m_vxi / rox, the share of that ampere that the X drive
#     takes (the loop holds x only to its finite gain: the rest leaves through R1 and rox).
#   fp: the phase of the Z- current behind the Z+ current's at 5 MHz, fp = f / tan(lag).
#   rox = 1 / (m_ix - m_ir1): x's admittance with the loop opened at o / oi, less R1's;
#     cx = m_cx_ff, its imaginary part at 100 kHz less the part that leaves through R1.
#   rzp = 1 / m_ga, czp = m_ca_ff; rzn = 1 / m_gt, czn = m_ct_ff: each node's own admittance,
#     loop opened (Z output and Y input together; the card puts all of it on the Z side).
#   vs = (span / 2) / gm0 of each pair's DC transfer (the tanh that has that slope and
#     span), the mean of the two pairs; ixmax: the smaller of the X stage's two drive limits.
#   rx = 10 kohm and a0 = 1e4: the model's own constructs (its stage and integrator), not
#     measured; fc is corrected for rx (about 9 % of R1). With rx at 1 kohm the stage's tanh
#     saturated within 11 mV and, with cx, put a pole near 13 GHz at x: the sequencer's
#     transient around the model stopped at the core's enable (doc/failures.md).
# A run that fails, or a figure that is missing, fails the bench with no figure.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {msg} {
    # one line: a child's own error, without Tcl's note that it exited abnormally
    regsub {\n?child process exited abnormally$} $msg {} msg
    puts stderr "model.tcl: error: [string map {\n { / }} [string trim $msg]]"
    exit 1
}

# the figures "name = number" of a run's output
proc figures {text what} {
    set d [dict create]
    foreach l [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $l -> n v]} {
            dict set d $n $v
        }
    }
    if {![dict size $d]} { fail "$what printed no figure" }
    return $d
}

proc need {d k what} {
    if {![dict exists $d $k]} { fail "$what printed no $k" }
    return [dict get $d $k]
}

# f0 and Q of one AC sweep (wrdata, column g), by scripts/f0q.tcl as the ac bench takes them
proc f0q {file} {
    global root
    if {[catch {exec [info nameofexecutable] [file join $root scripts f0q.tcl] -col g $file 2>@1} out]} {
        fail "f0q.tcl on $file: $out"
    }
    return [figures $out "f0q.tcl on $file"]
}

# the comparison: the model's AC sweep against the transistors'
proc compare {mfile tfile} {
    set m [f0q $mfile]
    set t [f0q $tfile]
    set f0m [need $m f0_khz $mfile]
    set f0t [need $t f0_khz $tfile]
    set qm [need $m q $mfile]
    set qt [need $t q $tfile]
    return [list f0_err_pct [expr {100.0 * abs($f0m - $f0t) / $f0t}] \
                q_err_pct [expr {100.0 * abs($qm - $qt) / $qt}] \
                f0_model_khz $f0m f0_tr_khz $f0t q_model $qm q_tr $qt]
}

proc show {pairs} {
    foreach {k v} $pairs { puts [format "%s = %.6g" $k $v] }
}

if {[lindex $argv 0] eq "-compare"} {
    if {[llength $argv] != 3} { fail "usage: tclsh scripts/model.tcl -compare MODEL_AC TR_AC" }
    show [compare {*}[lrange $argv 1 2]]
    exit 0
}
if {[llength $argv]} { fail "usage: tclsh scripts/model.tcl \[-compare MODEL_AC TR_AC\]" }

# the run folder
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    foreach {v d} {CORNER tt TEMP 27 VDD 1.8} { set $v [expr {[info exists env($v)] ? $env($v) : $d}] }
    set dir [file join $root build model "${CORNER}_${TEMP}_$VDD"]
}
file mkdir $dir

# a run of scripts/run.tcl in a folder of its own; returns its figures
proc bench {name} {
    global root dir env
    set sub [file join $dir $name]
    file mkdir $sub
    set env(SIGNOFF_DIR) $sub
    if {[catch {exec [info nameofexecutable] [file join $root scripts run.tcl] $name 2>@1} out]} {
        fail "bench $name failed: $out"
    }
    set fh [open [file join $sub run.out] w]; puts $fh $out; close $fh
    return [figures $out $name]
}

# 1. the model
set osdi [file join $dir lapsyn_ddcc.osdi]
if {[catch {exec openvaf [file join $root model lapsyn_ddcc.va] -o $osdi 2>@1} out]} {
    fail "openvaf failed: $out"
}
if {![file exists $osdi]} { fail "openvaf wrote no $osdi" }

# 2. the parameters
set p [bench model_par]
set a [bench model_aux]
foreach k {m_vos_mv m_b13 m_ph13_1m m_b2 m_izp m_izn m_ir1i m_vxi m_phzp_5m m_phzn_5m m_ix m_ir1 m_cx_ff m_ga
           m_ca_ff m_gt m_ct_ff m_p1_span_na m_p1_gm0_us m_p2_span_na m_p2_gm0_us
           m_ix_hi_ua m_ix_lo_ua} {
    set $k [need $p $k model_par]
}
foreach k {m_vmid_off_mv m_vmid_zout_ohm m_ob_f3db} { set $k [need $a $k model_aux] }

# 3. the card
set pi 3.141592653589793
set rx 1e4
set r1 [expr {1.0 / $m_ir1}]
set ph [expr {-$m_ph13_1m}]
if {$ph <= 0} { fail "x / a at 1 MHz leads ($m_ph13_1m rad): no pole to fit" }
set fc [expr {1e6 / tan($ph) * (1 + $rx / $r1)}]
# the Z- current's lag behind the Z+ current's (whose sign is the other), within (-pi, pi]
set lag [expr {($m_phzp_5m - $pi) - $m_phzn_5m}]
set lag [expr {$lag - 2 * $pi * round($lag / (2 * $pi))}]
if {$lag <= 0} { fail "the Z- current does not lag the Z+ current at 5 MHz ($lag rad)" }
set fp [expr {5e6 / tan($lag)}]
set gox [expr {$m_ix - $m_ir1}]
if {$gox <= 0} { fail "x's admittance less R1's is not positive ($gox S)" }
foreach {g k} [list $m_ga m_ga $m_gt m_gt] {
    if {$g <= 0} { fail "the node admittance $k is not positive ($g S)" }
}
# the share of the current into x that the X drive takes (the rest leaves through R1 and the
# devices' own conductance, since the loop holds x only to its finite gain)
set idrv [expr {1.0 - $m_ir1i - $m_vxi * $gox}]
if {$idrv <= 0.5} { fail "the X drive takes $idrv of the current into x: the loop does not hold x" }
set vs1 [expr {$m_p1_span_na * 1e-9 / 2 / ($m_p1_gm0_us * 1e-6)}]
set vs2 [expr {$m_p2_span_na * 1e-9 / 2 / ($m_p2_gm0_us * 1e-6)}]
set card [list \
    beta1 [expr {$m_b13 / 2}] beta2 $m_b2 beta3 [expr {$m_b13 / 2}] \
    vos [expr {$m_vos_mv * 1e-3}] fc $fc a0 1e4 vs [expr {($vs1 + $vs2) / 2}] \
    rx $rx ixmax [expr {min($m_ix_hi_ua, $m_ix_lo_ua) * 1e-6}] rox [expr {1.0 / $gox}] \
    cx [expr {max(0.0, $m_cx_ff) * 1e-15}] \
    alpha1 [expr {-$m_izp / $idrv}] alpha2 [expr {$m_izn / $idrv}] fp $fp \
    rzp [expr {1.0 / $m_ga}] rzn [expr {1.0 / $m_gt}] \
    czp [expr {$m_ca_ff * 1e-15}] czn [expr {$m_ct_ff * 1e-15}]]
set fh [open [file join $dir lapsyn_ddcc.mod] w]
puts $fh "* the MDO-DDCC's model card and the filter model's parameters, written by scripts/model.tcl"
puts $fh "* from benches/model_par.sp and benches/model_aux.sp at this corner"
set l ".model ddcc lapsyn_ddcc"
foreach {k v} $card { append l [format " %s=%.6g" $k $v] }
puts $fh $l
puts $fh [format ".param p_rvm=%.6g p_vmoff=%.6g p_fob=%.6g" $m_vmid_zout_ohm [expr {$m_vmid_off_mv * 1e-3}] $m_ob_f3db]
close $fh

# 4. the filter's AC, on the model (the deck reads the card and the model from its run
#    folder) and on the transistors
file mkdir [file join $dir model_ac]
foreach f {lapsyn_ddcc.osdi lapsyn_ddcc.mod} {
    file copy -force [file join $dir $f] [file join $dir model_ac $f]
}
bench model_ac
bench ac

# 5. the figures: the comparison of the two sweeps, as -compare makes it
show [compare [file join $dir model_ac ac.txt] [file join $dir ac ac.txt]]
show $card
show [list vmid_zout_ohm $m_vmid_zout_ohm vmid_off_mv $m_vmid_off_mv ob_f3db_mhz [expr {$m_ob_f3db * 1e-6}]]
