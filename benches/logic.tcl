# ==============================================================================
# logic.tcl                  Lint, table-driven testbench and reset test
# ==============================================================================
#
# usage: tclsh benches/logic.tcl [--dir DIR]
#
# Under signoff the folder comes from SIGNOFF_DIR.

source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join $spice::root scripts logic.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set corners        {tt slow_hot fast_cold}
set ramp_step_c    82.5
set move_bit       14
set move_ps        55
set move_steps     7
set cal_offset     5:a:160
set retrain_words  300
set user_words     100
set limit_words    120000
set reset_apart_ps 20000000
set ready_delay_ps 1500
set ack_delay_ps   1000000
set jobs           2

# divider start states of the lanes, one mix and its complement
set mix            35A6
set other_mix      CA59

# Cases that still fail are run and reported, but not counted in failures.
set listed_misses  {}

set dir ""
foreach {key value} $argv {
    switch -- $key {
        --dir   { set dir $value }
        default { spice::fail "unknown option $key" }
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set dir $env(SIGNOFF_DIR) }
if {$dir eq ""} { set dir [file join $spice::root build logic] }
set dir [file normalize $dir]
file mkdir $dir

# The logic has no corner: the header and cells are read to prove they are
# there, and the lanes' analog behaviour comes from the committed
# characterisations instead.
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[info exists env($name)] && $env($name) ne ""} {
        spice::read_file $env($name)
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        spice::fail "$name is not set"
    }
}

set cases    [file join $spice::root tests cases logic]
set waivers  [file join $spice::root rtl lint_waivers.txt]
lassign [logic::sources] packages modules

# ------------------------------------------------------------------------------
# Running tools
# ------------------------------------------------------------------------------

# CPU seconds of this process and every finished child
proc cpu_seconds {} {
    set text [spice::read_file /proc/self/stat]
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

# Waivers: tool, Verilator rule or Yosys message pattern, file, reason
proc read_waivers {path} {
    set waivers {}
    if {![file exists $path]} { spice::fail "no lint waiver file $path" }
    foreach line [split [spice::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(verilator|yosys)\s+(\S+)\s+(\S+)\s+\S} $line -> tool rule file]} {
            spice::fail "lint waiver '$line' is not: tool rule file reason"
        }
        lappend waivers [list $tool $rule $file]
    }
    return $waivers
}

proc waived {waivers tool rule file} {
    foreach entry $waivers {
        lassign $entry name pattern path
        if {$name eq $tool && [string match $pattern $rule] && ($path eq "-" || [string match *$path $file])} {
            return 1
        }
    }
    return 0
}

# Unwaived warnings of one Verilator lint log
proc verilator_findings {log waivers} {
    set count 0
    foreach line [split [spice::read_file $log] \n] {
        if {[regexp {^%Warning-(\w+): ([^:]+):} $line -> rule file]} {
            if {![waived $waivers verilator $rule $file]} {
                puts stderr "lint: $line"
                incr count
            }
        } elseif {[regexp {^%Error} $line] && ![regexp {Exiting due to \d+ warning} $line]} {
            spice::fail "verilator could not lint the RTL (see $log)"
        }
    }
    return $count
}

# Unwaived warnings of one Yosys log, its own and slang's
proc yosys_findings {log waivers} {
    set count 0
    foreach line [split [spice::read_file $log] \n] {
        set file -
        if {[regexp {^Warning: (.*)$} $line -> message]} {
        } elseif {[regexp {^([^:\s]+):\d+:\d+: warning: (.*)$} $line -> file message]} {
        } else {
            continue
        }
        if {![waived $waivers yosys $message $file]} {
            puts stderr "lint: $line"
            incr count
        }
    }
    return $count
}

proc lint {} {
    global dir packages modules waivers
    set folder [file join $dir lint]
    file mkdir $folder
    set allowed [read_waivers $waivers]
    set count 0
    foreach top {lobvane_tx lobvane_rx} {
        set log [file join $folder verilator_$top.log]
        logic::run_tool $log verilator --lint-only -Wall --top-module $top {*}$packages {*}$modules
        incr count [verilator_findings $log $allowed]

        set log [file join $folder yosys_$top.log]
        set script "read_slang -j 1 --top $top $packages $modules; hierarchy -check -top $top; proc; check"
        logic::must_pass [file join $folder yosys_$top.out] yosys -q -l $log -p $script
        incr count [yosys_findings $log $allowed]
    }
    return $count
}

# ------------------------------------------------------------------------------
# Testbench cases
# ------------------------------------------------------------------------------

# Cases run as separate processes, at most jobs at a time, each with a limit
# in word cycles on every wait.
proc start_case {name limit args} {
    global dir simulator user_words running logs
    set folder [file join $dir cases]
    file mkdir $folder
    set log [file join $folder $name.log]
    set trace [file join $folder ${name}_trace.txt]
    set command [list $simulator +case=$name +words=$user_words +limit=$limit +trace=$trace {*}$args]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        spice::fail "case $name did not start: $channel"
    }
    set logs($name) [open $log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish_case $name $channel]
    incr running
}

proc finish_case {name channel} {
    global running dir logs
    puts -nonewline $logs($name) [read $channel]
    if {![eof $channel]} return
    close $logs($name)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set log [file join $dir cases $name.log]
        spice::fail "case $name ended the simulation with an error (see $log)"
    }
    incr running -1
}

