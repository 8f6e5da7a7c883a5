# ==============================================================================
# deskew.tcl                 Deskew line block bench
# ==============================================================================
#
# usage: tclsh benches/blocks/deskew.tcl [--corner tt] [--dir DIR] [--wire-scale 1]
#                                        [--sweep all|major] [--temp C]
# The sweep takes every coarse boundary (all, the default at fast_cold and
# slow_hot) or the first four and every carry into the 4-unit section or
# above (major, the default elsewhere).
#
# Under signoff the corner, cells and folder come from the SIGNOFF_ variables.

source [file join [file dirname [info script]] .. .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set period_ps      250.0
set first_edge_ps  30.0
set edge_ps        15.0
set step_ps        2
set wire_scale     1
set corner         tt
set dir            ""
set slicer_inp     0.36
set slicer_inn     0.34
set dcd_codes      {0 7 8 15}
set dcd_code       128
set change_from_ps 60.0
set change_to_ps   185.0
set sweep          ""
set temp           ""

foreach {key value} $argv {
    switch -- $key {
        --corner     { set corner $value }
        --dir        { set dir $value }
        --wire-scale { set wire_scale $value }
        --sweep      { set sweep $value }
        --temp       { set temp $value }
        default      { spice::fail "unknown option $key" }
    }
}
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set dir $env(SIGNOFF_DIR) }
if {$dir eq ""} { set dir [file join $spice::root build deskew $corner] }
if {$sweep eq ""} { set sweep [expr {$corner in {fast_cold slow_hot} ? "all" : "major"}] }
if {$sweep ni {all major}} { spice::fail "--sweep takes all or major, not $sweep" }
set dir [file normalize $dir]
file mkdir $dir

set header [spice::header $corner $temp]
regexp -line {^\.param vdd=([0-9.]+)} $header -> vdd
if {![info exists vdd]} { spice::fail "the corner header has no vdd" }
set half_vdd [expr {0.5 * $vdd}]

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

set cells [spice::cells $dir]
set bench [file join $dir deskew_bench.sp]
spice::tcl annotate.tcl [file join $spice::root benches blocks deskew_bench.sp] $bench
set kit [file join $dir kitcells.sp]
spice::tcl kitcell.tcl $kit INVx2_ASAP7_75t_R
set nodeset [file join $dir nodeset.sp]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Code, dcd and en lines: each from a bench source through 1 kohm. A source
# given in overrides replaces its parameter-driven source.
proc control_sources {codes overrides} {
    set text ""
    foreach {name width} {code 8 dcd 4} {
        set value [dict get $codes $name]
        for {set b 0} {$b < $width} {incr b} {
            append text ".param ${name}_$b=[expr {($value >> $b) & 1}]\n"
            set source "{${name}_$b*vdd}"
            if {[dict exists $overrides $name$b]} { set source [dict get $overrides $name$b] }
            append text "V$name$b ${name}${b}_s 0 $source\nR$name$b ${name}${b}_s $name$b 1k\n"
        }
    }
    set source "{vdd}"
    if {[dict exists $overrides en]} { set source [dict get $overrides en] }
    append text "Ven en_s 0 $source\nRen en_s en 1k\n"
    return $text
}

# The clock reaches ck_in through two bench inverters, first rising edge at
# first_edge_ps; the slicers see static inputs and zero trim.
proc write_deck {path codes control {overrides {}}} {
    global header wire_scale cells bench kit nodeset period_ps first_edge_ps edge_ps slicer_inp slicer_inn
    set text "Lobvane deskew line block bench\n"
    append text $header
    append text ".param wire_scale=$wire_scale\n"
    foreach include [list $cells $bench $kit] { append text ".include $include\n" }
    if {[file exists $nodeset]} { append text ".include $nodeset\n" }

    append text "\n* supplies\nVdd     vdd        0   {vdd}\nVbench  vdd_bench  0   {vdd}\nVss     vss        0   0\n"
    set width [expr {$period_ps / 2.0 - $edge_ps}]
    append text "\n* clock\nVck ck_s 0 pulse(0 {vdd} ${first_edge_ps}p ${edge_ps}p ${edge_ps}p ${width}p ${period_ps}p)\n"
    append text "Xck1 vss vdd_bench ck_s ck_m INVx2_ASAP7_75t_R\n"
    append text "Xck2 vss vdd_bench ck_m ck_in INVx2_ASAP7_75t_R\n"
    append text "\n* controls\n[control_sources $codes $overrides]"
    append text "Vinp inp 0 $slicer_inp\nVinn inn 0 $slicer_inn\n"
    append text "\nXbench ck_in en code0 code1 code2 code3 code4 code5 code6 code7\n"
    append text "+ dcd0 dcd1 dcd2 dcd3 inp inn ck ckb vdd vss  deskew_bench\n"
    append text "\n.options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text $control
    append text "echo LOBVANE RUN COMPLETE\n.endc\n.end\n"
    spice::write_file $path $text
}

