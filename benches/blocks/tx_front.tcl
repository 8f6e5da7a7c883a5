# ==============================================================================
# tx_front.tcl               Serialiser and pre-driver block bench
# ==============================================================================
#
# usage: tclsh benches/blocks/tx_front.tcl --corner tt --dir DIR [--temp -40] [--bits 48] [--remeasure]
#        tclsh benches/blocks/tx_front.tcl --selftest

source [file join [file dirname [info script]] .. .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set ui_ps           125.0
set first_edge_ps   100.0
set clock_edge_ps   15.0
set data_edge_ps    20.0
set bit_count       48
set settle_ps       2500.0
set align_limit_ps  2.0
set margin_limit_ps 50.0
set corner          tt
set temp            ""
set dir             ""
set selftest        0
set measure_only    0

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# PRBS7, x^7 + x^6 + 1, from the all-ones state. The first skip bits are
# dropped, because the first 48 bits from the seed rise only in slots 0 and 2.
proc prbs7 {count {skip 8}} {
    set state 0x7f
    set bits {}
    for {set k 0} {$k < $count + $skip} {incr k} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        if {$k >= $skip} { lappend bits $bit }
    }
    return $bits
}

# rising and falling edge in every slot
proc check_coverage {bits} {
    foreach slot {0 1 2 3} {
        foreach direction {1 0} {
            set found 0
            for {set k 1} {$k < [llength $bits]} {incr k} {
                if {$k % 4 == $slot && [lindex $bits $k] == $direction && [lindex $bits [expr {$k - 1}]] != $direction} {
                    set found 1
                    break
                }
            }
            if {!$found} { spice::fail "the pattern has no [expr {$direction ? {rising} : {falling}}] edge in slot $slot" }
        }
    }
}

# PWL of a level list, level k from border k-1 to border k, border k at
# first_ps + (k - 1) * period_ps, edges centred on the borders
proc pwl {levels period_ps edge_ps first_ps low high} {
    set value  [expr {[lindex $levels 0] ? $high : $low}]
    set points [list "0 $value"]
    set previous [lindex $levels 0]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set level [lindex $levels $k]
        if {$level == $previous} continue
        set border [expr {$first_ps + ($k - 1) * $period_ps}]
        lappend points "[format %.2f [expr {$border - $edge_ps / 2.0}]]p [expr {$previous ? $high : $low}]"
        lappend points "[format %.2f [expr {$border + $edge_ps / 2.0}]]p [expr {$level ? $high : $low}]"
        set previous $level
    }
    set lines {}
    for {set i 0} {$i < [llength $points]} {incr i 4} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 3}]] {  }]"
    }
    return "pwl(\n[join $lines \n]\n+ )"
}

# four phases through kit inverters on the bench supply; each PWL falls where
# its phase must rise
proc clock_text {stop_ps} {
    global ui_ps first_edge_ps clock_edge_ps vdd
    set text "* four 2 GHz phases through bench inverters\n"
    set half [expr {2 * $ui_ps}]
    foreach phase {0 90 180 270} shift {0 1 2 3} {
        set border [expr {$first_edge_ps + $shift * $ui_ps}]
        set input_low 1
        while {$border - $half > $clock_edge_ps} {
            set border [expr {$border - $half}]
            set input_low [expr {1 - $input_low}]
        }
        set first $border
        set levels [list [expr {1 - $input_low}]]
        while {$border < $stop_ps + $half} {
            lappend levels $input_low
            set input_low [expr {1 - $input_low}]
            set border [expr {$border + $half}]
        }
        append text "Vck$phase ck${phase}_s 0 [pwl $levels $half $clock_edge_ps $first $vdd 0]\n"
        append text "Xck$phase vss_bench vdd_bench ck${phase}_s ck$phase INVx1_ASAP7_75t_R\n"
    }
    append text "Xck_launch vss_bench vdd_bench ck0_s ck_launch INVx1_ASAP7_75t_R\n"
    return $text
}

# Launch flops on ck0, bit 4k+i at D of flop i across edge k, inverted for QN.
# The flops get their own inverter on the ck0 source. Sharing the mux's ck0
# inverter made ck0 6 ps late and slot 0 8 ps short.
proc data_text {bits} {
    global ui_ps first_edge_ps data_edge_ps vdd
    set text "* launch flops on ck0, data inverted for QN\n"
    set period [expr {4 * $ui_ps}]
    for {set i 0} {$i < 4} {incr i} {
        set levels {}
        for {set k $i} {$k < [llength $bits]} {incr k 4} { lappend levels [expr {1 - [lindex $bits $k]}] }
        set first [expr {$first_edge_ps + $period / 2.0}]
        append text "Vd$i d${i}_s 0 [pwl $levels $period $data_edge_ps $first 0 $vdd]\n"
        append text "Rd$i d${i}_s d${i}_r 200\n"
        append text "Xlaunch$i vss_bench vdd_bench ck_launch d${i}_r d$i DFFHQNx1_ASAP7_75t_R\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------

# wrdata table with one time column, as a dict of columns
proc read_table {path} {
    set text [spice::read_file $path]
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} { spice::fail "$path: no waveform rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    set data [dict create]
    foreach name $names { dict set data $name {} }
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} { spice::fail "$path: ragged row '$line'" }
        foreach name $names value $values {
            if {![string is double -strict $value]} { spice::fail "$path: not a number '$value'" }
            dict lappend data $name $value
        }
    }
    return $data
}

