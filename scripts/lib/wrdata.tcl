# wrdata.tcl: reader of the data files that ngspice writes with `wrdata`
# (with `set wr_singlescale` and `set wr_vecnames`), shared by the measurement
# scripts f0q, settle and thd, with the few numerical helpers they share.
#
# File format: lines starting with '#' are comments; the first other line
# holds the column names; every further line holds one row of numbers, as many
# as there are names. A complex vector gives two columns (real, imaginary)
# under one name. Every failure raises an error whose message names the file.

namespace eval wrdata {}

# Parse the command line: spec is a dict {-name default ...}, a default of ""
# meaning the option is required; numeric lists the options that take a finite
# number. Exactly one file follows the options. Returns the options as a dict
# with the key "file" added. Errors name the file when there is one.
proc wrdata::options {argv spec numeric usage} {
    set opts $spec
    set rest {}
    set bad {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        if {[dict exists $spec $a]} {
            if {![llength $argv]} { lappend bad "option $a needs a value"; break }
            set argv [lassign $argv v]
            dict set opts $a $v
        } elseif {[string match -* $a]} {
            lappend bad "unknown option $a"
        } else {
            lappend rest $a
        }
    }
    dict for {k v} $opts {
        if {$v eq ""} {
            lappend bad "option $k is required"
        } elseif {$k in $numeric && ![wrdata::finite $v]} {
            lappend bad "option $k needs a number, got \"$v\""
        }
    }
    if {[llength $rest] != 1} { lappend bad "need exactly one data file, got [llength $rest]" }
    if {[llength $bad]} {
        set who [expr {[llength $rest] == 1 ? "[lindex $rest 0]: " : ""}]
        error "$who[join $bad {, }]; usage: $usage"
    }
    dict set opts file [lindex $rest 0]
    return $opts
}

proc wrdata::finite {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) < 1e300}
}

# Read FILE. Returns a dict: file, names (column names), cols (a list of
# columns, each a list of doubles), nrows.
proc wrdata::read {file} {
    if {![file exists $file]} { error "$file: no such file" }
    if {![file isfile $file] || ![file readable $file]} { error "$file: not a readable file" }
    set f [open $file r]
    set text [::read $f]
    close $f
    if {[string trim $text] eq ""} { error "$file: empty file" }
    # ngspice ends every row with a newline: a file without one was cut.
    if {[string index $text end] ne "\n"} {
        error "$file: truncated (the last line has no end of line)"
    }
    set names {}
    set cols {}
    set nrows 0
    set lineno 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $names]} {
            foreach x $fields {
                if {[string is double -strict $x]} {
                    error "$file: line $lineno: no header line of column names (set wr_vecnames)"
                }
            }
            set names $fields
            set cols [lrepeat [llength $names] {}]
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$file: line $lineno: [llength $fields] fields, the header names [llength $names] (truncated or malformed row)"
        }
        set i 0
        foreach x $fields {
            if {![wrdata::finite $x]} {
                error "$file: line $lineno: field [expr {$i + 1}] (\"$x\") is not a finite number"
            }
            lset cols $i end+1 [expr {double($x)}]
            incr i
        }
        incr nrows
    }
    if {![llength $names]} { error "$file: no header line of column names" }
    if {$nrows == 0} { error "$file: no data rows" }
    return [dict create file $file names $names cols $cols nrows $nrows]
}

# The scale (first column); its name must be one of the names in want.
proc wrdata::scale {data want} {
    set name [lindex [dict get $data names] 0]
    if {$name ni $want} {
        error "[dict get $data file]: first column is \"$name\", expected [join $want { or }]"
    }
    return [lindex [dict get $data cols] 0]
}

# The real column called name (case-insensitive); it must be unique.
proc wrdata::column {data name} {
    set idx [lsearch -all -exact [string tolower [dict get $data names]] [string tolower $name]]
    if {[llength $idx] == 0} {
        error "[dict get $data file]: no column \"$name\" (columns: [dict get $data names])"
    }
    if {[llength $idx] > 1} {
        error "[dict get $data file]: column \"$name\" appears [llength $idx] times (complex or repeated)"
    }
    return [lindex [dict get $data cols] [lindex $idx 0]]
}

# The magnitude of column name: |x| of a real column, sqrt(re^2 + im^2) of a
# complex one (two adjacent columns under one name).
proc wrdata::magnitude {data name} {
    set idx [lsearch -all -exact [string tolower [dict get $data names]] [string tolower $name]]
    set cols [dict get $data cols]
    switch [llength $idx] {
        0 { error "[dict get $data file]: no column \"$name\" (columns: [dict get $data names])" }
        1 { return [lmap x [lindex $cols $idx] {expr {abs($x)}}] }
        2 {
            lassign $idx i j
            if {$j != $i + 1} { error "[dict get $data file]: column \"$name\" appears twice, not adjacent" }
            return [lmap re [lindex $cols $i] im [lindex $cols $j] {expr {hypot($re, $im)}}]
        }
        default { error "[dict get $data file]: column \"$name\" appears [llength $idx] times" }
    }
}

