# settle.tcl: settling, residual oscillation and supply current of a wake-up.
#
#   tclsh scripts/settle.tcl -col NAME -icol NAME -en SECONDS -vdd VOLTS FILE
#
# FILE: an ngspice wrdata file (wr_singlescale, wr_vecnames) of the wake-up
# transient, scale "time", the output in column -col and the supply current in
# amperes in column -icol (positive = drawn from vdd). en rises at time -en.
# Means are time-weighted (trapezoids): the samples are not uniform.
#
#   level_v      L = mean of the output over 500 to 600 us after en
#   t_settle_us  time after en of the last exit from L +- 1 % of L, interpolated
#                at that crossing; 0 only if the output never leaves the band.
#                A filter that never reaches its working level (L off vdd/2 by
#                more than 50 mV, a drift of 1 mV or more, or the output outside
#                the band at the file's end) was last outside it at the file's
#                end: t_settle_us is then the time from en to the file's end,
#                600 us or more (design-review findings DR10, DR16)
#   osc_mvpp     max - min of the output over 500 to 600 us after en
#   idd_ua       mean supply current over 500 to 600 us after en
#   drift_mv     |mean over 550..600 us - mean over 500..550 us|
#
# Every run with a readable file prints all five, a dead or latched filter
# too. Fails (no figure, exit 1) on a malformed file only: unreadable or
# garbled, a file that starts after en or ends before 600 us after en, a
# negative mean current (a current of the wrong sign).

source [file join [file dirname [info script]] lib wrdata.tcl]

# Time after ten of the last exit of v(t) from lev +- band: walk back from
# the file's end (inside the band) to the last sample outside, and interpolate
# the crossing; 0 if no sample after ten is outside.
proc last_exit {t v ten lev band} {
    lassign [wrdata::interp $t $v $ten] ven
    set ts [list $ten]
    set vs [list $ven]
    foreach tk $t vk $v {
        if {$tk > $ten} { lappend ts $tk; lappend vs $vk }
    }
    for {set k [expr {[llength $ts] - 2}]} {$k >= 0} {incr k -1} {
        set vk [lindex $vs $k]
        if {abs($vk - $lev) > $band} {
            set edge [expr {$vk > $lev ? $lev + $band : $lev - $band}]
            set t0 [lindex $ts $k]
            set t1 [lindex $ts [expr {$k + 1}]]
            set v1 [lindex $vs [expr {$k + 1}]]
            return [expr {$t0 + ($t1 - $t0) * ($edge - $vk) / ($v1 - $vk) - $ten}]
        }
    }
    return 0.0
}

proc settle {argv} {
    set usage "tclsh settle.tcl -col NAME -icol NAME -en SECONDS -vdd VOLTS FILE"
    set o [wrdata::options $argv {-col "" -icol "" -en "" -vdd ""} {-en -vdd} $usage]
    set file [dict get $o file]
    set ten [dict get $o -en]
    set vdd [dict get $o -vdd]
    set d [wrdata::read $file]
    set t [wrdata::scale $d {time}]
    set v [wrdata::column $d [dict get $o -col]]
    set i [wrdata::column $d [dict get $o -icol]]
    wrdata::check_monotonic $d $t 0
    set n [llength $t]
    if {$n < 2} { error "$file: $n rows, too few for a transient" }
    set eps 1e-12
    if {[lindex $t 0] > $ten + $eps} {
        error "$file: starts at [format %.6g [expr {[lindex $t 0] * 1e6}]] us, after en ([format %.6g [expr {$ten * 1e6}]] us)"
    }
    set tend [expr {$ten + 600e-6}]
    if {[lindex $t end] < $tend - $eps} {
        error "$file: ends [format %.6g [expr {([lindex $t end] - $ten) * 1e6}]] us after en, needs 600 us"
    }
    set t500 [expr {$ten + 500e-6}]
    set t550 [expr {$ten + 550e-6}]

    set lev [wrdata::mean $t $v $t500 $tend]
    set drift [expr {abs([wrdata::mean $t $v $t550 $tend] - [wrdata::mean $t $v $t500 $t550])}]
    lassign [wrdata::minmax $t $v $t500 $tend] vmin vmax
    set idd [wrdata::mean $t $i $t500 $tend]
    if {$idd < 0} {
        error "$file: mean supply current [format %.4g [expr {$idd * 1e6}]] uA is negative (expected positive = drawn from vdd)"
    }

    # A filter off its working level, drifting, or outside the band at the
    # file's end has not settled: it was last outside the band at the end.
    set band [expr {0.01 * abs($lev)}]
    if {abs($lev - $vdd / 2.0) > 0.050 || $drift >= 1e-3
        || abs([lindex $v end] - $lev) > $band} {
        set ts_settle [expr {[lindex $t end] - $ten}]
    } else {
        set ts_settle [last_exit $t $v $ten $lev $band]
    }

    wrdata::report [list \
        t_settle_us [expr {$ts_settle * 1e6}] \
        osc_mvpp    [expr {($vmax - $vmin) * 1e3}] \
        idd_ua      [expr {$idd * 1e6}] \
        level_v     $lev \
        drift_mv    [expr {$drift * 1e3}]]
}

wrdata::main settle.tcl { settle $argv }
