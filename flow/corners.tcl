# corners.tcl: POST_FINAL_REPORT_TCL of the stock flow (flow/config.mk). After the final
# extraction it writes each corner's worst setup and hold slack, in ns, to 6_corners.rpt in
# the flow's reports folder, one line a corner of CORNERS:
#   corner NAME setup_ns S hold_ns H
# for flow/flow.tcl, which reads it. A corner with no timed path of a kind (an infinite
# slack) writes "none" there, which flow.tcl refuses.

# Time the paths through the flops' asynchronous clear too (en falling to the outputs, the
# 50 ns bound of flow/lapsyn_seq.sdc): OpenSTA leaves them out unless this is set.
set ::sta_preset_clear_arcs_enabled 1

set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set fh [open $rpt w]
foreach corner $::env(CORNERS) {
    set line "corner $corner"
    foreach {kind minmax} {setup -max hold -min} {
        set s [sta::worst_slack $minmax -corner $corner]
        if {![string is double -strict $s] || abs($s) > 1e20} {
            append line " ${kind}_ns none"
        } else {
            append line [format " %s_ns %.4f" $kind $s]
        }
    }
    puts $fh $line
    puts "corners.tcl: $line"
}
close $fh
