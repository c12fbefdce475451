# seq.tcl: the wake-up sequencer's bench (rtl/tb_lapsyn_seq.sv) in Icarus, on the RTL and on
# the flow's gate-level netlist, for signoff's bench seq (row seq_bench) and make test-rtl.
#
#   tclsh scripts/seq.tcl
#
# Works in SIGNOFF_DIR, or in build/rtl outside signoff, and keeps each run's output there
# (tb_lapsyn_seq.log, tb_lapsyn_seq_gl.log). The two runs:
#   rtl    rtl/lapsyn_seq.sv with the bench (iverilog -g2012)
#   gate   build/flow/lapsyn_seq.final.v, the final netlist that flow/flow.tcl leaves, with
#          the kit's sky130_fd_sc_hd functional cell models (FUNCTIONAL, a unit delay of
#          1 ns in the flops) and the bench with GATE_LEVEL defined
# Prints, "name = number":
#   rtl_failures    the bench's count on the RTL: a failed check, or an unknown (x or z)
#                   output after the first reset, each counting as one
#   gate_failures   the same on the netlist; a netlist built from another RTL than the
#                   present rtl/lapsyn_seq.sv is not simulated and counts as one
#   failures        the sum
# The benches' FAIL lines go to stderr. Exits 1 with no figure if the netlist or the RTL it
# was built from is missing (run make flow), if a bench cannot be compiled or run, does not
# finish, or does not print exactly one "failures = N" as its last line.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {msg} {
    puts stderr "seq.tcl: error: $msg"
    exit 1
}

proc slurp {path} {
    set fh [open $path]; fconfigure $fh -translation binary
    set text [read $fh]; close $fh
    return $text
}

# Compiles the sources with the iverilog options, runs the bench, keeps its output in
# NAME.log and returns its count; FAIL lines go to stderr prefixed by the run's tag.
proc run_bench {dir name tag opts srcs} {
    set vvp [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    file delete $vvp $log
    if {[catch {exec iverilog -g2012 {*}$opts -o $vvp {*}$srcs 2>@1} msg]} {
        fail "$tag: iverilog failed: $msg"
    }
    if {![file exists $vvp]} { fail "$tag: iverilog wrote no $vvp" }
    set rc [catch {exec vvp -n $vvp 2>@1} out opts_rc]
    set fh [open $log w]; puts $fh $out; close $fh
    if {$rc} { fail "$tag: vvp exited abnormally ([dict get $opts_rc -errorcode]); see $log" }
    set lines [split [string trimright $out \n] \n]
    set n [llength [lsearch -all -regexp $lines {^failures\s*=}]]
    if {$n != 1} { fail "$tag: the bench printed $n lines of failures, expected one; see $log" }
    if {![regexp {^failures = (\d+)$} [lindex $lines end] -> nfail]} {
        fail "$tag: the bench's last line is not \"failures = N\": \"[lindex $lines end]\"; see $log"
    }
    foreach l [lrange $lines 0 end-1] {
        if {[string match FAIL* $l]} { puts stderr "$tag: $l" }
    }
    return $nfail
}

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build rtl]}]
file mkdir $dir

set rtl   [file join $root rtl lapsyn_seq.sv]
set bench [file join $root rtl tb_lapsyn_seq.sv]
set net   [file join $root build flow lapsyn_seq.final.v]
set built [file join $root build flow lapsyn_seq.final.src.sv]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
foreach f [list $net $built [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]] {
    if {![file exists $f]} { fail "missing $f (the netlist and its RTL come from make flow)" }
}

set n_rtl [run_bench $dir tb_lapsyn_seq rtl {} [list $rtl $bench]]

if {[slurp $built] ne [slurp $rtl]} {
    puts stderr "gate: FAIL: $net was built from another rtl/lapsyn_seq.sv than the present one (run make flow)"
    set n_gate 1
} else {
    set n_gate [run_bench $dir tb_lapsyn_seq_gl gate \
        [list -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1] \
        [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] $net $bench]]
}

puts "rtl_failures = $n_rtl"
puts "gate_failures = $n_gate"
puts "failures = [expr {$n_rtl + $n_gate}]"
