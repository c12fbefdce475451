# seq.tcl: the wake-up sequencer's bench (rtl/tb_lapsyn_seq.sv) in Icarus, for signoff's
# bench seq (row seq_bench) and for make test-rtl.
#
#   tclsh scripts/seq.tcl
#
# Compiles rtl/lapsyn_seq.sv with its bench (iverilog -g2012) in SIGNOFF_DIR, or in
# build/rtl outside signoff, runs it with vvp, keeps its output in tb_lapsyn_seq.log
# there, and prints its one figure on stdout:
#   failures   the bench's count: a failed check, or an unknown (x or z) output after
#              the first reset, each counting as one
# The bench's FAIL lines go to stderr. Exits 1 with no figure if the bench cannot be
# compiled or run, does not finish, or does not print exactly one "failures = N" as
# its last line.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {msg} {
    puts stderr "seq.tcl: error: $msg"
    exit 1
}

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build rtl]}]
file mkdir $dir
set vvp [file join $dir tb_lapsyn_seq.vvp]
set log [file join $dir tb_lapsyn_seq.log]
file delete $vvp $log

set srcs [list [file join $root rtl lapsyn_seq.sv] [file join $root rtl tb_lapsyn_seq.sv]]
if {[catch {exec iverilog -g2012 -o $vvp {*}$srcs 2>@1} msg]} {
    fail "iverilog failed: $msg"
}
if {![file exists $vvp]} { fail "iverilog wrote no $vvp" }
if {[catch {exec vvp -n $vvp 2>@1} out opts]} {
    set fh [open $log w]; puts $fh $out; close $fh
    fail "vvp exited abnormally ([dict get $opts -errorcode]); see $log"
}
set fh [open $log w]; puts $fh $out; close $fh

set lines [split [string trimright $out \n] \n]
set n [llength [lsearch -all -regexp $lines {^failures\s*=}]]
if {$n != 1} { fail "the bench printed $n lines of failures, expected one; see $log" }
if {![regexp {^failures = (\d+)$} [lindex $lines end] -> nfail]} {
    fail "the bench's last line is not \"failures = N\": \"[lindex $lines end]\"; see $log"
}
foreach l [lrange $lines 0 end-1] {
    if {[string match FAIL* $l]} { puts stderr $l }
}
puts "failures = $nfail"
