# datasheet.tcl: writes doc/datasheet.md and its plots (doc/datasheet/*.png) from a signoff
# run and the plot runs (make datasheet).
#
#   tclsh scripts/datasheet.tcl [-jobs N] [-replot] [RUN]
#
# RUN is the folder of a finished `signoff run signoff/lapsyn.toml` (default
# build/signoff/lapsyn). The datasheet reports the figures that run printed, row by row, with
# signoff's own words for each verdict (spec/table.md, spec/values.csv, report.json); it
# judges nothing itself.
#
# The plot runs go to build/datasheet/ (emptied first), N at a time (default 4), one ngspice
# thread each, through scripts/run.tcl:
#   ac_CORNER      benches/ac.sp at the five corners of the specification's check
#   wake_tt        benches/wake.sp at tt
#   thd_tt         benches/thd.sp at tt (the transistors' THD at 200 mVpp)
#   lind_sweep_tt  benches/lind_sweep.sp at tt (QL from 10 kHz to 1 MHz)
#   model_thd_tt   benches/model_thd.sp at tt: the filter on the Verilog-A model, 50 mVpp to
#                  1.6 Vpp, with the card and the compiled model that make model wrote in
#                  build/model/tt_27_1.8
#   drift_trim_RC  the trim search (scripts/trim.tcl) at tt, 1.8 V, 27 C, with typical, high
#                  and low resistors and capacitors (RC), on the cells of the signoff run's ac
#                  folder at tt; its own runs go to build/sim/tt_27_1.8_RC/trim, as trim.tcl
#                  names them outside signoff
#   drift_ac_RC_T  then benches/ac.sp at the code found, at -40, 27 and 105 C (the same
#                  resistors and capacitors, tt, 1.8 V): the drift of a part trimmed at 27 C,
#                  printed in the datasheet and judged by no row
#                  (scripts/run.tcl builds the header of these from CORNER, TEMP, VDD, RC, TRIM)
# -replot takes the plot runs of the last call as build/datasheet holds them (each run's
# output in its run.out) instead of running them again, for a change of the text or the plots.
# Each transistor run takes the corner's header and the cells from the signoff run's own
# folder of the same bench and corner (RUN/spec/BENCH/CORNER: header.spice, cells.spice,
# which hold the leaves' extractions that signoff made), so that the plots show the very
# netlists whose figures the table gives. The layout's picture is drawn from
# build/top/lapsyn.gds (the whole filter) by doc/layout/lapsyn_core_png.py ($PYTHON_EXE, KLayout);
# gnuplot draws the rest.
#
# The noise per source is read from the signoff run's noise bench at tt (its
# noise_sources.txt); the mismatch histogram of QL from doc/sweep-mc/tt.csv (make sweep-mc)
# when it exists, else from the signoff run's samples of q_inductor_mc.
#
# Fails with an error, and leaves doc/datasheet.md and doc/datasheet/*.png as they were, when
# the run's report is missing or unreadable, when a plot run fails or prints no figure, or
# when a tool or an input is missing; both are replaced only at the end. The files that the
# run read (its report lists them with their hashes) and that differ in the tree now are
# named in the datasheet.

package require json
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {msg} {
    regsub {\n?child process exited abnormally$} $msg {} msg
    puts stderr "datasheet.tcl: error: [string trim $msg]"
    exit 1
}

proc slurp {f} {
    if {[catch {open $f r} fh]} { fail "cannot read $f" }
    set t [read $fh]; close $fh
    return $t
}

proc spit {f text} {
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
}

# "name = number" lines of a run's output, as a dict
proc figures {text} {
    set d [dict create]
    foreach l [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $l -> n v]} {
            dict set d $n $v
        }
    }
    return $d
}

proc need {d k what} {
    if {![dict exists $d $k]} { fail "$what printed no $k" }
    return [dict get $d $k]
}

proc g4 {x} { format %.4g $x }

