# lib.tcl: what the test files share: running a measurement script as a bench does, and
# judging its output against a case's answers (tests/cases/answers.tcl). Sourced by each
# *.test after it sets root and cases and reads the answers.

# Run scripts/NAME.tcl with args; returns {status stdout stderr}.
proc run {name args} {
    global root
    lassign [chan pipe] ro wo
    lassign [chan pipe] re we
    set st 0
    if {[catch {exec [info nameofexecutable] [file join $root scripts $name.tcl] {*}$args >@ $wo 2>@ $we} msg opts]} {
        set ec [dict get $opts -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "exec failed: $msg"}]
    }
    close $wo
    close $we
    set out [read $ro]
    set err [read $re]
    close $ro
    close $re
    return [list $st $out $err]
}
# "ok" if the run exited 0, wrote nothing on stderr, printed exactly the
# figures named in checks ({name want tolerance} ...) and each is within its
# tolerance of its answer (a want of "-" checks only that it is printed);
# else what went wrong.
proc figures {res checks} {
    lassign $res st out err
    if {$st != 0 || $err ne ""} { return "status $st, stderr: $err" }
    set got {}
    foreach line [split [string trimright $out \n] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> k v] || ![string is double -strict $v]} {
            return "not a figure line: \"$line\""
        }
        dict set got $k $v
    }
    if {[lsort [dict keys $got]] ne [lsort [lmap c $checks {lindex $c 0}]]} {
        return "figures [dict keys $got]"
    }
    foreach c $checks {
        lassign $c k want tol
        if {$want eq "-"} continue
        if {abs([dict get $got $k] - $want) > $tol} { return "$k = [dict get $got $k], answer $want +- $tol" }
    }
    return ok
}
# "ok" if the run failed: non-zero status, no figure, one stderr line naming
# file and matching the pattern; else what went wrong.
proc failure {res file pattern} {
    lassign $res st out err
    if {$st == 0} { return "exit status 0" }
    if {$out ne ""} { return "printed: $out" }
    set lines [split [string trimright $err \n] \n]
    if {[llength $lines] != 1} { return "[llength $lines] stderr lines: $err" }
    if {[string first $file $err] < 0} { return "error line does not name $file: $err" }
    if {![regexp -nocase -- $pattern $err]} { return "error line does not match \"$pattern\": $err" }
    return ok
}
proc ans {case fig} { dict get $::answers $case $fig }