proc column {table name} {
    foreach key [list $name "v($name)" "i($name)"] {
        if {[dict exists $table $key]} { return [dict get $table $key] }
    }
    spice::fail "no column $name in the waveform table"
}

# ------------------------------------------------------------------------------
# Bridge operating point
# ------------------------------------------------------------------------------

# Node voltages of a wrnodev file, as a dict
proc read_operating_point {path} {
    set nodes [dict create]
    foreach line [split [spice::read_file $path] "\n"] {
        if {[string match "\\**" $line] || [string trim $line] eq ""} continue
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> node value]
                || ![string is double -strict $value]} {
            spice::fail "$path: garbled line '$line'"
        }
        dict set nodes $node $value
    }
    if {[dict size $nodes] == 0} { spice::fail "$path: no node voltage" }
    return $nodes
}

# .ic lines for the nodes of one bridge, copied to each lane. Each pair of
# renames maps a node (or, ending in a dot, every node under an instance) of
# the operating-point deck to the lane's own name.
proc preset_lines {nodes renames} {
    set lines {}
    foreach {from to} $renames {
        set found 0
        dict for {node value} $nodes {
            if {[string index $from end] eq "."} {
                if {![string match $from* $node]} continue
                set name $to[string range $node [string length $from] end]
            } elseif {$node eq $from} {
                set name $to
            } else {
                continue
            }
            lappend lines ".ic v($name)=$value"
            incr found
        }
        if {$found == 0} { spice::fail "the bridge operating point has no node $from" }
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# crossings of a level, as {time direction}
proc crossings {times values level} {
    set out {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level && $v1 >= $level) || ($v0 >= $level && $v1 < $level)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend out [list $t [expr {$v1 > $v0 ? 1 : -1}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

proc crossing_times {list {direction 0}} {
    set out {}
    foreach item $list {
        if {$direction == 0 || [lindex $item 1] == $direction} { lappend out [lindex $item 0] }
    }
    return $out
}

proc value_at {times values t} {
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { spice::fail "time $t outside the run" }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $times $mid] <= $t} { set low $mid } else { set high $mid }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} { return $va }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Eye from the threshold crossings in [from, to]: grid phase (circular mean
# of the crossings modulo one UI), peak-to-peak jitter and width, in seconds
proc eye {times values level from to ui} {
    set list {}
    foreach t [crossing_times [crossings $times $values $level]] {
        if {$t >= $from && $t <= $to} { lappend list $t }
    }
    if {[llength $list] < 4} { spice::fail "too few crossings for an eye ([llength $list])" }
    set pi 3.141592653589793
    set sx 0.0
    set sy 0.0
    foreach t $list {
        set angle [expr {2 * $pi * fmod($t, $ui) / $ui}]
        set sx [expr {$sx + cos($angle)}]
        set sy [expr {$sy + sin($angle)}]
    }
    set phase [expr {atan2($sy, $sx) / (2 * $pi) * $ui}]
    if {$phase < 0} { set phase [expr {$phase + $ui}] }
    set low 1e9
    set high -1e9
    foreach t $list {
        set offset [expr {fmod($t - $phase + 1.5 * $ui, $ui) - 0.5 * $ui}]
        set low  [expr {min($low, $offset)}]
        set high [expr {max($high, $offset)}]
    }
    set jitter [expr {$high - $low}]
    return [dict create phase $phase jitter $jitter width [expr {$ui - $jitter}] \
        crossings [llength $list] centre [expr {($high + $low) / 2.0}]]
}

# bits at the middle of each UI of the eye's grid
proc sample_bits {times values level eye from ui count} {
    set phase [expr {[dict get $eye phase] + [dict get $eye centre]}]
    set first [expr {ceil(($from - $phase) / $ui)}]
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$phase + ($first + $k + 0.5) * $ui}]
        lappend bits [expr {[value_at $times $values $t] > $level ? 1 : 0}]
    }
    return [dict create bits $bits start [expr {$phase + $first * $ui}]]
}

# errors at one alignment, received bit k against sent bit k + shift
proc compare_bits {sent received shift} {
    set errors 0
    set compared 0
    for {set k 0} {$k < [llength $received]} {incr k} {
        set j [expr {$k + $shift}]
        if {$j < 0 || $j >= [llength $sent]} continue
        incr compared
        if {[lindex $sent $j] != [lindex $received $k]} { incr errors }
    }
    return [list $errors $compared]
}

# Overlap of each switching event: the turning-off gate's crossing minus the
# turning-on gate's, so make-before-break is positive. on_direction is the
# turning-on edge, -1 for a PMOS gate.
proc overlaps {times on_values off_values level on_direction from to window} {
    set on_times  [crossing_times [crossings $times $on_values $level] $on_direction]
    set off_times [crossing_times [crossings $times $off_values $level] [expr {-$on_direction}]]
    set out {}
    foreach t $on_times {
        if {$t < $from || $t > $to} continue
        set best ""
        foreach u $off_times {
            if {abs($u - $t) <= $window && ($best eq "" || abs($u - $t) < abs($best - $t))} { set best $u }
        }
        if {$best eq ""} { spice::fail "no turn-off edge within [expr {$window * 1e12}] ps of [expr {$t * 1e12}] ps" }
        lappend out [expr {$best - $t}]
    }
    return $out
}

# 20-80 % times of the edges of a two-level signal. Each edge is taken between
# its own levels, read span before and after its middle crossing, so a slow
# drift of the levels does not enter. Returns {rise_list fall_list}.
proc edges {times values from to span} {
    set rises {}
    set falls {}
    set middle [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2.0}]
    foreach item [crossings $times $values $middle] {
        lassign $item t direction
        if {$t - $span < $from || $t + $span > $to} continue
        set before [value_at $times $values [expr {$t - $span}]]
        set after  [value_at $times $values [expr {$t + $span}]]
        set swing [expr {$after - $before}]
        if {$swing * $direction <= 0} { spice::fail "edge at [ps $t] ps does not settle within [ps $span] ps" }
        set lower [crossing_times [crossings $times $values [expr {$before + 0.2 * $swing}]] $direction]
        set upper [crossing_times [crossings $times $values [expr {$before + 0.8 * $swing}]] $direction]
        set a [nearest $lower $t]
        set b [nearest $upper $t]
        if {$a eq "" || $b eq "" || $b < $a} { spice::fail "edge at [ps $t] ps has no clean 20-80 % pair" }
        if {$direction > 0} { lappend rises [expr {$b - $a}] } else { lappend falls [expr {$b - $a}] }
    }
    return [list $rises $falls]
}