# The scale must never decrease (strictly increase if strict is set).
proc wrdata::check_monotonic {data x strict} {
    set prev -Inf
    set i 0
    foreach v $x {
        if {$v < $prev || ($strict && $v == $prev)} {
            error "[dict get $data file]: scale not increasing at row [expr {$i + 1}] ($v after $prev)"
        }
        set prev $v
        incr i
    }
}

# Linear interpolation of y(t) at time u; t non-decreasing, u within its span.
# hint is an index at or before u's interval (speeds up monotonic calls); the
# proc returns {value index}.
proc wrdata::interp {t y u {hint 0}} {
    set n [llength $t]
    set i $hint
    while {$i < $n - 2 && [lindex $t [expr {$i + 1}]] <= $u} { incr i }
    set t0 [lindex $t $i]
    set t1 [lindex $t [expr {$i + 1}]]
    set y0 [lindex $y $i]
    set y1 [lindex $y [expr {$i + 1}]]
    if {$t1 <= $t0} { return [list $y1 $i] }
    return [list [expr {$y0 + ($y1 - $y0) * ($u - $t0) / ($t1 - $t0)}] $i]
}

# y(t) resampled by linear interpolation at the ns times a + (k + off) dt,
# k = 0 .. ns - 1 (off 0.5 puts each point in the middle of its step).
proc wrdata::resample {t y a dt ns {off 0.0}} {
    set x {}
    set hint 0
    for {set k 0} {$k < $ns} {incr k} {
        lassign [wrdata::interp $t $y [expr {$a + ($k + $off) * $dt}] $hint] v hint
        lappend x $v
    }
    return $x
}

# The piece of y(t) over [a, b] as lists {ts ys}: the interpolated end points
# and every sample strictly inside.
proc wrdata::window {t y a b} {
    lassign [wrdata::interp $t $y $a] ya i
    set ts [list $a]
    set ys [list $ya]
    set n [llength $t]
    for {} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti <= $a} continue
        if {$ti >= $b} break
        lappend ts $ti
        lappend ys [lindex $y $i]
    }
    lappend ts $b
    lappend ys [lindex [wrdata::interp $t $y $b [expr {max(0, $i - 2)}]] 0]
    return [list $ts $ys]
}

# Time-weighted mean of the piecewise-linear y(t) over [a, b] (trapezoids).
proc wrdata::mean {t y a b} {
    lassign [wrdata::window $t $y $a $b] ts ys
    set s 0.0
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set s [expr {$s + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
    }
    return [expr {$s / ($b - $a)}]
}

# Minimum and maximum of the piecewise-linear y(t) over [a, b].
proc wrdata::minmax {t y a b} {
    lassign [wrdata::window $t $y $a $b] ts ys
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# Print figures as "name = number" lines, only once all are computed.
proc wrdata::report {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Run body (a script's measurement); on any error print one line on stderr
# and exit 1, so that no figure is printed.
proc wrdata::main {script body} {
    if {[catch {uplevel 1 $body} msg]} {
        puts stderr "$script: error: [string map {"\n" "; "} $msg]"
        exit 1
    }
    exit 0
}

# Read an ASCII raw file that ngspice wrote with `write` (set filetype=ascii) and return
# the last point's node voltages as a flat list {node value ...}: top-level and
# subcircuit nodes only, not the internal nodes of the kit's devices (names with '#', or
# starting m.). Used by run.tcl to turn a wake-up's end into .nodeset lines.
proc wrdata::rawlast {file} {
    if {![file readable $file]} { error "$file: no such file" }
    set f [open $file r]; set text [::read $f]; close $f
    set lines [split $text \n]
    set nv -1; set np -1
    foreach l $lines {
        regexp {^No\. Variables:\s*(\d+)} $l -> nv
        regexp {^No\. Points:\s*(\d+)} $l -> np
    }
    set iv [lsearch -exact $lines "Variables:"]
    set ix [lsearch -exact $lines "Values:"]
    if {$nv < 1 || $np < 1 || $iv < 0 || $ix < 0} { error "$file: not an ASCII raw file" }
    set names {}
    for {set k 1} {$k <= $nv} {incr k} {
        lappend names [lindex [split [lindex $lines [expr {$iv + $k}]] \t] 2]
    }
    set vals [join [lrange $lines [expr {$ix + 1}] end] " "]
    if {[llength $vals] != $np * ($nv + 1)} { error "$file: truncated: [llength $vals] values for $np points of $nv variables" }
    set last [lrange $vals end-[expr {$nv - 1}] end]
    set out {}
    foreach n $names v $last {
        if {![regexp {^v\((.+)\)$} $n -> node]} continue
        if {[string first # $node] >= 0 || [string match m.* $node]} continue
        if {![wrdata::finite $v]} { error "$file: $n is not a number: $v" }
        lappend out $node $v
    }
    if {![llength $out]} { error "$file: no node voltages" }
    return $out
}