# CPU seconds used so far by finished child processes
proc child_cpu {} {
    set text [spice::read_file /proc/self/stat]
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc run_deck {tag codes control {overrides {}}} {
    global dir
    set deck [file join $dir $tag.sp]
    write_deck $deck $codes $control $overrides
    set before [child_cpu]
    set log [spice::run $deck [file join $dir $tag.log]]
    puts "cpu_s_$tag = [format %.1f [expr {[child_cpu] - $before}]]"
    return $log
}

# Values of 'DESKEW key value ...' lines of a log, as a dict of lists
proc log_results {log tag} {
    set results [dict create]
    foreach line [split $log \n] {
        if {[regexp {^DESKEW (\S+) (.*)$} [string trim $line] -> key values]} {
            foreach value $values {
                if {![string is double -strict $value]} { spice::fail "$tag: '$line' holds no number" }
            }
            dict set results $key $values
        }
    }
    return $results
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Second input edge to second ck edge; both vectors are cleared first, so a
# failed measurement cannot leave an old value.
proc delay_control {code stop_ps} {
    global half_vdd step_ps
    set text ""
    for {set b 0} {$b < 8} {incr b} { append text "alterparam code_$b=[expr {($code >> $b) & 1}]\n" }
    append text "reset\ntran 1p ${stop_ps}p 0 ${step_ps}p\n"
    append text "let t_in = -1\nlet t_out = -2\n"
    append text "meas tran t_in when v(ck_in)=$half_vdd rise=2\n"
    append text "meas tran t_out when v(ck)=$half_vdd rise=2\n"
    append text "let delay = (t_out - t_in) * 1e12\necho DESKEW $code \$&delay\n"
    return $text
}

proc delay_sweep {tag codes stops} {
    set control ""
    foreach code $codes stop $stops { append control [delay_control $code $stop] }
    set results [log_results [run_deck $tag [dict create code 0 dcd 8] $control] $tag]
    set table {}
    foreach code $codes {
        if {![dict exists $results $code]} { spice::fail "$tag: no delay for code $code" }
        set delay [dict get $results $code]
        if {$delay <= 0 || $delay > 3000} { spice::fail "$tag: code $code gave $delay ps" }
        lappend table $code $delay
    }
    return $table
}

# ------------------------------------------------------------------------------
# Operating point, used as the nodeset of every later deck
# ------------------------------------------------------------------------------

file delete -force $nodeset
set values [file join $dir op_values.txt]
run_deck op [dict create code 0 dcd 8] "op\nprint all > $values\n"
set lines {}
foreach line [split [spice::read_file $values] \n] {
    if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> node value]} continue
    if {[string first "#" $node] >= 0 || [string match "*branch*" $node]} continue
    lappend lines ".nodeset v($node)=$value"
}
if {[llength $lines] < 50} { spice::fail "operating point: only [llength $lines] node values" }
spice::write_file $nodeset "[join $lines \n]\n"

# ------------------------------------------------------------------------------
# Delay against code
# ------------------------------------------------------------------------------
# Codes 0 and 255 first, with a long window; their delays set the window of
# every other code. Then fine codes 0 and 7 of the coarse codes on both sides
# of each boundary swept, and every fine code of coarse code 16.

set second_edge_ps [expr {$first_edge_ps + $period_ps + 20.0}]
set ends [delay_sweep ends {0 255} [list 1500 1500]]
set delay_low  [lindex $ends 1]
set delay_high [lindex $ends 3]

set coarse {}
for {set k 0} {$k < 32} {incr k} {
    if {$sweep eq "all" || ($k % 4 == 3 && $k < 31) || $k % 4 == 0 || $k in {1 2 31}} { lappend coarse $k }
}
set codes {}
foreach k $coarse {
    foreach fine {0 7} {
        set code [expr {8 * $k + $fine}]
        if {$code ni {0 255}} { lappend codes $code }
    }
}
for {set code 129} {$code <= 134} {incr code} { lappend codes $code }
set stops {}
foreach code $codes {
    set estimate [expr {$delay_low + ($delay_high - $delay_low) * $code / 255.0}]
    lappend stops [expr {int($second_edge_ps + 1.03 * $estimate + 50.0)}]
}
set table [concat $ends [delay_sweep sweep $codes $stops]]

set table_path [file join $dir delay_table.txt]
set rows {}
foreach {code delay} [lsort -stride 2 -integer $table] { lappend rows "$code [format %.4f $delay]" }
spice::write_file $table_path "[join $rows \n]\n"
set out [spice::python deskew sweep --table $table_path]
foreach line [split $out \n] { if {[regexp {^\w+ = } $line]} { puts $line } }
dict for {code delay} $table {
    if {$code in {0 64 128 192 255}} { puts "delay_code${code}_ps = [format %.2f $delay]" }
}

# ------------------------------------------------------------------------------
# ck to ckb spacing against dcd
# ------------------------------------------------------------------------------