# Setup and hold of changes around edges: each edge minus the last change
# before it, and the first change after it minus the edge, as two lists
proc margins {edges changes} {
    set changes [lsort -real $changes]
    set setups {}
    set holds {}
    foreach edge $edges {
        set last ""
        set next ""
        foreach c $changes {
            if {$c <= $edge} { set last $c } elseif {$next eq ""} { set next $c }
        }
        if {$last ne ""} { lappend setups [expr {$edge - $last}] }
        if {$next ne ""} { lappend holds [expr {$next - $edge}] }
    }
    return [list $setups $holds]
}

proc nearest {list t} {
    set best ""
    foreach u $list {
        if {$best eq "" || abs($u - $t) < abs($best - $t)} { set best $u }
    }
    return $best
}

# mean over [from, to], trapezoidal
proc average {times values from to} {
    set sum 0.0
    set t0 ""
    foreach t $times v $values {
        if {$t < $from} { set t0 $t; set v0 $v; continue }
        if {$t0 ne "" && $t0 < $from} {
            set v0 [expr {$v0 + ($v - $v0) * ($from - $t0) / ($t - $t0)}]
            set t0 $from
        }
        if {$t > $to} {
            set v [expr {$v0 + ($v - $v0) * ($to - $t0) / ($t - $t0)}]
            set t $to
        }
        if {$t0 ne ""} { set sum [expr {$sum + 0.5 * ($v + $v0) * ($t - $t0)}] }
        set t0 $t
        set v0 $v
        if {$t >= $to} break
    }
    if {$t0 eq "" || $t0 < $to} { spice::fail "average: the run ends before $to" }
    return [expr {$sum / ($to - $from)}]
}

proc stats {list} {
    if {[llength $list] == 0} { spice::fail "no values to summarise" }
    set low  [tcl::mathfunc::min {*}$list]
    set high [tcl::mathfunc::max {*}$list]
    set sum 0.0
    foreach x $list { set sum [expr {$sum + $x}] }
    return [list $low [expr {$sum / [llength $list]}] $high]
}

proc ps {seconds} { return [format %.1f [expr {$seconds * 1e12}]] }

proc report {name value} { puts [format "%-28s = %s" $name $value] }

# mean, least and greatest of a list in ps, as three figures
proc report_spread {name list} {
    lassign [stats $list] low mean high
    report ${name}_ps     [ps $mean]
    report ${name}_min_ps [ps $low]
    report ${name}_max_ps [ps $high]
}

# ------------------------------------------------------------------------------
# Self-test of the measurements
# ------------------------------------------------------------------------------