# ---------------------------------------------------------------- arguments
set jobs 4
set replot 0
set run build/signoff/lapsyn
set rest {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-jobs"} {
        set jobs [lindex $argv [incr i]]
    } elseif {$a eq "-replot"} {
        set replot 1
    } elseif {[string match -* $a]} {
        fail "usage: tclsh scripts/datasheet.tcl \[-jobs N\] \[-replot\] \[RUN\]"
    } else {
        lappend rest $a
    }
}
if {[llength $rest] > 1} { fail "usage: tclsh scripts/datasheet.tcl \[-jobs N\] \[-replot\] \[RUN\]" }
if {[llength $rest]} { set run [lindex $rest 0] }
if {![string is integer -strict $jobs] || $jobs < 1} { fail "-jobs must be a positive integer" }
set runabs [file normalize $run]
set runrel [expr {[string match $root/* $runabs] ? [string range $runabs [string length $root/] end] : $runabs}]

# ---------------------------------------------------------------- the signoff run
set repf [file join $runabs report.json]
if {![file isfile $repf]} { fail "$repf: no report (run signoff run signoff/lapsyn.toml first)" }
if {[catch {json::json2dict [slurp $repf]} rep]} { fail "$repf: unreadable ($rep)" }
foreach k {name verdict checks inputs} {
    if {![dict exists $rep $k]} { fail "$repf: no '$k'" }
}
if {![dict exists $rep checks spec items] || ![dict exists $rep checks spec notes]} {
    fail "$repf: no spec check with items and notes"
}
set verdict [dict get $rep verdict]
# the cells that signoff's notes name as simulated with no layout extracted
set spicecells {}
foreach n [dict get $rep checks spec notes] {
    if {[regexp {^(.*): simulated from the SPICE netlist, with no layout extracted$} $n -> cl]} {
        foreach c [split $cl ,] {
            set c [string trim $c]
            if {[regexp {^and \d+ more$} $c]} continue
            if {$c ni $spicecells} { lappend spicecells $c }
        }
    }
}
set rundate [clock format [file mtime $repf] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set items [dict get $rep checks spec items]
set notes [dict get $rep checks spec notes]
if {![llength $items]} { fail "$repf: the spec check has no items" }

# the files the run read, with their hashes: the datasheet names those that differ in this
# tree now (xschem writes its netlists' absolute paths into them and Magic a date into the
# GDS, so a run copied from another tree differs in those files alone)
set changed {}
dict for {f h} [dict get $rep inputs] {
    if {![file isfile $f] || [lindex [exec sha256sum $f] 0] ne $h} { lappend changed $f }
}

# spec/table.md: signoff's table, a row a figure of the report, in its order
set tabf [file join $runabs spec table.md]
set tab {}
foreach l [split [slurp $tabf] \n] {
    if {![string match |* $l]} continue
    set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
    if {[llength $cells] != 8} { fail "$tabf: a row of [llength $cells] columns, not 8: $l" }
    lappend tab $cells
}
if {[lindex $tab 0] ne {Row Limit Worst Unit Where Least Greatest Status}} {
    fail "$tabf: not signoff's table (header [lindex $tab 0])"
}
set tab [lrange $tab 2 end]
# the rows in the table's order: the report's figures (spec.NAME), stretch rows among them;
# the spec check's items hold the gating rows only
set names {}
dict for {k v} [dict get $rep figures] {
    if {[string match spec.* $k]} { lappend names [string range $k 5 end] }
}
if {[llength $tab] != [llength $names]} {
    fail "$tabf holds [llength $tab] rows, the report [llength $names] figures of rows"
}
set itemof [dict create]
foreach it $items { dict set itemof [dict get $it name] $it }

# spec/values.csv: row, where, value, unit, netlist
set valf [file join $runabs spec values.csv]
set vals [dict create]
set lines [split [string trim [slurp $valf]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$valf: unknown header [lindex $lines 0]" }
foreach l [lrange $lines 1 end] {
    # a field may be quoted ("tt, 3sigma of 30 samples")
    if {[catch {csv::split $l} f] || [llength $f] != 5} { fail "$valf: unparsed line: $l" }
    lassign $f row where v unit nl
    if {![string is double -strict $v]} { fail "$valf: not a number: $l" }
    dict lappend vals $row [list $where $v $unit $nl]
}

# ---------------------------------------------------------------- the configuration
# [[spec]] rows and [[corner]]s of the locked limits and the project's configuration
proc blocks {file kind} {
    set text [slurp $file]
    set out {}
    foreach b [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        # up to the next table's header
        regexp {^(.*?)(\n\[|$)} $b -> b
        set d [dict create]
        foreach l [split $b \n] {
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"} $l -> k v]} { dict set d $k $v } \
            elseif {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)\s*(#.*)?$} $l -> k v]} { dict set d $k $v }
        }
        lappend out $d
    }
    return $out
}
set limf signoff/lapsyn.limits.toml
set cfgf signoff/lapsyn.toml
set rows [dict create]
foreach {f origin} [list $limf locked $cfgf project] {
    foreach d [blocks $f spec] {
        if {![dict exists $d name] || ![dict exists $d figure]} { fail "$f: a \[\[spec\]\] without name or figure" }
        dict set d origin $origin
        dict set rows [dict get $d name] $d
    }
}
set corners {}
foreach d [blocks $limf corner] {
    foreach k {name process vdd temp} {
        if {![dict exists $d $k]} { fail "$limf: a \[\[corner\]\] without $k" }
    }
    if {![dict exists $d res]} { dict set d res typical }
    if {![dict exists $d cap]} { dict set d cap typical }
    if {[dict get $d res] ne [dict get $d cap]} { fail "$limf: corner [dict get $d name] pairs res and cap apart" }
    lappend corners $d
}
if {[llength $corners] != 5} { fail "$limf: [llength $corners] corners, the plots expect five" }
# the benches that simulate no corner (no_corners): their rows' figures are taken once,
# under the typical corner's name
set nocorner {}
foreach d [blocks $cfgf bench] {
    if {[dict exists $d no_corners] && [dict exists $d name]} { lappend nocorner [dict get $d name] }
}

# ---------------------------------------------------------------- each row
# the report's item, signoff's table row and the configuration's row, joined by order and
# checked by name and about
set table {}
foreach name $names tr $tab {
    set it [expr {[dict exists $itemof $name] ? [dict get $itemof $name] : {}}]
    if {![dict exists $rows $name]} { fail "row $name of the report is in neither $limf nor $cfgf" }
    set r [dict get $rows $name]
    if {[dict exists $r about] && [dict get $r about] ne [lindex $tr 0]} {
        fail "$tabf: row [llength $table] is '[lindex $tr 0]', the report's item $name is '[dict get $r about]'"
    }
    lappend table [list $name $it $tr $r]
}

# which netlists a run of the row simulated: the cells file in its signoff folder, whose note
# above each cell says whether signoff extracted it ("* lapsyn_core, extracted by Magic") or
# took its schematic ("* lapsyn_bias"). The folder: the row's where with spaces and '=' as '_'
# (tt sample 4: tt_sample_4; ss_cold fclk=4800000.0 sample 19); a 3 sigma row's worst is no
# run, and its first sample's folder stands for the netlists of all its samples.
proc source_of {bench where} {
    global runabs
    switch -- $bench {
        seq { return "RTL and the flow's netlist in Icarus, the XSPICE netlist, the RTL around the model" }
        flow { return "OpenROAD flow (sky130hd)" }
    }
    regsub {, 3sigma of [0-9]+ samples$} $where { sample 1} w
    set dir [file join $runabs spec $bench [string map {" " _ "=" _} $w]]
    set cf [file join $dir cells.spice]
    if {![file isfile $cf]} { fail "$dir: no cells.spice: cannot tell which netlists ran" }
    set ext {}
    set sch {}
    foreach l [split [slurp $cf] \n] {
        if {[regexp {^\* lapsyn_(\w+), extracted} $l -> c]} { lappend ext $c } \
        elseif {[regexp {^\* lapsyn_(\w+)\s*$} $l -> c]} { lappend sch $c }
    }
    if {![llength $ext] && ![llength $sch]} { fail "$cf: no note of any cell's origin" }
    if {$bench eq "model"} {
        return "model against the transistors ([expr {"core" in $ext ? "extracted core" : "schematic core"}])"
    }
    if {![llength $ext]} { return "schematic" }
    if {$ext eq "core"} { return "extracted core" }
    if {![llength $sch]} { return "every cell extracted" }
    return "extracted: [join $ext {, }]; schematic: [join $sch {, }]"
}

# source_of in the datasheet's prose ("each leaf extracted alone": every leaf from its own
# extraction, without the wiring between leaves), and the short form for a plot's title
proc leafwords {bench where} {
    string map {{every cell extracted} {each leaf extracted alone}
        {extracted core} {the core's extraction, the other leaves' schematics}} [source_of $bench $where]
}
proc leaftitle {bench where} {
    string map {{every cell extracted} {each leaf extracted}} [source_of $bench $where]
}

set rowlines {}
set stretch {}
foreach row $table {
    lassign $row name it tr r
    lassign $tr about limit worst unit where least greatest status
    set bench [lindex [split [dict get $r figure] .] 0]
    set u [expr {$unit eq "" ? "" : " $unit"}]
    set tt -
    set src -
    if {[dict exists $vals $name]} {
        foreach e [dict get $vals $name] {
            lassign $e w v
            if {$w eq "tt"} { set tt [g4 $v] }
        }
        if {$where ne ""} { set src [source_of $bench $where] }
    }
    if {$bench in $nocorner} {
        set tt -
        set wh [expr {$bench in {seq flow} ? "no corner" : "its own point"}]
    } else {
        set wh $where
    }
    if {$worst eq ""} { set wtext "none" } else { set wtext "$worst$u ($wh)" }
    set nv [expr {[dict exists $vals $name] ? [llength [dict get $vals $name]] : 0}]
    set range [expr {$nv > 1 ? "$least to $greatest ($nv runs)" : "-"}]
    set kind [dict get $r origin]
    if {[dict exists $r stretch] && [dict get $r stretch]} { append kind ", stretch" }
    set verd $status
    if {[dict exists $it pending]} { append verd "; pending" }
    if {[dict exists $r samples]} { append about " ([dict get $r samples] samples)" }
    lappend rowlines "| $name | $about | $kind | $limit$u | $wtext | $range | $tt | $src | $verd |"
}

# ---------------------------------------------------------------- pins
# what vmid may carry: its buffer's inner loop is compensated for the filter's own load there
set vmidload "high-impedance inputs only, at most 2 pF (the vmid bench's load); never decouple vmid, since a capacitor there makes its buffer's loop ring, and a large one makes it oscillate"
set top [slurp spice/lapsyn.spice]
if {![regexp -line {^\.subckt\s+lapsyn\s+(.*)$} $top -> ports]} { fail "spice/lapsyn.spice: no .subckt lapsyn" }
# ($vmidload the one substitution)
set pins [subst -nocommands -nobackslashes {
    vdd {"supply" "analog supply, 1.62 to 1.98 V"}
    vss {"ground" "ground of the filter and of every block"}
    in {"input" "filter input, at vmid in DC; the rows drive it from vmid through 10 kohm"}
    out {"output" "filter output from the output buffer (block 4), near vmid in DC; the rows load it with 2 pF"}
    vmid {"output" "the signal ground, vdd/2, from block 5; every grounded element of the filter returns to it; load: $vmidload"}
    pd_ref_n {"input" "enable of the reference and vmid (blocks 1 and 5), active high; from lapsyn_seq"}
    pd_core_n {"input" "enable of the MDO-DDCC and the output buffer (blocks 2, 3, 4), active high; from lapsyn_seq"}
    pre {"input" "precharge: high ties t and a (never x) to vmid during the wake-up; from lapsyn_seq"}
    ovd {"output" "overload: high while x is above 0.8 vdd, low while pd_core_n is low; to lapsyn_seq, which re-runs its pre phase"}
    trim0 {"input" "capacitor trim, bit 0 of the five-bit code (logic on vdd): high switches one unit dC into C and one into Ct, which lowers f0; from lapsyn_seq's trim"}
    trim1 {"input" "capacitor trim, bit 1: 2 units each into C and Ct"}
    trim2 {"input" "capacitor trim, bit 2: 4 units each"}
    trim3 {"input" "capacitor trim, bit 3: 8 units each"}
    trim4 {"input" "capacitor trim, bit 4: 16 units each; the reset code 16 (trim4 alone) is the code of every untrimmed row (C = Ct = 10 pF)"}
}]
if {[lsort $ports] ne [lsort [dict keys $pins]]} {
    fail "spice/lapsyn.spice's ports ($ports) are not the datasheet's ([dict keys $pins])"
}
set seqsv [slurp rtl/lapsyn_seq.sv]
set seqports {}
foreach {- dir nm} [regexp -all -inline {\m(input|output)\s+logic\s+(?:\[[0-9]+:[0-9]+\]\s+)?(\w+)} $seqsv] { lappend seqports $nm $dir }
set seqpins {
    clk "clock, 3.2 to 4.8 MHz (4 MHz nominal, an untrimmed on-chip oscillator: the counts set the edges at 30, 40 and 120 us at 4 MHz, 25, 33.3 and 100 us at 4.8 MHz)"
    en "enable, asynchronous: low clears every output and the counter at once, with no clock; its rising edge is synchronised by two flops"
    ovd "from the filter's ovd, through two flops: high from 10 us after pre's fall re-runs the pre phase (pre high 10 us, rdy low until 80 us after pre falls again)"
    pd_ref_n "to the filter's pd_ref_n: rises with pre two to three clock periods after en"
    pd_core_n "to the filter's pd_core_n: rises 30 us after pd_ref_n"
    pre "to the filter's pre: rises with pd_ref_n, falls 40 us after it"
    rdy "ready: rises 120 us after pd_ref_n; the counter stops there"
    trim_in "trim code \[4:0\] from the chip's register, sampled on each clock edge while pre is high"
    trim "trim code \[4:0\] to the filter's trim4..trim0: loaded from trim_in only while pre is high (each wake's and each overload re-run's pre phase), so the code never changes under a running tank; en low sets it to the reset code 16"
}
if {[lsort [dict keys $seqports]] ne [lsort [dict keys $seqpins]]} {
    fail "rtl/lapsyn_seq.sv's ports ([dict keys $seqports]) are not the datasheet's ([dict keys $seqpins])"
}

# ---------------------------------------------------------------- noise per source
set nsrc [file join $runabs spec noise tt noise_sources.txt]
set ncells [file join $runabs spec noise tt cells.spice]
set ntot ""
set nlist {}
foreach l [split [slurp $nsrc] \n] {
    if {[regexp {^onoise_total = (\S+)$} $l -> v]} { set ntot $v; continue }
    if {[regexp {^onoise_total\.m\.(\S+)\.msky130_fd_pr__(\w+) = (\S+)$} $l -> path model v]} {
        lappend nlist [list $path $model $v]
    } elseif {[regexp {^onoise_total_r\.(\S+)\.(rbody|rhead) = (\S+)$} $l -> path part v]} {
        lappend nlist [list $path res_high_po $v]
    }
}
if {$ntot eq "" || ![llength $nlist]} { fail "$nsrc: no onoise_total or no source" }
# a resistor's rbody and rhead are one source
set nd [dict create]
foreach e $nlist {
    lassign $e path model v
    dict set nd $path model $model
    dict set nd $path p [expr {([dict exists $nd $path p] ? [dict get $nd $path p] : 0.0) + $v * $v}]
}
set psum 0.0
dict for {path e} $nd { set psum [expr {$psum + [dict get $e p]}] }
if {abs(sqrt($psum) - $ntot) > 1e-3 * $ntot} {
    fail "$nsrc: the sources add up to [g4 [expr {sqrt($psum)}]] V, the total is $ntot V"
}
# the sizes of the core's devices (extracted names) from the run's cells
set sizes [dict create]
set inside ""
foreach l [split [slurp $ncells] \n] {
    if {[regexp {^\.subckt\s+(\S+)} $l -> inside]} continue
    if {[regexp {^\.ends} $l]} { set inside ""; continue }
    if {$inside eq "lapsyn_core" && [regexp -nocase {^(x\S+)\s+(.*?)\s(sky130_fd_pr__\w+)(.*)$} $l -> inst nets model pars]} {
        set w ""; set ll ""
        regexp {\mw=([0-9.e+-]+)} $pars -> w
        regexp {\ml=([0-9.e+-]+)} $pars -> ll
        dict set sizes [string tolower $inst] [list $model $w $ll $nets]
    }
}
set blockname {
    xbias "1 lapsyn_bias" xvmid "5 lapsyn_vmid" xcore "2, 3 lapsyn_core" xob "4 lapsyn_obuf"
    xpre "lapsyn_pre" xtrim "lapsyn_trim" xovd "lapsyn_ovd" xtank "Rt" xrt1 "Rt" xrt2 "Rt"
}
set groups [dict create]
foreach path [dict keys $nd] {
    set parts [split $path .]
    # xdut.BLOCK....
    set b [lindex $parts 1]
    set kind [expr {[dict get $nd $path model] eq "res_high_po" ? "resistors" : "transistors"}]
    set g [expr {[dict exists $blockname $b] ? [dict get $blockname $b] : $b}]
    if {$g eq "Rt"} { set kind resistors }
    dict set groups "$g|$kind" [expr {([dict exists $groups "$g|$kind"] ? [dict get $groups "$g|$kind"] : 0.0) + [dict get $nd $path p]}]
}
set noisegroups {}
foreach {k p} [lsort -stride 2 -index 1 -real -decreasing $groups] {
    lassign [split $k |] g kind
    lappend noisegroups "| $g | $kind | [format %.0f [expr {sqrt($p) * 1e6}]] | [format %.1f [expr {100.0 * $p / $psum}]] |"
}
# the single sources: the core's extracted devices that share their size and all their
# terminals are the fingers or units of one schematic device and count as one source
set srcs [dict create]
set srcinsts [dict create]
foreach {path e} $nd {
    set parts [split $path .]
    set b [lindex $parts 1]
    set inst [join [lrange $parts 2 end] .]
    set what [dict get $e model]
    set key $path
    if {$b eq "xcore" && [dict exists $sizes [lindex $parts 2]]} {
        lassign [dict get $sizes [lindex $parts 2]] model w ll nets
        regsub {^sky130_fd_pr__} $model {} model
        if {[string match *fet* $model] && [llength $nets] == 4} {
            lassign $nets dn gn sn bn
            set ds [lsort [list $dn $sn]]
            set what "$model W $w L $ll, drain/source [join $ds { }], gate $gn"
        } else {
            set what "$model W $w L $ll, terminals [join [lsort [lrange $nets 0 1]] { }]"
        }
        set key "xcore|$what"
        set inst [lindex $parts 2]
    }
    dict set srcs $key block $b
    dict set srcs $key what $what
    dict lappend srcinsts $key $inst
    dict set srcs $key p [expr {([dict exists $srcs $key p] ? [dict get $srcs $key p] : 0.0) + [dict get $e p]}]
}
set noisetop {}
set ranked [lsort -real -decreasing -index 1 [lmap {k e} $srcs {list $k [dict get $e p]}]]
foreach e [lrange $ranked 0 11] {
    lassign $e key p
    set b [dict get $srcs $key block]
    set g [expr {[dict exists $blockname $b] ? [dict get $blockname $b] : $b}]
    set insts [dict get $srcinsts $key]
    set it [expr {[llength $insts] > 1 ? "[llength $insts] units: [join [lrange [lsort -dictionary $insts] 0 2] {, }][expr {[llength $insts] > 3 ? ", ..." : ""}]" : [lindex $insts 0]}]
    lappend noisetop "| $g | $it | [dict get $srcs $key what] | [format %.0f [expr {sqrt($p) * 1e6}]] | [format %.1f [expr {100.0 * $p / $psum}]] |"
}

# ---------------------------------------------------------------- the mismatch samples of QL
set mcf doc/sweep-mc/tt.csv
set qls {}
if {[file isfile $mcf]} {
    set ml [split [string trim [slurp $mcf]] \n]
    set mcfirst [string trimleft [lindex $ml 0] "# "]
    set hdr [split [lindex $ml 1] ,]
    set ci [lsearch -exact $hdr lind.ql]
    if {$ci < 0} { fail "$mcf: no column lind.ql" }
    foreach l [lrange $ml 2 end] {
        set v [lindex [split $l ,] $ci]
        if {$v eq ""} continue
        if {![string is double -strict $v]} { fail "$mcf: not a number in lind.ql: $l" }
        lappend qls $v
    }
    set mcsrc "doc/sweep-mc/tt.csv, column lind.ql ([llength $qls] samples with a figure; its first line: \"$mcfirst\")"
    set mcsrcshort "make sweep-mc, [llength $qls] samples"
} else {
    if {![dict exists $vals q_inductor_mc]} { fail "$valf: no q_inductor_mc values, and no $mcf" }
    foreach e [dict get $vals q_inductor_mc] { lappend qls [lindex $e 1] }
    set mcsrc "the signoff run in $runrel, row q_inductor_mc: [llength $qls] fixed-seed mismatch samples at tt (make sweep-mc's doc/sweep-mc/tt.csv did not exist when this was generated)"
    set mcsrcshort "signoff run, q_inductor_mc, [llength $qls] samples"
}
if {[llength $qls] < 2} { fail "fewer than two QL samples" }

# ---------------------------------------------------------------- tools and inputs of the plot runs
foreach t {ngspice gnuplot} {
    if {[auto_execok $t] eq ""} { fail "$t is not on PATH" }
}
if {![info exists env(PYTHON_EXE)] || [auto_execok $env(PYTHON_EXE)] eq ""} {
    fail "PYTHON_EXE (KLayout's Python, for the layout's picture) is not set or not found"
}
set gds build/top/lapsyn.gds
if {![file isfile $gds]} { fail "$gds is missing: run make layout" }
set mdir build/model/tt_27_1.8
foreach f {lapsyn_ddcc.mod lapsyn_ddcc.osdi} {
    if {![file isfile [file join $mdir $f]]} { fail "$mdir/$f is missing: run make model" }
}
set mcells [file join $mdir model_par cells.spice]
if {![file isfile $mcells]} { fail "$mcells is missing: run make model" }
set modelcore [expr {[regexp {lapsyn_core, extracted} [slurp $mcells]] ? "the extracted core" : "the schematic core"}]
foreach f [list model/lapsyn_ddcc.va scripts/model.tcl] {
    if {[file mtime $f] > [file mtime [file join $mdir lapsyn_ddcc.mod]]} { fail "$f is newer than $mdir's card: run make model" }
}

# ---------------------------------------------------------------- the plot runs
set out build/datasheet
if {!$replot} {
    file delete -force $out
}
file delete -force $out/png
file mkdir $out $out/png

# name bench folder-of-signoff vdd [environment of a point that run.tcl builds itself]
set plots {}
foreach c $corners {
    set cn [dict get $c name]
    lappend plots [list ac_$cn ac [file join $runabs spec ac $cn] [dict get $c vdd]]
}
set ttvdd [dict get [lindex $corners 0] vdd]
if {[dict get [lindex $corners 0] name] ne "tt"} { fail "$limf: the first corner is not tt" }
lappend plots [list wake_tt wake [file join $runabs spec wake tt] $ttvdd]
lappend plots [list thd_tt thd [file join $runabs spec thd tt] $ttvdd]
lappend plots [list lind_sweep_tt lind_sweep [file join $runabs spec lind tt] $ttvdd]
lappend plots [list model_thd_tt model_thd [file join $runabs spec ac tt] $ttvdd]

set queue $plots
set running 0
set results [dict create]
proc launch {} {
    global queue running jobs out root results env
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue p]
        lassign $p name bench src vdd point
        set dir [file normalize [file join $out $name]]
        file mkdir $dir
        foreach f [expr {[llength $point] ? {cells.spice} : {header.spice cells.spice}}] {
            if {![file isfile [file join $src $f]]} { fail "[file join $src $f] is missing: the signoff run did not leave it" }
        }
        if {$bench eq "model_thd"} {
            foreach f {lapsyn_ddcc.mod lapsyn_ddcc.osdi} { file copy [file join $root build model tt_27_1.8 $f] $dir }
        }
        # ngspice as scripts/run.tcl sets it up: HSPICE compatibility, one thread
        spit [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        set cmd [list env SIGNOFF_HEADER=[file join $src header.spice] SIGNOFF_NETLIST=[file join $src cells.spice] \
            SIGNOFF_DIR=$dir SIGNOFF_VDD=$vdd SPICE_USERINIT_DIR=$dir \
            [info nameofexecutable] [file join $root scripts run.tcl] $bench]
        if {[llength $point]} {
            # a point that run.tcl (and trim.tcl) build the header of: tt at another
            # temperature or another pairing of R and C, no Monte Carlo; the signoff run's cells
            set cmd [list env -u SIGNOFF_HEADER -u MC -u SEED -u TRIM SIGNOFF_NETLIST=[file join $src cells.spice] \
                SIGNOFF_DIR=$dir SPICE_USERINIT_DIR=$dir]
            dict for {k v} $point { lappend cmd $k=$v }
            if {$bench eq "trim"} {
                lappend cmd [info nameofexecutable] [file join $root scripts trim.tcl]
            } else {
                lappend cmd [info nameofexecutable] [file join $root scripts run.tcl] $bench
            }
        }
        spit [file join $dir command] "[join $cmd { }]\n"
        set fh [open |[concat $cmd [list 2>@1]] r]
        fconfigure $fh -blocking 0
        dict set results $name [list $dir ""]
        fileevent $fh readable [list collect $fh $name]
        incr running
        puts "datasheet.tcl: plot run $name ($bench) started"
    }
}
proc collect {fh name} {
    global results running done
    set dir [lindex [dict get $results $name] 0]
    append ::buf($name) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set ok [expr {![catch {close $fh} err]}]
    spit [file join $dir run.out] $::buf($name)
    if {!$ok} { fail "plot run $name failed: [string trim $::buf($name)]" }
    dict set results $name [list $dir $::buf($name)]
    incr running -1
    puts "datasheet.tcl: plot run $name done"
    launch
    if {!$running} { set done 1 }
}
# the drift of a trimmed part: the searches first, then the AC runs at the codes found
set driftrc {typical high low}
set drifttemp {-40 27 105}
foreach rc $driftrc {
    lappend plots [list drift_trim_$rc trim [file join $runabs spec ac tt] $ttvdd \
        [dict create CORNER tt TEMP 27 VDD $ttvdd RC $rc]]
}
set queue $plots
proc driftac {} {
    global driftrc drifttemp runabs ttvdd plots
    set l {}
    foreach rc $driftrc {
        set code [expr {int([need [runfigs drift_trim_$rc] code "plot run drift_trim_$rc"])}]
        foreach t $drifttemp {
            lappend l [list drift_ac_${rc}_$t ac [file join $runabs spec ac tt] $ttvdd \
                [dict create CORNER tt TEMP $t VDD $ttvdd RC $rc TRIM $code]]
        }
    }
    return $l
}
proc runfigs {name} {
    global results
    set f [figures [lindex [dict get $results $name] 1]]
    if {![dict size $f]} { fail "plot run $name printed no figure" }
    return $f
}
proc rundir {name} { global results; lindex [dict get $results $name] 0 }
proc reload {runs} {
    global out results
    foreach p $runs {
        set name [lindex $p 0]
        set dir [file normalize [file join $out $name]]
        if {![file isfile $dir/run.out]} { fail "-replot: $dir/run.out is missing: run without -replot" }
        dict set results $name [list $dir [slurp $dir/run.out]]
    }
}
if {$replot} {
    # the searches' codes first: the drift's AC runs are named by them
    reload $plots
    reload [driftac]
} else {
    launch
    vwait done
    set queue [driftac]
    launch
    vwait done
}
# the drift table: f0 at each temperature of a part trimmed at 27 C, against 100 kHz and
# against its own f0 at 27 C
set driftlines {}
foreach rc $driftrc {
    set tf [runfigs drift_trim_$rc]
    set code [expr {int([need $tf code "plot run drift_trim_$rc"])}]
    set f27 [need [runfigs drift_ac_${rc}_27] f0_khz "plot run drift_ac_${rc}_27"]
    set cells {}
    set worst 0.0
    foreach t $drifttemp {
        set f [runfigs drift_ac_${rc}_$t]
        set f0 [need $f f0_khz "plot run drift_ac_${rc}_$t"]
        set q [need $f q "plot run drift_ac_${rc}_$t"]
        set err [expr {100.0 * ($f0 - 100.0) / 100.0}]
        set dr [expr {100.0 * ($f0 - $f27) / $f27}]
        if {abs($err) > abs($worst)} { set worst $err }
        lappend cells "[format %.2f $f0] ([format %+.2f $err] %, Q [format %.2f $q])"
    }
    lappend driftlines "| $rc | $code | [format %.3g [need $tf f0_err_pct "plot run drift_trim_$rc"]] | [join $cells { | }] | [format %+.2f $worst] |"
}

# the model's THD at each amplitude (scripts/thd.tcl, as the thd bench takes it)
set mf [runfigs model_thd_tt]
set mthd {}
for {set i 1} {[dict exists $mf amp_vpp_$i]} {incr i} {
    set file [file join [rundir model_thd_tt] model_thd_$i.txt]
    if {[catch {exec [info nameofexecutable] scripts/thd.tcl -col v(out) -f0 100e3 -periods 10 $file 2>@1} res]} {
        fail "thd.tcl on $file: $res"
    }
    set t [figures $res]
    lappend mthd [list [expr {[dict get $mf amp_vpp_$i] * 1e3}] [need $t thd_db $file] [need $t thd_residue_db $file] [need $t fund_mvpp $file]]
}
if {[llength $mthd] < 2} { fail "model_thd_tt printed fewer than two amplitudes" }
set dat [join [lmap e $mthd {join $e " "}] \n]
spit $out/model_thd.dat "# amp_mvpp thd_db residue_db fund_mvpp\n$dat\n"
set tthd [runfigs thd_tt]
set tr_thd [need $tthd thd_db thd_tt]
set model_thd200 ""
foreach e $mthd { if {abs([lindex $e 0] - 200.0) < 0.5} { set model_thd200 [lindex $e 1] } }
if {$model_thd200 eq ""} { fail "model_thd_tt has no 200 mVpp point" }
set resid_over [lmap e $mthd {expr {[lindex $e 2] > [lindex $e 1] ? [format %.0f [lindex $e 0]] : [continue]}}]

# ---------------------------------------------------------------- plots
proc gnuplot {name script} {
    global out
    set gp [file join $out png $name.gp]
    spit $gp "set terminal pngcairo size 800,500 font 'DejaVu Sans,10'\nset termoption noenhanced\nset output '[file join $out png $name.png]'\n$script\n"
    if {[catch {exec gnuplot $gp 2>@1} err]} { fail "gnuplot $gp: $err" }
    set png [file join $out png $name.png]
    if {![file isfile $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
    if {[file size $png] > 150000} { fail "$png is [file size $png] bytes, over 150 kB" }
}
set logf {set logscale x; set format x '%.0s%c'; set grid xtics mxtics ytics}

# AC at the five corners
set pl {}
set aclegend {}
foreach c $corners {
    set cn [dict get $c name]
    set f [runfigs ac_$cn]
    set f0 [need $f f0_khz ac_$cn]; set q [need $f q ac_$cn]
    lappend aclegend $cn [list $f0 $q [need $f gain_db ac_$cn]]
    lappend pl "'[file join [rundir ac_$cn] ac.txt]' skip 1 using 1:(20*log10(\$2)) with lines lw 2 title '$cn ([dict get $c vdd] V, [dict get $c temp] C): f0 [format %.1f $f0] kHz, Q [format %.2f $q]'"
}
gnuplot ac_corners "set title 'lapsyn: gain from in to out at the five corners ([leaftitle ac tt])'
set xlabel 'frequency (Hz)'; set ylabel 'gain (dB)'
$logf
set xrange \[1e4:1e6\]; set yrange \[-40:5\]
set key bottom center
plot [join $pl {, }]"

# THD against amplitude: the model, and the transistors at 200 mVpp
gnuplot thd_amplitude "set title 'lapsyn: THD at 100 kHz against input amplitude, tt'
set xlabel 'input amplitude (mVpp)'; set ylabel 'THD, harmonics 2 to 10 (dB)'
$logf
set format x '%g'
set xtics (50, 100, 200, 400, 800, 1600)
set xrange \[40:2000\]
set key top left
set arrow from 40,-40 to 2000,-40 nohead dt 2 lc rgb 'red'
set label 'row thd: at most -40 dB' at 45,-37 tc rgb 'red'
plot '$out/model_thd.dat' using 1:2 with linespoints lw 2 pt 7 title 'model (Verilog-A): THD', \
     '' using 1:3 with linespoints dt 3 pt 6 title 'model: residue (bins that are no harmonic)', \
     '-' using 1:2 with points pt 5 ps 2 lc rgb 'black' title 'transistors, [leaftitle thd tt], 200 mVpp: [format %.1f $tr_thd] dB'
200 $tr_thd
e"

# wake-up
set wf [runfigs wake_tt]
foreach k {t_settle_us idd_ua level_v seq_ref_us seq_core_us seq_pre_up_us seq_pre_down_us} { set wk($k) [need $wf $k wake_tt] }
set wtxt [file join [rundir wake_tt] wake.txt]
set en_us 10.0
set marks ""
set labels ""
foreach {k lab y} {seq_ref_us "pd_ref_n and pre rise" 0.55 seq_core_us "pd_core_n rises" 0.4 seq_pre_down_us "pre falls" 0.25} {
    append marks "set arrow from $wk($k), graph 0 to $wk($k), graph 1 nohead dt 2 lc rgb 'gray40'\n"
    append labels "set label '$lab' at $wk($k), graph $y offset 0.5,0 font ',8'\n"
}
set ts [expr {$en_us + $wk(t_settle_us)}]
gnuplot wake "set multiplot layout 2,1 title 'lapsyn: wake-up at tt, en at 10 us ([leaftitle wake tt])'
set xlabel 'time (us)'; set grid
set xrange \[0:150\]
$marks
$labels
set arrow from $ts, graph 0 to $ts, graph 1 nohead lc rgb 'red'
set label 'within 1 % from [format %.1f $wk(t_settle_us)] us after en' at $ts, graph 0.1 offset 0.5,0 tc rgb 'red' font ',8'
set ylabel 'out (V)'
plot '$wtxt' skip 1 using (\$1*1e6):2 with lines lw 2 notitle
unset label; unset arrow
$marks
set ylabel 'vdd current (uA)'
plot '$wtxt' skip 1 using (\$1*1e6):(\$3*1e6) with lines lw 2 lc rgb 'dark-green' notitle
unset multiplot"

# QL against frequency
set lf [runfigs lind_sweep_tt]
set ql100 [need $lf ql_100k lind_sweep_tt]
source scripts/lib/wrdata.tcl
set lsf [file join [rundir lind_sweep_tt] lind_sweep.txt]
if {[catch {
    set ld [wrdata::read $lsf]
    set lfr [wrdata::scale $ld frequency]
    set lleq [wrdata::column $ld leq_mh]
} err]} { fail $err }
# the self-resonance: the first frequency at which Im Z turns negative
set fsr ""
foreach f $lfr l $lleq {
    if {$l < 0} { set fsr $f; break }
}
set leq100 ""
foreach f $lfr l $lleq { if {$f <= 1e5} { set leq100 $l } }
gnuplot ql_frequency "set title 'lapsyn: synthetic-inductor Q and inductance against frequency, tt ([leaftitle lind tt])'
set xlabel 'frequency (Hz)'; set ylabel 'QL = Im Z / Re Z'; set y2label 'Leq (mH)'
$logf
set xrange \[1e4:1e6\]
set ytics nomirror; set y2tics
set yrange \[-20:80\]; set y2range \[0:800\]
set key top left
set arrow from 1e4,10 to 1e6,10 nohead dt 2 lc rgb 'red'
set label 'row q_inductor: at least 10 at 100 kHz' at 1.2e4,7 tc rgb 'red'
[expr {$fsr eq "" ? "" : "set arrow from $fsr, graph 0 to $fsr, graph 1 nohead dt 3 lc rgb 'gray40'\nset label 'self-resonance' at $fsr, graph 0.6 right offset -0.5,0"}]
plot '[file join [rundir lind_sweep_tt] lind_sweep.txt]' skip 1 using 1:2 with lines lw 2 title 'QL', \
     '' skip 1 using 1:3 axes x1y2 with lines lw 2 dt 2 title 'Leq', \
     '-' using 1:2 with points pt 7 ps 1.5 lc rgb 'black' title 'QL at 100 kHz: [format %.1f $ql100]'
1e5 $ql100
e"

# mismatch histogram of QL
set qmin [tcl::mathfunc::min {*}$qls]; set qmax [tcl::mathfunc::max {*}$qls]
set n [llength $qls]
set mean [expr {[tcl::mathop::+ {*}$qls] / double($n)}]
set var 0.0
foreach q $qls { set var [expr {$var + ($q - $mean) ** 2}] }
set sd [expr {sqrt($var / ($n - 1))}]
set nb [expr {max(8, min(30, int(sqrt($n)) + 4))}]
set lo [expr {min(8.0, floor($qmin))}]
set bw [expr {($qmax - $lo) / double($nb)}]
set bw [expr {$bw <= 0 ? 1.0 : $bw}]
set counts [lrepeat [expr {$nb + 1}] 0]
foreach q $qls {
    set k [expr {int(($q - $lo) / $bw)}]
    lset counts $k [expr {[lindex $counts $k] + 1}]
}
set hd {}
for {set k 0} {$k <= $nb} {incr k} { lappend hd "[expr {$lo + ($k + 0.5) * $bw}] [lindex $counts $k]" }
spit $out/ql_hist.dat "# bin centre, count\n[join $hd \n]\n"
set qlim [dict get [dict get $rows q_inductor_mc] min]
gnuplot ql_histogram "set title 'lapsyn: QL at 100 kHz over mismatch samples, tt ($mcsrcshort)'
set xlabel 'QL at 100 kHz'; set ylabel 'samples'
set style fill solid 0.5 border
set boxwidth $bw
set yrange \[0:[expr {int(ceil([tcl::mathfunc::max {*}$counts] * 1.35))}]\]; set grid ytics
set arrow from $qlim, graph 0 to $qlim, graph 1 nohead dt 2 lc rgb 'red'
set label 'row q_inductor_mc: at least $qlim' at $qlim, graph 0.95 offset 0.5,0 tc rgb 'red'
set arrow from $mean, graph 0 to $mean, graph 1 nohead lc rgb 'black'
set label 'mean [format %.1f $mean], sigma [format %.1f $sd], least [format %.1f $qmin]' at $mean, graph 0.85 offset 0.5,0
plot '$out/ql_hist.dat' using 1:2 with boxes notitle"

# the layout
if {[catch {exec $env(PYTHON_EXE) doc/layout/lapsyn_core_png.py $gds [file join $out png layout.png] 2>@1} err]} {
    fail "the layout's picture: $err"
}
if {[file size [file join $out png layout.png]] > 150000} { fail "layout.png is over 150 kB" }

# ---------------------------------------------------------------- provenance
if {[catch {exec git rev-parse --short HEAD} commit]} { fail "git: $commit" }
if {[catch {exec git status --porcelain --untracked-files=no} dirty]} { fail "git: $dirty" }
set dirtyfiles {}
foreach l [split $dirty \n] {
    set f [string range $l 3 end]
    if {$f eq "" || [string match doc/datasheet* $f]} continue
    lappend dirtyfiles $f
}
set tree "git commit $commit"
if {[llength $dirtyfiles]} { append tree " with uncommitted changes in [join $dirtyfiles {, }]" }
if {[llength $changed]} {
    set changedtext "Files that the run read and that differ in this tree now (by their hashes in its report): [join $changed {, }]."
} else {
    set changedtext "Every file that the run read (its report lists them with their hashes) is unchanged in this tree."
}
set now [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set gdsdate [clock format [file mtime $gds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set pend [string trim [slurp signoff/pending]]

# ---------------------------------------------------------------- the datasheet
set tthead [dict get [lindex $corners 0] vdd]
set ac_tt [dict get $aclegend tt]
set d {}
lappend d "<!-- written by scripts/datasheet.tcl (make datasheet) from the signoff run in $runrel and the plot runs in build/datasheet; do not edit -->"
lappend d "# lapsyn: 100 kHz band-pass filter, datasheet" ""
lappend d "Generated $now from $tree." "" \
    "Rows: the signoff run in $runrel (report.json of $rundate, verdict SIGNOFF $verdict). Plots:" \
    "this generator's plot runs in build/datasheet, made after that run with its netlists (each" \
    "caption names its run). Figures are from the transistors with the drawn leaves' extractions" \
    "(capacitance only, each leaf alone: the row's source says which) unless a row or a caption" \
    "names the schematic or the model." \
    "$changedtext" ""

lappend d "## What it is" ""
lappend d "lapsyn is a band-pass filter IP on SKY130 that selects the 100 kHz excitation carrier in the" \
    "receive channel of an industrial inductive-position-sensor interface. Its tank is a series" \
    "resistor Rt into a capacitor Ct in parallel with a grounded lossless synthetic inductor: one" \
    "modified dual-output differential difference current conveyor (MDO-DDCC), two matched" \
    "res_high_po resistors R1 and R2 and a grounded MIM capacitor C, Leq = 2 C R1 R2, after" \
    "\"Lossy/Lossless Floating/Grounded Inductance Simulation Using One DDCC\" (Radioengineering," \
    "2012), section 2. With C = Ct = 10 pF, f0 = 1 / (2 pi sqrt(2 C R1 R2 Ct)); Rt and the inductor's" \
    "deliberate, ratio-stable loss (R2/R1 = 69/71.5 unit segments) set the filter's Q near 5.5, low" \
    "enough that the 3 sigma spread of mismatch stays under the Q ceiling of 7. A" \
    "two-stage class-AB buffer drives the output into 2 pF; every grounded element returns to vmid," \
    "the mid-rail signal ground." ""
lappend d "The chip powers the filter only during each measurement burst. A wake-up sequencer" \
    "(lapsyn_seq, synthesisable SystemVerilog on the logic supply) starts the reference and vmid," \
    "holds the tank's nodes at vmid while they settle, enables the MDO-DDCC and the buffer at 30 us," \
    "releases the tank at 40 us and raises rdy at 120 us. In the signoff run of this datasheet the" \
    "leaf cells simulated were: [leafwords ac tt] (its ac run at tt). Every leaf is drawn, C, Ct," \
    "their trim banks and Rt as lapsyn_tank, and the whole filter too (layout/lapsyn.tcl). A Verilog-A" \
    "model of the MDO-DDCC (OpenVAF) stands in for the core in system simulation." ""

lappend d "## Pins" "" "The filter (spice/lapsyn.spice, subcircuit lapsyn):" "" \
    "| pin | direction | function |" "|---|---|---|"
foreach p $ports { lassign [dict get $pins $p] dir what; lappend d "| $p | $dir | $what |" }
lappend d "" "The sequencer (rtl/lapsyn_seq.sv, module lapsyn_seq, on the logic supply vdig):" "" \
    "| pin | direction | function |" "|---|---|---|"
foreach p [dict keys $seqports] { lappend d "| $p | [dict get $seqports $p] | [dict get $seqpins $p] |" }
lappend d ""

lappend d "## Operating conditions" ""
lappend d "| quantity | value |" "|---|---|"
lappend d "| supply vdd (and the sequencer's vdig) | 1.62 to 1.98 V |" \
    "| temperature | -40 to 105 C |" \
    "| load on out | 2 pF |" \
    "| load on vmid | $vmidload |" \
    "| source | in driven from vmid through 10 kohm in every bench of the whole filter |" \
    "| input used by the rows | small signal (ac, noise); 200 mVpp at 100 kHz (thd, thd_in_tune); quiet input (wake); a 50 us burst of 1.8 Vpp at the tank's f0, then 200 mVpp (ovl) |" \
    "| clock of the sequencer | 3.2 to 4.8 MHz (4 MHz nominal; rows wake_fast_clock and wake_fast_clock_ovd run the wake at 4.8 MHz) |" \
    "| trim code | reset code 16 for every untrimmed row; the trim rows at the code that the search finds at each corner |" ""
lappend d "The corners of the specification's check (every row holds at all five unless it names fewer):" "" \
    "| corner | process | vdd | temperature | resistors and capacitors |" "|---|---|---|---|---|"
foreach c $corners {
    lappend d "| [dict get $c name] | [dict get $c process] | [dict get $c vdd] V | [dict get $c temp] C | [dict get $c res] |"
}
lappend d ""

lappend d "## Figures, row by row" ""
lappend d "Every row of the specification's check (locked) and the project's own rows, from the signoff" \
    "run in $runrel: the limit, the worst figure and where signoff found it, the spread over the" \
    "corners or samples, the figure at tt, the" \
    "netlists that run simulated, and signoff's verdict in its own words (\"pending\": the row" \
    "stands in signoff/pending, quoted below). Source: which leaves the run that gave the worst" \
    "figure simulated from their capacitance-only extraction (\"every cell extracted\", \"extracted" \
    "core\": the core's with every other leaf schematic), read from its cells file; \"schematic\" is" \
    "every leaf schematic. Mismatch rows are fixed-seed samples at tt." \
    [expr {[llength $spicecells] ? "signoff's report notes [join $spicecells {, }] as \"simulated from the SPICE netlist, with no layout extracted\"; its status words are quoted as printed." : "signoff's report notes no cell as simulated from the SPICE netlist."}] \
    "thd_in_tune and ovl_in_tune set their own point (scripts/run.tcl builds their header) and" \
    "simulate the cells that signoff hands them. Overall verdict: SIGNOFF $verdict." ""
lappend d "| row | what | kind | limit | worst (where) | least to greatest | tt | source | signoff |" "|---|---|---|---|---|---|---|---|---|"
lappend d {*}$rowlines ""

lappend d "## Noise per source" ""
lappend d "Output noise over 50 to 150 kHz at tt from the noise bench (.noise, in from vmid through a" \
    "noiseless 10 kohm) of the signoff run ([file join $runrel spec noise tt]): [format %.0f [expr {$ntot * 1e6}]] uVrms in all" \
    "(row noise_out, stretch, at most 100 uV). Each source's integrated output noise in uVrms and" \
    "its share of the noise power; the core's devices carry the extraction's names." ""
lappend d "| block | devices | uVrms | share (%) |" "|---|---|---|---|" {*}$noisegroups ""
lappend d "The twelve largest single sources (a source of the core: the extracted devices of one size" \
    "on the same nets, the units or fingers of one schematic device):" "" "| block | instance | device | uVrms | share (%) |" \
    "|---|---|---|---|---|" {*}$noisetop ""

lappend d "## Drift of a trimmed part" ""
lappend d "A part trimmed at 27 C and held over temperature: the trim search (scripts/trim.tcl) at tt," \
    "[format %g $ttvdd] V, 27 C with each pairing of resistors and capacitors finds the code; the ac bench then runs at" \
    "that code and [format %g $ttvdd] V at -40, 27 and 105 C (plot runs build/datasheet/drift_trim_RC and drift_ac_RC_T, on the" \
    "cells of the signoff run's ac folder at tt: [leafwords ac tt]). f0 in kHz, its error from 100 kHz" \
    "and the filter's Q at each temperature; printed, not judged by any row (trim_f0 judges the" \
    "search at each corner). A part's own error at 27 C, up to half a step (1.6 %: half the largest" \
    "step between neighbouring codes, at tt on the schematic: the trim's page \"The five-bit capacitor trim\"," \
    "section \"Range and step\"), adds to the drift from 27 C, so the worst error holds for these" \
    "three codes only." "" \
    "| R and C | code | error at 27 C by the search (%) | f0 at -40 C | f0 at 27 C | f0 at 105 C | worst error (%) |" \
    "|---|---|---|---|---|---|---|" {*}$driftlines ""

lappend d "## Plots" ""
set acruns [join [lmap c $corners {string cat "build/datasheet/ac_" [dict get $c name]}] ", "]
lappend d "!\[AC response at the five corners\](datasheet/ac_corners.png)" "" \
    "**AC response, in to out, at the five corners.** Plot runs $acruns (benches/ac.sp through" \
    "scripts/run.tcl, each with the header and cells of the signoff run's ac folder of its corner);" \
    "source: [join [lsort -unique [lmap c $corners {leafwords ac [dict get $c name]}]] {; }]. f0 and Q in the key are scripts/f0q.tcl's, as the ac bench prints" \
    "them (tt: [format %.2f [lindex $ac_tt 0]] kHz, Q [format %.3f [lindex $ac_tt 1]])." ""
lappend d "!\[THD against input amplitude\](datasheet/thd_amplitude.png)" "" \
    "**THD against input amplitude at 100 kHz, tt.** The model: plot run build/datasheet/model_thd_tt" \
    "(benches/model_thd.sp, the filter with the Verilog-A MDO-DDCC, the card that make model wrote" \
    "in build/model/tt_27_1.8 from $modelcore), THD from scripts/thd.tcl over the last 10 of 35" \
    "periods as the thd bench takes it; the dotted curve is the residue, the bins that are no" \
    "harmonic. The transistors: plot run build/datasheet/thd_tt (benches/thd.sp, [leafwords thd tt])," \
    "[format %.1f $tr_thd] dB at 200 mVpp, where the model gives [format %.1f $model_thd200] dB: the model's large-signal" \
    "terms (the pairs' tanh, the X stage's drive limit) distort far less than the transistors, and" \
    "its THD is no stand-in for theirs.[expr {[llength $resid_over] ? " At [join $resid_over { and }] mVpp the model's residue exceeds its harmonics: its output there is no distorted copy of the tone, and the THD figure means nothing." : ""}]" ""
lappend d "!\[Wake-up\](datasheet/wake.png)" "" \
    "**Wake-up at tt.** Plot run build/datasheet/wake_tt (benches/wake.sp: vdd steady, en at 10 us," \
    "the enables at the edges of the sequencer's RTL, run first in Icarus through d_cosim; quiet" \
    "input); source: [leafwords wake tt]. The grey lines are" \
    "the sequencer's edges, the red line the last exit from the 1 % band about the settled level" \
    "([format %.3f $wk(level_v)] V): [format %.1f $wk(t_settle_us)] us after en; supply current [format %.1f $wk(idd_ua)] uA, the mean over 500 to 600 us." ""
lappend d "!\[QL against frequency\](datasheet/ql_frequency.png)" "" \
    "**Synthetic-inductor Q and inductance against frequency, tt.** Plot run" \
    "build/datasheet/lind_sweep_tt (benches/lind_sweep.sp: the circuit of the lind bench, swept" \
    "10 kHz to 1 MHz; 1 A AC into t, QL = Im Z / Re Z signed); source: [leafwords lind tt]. QL at 100 kHz:" \
    "[format %.2f $ql100], Leq [format %.0f $leq100] mH.[expr {$fsr eq "" ? " Im Z stays positive up to 1 MHz." : " The inductor resonates with the capacitance at t near [format %.0f [expr {$fsr / 1e3}]] kHz, where Im Z turns negative; QL means nothing near and above it."}]" ""
lappend d "!\[Mismatch histogram of QL\](datasheet/ql_histogram.png)" "" \
    "**QL at 100 kHz over mismatch, tt.** From $mcsrc. Mean [format %.2f $mean], sigma [format %.2f $sd], least [format %.2f $qmin], greatest [format %.2f $qmax]." ""
lappend d "!\[The drawn filter\](datasheet/layout.png)" "" \
    "**The drawn filter (lapsyn, layout/lapsyn.tcl).** build/top/lapsyn.gds (make layout, $gdsdate) drawn by" \
    "doc/layout/lapsyn_core_png.py (KLayout, the kit's layer colours): wells, diffusion, poly, the" \
    "resistor marker and metal 1 to 4 (the supply ring's metal-5 straps do not show). The core at the" \
    "right with its guard ring, the tank (MIM array and Rt) at the top left, the reference, vmid, the" \
    "buffer and the detector below the shared metal-4 channel, the precharge and trim switches above" \
    "it; each leaf's own picture and floorplan are in doc/layout.md. Its rows in this datasheet" \
    "simulate each leaf's extraction; the whole filter's extraction is judged for f0 at tt alone" \
    "(signoff/lapsyn_top.toml)." ""

lappend d "## What is not met" ""
lappend d "signoff/pending as it stands at this commit, quoted; each row names what is open and why:" ""
foreach l [split $pend \n] {
    if {[string trim $l] eq ""} continue
    lappend d "> $l" ">"
}
if {[lindex $d end] eq ">"} { set d [lrange $d 0 end-1] }
set failing {}
foreach row $table {
    lassign $row name it
    if {[dict exists $it status] && [dict get $it status] ne "pass" && ![dict exists $it pending]} { lappend failing $name }
}
lappend d ""
if {[llength $failing]} {
    lappend d "Rows that fail in this run and stand in no pending row: [join $failing {, }]." ""
}

# ---------------------------------------------------------------- write
file mkdir doc/datasheet
foreach f [glob -nocomplain doc/datasheet/*.png] { file delete $f }
foreach f {ac_corners thd_amplitude wake ql_frequency ql_histogram layout} {
    file copy -force [file join $out png $f.png] doc/datasheet/$f.png
}
spit doc/datasheet.md "[join $d \n]\n"
puts "datasheet.tcl: wrote doc/datasheet.md and doc/datasheet/*.png from $runrel (SIGNOFF $verdict) and $out"
