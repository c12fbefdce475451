# flow.tcl: the sequencer (rtl/lapsyn_seq.sv) through the kit's stock OpenROAD flow, for
# `make flow` and for signoff's command bench flow (rows seq_route, seq_setup, seq_hold).
#
#   tclsh flow/flow.tcl
#
# Runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk finish drc` from scratch, with the
# flow's work folders (WORK_HOME: results, logs, reports, objects) under build/flow/work and
# its output in build/flow/flow.log, then reads its reports and prints, "name = number":
#   violations        route_drc + antenna + drc
#   route_drc         the detailed router's DRC count after its last iteration
#   antenna           nets that break the antenna rule after routing (check_antennas)
#   drc               markers of the platform's KLayout DRC deck on the final GDS
#   setup_slack_ns    worst setup slack of the slow and fast corners, after extraction
#   hold_slack_ns     worst hold slack of the two
#   slow_setup_ns, slow_hold_ns, fast_setup_ns, fast_hold_ns    each corner apart
# The corners, the 4 MHz clock and the 5 % derate are in flow/config.mk and
# flow/lapsyn_seq.sdc; flow/corners.tcl writes the per-corner slack report.
# On success it leaves the final netlist in build/flow/lapsyn_seq.final.v and the RTL it was
# built from beside it (lapsyn_seq.final.src.sv), for the gate-level reset test of
# scripts/seq.tcl. Exits 1 with no figure when the flow fails, a report is missing, or a
# line of one cannot be read.

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build flow]
set work [file join $out work]
set log  [file join $out flow.log]

proc fail {msg} {
    puts stderr "flow.tcl: error: $msg"
    exit 1
}

foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
}
set flow_home $::env(FLOW_HOME)
if {![file exists [file join $flow_home Makefile]]} { fail "no Makefile in FLOW_HOME ($flow_home)" }

# A fresh run every time: the stock Makefile remakes a step when the RTL or the SDC changes,
# but not when config.mk or corners.tcl does.
file delete -force $work
file mkdir $work

# The platform's KLayout DRC deck asks for four threads; this machine's runs take one. A
# run-time copy under build/ with threads(1), nothing else changed.
set deck_in [file join $flow_home platforms sky130hd drc sky130hd.lydrc]
if {[catch {open $deck_in} fh]} { fail "cannot read the platform's DRC deck: $fh" }
set deck [read $fh]; close $fh
if {[regsub -all {\nthreads\(\d+\)\n} $deck "\nthreads(1)\n" deck] != 1} {
    fail "the platform's DRC deck has not exactly one threads() line"
}
set deck_run [file join $work sky130hd_1thread.lydrc]
set fh [open $deck_run w]; puts -nonewline $fh $deck; close $fh

set src [file join $root rtl lapsyn_seq.sv]
set src_copy [file join $work lapsyn_seq.src.sv]
file copy -force $src $src_copy

set cmd [list make -C $flow_home -j1 \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    KLAYOUT_DRC_FILE=$deck_run NUM_CORES=2 finish drc]
puts stderr "flow.tcl: [join $cmd] (log in $log)"
set t0 [clock seconds]
set rc [catch {exec {*}$cmd >& $log} msg]
puts stderr "flow.tcl: the flow took [expr {[clock seconds] - $t0}] s"
if {$rc} { fail "the flow failed; see $log" }

set dir(results) [file join $work results sky130hd lapsyn_seq base]
set dir(reports) [file join $work reports sky130hd lapsyn_seq base]
set dir(logs)    [file join $work logs sky130hd lapsyn_seq base]

proc slurp {path} {
    if {[catch {open $path} fh]} { fail "missing report: $path" }
    set text [read $fh]; close $fh
    return $text
}

# Per-corner slack from corners.tcl: exactly one line for each of slow and fast.
set fig {}
foreach line [split [string trim [slurp [file join $dir(reports) 6_corners.rpt]]] \n] {
    if {![regexp {^corner (\S+) setup_ns (\S+) hold_ns (\S+)$} $line -> c s h]} {
        fail "unread line in 6_corners.rpt: \"$line\""
    }
    foreach {k v} [list setup $s hold $h] {
        if {![string is double -strict $v]} { fail "corner $c: no $k slack (\"$v\")" }
        if {[dict exists $fig ${c}_${k}_ns]} { fail "corner $c twice in 6_corners.rpt" }
        dict set fig ${c}_${k}_ns $v
    }
}
foreach key {slow_setup_ns slow_hold_ns fast_setup_ns fast_hold_ns} {
    if {![dict exists $fig $key]} { fail "6_corners.rpt lacks $key" }
}
dict set fig setup_slack_ns [expr {min([dict get $fig slow_setup_ns], [dict get $fig fast_setup_ns])}]
dict set fig hold_slack_ns  [expr {min([dict get $fig slow_hold_ns], [dict get $fig fast_hold_ns])}]

# The detailed router's count after its last iteration, from its log.
set drt [slurp [file join $dir(logs) 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)\.} $drt]
if {[llength $counts] == 0} { fail "5_2_route.log has no \"Number of violations\" line" }
dict set fig route_drc [lindex $counts end]

# check_antennas after routing, its last report: "Found N net violations."
set counts [regexp -all -inline {Found (\d+) net violations} $drt]
if {[llength $counts] == 0} { fail "5_2_route.log has no check_antennas count" }
dict set fig antenna [lindex $counts end]

# KLayout's report database: one <item> a marker.
set db [slurp [file join $dir(reports) 6_drc.lyrdb]]
if {![regexp {<report-database>} $db] || ![regexp {</report-database>} $db]} {
    fail "6_drc.lyrdb is not a complete report database"
}
if {![regexp {<items>(.*)</items>} $db -> items] && ![regexp {<items\s*/>} $db]} {
    fail "6_drc.lyrdb has no items section"
}
dict set fig drc [expr {[info exists items] ? [regexp -all {<item>} $items] : 0}]
dict set fig violations [expr {[dict get $fig route_drc] + [dict get $fig antenna] + [dict get $fig drc]}]

# The final netlist and the RTL it came from, for scripts/seq.tcl.
set net [file join $dir(results) 6_final.v]
if {![file exists $net]} { fail "missing netlist: $net" }
file copy -force $net [file join $out lapsyn_seq.final.v.tmp]
file copy -force $src_copy [file join $out lapsyn_seq.final.src.sv.tmp]
file rename -force [file join $out lapsyn_seq.final.v.tmp] [file join $out lapsyn_seq.final.v]
file rename -force [file join $out lapsyn_seq.final.src.sv.tmp] [file join $out lapsyn_seq.final.src.sv]

foreach key {violations route_drc antenna drc setup_slack_ns hold_slack_ns
             slow_setup_ns slow_hold_ns fast_setup_ns fast_hold_ns} {
    puts "$key = [dict get $fig $key]"
}