proc selftest {} {
    set failures 0
    proc check {what got want tolerance} {
        upvar failures failures
        if {abs($got - $want) > $tolerance} {
            puts "FAIL $what: $got, want $want"
            incr failures
        } else {
            puts "pass $what"
        }
    }

    # NRZ of 1 0 1 1 0 0 1 0 at 100 ps with a 10 ps linear edge, borders
    # shifted +3 ps on every third bit: jitter 3 ps, grid phase near 1.5 ps
    set ui 100e-12
    set pattern {1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0 1 0 0 1}
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-12}]
        set value [lindex $pattern 0]
        for {set bit 1} {$bit < [llength $pattern]} {incr bit} {
            set border [expr {$bit * $ui + ($bit % 3 == 0 ? 3e-12 : 0.0)}]
            set step [expr {[lindex $pattern $bit] - [lindex $pattern [expr {$bit - 1}]]}]
            set x [expr {min(1.0, max(0.0, ($t - $border + 5e-12) / 10e-12))}]
            set value [expr {$value + $step * $x}]
        }
        lappend times $t
        lappend values $value
    }
    set e [eye $times $values 0.5 50e-12 1950e-12 $ui]
    check "eye jitter 3 ps" [dict get $e jitter] 3e-12 0.05e-12
    check "eye width 97 ps" [dict get $e width] 97e-12 0.05e-12
    set s [sample_bits $times $values 0.5 $e 0 $ui 19]
    lassign [compare_bits $pattern [dict get $s bits] 0] errors compared
    check "bits match" $errors 0 0
    lassign [compare_bits $pattern [lreverse [dict get $s bits]] 0] errors compared
    if {$errors == 0} { puts "FAIL reversed bits pass"; incr failures } else { puts "pass reversed bits fail" }

    # edges: 10 ps full ramp is 6 ps at 20-80 %, both directions
    lassign [edges $times $values 50e-12 1950e-12 45e-12] rises falls
    check "rise 6 ps" [lindex [stats $rises] 1] 6e-12 0.05e-12
    check "fall 6 ps" [lindex [stats $falls] 1] 6e-12 0.05e-12

    # overlap: the PMOS turning on falls through the level at 100 ps and the
    # other rises at 104 ps; swapping the gates gives -4 ps
    set grid {}
    set on_v {}
    set off_v {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 1e-12}]
        lappend grid $time
        lappend on_v  [value_at {0 90e-12 110e-12 400e-12} {1 1 0 0} $time]
        lappend off_v [value_at {0 94e-12 114e-12 400e-12} {0 0 1 1} $time]
    }
    set o [overlaps $grid $on_v $off_v 0.5 -1 0 400e-12 50e-12]
    check "pmos overlap +4 ps" [lindex $o 0] 4e-12 0.05e-12
    set o [overlaps $grid $off_v $on_v 0.5 1 0 400e-12 50e-12]
    check "swapped gates give -4 ps" [lindex $o 0] -4e-12 0.05e-12

    # margins: edges at 100 and 200 ps, changes at 70, 130 and 260 ps
    lassign [margins {200e-12 100e-12} {260e-12 70e-12 130e-12}] setups holds
    check "least setup 30 ps" [tcl::mathfunc::min {*}$setups] 30e-12 0.01e-12
    check "greatest setup 70 ps" [tcl::mathfunc::max {*}$setups] 70e-12 0.01e-12
    check "least hold 30 ps" [tcl::mathfunc::min {*}$holds] 30e-12 0.01e-12
    check "greatest hold 60 ps" [tcl::mathfunc::max {*}$holds] 60e-12 0.01e-12
    lassign [margins {100e-12} {}] setups holds
    if {[llength $setups] + [llength $holds] != 0} { puts "FAIL margins without changes"; incr failures } else { puts "pass margins without changes" }

    # average of a 0..1 ramp over its second half
    check "average 0.75" [average {0 1 2} {0 0.5 1} 1 2] 0.75 1e-9

    # preset: a prefix and a single node, each copied to two lanes
    set nodes [dict create xload.xdrv.mirror 0.09 xload.xdrv.top 0.47 xload.line_ct 0.35 iref 0.34 padp 0.42]
    set text [preset_lines $nodes {xload.xdrv. xload.xdrv. xload.xdrv. xload_clock.xdrv. iref iref_clock}]
    foreach {line want} {
        0 ".ic v(xload.xdrv.mirror)=0.09" 2 ".ic v(xload_clock.xdrv.mirror)=0.09"
        3 ".ic v(xload_clock.xdrv.top)=0.47" 4 ".ic v(iref_clock)=0.34"
    } {
        if {[lindex [split $text "\n"] $line] ne $want} { puts "FAIL preset line $line: [lindex [split $text \n] $line]"; incr failures } else { puts "pass preset line $line" }
    }
    if {[llength [split $text "\n"]] != 5} { puts "FAIL preset takes [llength [split $text \n]] lines, want 5"; incr failures } else { puts "pass preset leaves the pads" }

    # a garbled table must fail
    set channel [file tempfile path tx_front_garbled.txt]
    puts -nonewline $channel "time v(out)\n0 0.1\n1e-12 x\n2e-12\n"
    close $channel
    set status [catch {exec tclsh [info script] --table-check $path} message]
    file delete $path
    if {$status == 0} { puts "FAIL garbled table read"; incr failures } else { puts "pass garbled table fails" }

    if {$failures > 0} { puts "selftest: $failures failed"; exit 1 }
    puts "selftest: all passed"
    exit 0
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

