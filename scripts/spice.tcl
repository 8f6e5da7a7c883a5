# ==============================================================================
# spice.tcl                  Shared procedures for Lobvane benches
# ==============================================================================
#
# Sourced by bench scripts. Under signoff the corner comes from SIGNOFF_HEADER
# and the cells from SIGNOFF_NETLIST; stand-alone, from the locked corner table
# and circuits/.

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # kit cells of the level files
    variable level_kit {INVx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_R}
}

proc spice::fail {message} {
    puts stderr "bench: $message"
    exit 1
}

proc spice::read_file {path} {
    if {[catch {open $path r} channel]} { spice::fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_file {path text} {
    if {[catch {open $path w} channel]} { spice::fail "cannot write $path" }
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Corner table of the locked limits file, as a dict of dicts.
proc spice::corners {} {
    variable root
    set text [spice::read_file [file join $root signoff lobvane.limits.toml]]
    set corners [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match "\\\[*" $line]} {
            if {$inside && [dict exists $current name]} { dict set corners [dict get $current name] $current }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} { dict set current $key $value }
        if {[regexp {^(\w+)\s*=\s*([-0-9.]+)\s*$} $line -> key value]} { dict set current $key $value }
        if {[regexp {^params\s*=\s*\{(.*)\}} $line -> body]} {
            foreach pair [split $body ","] {
                if {[regexp {(\w+)\s*=\s*([-0-9.]+)} $pair -> key value]} { dict set current $key $value }
            }
        }
    }
    if {$inside && [dict exists $current name]} { dict set corners [dict get $current name] $current }
    if {[dict size $corners] == 0} { spice::fail "no corner in the limits file" }
    return $corners
}

# Crossed corners of benches/crossed_corners.tcl, as a dict of dicts. They are
# never part of spice::corners, so sign-off keeps the locked set, and none may
# reuse a locked name.
proc spice::crossed_corners {} {
    variable root
    set path [file join $root benches crossed_corners.tcl]
    if {![file exists $path]} { return [dict create] }
    source $path
    if {![info exists crossed_corners]} { spice::fail "$path sets no crossed_corners" }
    set locked [spice::corners]
    dict for {name c} $crossed_corners {
        if {[dict exists $locked $name]} { spice::fail "crossed corner $name reuses a locked name" }
        if {[dict get $c process] ni {tt ss ff}} { spice::fail "crossed corner $name: process [dict get $c process]" }
        foreach key {vdd temp rspread cspread} {
            if {![string is double -strict [dict get $c $key]]} { spice::fail "crossed corner $name: $key [dict get $c $key]" }
        }
        dict set c name $name
        dict set crossed_corners $name $c
    }
    return $crossed_corners
}

# One corner by name, locked or crossed.
proc spice::corner {name} {
    set corners [spice::corners]
    if {[dict exists $corners $name]} { return [dict get $corners $name] }
    set crossed [spice::crossed_corners]
    if {[dict exists $crossed $name]} { return [dict get $crossed $name] }
    spice::fail "no corner named $name"
}

# Header lines for one corner: model card, temperature and parameters. Under
# signoff its own header is used, so the two can never disagree.
proc spice::header {corner {temp ""}} {
    global env
    if {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne ""} {
        set text [spice::read_file $env(SIGNOFF_HEADER)]
        if {$temp ne ""} { regsub -line {^\.temp .*$} $text ".temp $temp" text }
        return $text
    }
    set c [spice::corner $corner]
    set card [dict get {tt TT ss SS ff FF} [dict get $c process]]
    if {$temp eq ""} { set temp [dict get $c temp] }
    set lines [list "* $corner" \
        ".include $env(PDK_ROOT)/asap7/models/ngspice/7nm_$card.pm" \
        ".temp $temp" \
        ".param vdd=[dict get $c vdd]" \
        ".param rspread=[dict get $c rspread]" \
        ".param cspread=[dict get $c cspread]"]
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Leaf cells with estimated wire loads, and optional seeded mismatch, written
# to DIR/cells.sp. Returns the path. Under signoff the cells come from
# SIGNOFF_NETLIST; with COMPLETE set, a leaf block of circuits/ that the
# bench's cell list leaves out fails the bench, otherwise it is taken from
# circuits/ of the same copy of the project.
proc spice::cells {dir {seed ""} {complete 0}} {
    global env
    variable root
    file mkdir $dir
    set raw [file join $dir cells_raw.sp]
    if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
        set text [spice::read_file $env(SIGNOFF_NETLIST)]
        set given [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $text]
        set names {}
        foreach {line name} $given { lappend names [string tolower $name] }
        if {[llength $names] == 0} { spice::fail "no subcircuit in $env(SIGNOFF_NETLIST)" }
        append text "\n"
        foreach path [lsort [glob -directory [file join $root circuits] *.sp]] {
            set cell [string tolower [file rootname [file tail $path]]]
            if {$cell in $names} continue
            if {$complete} { spice::fail "cell $cell is missing from the bench's netlist" }
            append text [spice::read_file $path] "\n"
        }
    } else {
        set text ""
        foreach path [lsort [glob -directory [file join $root circuits] *.sp]] {
            append text [spice::read_file $path] "\n"
        }
    }
    spice::write_file $raw $text
    set annotated [file join $dir cells.sp]
    spice::tcl annotate.tcl $raw $annotated
    if {$seed ne ""} {
        set seeded [file join $dir cells_seed$seed.sp]
        spice::tcl mismatch.tcl $annotated $seeded $seed
        return $seeded
    }
    return $annotated
}

# Level files (lane_tx and above) with their long nets turned into ladders.
proc spice::levels {dir names} {
    variable root
    set out {}
    foreach name $names {
        set annotated [file join $dir level_$name.sp]
        spice::tcl annotate.tcl [file join $root circuits levels $name.sp] $annotated
        lappend out $annotated
    }
    return $out
}

proc spice::tcl {script args} {
    variable root
    if {[catch {exec tclsh [file join $root scripts $script] {*}$args} message]} {
        spice::fail "$script: $message"
    }
}

# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

# Runs one deck in batch mode, in the deck's own folder. A run that prints an
# error or stops short fails, because ngspice can abort an analysis and still
# exit 0. ngspice lower-cases the file name of wrnodev, so decks name its file
# relative to their folder.
proc spice::run {deck log} {
    global env
    variable root
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        set env(SPICE_USERINIT_DIR) [file join $root build spiceinit]
    }
    if {![file exists [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        spice::fail "no .spiceinit in $env(SPICE_USERINIT_DIR) (run make spiceinit)"
    }
    set deck [file normalize $deck]
    set log [file normalize $log]
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec /usr/bin/time -f "%U %S" -o $log.cpu ngspice -b $deck -o $log 2>@1} message]
    cd $here
    if {$status} { spice::fail "ngspice failed on $deck: $message (see $log)" }
    spice::python logcheck $log
    return [spice::read_file $log]
}