set delay_mid [dict get $table $dcd_code]
set stop [expr {int($second_edge_ps + $delay_mid + 0.5 * $period_ps + 150.0)}]
set control ""
foreach dcd $dcd_codes {
    for {set b 0} {$b < 4} {incr b} { append control "alterparam dcd_$b=[expr {($dcd >> $b) & 1}]\n" }
    append control "reset\ntran 1p ${stop}p 0 ${step_ps}p\n"
    append control "let t_ck = -1\nlet t_ckb = -2\nlet ck_20 = -3\nlet ck_80 = -4\nlet ckb_20 = -5\nlet ckb_80 = -6\n"
    append control "meas tran t_ck when v(ck)=$half_vdd rise=2\n"
    append control "meas tran t_ckb when v(ckb)=$half_vdd rise=1 td=\$&t_ck\n"
    append control "meas tran ck_20 when v(ck)=[expr {0.2 * $vdd}] rise=2\n"
    append control "meas tran ck_80 when v(ck)=[expr {0.8 * $vdd}] rise=2\n"
    append control "meas tran ckb_20 when v(ckb)=[expr {0.2 * $vdd}] rise=1 td=\$&t_ck\n"
    append control "meas tran ckb_80 when v(ckb)=[expr {0.8 * $vdd}] rise=1 td=\$&t_ck\n"
    append control "let spacing = (t_ckb - t_ck) * 1e12\nlet ck_edge = (ck_80 - ck_20) * 1e12\nlet ckb_edge = (ckb_80 - ckb_20) * 1e12\n"
    append control "echo DESKEW $dcd \$&spacing \$&ck_edge \$&ckb_edge\n"
}
set results [log_results [run_deck dcd [dict create code $dcd_code dcd 8] $control] dcd]
set edge_ck 0
set edge_ckb 0
foreach dcd $dcd_codes {
    if {![dict exists $results $dcd]} { spice::fail "dcd: no spacing for dcd $dcd" }
    lassign [dict get $results $dcd] spacing ck_edge ckb_edge
    if {$spacing <= 0 || $spacing > $period_ps || $ck_edge <= 0 || $ckb_edge <= 0} {
        spice::fail "dcd: dcd $dcd gave spacing $spacing ps, edges $ck_edge and $ckb_edge ps"
    }
    puts "spacing_dcd${dcd}_ps = [format %.2f $spacing]"
    set spacing_at($dcd) $spacing
    set edge_ck  [expr {max($edge_ck, $ck_edge)}]
    set edge_ckb [expr {max($edge_ckb, $ckb_edge)}]
}
puts "dcd_monotonic = [expr {$spacing_at(0) < $spacing_at(7) && $spacing_at(7) < $spacing_at(8) && $spacing_at(8) < $spacing_at(15)}]"
puts "ck_edge_ps = [format %.2f $edge_ck]"
puts "ckb_edge_ps = [format %.2f $edge_ckb]"

# ------------------------------------------------------------------------------
# Code change with en low
# ------------------------------------------------------------------------------
# en falls and rises in the middle of a high phase of ck_in, so the edges it
# gates are known. The code moves between two swept codes while the line is
# quiet, from about change_from_ps to about change_to_ps above code 0.

proc nearest_code {table target} {
    set best ""
    dict for {code delay} $table {
        set error [expr {abs($delay - [dict get $table 0] - $target)}]
        if {$best eq "" || $error < $best_error} { set best $code; set best_error $error }
    }
    return $best
}
set code_from [nearest_code $table $change_from_ps]
set code_to   [nearest_code $table $change_to_ps]
set delay_from [dict get $table $code_from]
set delay_to   [dict get $table $code_to]

set mid_high [expr {$first_edge_ps + 0.5 * $edge_ps + $period_ps / 4.0 + 30.0}]
set en_fall  [expr {$mid_high + 4 * $period_ps}]
set quiet    [expr {$en_fall + $delay_from + 750.0}]
set en_rise  [expr {$mid_high + ceil(($quiet + 100.0 - $mid_high) / $period_ps) * $period_ps}]
set en_end   [expr {$en_rise + 6 * $period_ps}]
set stop     [expr {int($en_end + $delay_to + 700.0)}]

set overrides [dict create en "pwl(0 {vdd} ${en_fall}p {vdd} [expr {$en_fall + 20}]p 0 ${en_rise}p 0 [expr {$en_rise + 20}]p {vdd} ${en_end}p {vdd} [expr {$en_end + 20}]p 0)"]
for {set b 0} {$b < 8} {incr b} {
    set from [expr {($code_from >> $b) & 1 ? "{vdd}" : 0}]
    set to   [expr {($code_to >> $b) & 1 ? "{vdd}" : 0}]
    dict set overrides code$b "pwl(0 $from ${quiet}p $from [expr {$quiet + 20}]p $to)"
}
set waves [file join $dir change.txt]
run_deck change [dict create code $code_from dcd 8] "tran 1p ${stop}p 0 ${step_ps}p\nwrdata $waves v(ck_in) v(en) v(ck) v(ckb)\n" $overrides
puts "change_code_from = $code_from"
puts "change_code_to = $code_to"
set out [spice::python deskew change --waves $waves --stop ${stop}p --vdd $vdd \
    --settle [expr {int($delay_to + 400)}]p --gap-start [expr {int($en_fall + $delay_from + 700)}]p \
    --gap-stop [expr {int($en_rise + 150)}]p]
foreach line [split $out \n] { if {[regexp {^\w+ = } $line]} { puts "change_$line" } }