if {[lindex $argv 0] eq "--op-check"} {
    puts [dict size [read_operating_point [lindex $argv 1]]]
    exit 0
}
if {[lindex $argv 0] eq "--table-check"} {
    read_table [lindex $argv 1]
    exit 0
}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments key]
    switch -- $key {
        --corner    { set arguments [lassign $arguments corner] }
        --temp      { set arguments [lassign $arguments temp] }
        --dir       { set arguments [lassign $arguments dir] }
        --bits      { set arguments [lassign $arguments bit_count] }
        --selftest  { set selftest 1 }
        --remeasure { set measure_only 1 }
        default     { spice::fail "unknown option $key" }
    }
}
if {$selftest} { selftest }

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {$dir eq ""} { spice::fail "give a run folder with --dir" }
set dir [file normalize $dir]
file mkdir $dir
set header [spice::header $corner $temp]
regexp -line {^\.param vdd=([0-9.]+)} $header -> vdd
if {![info exists vdd]} { spice::fail "the corner header has no vdd" }

set cells [spice::cells $dir]
set pin [lindex [spice::levels $dir {tx_pin}] 0]
set kit [file join $dir kitcells.sp]
spice::tcl kitcell.tcl $kit DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R

# bridge source and sink nodes, probed when the driver names them so
set driver [spice::read_file $cells]
if {![regexp {\n\.subckt\s+tx_driver\s[^\n]*\n(.*?)\n\.ends} $driver -> body]} {
    spice::fail "no tx_driver in the cells: the bench loads the pre-driver with it"
}
set bridge_nodes {}
foreach node {top bottom} {
    if {[regexp -line "^N\\S+\\s.*\\s$node\\s" $body]} { lappend bridge_nodes $node }
}

# The bridges start from their own operating point, padp high, so the
# reference servo and the common-mode loop are settled from the first bit.
set template [spice::read_file [file join [file dirname [info script]] tx_front.sp]]
if {![regexp {\n(\.subckt bridge_load .*?\n\.ends bridge_load)} $template -> bridge]} {
    spice::fail "no bridge_load in the deck template"
}
set op_deck [file join $dir bridge_op.sp]
spice::write_file $op_deck [join [list \
    "Lobvane transmitter front end, bridge operating point" [string trimright $header] \
    ".param wire_scale=1" ".include $cells" ".include $pin" $bridge \
    "Vdrv        vdd_drv     0        {vdd}" \
    "Iref_data   iref        0        100u" \
    "Vvref       vref_s      0        0.35" \
    "Rvref       vref_s      vref     1k" \
    "Vsp_p       pre_sp_p    0        0" \
    "Vsp_n       pre_sp_n    0        {vdd}" \
    "Vsn_p       pre_sn_p    0        0" \
    "Vsn_n       pre_sn_n    0        {vdd}" \
    "Xload       pre_sp_p pre_sp_n pre_sn_p pre_sn_n iref vref padp padn vdd_drv 0  bridge_load" \
    ".nodeset v(padp)=0.42 v(padn)=0.28 v(iref)=0.35 v(xload.line_ct)=0.35" \
    ".options klu" ".control" "op" "wrnodev bridge_op.ic" "echo LOBVANE RUN COMPLETE" ".endc" ".end" ""] "\n"]
if {!$measure_only} { spice::run $op_deck [file join $dir bridge_op.log] }
set preset [preset_lines [read_operating_point [file join $dir bridge_op.ic]] {
    xload.  xload.        iref  iref        padp  padp        padn  padn
    xload.  xload_clock.  iref  iref_clock  padp  clock_padp  padn  clock_padn
}]