# User and system CPU seconds of the ngspice run that wrote LOG.
proc spice::cpu_seconds {log} {
    set text [string trim [spice::read_file $log.cpu]]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} [lindex [split $text \n] end] -> user system]} {
        spice::fail "no CPU time in $log.cpu: $text"
    }
    return [expr {$user + $system}]
}

# ------------------------------------------------------------------------------
# Measurement package
# ------------------------------------------------------------------------------

# Runs python -m lobvane.MODULE ARGS in the project's venv and returns its
# output; a non-zero exit fails the bench with the module's message.
proc spice::python {module args} {
    global env
    variable root
    set python [file join $root .venv bin python]
    if {![file executable $python]} { spice::fail "no project venv at $python (run make setup)" }
    set env(PYTHONPATH) $root
    if {[catch {exec $python -m lobvane.$module {*}$args 2>@1} output]} {
        spice::fail "lobvane.$module: $output"
    }
    return $output
}

# Value of one 'name = number' line of a module's output.
proc spice::figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        spice::fail "no figure $name in: $output"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Slicer trim lines
# ------------------------------------------------------------------------------
# Line levels of a signed trim code, tp0..6 then tn0..6, 1 for a high line,
# and the DC levels of the slicer's two DAC gates, both from the measurement
# package's decode of the logic's code.

namespace eval spice {
    variable line_levels [dict create]
    variable gate_levels [dict create]
}

proc spice::trim_levels {code} {
    variable line_levels
    if {![dict exists $line_levels $code]} {
        set levels [spice::python rx_front code-bits -- $code]
        if {[llength $levels] != 14} { spice::fail "code-bits $code gave '$levels'" }
        dict set line_levels $code $levels
    }
    return [dict get $line_levels $code]
}

# gate_p and gate_n in volts
proc spice::trim_gates {code vdd} {
    variable gate_levels
    if {![dict exists $gate_levels $code,$vdd]} {
        set levels [spice::python rx_front gate-levels -- $code $vdd]
        if {[llength $levels] != 2} { spice::fail "gate-levels $code $vdd gave '$levels'" }
        dict set gate_levels $code,$vdd $levels
    }
    return [dict get $gate_levels $code,$vdd]
}

# Fourteen trim line nets of a code, each tied to HIGH or LOW
proc spice::trim_nets {code high low} {
    set nets {}
    foreach level [spice::trim_levels $code] { lappend nets [expr {$level ? $high : $low}] }
    return [join $nets " "]
}
