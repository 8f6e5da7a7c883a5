# ==============================================================================
# cells.tcl                  Cell count of both dies from ORFS synthesis
# ==============================================================================
#
# Sourced after spice.tcl and logic.tcl. Needs FLOW_HOME.

namespace eval logic {
    variable flow [file dirname [file normalize [info script]]]
}

# Cell count of one synthesis report. A report of a design that kept its
# hierarchy counts the submodules only in its design hierarchy section, so that
# section is read when there is one.
proc logic::report_cells {report top} {
    if {![file exists $report]} { spice::fail "no synthesis report $report" }
    set lines [split [spice::read_file $report] \n]
    set label $top
    set start [lsearch -exact $lines "=== design hierarchy ==="]
    if {$start < 0} {
        set label cells
        set start [lsearch -exact $lines "=== $top ==="]
    }
    if {$start < 0} { spice::fail "no module $top in $report" }

    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match ===* $line]} break
        if {![regexp {(\S+)\s*$} $line -> last] || $last ne $label} continue
        if {![regexp {^\s*(\d+)\s+(?:[0-9.]+(?:[eE][-+]?\d+)?\s+)?\S+\s*$} $line -> count]} {
            spice::fail "unparsed line '$line' in $report"
        }
        return $count
    }
    spice::fail "no cell count for $top in $report"
}

# ORFS synthesis of one die with its results under FOLDER; returns the report
proc logic::synthesise {folder top} {
    variable flow
    global env
    if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} { spice::fail "FLOW_HOME is not set" }
    lassign [logic::sources] packages modules

    foreach kind {logs objects reports results} {
        file delete -force [file join $folder $kind asap7 $top]
    }
    file mkdir $folder

    # abc can hang with a long TMPDIR and no terminal type
    set log [file join $folder synth_$top.log]
    set status [catch {
        exec env TMPDIR=/tmp TERM=dumb make -C $folder -f [file join $env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$folder NUM_CORES=2 \
            DESIGN_NAME=$top VERILOG_FILES=[join [concat $packages $modules]] synth > $log 2>@1
    } message]
    if {$status} { spice::fail "synthesis of $top failed: [lindex [split $message \n] 0] (see $log)" }
    return [file join $folder reports asap7 $top base synth_stat.txt]
}

# Cells of both dies as ORFS maps them, as a dict of tx, rx and total
proc logic::cells {folder} {
    set folder [file normalize $folder]
    set tx [logic::report_cells [logic::synthesise $folder lobvane_tx] lobvane_tx]
    set rx [logic::report_cells [logic::synthesise $folder lobvane_rx] lobvane_rx]
    return [dict create tx $tx rx $rx total [expr {$tx + $rx}]]
}