set bits [prbs7 $bit_count]
check_coverage $bits
set first_bit_ps [expr {$first_edge_ps + 4 * $ui_ps}]
set stop_ps [expr {$first_bit_ps + ($bit_count + 2) * $ui_ps}]
set waves [file join $dir tx_front_$corner.txt]
set probes {
    v(ck0) v(ck90) v(ck180) v(ck270) v(ck_launch) v(d0) v(d1) v(d2) v(d3) v(ser) v(serb) v(clock)
    v(xload.sp_p) v(xload.sp_n) v(xload.sn_p) v(xload.sn_n) v(padp) v(padn)
    v(xmux.select0) v(xmux.select90) v(xmux.select180) v(xmux.select270)
    v(xmux.window0) v(xmux.window1) v(xmux.window2) v(xmux.window3)
    v(xmux.drive0) v(xmux.drive1) v(xmux.drive2) v(xmux.drive3)
    v(xmux.drive0_n) v(xmux.drive1_n) v(xmux.drive2_n) v(xmux.drive3_n)
    v(xmux.store0a) v(xmux.store1a) v(xmux.store1b) v(xmux.store2a) v(xmux.store2b)
    v(xmux.store3a) v(xmux.store3b) v(xmux.store3c) v(xmux.pick_n)
    v(clock_padp) v(clock_padn) i(vmux) i(vpre) i(vclock) i(vdrv)
}
foreach node $bridge_nodes { lappend probes "v(xload.xpin.xdrv.$node)" }

set deck [string map [list \
    @HEADER@ [string trimright $header] @CELLS@ $cells @PIN@ $pin @KIT@ $kit \
    @CLOCKS@ [clock_text $stop_ps] @DATA@ [data_text $bits] \
    @STOP@ [format %.1f $stop_ps] @LAST@ [format %.1f [expr {$stop_ps * 0.999}]] \
    @WAVES@ $waves @PROBES@ [join $probes] @PRESET@ $preset] $template]
