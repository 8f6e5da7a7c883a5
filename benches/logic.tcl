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
set ramp_step_c    20
set move_bit       14
set move_ps        40
set move_steps     3
set cal_offset     5:a:160
set retrain_words  1000
set user_words     200
set limit_words    60000
set reset_apart_ps 200000000
set ack_delay_ps   1000000

# divider start states of the lanes, one mix and its complement
set mix            35A6
set other_mix      CA59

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

# One case in its own run, with a limit in word cycles on every wait.
# Returns its failures, and counts a set cal_fail flag in flagged.
proc run_case {name limit args} {
    global dir simulator user_words flagged
    set folder [file join $dir cases]
    file mkdir $folder
    set log [file join $folder $name.log]
    set trace [file join $folder ${name}_trace.txt]
    if {[logic::run_tool $log $simulator +case=$name +words=$user_words +limit=$limit +trace=$trace {*}$args]} {
        spice::fail "case $name ended the simulation with an error (see $log)"
    }
    if {[logic::figure $log timeouts] != 0} { spice::fail "case $name ran out of word cycles (see $log)" }
    if {[regexp -line {^cal_fail_flagged = 1$} [spice::read_file $log]]} { incr flagged }
    set failures [logic::figure $log failures]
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

# tables of the three corners, the ramp and move sets at tt, and one
# slicer beyond its trim range
foreach corner $corners {
    set path [file join $cases $corner.json]
    set extra {}
    if {$corner eq "tt"} {
        set extra [list --ramp-step-c $ramp_step_c --move-bit $move_bit --move-ps $move_ps --move-steps $move_steps]
    }
    set sets($corner) [logic::tables [file join $dir tables] $corner $path {*}$extra]
}
set sets(cal) [logic::tables [file join $dir tables] cal [file join $cases tt.json] --offset-mv $cal_offset]
set ramp_sets [llength [glob -nocomplain -directory $sets(tt) ramp_*]]
if {$ramp_sets < 2} { spice::fail "the tt tables hold $ramp_sets ramp sets" }

# one build for every case
set simulator [logic::build [file join $dir build]]

# one case a run, one after the other; the reset cases wait for the later
# die as well
set later       [expr {$reset_apart_ps + 20000}]
set reset_limit [expr {$limit_words + $later / 2000}]
incr failures [run_case tt        $limit_words +sets=$sets(tt)        +mix=$mix]
incr failures [run_case slow_hot  $limit_words +sets=$sets(slow_hot)  +mix=$other_mix]
incr failures [run_case fast_cold $limit_words +sets=$sets(fast_cold) +mix=$mix]
incr failures [run_case ramp      $limit_words +sets=$sets(tt) +mix=$other_mix +steps=$ramp_sets \
                   +retrain=$retrain_words]
incr failures [run_case move      $limit_words +sets=$sets(tt) +mix=$mix +steps=$move_steps +retrain=$retrain_words]
incr failures [run_case reset     $reset_limit +sets=$sets(tt) +mix=$other_mix +rx_release=$later \
                   +ack_delay=$ack_delay_ps]
incr failures [run_case reset_rx  $reset_limit +sets=$sets(tt) +mix=$mix +tx_release=$later +ack_delay=$ack_delay_ps]
incr failures [run_case cal       $limit_words +sets=$sets(cal) +mix=$mix]
logic::figure [file join $dir cases cal.log] cal_fail_flagged

# reset test in Icarus
set folder [file join $dir reset]
file mkdir $folder
logic::must_pass [file join $folder iverilog.log] iverilog -g2012 -o [file join $folder tb_reset.vvp] -s tb_reset \
    [file join $logic::benches tb_reset.sv] {*}$packages {*}$modules
logic::must_pass [file join $folder tb_reset.log] vvp -n [file join $folder tb_reset.vvp]
set unknown [logic::figure [file join $folder tb_reset.log] reset_unknown_outputs]

puts "failures = $failures"
puts "cal_fail_flagged = $flagged"
puts "reset_unknown_outputs = $unknown"
puts "bench_cpu_s = [format %.1f [cpu_seconds]]"