proc run_cases {cases} {
    global jobs running
    set running 0
    foreach entry $cases {
        while {$running >= $jobs} { vwait running }
        start_case {*}$entry
    }
    while {$running > 0} { vwait running }
}

# Failures of one finished case; a listed miss is printed on its own
proc case_failures {name} {
    global dir flagged listed_misses
    set log [file join $dir cases $name.log]
    if {[logic::figure $log timeouts] != 0} { spice::fail "case $name ran out of word cycles (see $log)" }
    if {[regexp -line {^cal_fail_flagged = 1$} [spice::read_file $log]]} { incr flagged }
    set failures [logic::figure $log failures]
    if {$name in $listed_misses} {
        puts "listed_miss_${name}_failures = $failures"
        return 0
    }
    puts "case_${name}_failures = $failures"
    return $failures
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

set failures 0
set flagged  0

set lint_failures [lint]
puts "lint_failures = $lint_failures"
incr failures $lint_failures

# tables of the three corners, with moves of a skew that grows and one that
# falls, ramps from either end, and one slicer beyond its trim range. The
# nominal set of the growing skew at tt serves the reset and traffic cases.
set requests {}
foreach corner $corners {
    set path [file join $cases $corner.json]
    set move [list --move-bit $move_bit --move-steps $move_steps]
    lappend requests [list move_grow_$corner $path {*}$move --move-ps $move_ps]
    lappend requests [list move_fall_$corner $path {*}$move --move-ps -$move_ps]
    lappend requests [list ramp_up_$corner $path --ramp-step-c $ramp_step_c --ramp-from cold]
    lappend requests [list ramp_down_$corner $path --ramp-step-c $ramp_step_c --ramp-from hot]
}
lappend requests [list cal [file join $cases tt.json] --offset-mv $cal_offset]
array set sets [logic::table_sets [file join $dir tables] $requests]
foreach name [array names sets ramp_*] {
    set count [llength [glob -nocomplain -directory $sets($name) ramp_*]]
    if {$count < 2} { spice::fail "the tables of $name hold $count ramp sets" }
    set ramp_sets($name) $count
}

# one build for every case
set simulator [logic::build [file join $dir build]]

# The bring-up at each corner is the first part of its case with a growing
# skew. The dies leave reset apart in both orders at the start of the TX
# reset and retrain cases, which wait for the later die as well.
set later       [expr {$reset_apart_ps + 20000}]
set reset_limit [expr {$limit_words + $later / 2000}]
set mixes       [list $mix $other_mix]
set run         {}
set index       0
foreach corner $corners {
    foreach name {move_grow move_fall} {
        lappend run [list ${name}_$corner $limit_words +sets=$sets(${name}_$corner) \
                         +mix=[lindex $mixes [expr {$index % 2}]] +steps=$move_steps +retrain=$retrain_words]
        incr index
    }
    foreach name {ramp_up ramp_down} {
        lappend run [list ${name}_$corner $limit_words +sets=$sets(${name}_$corner) \
                         +mix=[lindex $mixes [expr {$index % 2}]] +steps=$ramp_sets(${name}_$corner) \
                         +retrain=$retrain_words]
        incr index
    }
}
lappend run [list reset_tx_traffic $reset_limit +sets=$sets(move_grow_tt) +mix=$other_mix +rx_release=$later]
lappend run [list reset_rx_traffic $limit_words +sets=$sets(move_grow_tt) +mix=$mix]
lappend run [list retrain_traffic  $reset_limit +sets=$sets(move_grow_tt) +mix=$mix +tx_release=$later \
                 +ready_delay=$ready_delay_ps +ack_delay=$ack_delay_ps]
lappend run [list cal              $limit_words +sets=$sets(cal) +mix=$mix]
run_cases $run

foreach entry $run {
    set name [lindex $entry 0]
    set case_failed($name) [case_failures $name]
    incr failures $case_failed($name)
}
logic::figure [file join $dir cases cal.log] cal_fail_flagged

# A reset case that failed before its reset prints no loss, and its failures
# already fail the bench, so its loss is read only when it passed.
set lost {}
foreach {die name} {tx reset_tx_traffic rx reset_rx_traffic} {
    if {$case_failed($name) == 0} {
        lappend lost $die [logic::figure [file join $dir cases $name.log] words_lost_reset_$die]
    }
}

# reset test in Icarus
set folder [file join $dir reset]
file mkdir $folder
logic::must_pass [file join $folder iverilog.log] iverilog -g2012 -o [file join $folder tb_reset.vvp] -s tb_reset \
    [file join $logic::benches tb_reset.sv] {*}$packages {*}$modules
logic::must_pass [file join $folder tb_reset.log] vvp -n [file join $folder tb_reset.vvp]
set unknown [logic::figure [file join $folder tb_reset.log] reset_unknown_outputs]

# cell count of both dies as the flow's synthesis maps them
source [file join $spice::root flow cells.tcl]
set cells_start [cpu_seconds]
set cells [logic::cells [file join $dir cells]]

puts "failures = $failures"
puts "cal_fail_flagged = $flagged"
puts "reset_unknown_outputs = $unknown"
foreach {die count} $lost { puts "words_lost_reset_$die = $count" }
puts "logic_cells_tx = [dict get $cells tx]"
puts "logic_cells_rx = [dict get $cells rx]"
puts "logic_cells = [dict get $cells total]"
puts "cells_cpu_s = [format %.1f [expr {[cpu_seconds] - $cells_start}]]"
puts "bench_cpu_s = [format %.1f [cpu_seconds]]"