set deck_path [file join $dir tx_front_$corner.sp]
if {!$measure_only} {
    spice::write_file $deck_path $deck
    spice::run $deck_path [file join $dir tx_front_$corner.log]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set table [read_table $waves]
set times [column $table time]
set ui [expr {$ui_ps * 1e-12}]
set half [expr {$vdd / 2.0}]
set from [expr {$first_bit_ps * 1e-12}]
set to   [expr {$from + $bit_count * $ui}]

puts "tx_front, corner $corner[expr {$temp eq {} ? {} : " at $temp C"}]"
report bits_sent $bit_count

# bench phases at the mux inputs, offset from their nominal place
set skews {}
foreach phase {0 90 180 270} shift {0 1 2 3} {
    set offsets {}
    foreach t [crossing_times [crossings $times [column $table ck$phase] $half] 1] {
        if {$t < $from || $t > $to} continue
        lappend offsets [expr {fmod($t - ($first_edge_ps + $shift * $ui_ps) * 1e-12 + 10 * $ui, 4 * $ui)}]
    }
    lappend skews [lindex [stats $offsets] 1]
}
lassign [stats $skews] a b c
report clock_phase_spread_ps [ps [expr {$c - $a}]]

# serial eye and bits
set out [column $table ser]
set e [eye $times $out $half $from $to $ui]
report eye_width_ps [ps [dict get $e width]]
report jitter_pp_ps [ps [dict get $e jitter]]
set s [sample_bits $times $out $half $e [expr {$from - 2 * $ui}] $ui [expr {$bit_count + 2}]]
set best ""
for {set shift -4} {$shift <= 4} {incr shift} {
    lassign [compare_bits $bits [dict get $s bits] $shift] errors compared
    if {$compared < $bit_count - 4} continue
    if {$best eq "" || $errors < [lindex $best 0]} { set best [list $errors $compared $shift] }
}
lassign $best errors compared shift
report bits_compared $compared
report bit_errors $errors
report launch_to_slot0_ui [expr {$shift + 6}]
set outb [column $table serb]
set eb [eye $times $outb $half $from $to $ui]
report eye_width_outb_ps [ps [dict get $eb width]]
report out_outb_skew_ps [ps [expr {[dict get $e phase] + [dict get $e centre] - [dict get $eb phase] - [dict get $eb centre]}]]

# pad edge, 20-80 % of padp - padn
set padp [column $table padp]
set padn [column $table padn]
set pad {}
foreach p $padp n $padn { lappend pad [expr {$p - $n}] }
# the bridge's bias settles from the zero start for about 2.5 ns
set pad_start [expr {max($from + 2 * $ui, $settle_ps * 1e-12)}]
lassign [edges $times $pad $pad_start $to [expr {0.48 * $ui}]] rises falls
set swings {}
foreach t [crossing_times [crossings $times $pad 0.0]] {
    if {$t < $pad_start || $t > $to - $ui} continue
    lappend swings [expr {abs([value_at $times $pad [expr {$t + 0.48 * $ui}]] - [value_at $times $pad [expr {$t - 0.48 * $ui}]]) / 2.0}]
}
report pad_swing_mv [format %.1f [expr {[lindex [stats $swings] 1] * 1e3}]]
set common {}
foreach time $times p $padp n $padn {
    if {$time >= $pad_start && $time <= $to} { lappend common [expr {($p + $n) / 2.0}] }
}
lassign [stats $common] low mean high
report pad_common_mode_mv    [format %.1f [expr {$mean * 1e3}]]
report pad_common_mode_pp_mv [format %.1f [expr {($high - $low) * 1e3}]]
report_spread pad_rise $rises
report_spread pad_fall $falls

set pad_eye [eye $times $pad 0.0 $pad_start $to $ui]
report pad_eye_width_ps [ps [dict get $pad_eye width]]
report pad_jitter_pp_ps [ps [dict get $pad_eye jitter]]

# bridge source and sink: a float pulls top up toward vdd and bottom down
# toward vss, while an overlap pulls them the other way
foreach node $bridge_nodes {
    set sign [expr {$node eq "top" ? 1 : -1}]
    set values {}
    foreach time $times value [column $table xload.xpin.xdrv.$node] {
        if {$time >= $pad_start && $time <= $to} { lappend values $value }
    }
    set settled [lindex [lsort -real $values] [expr {[llength $values] / 2}]]
    lassign [stats $values] low mean high
    set toward_rail   [expr {$sign > 0 ? $high - $settled : $settled - $low}]
    set toward_middle [expr {$sign > 0 ? $settled - $low : $high - $settled}]
    report bridge_${node}_float_mv   [format %.1f [expr {$toward_rail * 1e3}]]
    report bridge_${node}_overlap_mv [format %.1f [expr {$toward_middle * 1e3}]]
}

# gate crossings at vdd/2, at the switch gates
set sp_p [column $table xload.sp_p]
set sp_n [column $table xload.sp_n]
set sn_p [column $table xload.sn_p]
set sn_n [column $table xload.sn_n]
# One UI: the other gate's previous turn-off lies at least two UI before a
# turn-on, so the nearest edge stays unambiguous for overlaps up to one UI.
set window $ui
set pmos [concat [overlaps $times $sp_p $sp_n $half -1 $from $to $window] \
                 [overlaps $times $sp_n $sp_p $half -1 $from $to $window]]
set nmos [concat [overlaps $times $sn_p $sn_n $half 1 $from $to $window] \
                 [overlaps $times $sn_n $sn_p $half 1 $from $to $window]]
report_spread pmos_overlap $pmos
report_spread nmos_overlap $nmos

# supply power over whole clock periods
set period [expr {4 * $ui}]
set power_to [expr {$from + floor(($to - $from) / $period) * $period}]
set mux_mw   [expr {-$vdd * [average $times [column $table vmux] $from $power_to] * 1e3}]
set pre_mw   [expr {-$vdd * [average $times [column $table vpre] $from $power_to] * 1e3}]
set clock_mw [expr {-$vdd * [average $times [column $table vclock] $from $power_to] * 1e3}]
report mux_mw [format %.3f $mux_mw]
report predriver_mw [format %.3f $pre_mw]
report data_lane_mw [format %.3f [expr {$mux_mw + $pre_mw}]]
report clock_lane_mw [format %.3f $clock_mw]
report bridges_ma [format %.3f [expr {-[average $times [column $table vdrv] $from $power_to] * 1e3}]]

# clock lane: period, duty cycle and edges against the data grid
set clock [column $table clock]
set rising  [crossing_times [crossings $times $clock $half] 1]
set falling [crossing_times [crossings $times $clock $half] -1]
set highs {}
set offsets {}
foreach t $rising {
    if {$t < $from || $t > $to - $ui} continue
    set next [nearest $falling [expr {$t + 0.5 * $ui}]]
    lappend highs [expr {$next - $t}]
}
report_spread clock_high $highs
set grid [expr {[dict get $e phase] + [dict get $e centre]}]
foreach t [concat $rising $falling] {
    if {$t < $from || $t > $to} continue
    lappend offsets [expr {fmod($t - $grid + 1.5 * $ui, $ui) - 0.5 * $ui}]
}
report_spread clock_to_data $offsets

# launch flops
set launches [crossing_times [crossings $times [column $table ck_launch] $half] 1]
set delays {}
foreach i {0 1 2 3} {
    foreach t [crossing_times [crossings $times [column $table d$i] $half]] {
        set edge [nearest $launches $t]
        if {$edge ne "" && $t > $edge && $t - $edge < 2 * $ui} { lappend delays [expr {$t - $edge}] }
    }
}
report_spread flop_clock_to_q $delays

# first latch of each input: the launch edge against the window that takes it
set latch_setups {}
set latch_holds {}
foreach i {0 1 2 3} window {2 1 2 2} {
    set closes {}
    foreach t [crossing_times [crossings $times [column $table xmux.window$window] $half] -1] {
        if {$t >= $from - 4 * $ui && $t <= $to} { lappend closes $t }
    }
    lassign [margins $closes [crossing_times [crossings $times [column $table d$i] $half]]] setups holds
    lappend latch_setups {*}$setups
    lappend latch_holds {*}$holds
}
report latch_setup_ps [ps [tcl::mathfunc::min {*}$latch_setups]]
report latch_hold_ps  [ps [tcl::mathfunc::min {*}$latch_holds]]

# Storage nodes float while their window is low: change from 30 ps after the
# close to 10 ps before the next open, so the clock feedthrough stays out.
set droops {}
foreach node {store0a store1a store1b store2a store2b store3a store3b store3c} \
        window {2 1 3 2 0 2 0 1} {
    set level  [column $table xmux.window$window]
    set values [column $table xmux.$node]
    set opens  [crossing_times [crossings $times $level $half] 1]
    foreach close [crossing_times [crossings $times $level $half] -1] {
        if {$close < $from || $close > $to - 4 * $ui} continue
        set open [nearest $opens [expr {$close + 3 * $ui}]]
        set start [value_at $times $values [expr {$close + 30e-12}]]
        set end   [value_at $times $values [expr {$open - 10e-12}]]
        lappend droops [expr {abs($end - $start)}]
    }
}
report store_droop_max_mv [format %.1f [expr {[tcl::mathfunc::max {*}$droops] * 1e3}]]

# each slot's pass-gate inputs, settled before its window opens and held after
set slot_setups {}
set slot_holds {}
foreach slot {0 1 2 3} {
    set level [column $table xmux.window$slot]
    set opens  [crossing_times [crossings $times $level $half] 1]
    set closes [crossing_times [crossings $times $level $half] -1]
    set changes [lsort -real [concat \
        [crossing_times [crossings $times [column $table xmux.drive$slot] $half]] \
        [crossing_times [crossings $times [column $table xmux.drive${slot}_n] $half]]]]
    set before {}
    set after {}
    foreach t $opens {
        if {$t < $from || $t > $to - $ui} continue
        set close [nearest $closes [expr {$t + $ui}]]
        set last ""
        set first ""
        foreach c $changes {
            if {$c <= $t && ($last eq "" || $c > $last)} { set last $c }
            if {$c >= $close && ($first eq "" || $c < $first)} { set first $c }
        }
        if {$last ne ""}  { lappend before [expr {$t - $last}] }
        if {$first ne ""} { lappend after [expr {$first - $close}] }
        foreach c $changes {
            if {$c > $t && $c < $close} { spice::fail "slot $slot: data moves inside its window at [ps $c] ps" }
        }
    }
    report slot${slot}_setup_ps [ps [tcl::mathfunc::min {*}$before]]
    report slot${slot}_hold_ps  [ps [tcl::mathfunc::min {*}$after]]
    lappend slot_setups {*}$before
    lappend slot_holds {*}$after
}
report slot_margin_ps [ps [tcl::mathfunc::min {*}$slot_setups {*}$slot_holds]]

# forwarded clock at the pads against the data pad crossings
set clock_pad {}
foreach p [column $table clock_padp] n [column $table clock_padn] { lappend clock_pad [expr {$p - $n}] }
set pad_grid [expr {[dict get $pad_eye phase] + [dict get $pad_eye centre]}]
set pad_offsets {}
foreach t [crossing_times [crossings $times $clock_pad 0.0]] {
    if {$t < $pad_start || $t > $to} continue
    lappend pad_offsets [expr {fmod($t - $pad_grid + 1.5 * $ui, $ui) - 0.5 * $ui}]
}
report_spread clock_pad_to_data $pad_offsets

# simulation cost
if {!$measure_only} {
    set log [spice::read_file [file join $dir tx_front_$corner.log]]
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> analysis]} {
        report cpu_s $analysis
    }
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

