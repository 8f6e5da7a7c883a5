# ==============================================================================
# logic.tcl                  Logic testbench build, tables and runs
# ==============================================================================
#
# Sourced after spice.tcl by the logic bench and by the lane bench, which takes
# its codes from the logic trained on the model.

namespace eval logic {
    variable rtl     [file join $spice::root rtl]
    variable benches [file join $spice::root benches logic]
    variable python  [file join $spice::root .venv bin python]
}

# packages first, then every module
proc logic::sources {} {
    variable rtl
    set packages [lsort [glob -nocomplain -directory $rtl *_pkg.sv]]
    set modules  {}
    foreach path [lsort [glob -nocomplain -directory $rtl *.sv]] {
        if {$path ni $packages} { lappend modules $path }
    }
    if {[llength $packages] == 0 || [llength $modules] == 0} { spice::fail "no RTL in $rtl" }
    return [list $packages $modules]
}

# Runs a command with its output in LOG and returns its exit status. A
# status other than 0 and 1, or a crash, ends the bench.
proc logic::run_tool {log args} {
    set status [catch {exec {*}$args > $log 2>@1} message options]
    if {!$status} { return 0 }
    set error [dict get $options -errorcode]
    if {[lindex $error 0] eq "CHILDSTATUS"} {
        set code [lindex $error 2]
        if {$code == 1} { return 1 }
        spice::fail "[file tail [lindex $args 0]] exited with $code (see $log)"
    }
    spice::fail "[file tail [lindex $args 0]] did not run: $message (see $log)"
}

proc logic::must_pass {log args} {
    if {[logic::run_tool $log {*}$args]} { spice::fail "[file tail [lindex $args 0]] failed (see $log)" }
}

# Value of one 'name = number' line of a log
proc logic::figure {log name} {
    set text [spice::read_file $log]
    if {![regexp -line "^$name = (-?\[0-9.\]+)$" $text -> value]} { spice::fail "no $name in $log" }
    return $value
}

# Table sets of one characterisation in FOLDER/NAME
proc logic::tables {folder name characterisation args} {
    variable python
    global env
    set env(PYTHONPATH) $spice::root
    # one thread, since the BLAS pool spins on the small tables and costs CPU
    set env(OPENBLAS_NUM_THREADS) 1
    set env(OMP_NUM_THREADS) 1
    set sets [file join $folder $name]
    file delete -force $sets
    file mkdir $folder
    set log [file join $folder $name.log]
    logic::must_pass $log $python -m model tables --characterisation $characterisation --dir $sets {*}$args
    logic::figure $log table_sets
    return $sets
}

# Several table sets from one Python process, which saves its start-up for
# each set. REQUESTS holds one list a set: name, characterisation, then the
# options. Returns the sets' folders by name.
proc logic::table_sets {folder requests} {
    variable python
    global env
    set env(PYTHONPATH) $spice::root
    set env(OPENBLAS_NUM_THREADS) 1
    set env(OMP_NUM_THREADS) 1
    file mkdir $folder
    set lines {}
    set sets [dict create]
    foreach request $requests {
        set args [lassign $request name characterisation]
        set path [file join $folder $name]
        file delete -force $path
        dict set sets $name $path
        lappend lines [join [concat [list [file join $folder $name.log] tables --characterisation \
            $characterisation --dir $path] $args] \t]
    }
    set requests_file [file join $folder requests.txt]
    spice::write_file $requests_file [join $lines \n]\n
    set script {
import contextlib, sys
from model.__main__ import main
failed = 0
for line in open(sys.argv[1]):
    log, *argv = line.rstrip("\n").split("\t")
    with open(log, "w") as out, contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        try:
            status = main(argv)
        except SystemExit as error:
            status = error.code
    if status != 0:
        print(f"tables: {log} failed", file=sys.stderr)
        failed += 1
sys.exit(1 if failed else 0)
}
    logic::must_pass [file join $folder tables.log] $python -c $script $requests_file
    dict for {name path} $sets {
        logic::figure [file join $folder $name.log] table_sets
    }
    return $sets
}

# Verilator build of the table-driven testbench in FOLDER; returns the
# simulator. Verilator 5.046's life optimisation loses a counter's updates
# made by a function after a wait when the same process zeroed the counter,
# so it is turned off. The model is compiled at -O1, which costs less build
# and run time together than the default -Os or -O2. Loops of more than 16
# passes stay rolled, which cuts the C++ of the sixteen lane stand-ins to a
# fifth and its build time by a third at no cost in run time.
proc logic::build {folder} {
    variable benches
    lassign [logic::sources] packages modules
    file delete -force $folder
    logic::must_pass $folder.log verilator --binary --timing -j 2 -fno-life --unroll-count 16 -Wno-fatal \
        --timescale 1ps/1ps -MAKEFLAGS OPT_FAST=-O1 -Mdir $folder --top-module tb_lobvane {*}$packages \
        [file join $benches tb_tables.sv] [file join $benches lane_standin.sv] [file join $benches tb_lobvane.sv] \
        {*}$modules
    set simulator [file join $folder Vtb_lobvane]
    if {![file executable $simulator]} { spice::fail "the build left no $simulator" }
    return $simulator
}

# Bring-up of every lane on the nominal set of the tables SETS; returns
# lane 0's codes as the logic found them, in the lane bench's keys
proc logic::lane_codes {simulator sets log name} {
    set name bring_up_$name
    if {[logic::run_tool $log $simulator +case=$name +sets=$sets +words=64 +limit=120000]} {
        spice::fail "the logic's bring-up on $sets ended with an error (see $log)"
    }
    if {[logic::figure $log timeouts] != 0} { spice::fail "the logic's bring-up ran out of word cycles (see $log)" }
    set pattern "^$name lane 0 code (\\d+) model (\\d+) dcd (\\d+) model (\\d+) trim_a (-?\\d+) model (-?\\d+) trim_b (-?\\d+) model (-?\\d+)$"
    if {![regexp -line $pattern [spice::read_file $log] -> code model_code dcd model_dcd trim_a model_a trim_b model_b]} {
        spice::fail "the logic's bring-up printed no codes for lane 0 (see $log)"
    }
    return [dict create code $code dcd $dcd trim_a $trim_a trim_b $trim_b failures [logic::figure $log failures] \
        model_code $model_code model_dcd $model_dcd model_trim_a $model_a model_trim_b $model_b]
}