set misses {}
if {$errors != 0 || $compared < $bit_count} { lappend misses "$errors bit errors in $compared" }
foreach list [list $rises $falls] {
    lassign [stats $list] low mean high
    if {$low < 20e-12 || $high > 35e-12} { lappend misses "pad edge [ps $low] to [ps $high] ps, limit 20 to 35 ps" }
}
foreach list [list $pmos $nmos] name {pmos nmos} {
    if {[lindex [stats $list] 0] <= 0} { lappend misses "$name gates break before make" }
}
if {$mux_mw + $pre_mw > 0.5} { lappend misses "data lane [format %.3f [expr {$mux_mw + $pre_mw}]] mW, budget 0.5 mW" }
if {$clock_mw > 0.5} { lappend misses "clock lane [format %.3f $clock_mw] mW, budget 0.5 mW" }
foreach offset [concat $offsets $pad_offsets] {
    if {abs($offset) > $align_limit_ps * 1e-12} {
        lappend misses "the forwarded clock crosses [ps $offset] ps from the data grid, limit $align_limit_ps ps"
        break
    }
}
set margin [tcl::mathfunc::min {*}$latch_setups {*}$latch_holds {*}$slot_setups {*}$slot_holds]
if {$margin < $margin_limit_ps * 1e-12} { lappend misses "retiming margin [ps $margin] ps, limit $margin_limit_ps ps" }
foreach miss $misses { puts stderr "tx_front: $miss" }
exit [expr {[llength $misses] > 0}]
