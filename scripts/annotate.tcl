# ==============================================================================
# annotate.tcl               Estimated wire loads on a SPICE netlist
# ==============================================================================
#
# usage: tclsh scripts/annotate.tcl IN.sp OUT.sp
#
# Every net of every subcircuit, supplies aside, gets 0.15 fF x wire_scale x
# cspread to vss. A long net is written in a block as an instance of rcwire,
#   Xw_spine  a  b  rcwire  len=400  layer=M6  [tracks=8]
# and is replaced by a ladder of pi sections of at most 50 um, with wire_scale
# on both R and C. A wide route is drawn as parallel minimum-width tracks, so
# R divides and C multiplies by their count. The deck that includes the result defines wire_scale.

# ------------------------------------------------------------------------------
# Kit wire R and C per um
# ------------------------------------------------------------------------------
# Layer values of the ASAP7 platform of OpenROAD-flow-scripts (set_layer_rc,
# correlated to routed designs), in ohm/um and fF/um.

array set wire_r {M2 46.2 M3 36.3 M4 20.3 M5 19.3 M6 11.86 M7 12.5}
array set wire_c {M2 0.185 M3 0.154 M4 0.189 M5 0.172 M6 0.176 M7 0.147}

set net_cap_ff  0.15
set section_um  50.0
set supplies    {vdd vss 0 gnd}
set models      {nmos_lvt pmos_lvt nmos_rvt pmos_rvt nmos_slvt pmos_slvt nmos_sram pmos_sram}

proc fail {message} {
    puts stderr "annotate: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Read and join continuation lines
# ------------------------------------------------------------------------------

proc read_lines {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Nodes of one element line
# ------------------------------------------------------------------------------

proc element_nodes {tokens} {
    global models
    set name  [lindex $tokens 0]
    set first [string tolower [string index $name 0]]
    switch -- $first {
        r - c - l - v - i - d - b { return [lrange $tokens 1 2] }
        e - g                     { return [lrange $tokens 1 4] }
        k                         { return {} }
        n {
            set nodes {}
            foreach token [lrange $tokens 1 end] {
                if {[lsearch -exact $models [string tolower $token]] >= 0} { return $nodes }
                lappend nodes $token
            }
            fail "no model name on device line: [join $tokens]"
        }
        x {
            set positional {}
            foreach token [lrange $tokens 1 end] {
                if {[string first "=" $token] >= 0} break
                lappend positional $token
            }
            return [lrange $positional 0 end-1]
        }
        default { return {} }
    }
}

# ------------------------------------------------------------------------------
# Gate length of one device line
# ------------------------------------------------------------------------------
# The kit draws one gate length and its cards are fitted there, so a longer
# channel must be written as a series stack of l=20n devices.

proc check_length {tokens} {
    set lengths [regexp -all -inline -nocase {\ml\s*=\s*[^\s=]+} [join [lrange $tokens 1 end]]]
    set name [lindex $tokens 0]
    if {[llength $lengths] == 0} { fail "$name: no gate length, every device is l=20n" }
    if {[llength $lengths] > 1} { fail "$name: more than one gate length: [join $lengths]" }
    set value [string tolower [string map {" " ""} [lindex $lengths 0]]]
    if {$value ne "l=20n"} { fail "$name: gate length $value, every device is l=20n (a longer channel is a stack)" }
}

# ------------------------------------------------------------------------------
# One rcwire instance as a ladder
# ------------------------------------------------------------------------------

proc ladder {tokens ground} {
    global wire_r wire_c section_um
    set name [lindex $tokens 0]
    set a    [lindex $tokens 1]
    set b    [lindex $tokens 2]
    set length ""
    set layer  ""
    set tracks 1
    foreach token [lrange $tokens 4 end] {
        if {[regexp -nocase {^len=([0-9.eE+-]+)$} $token -> value]} { set length $value }
        if {[regexp -nocase {^layer=(M[0-9])$} $token -> value]} { set layer [string toupper $value] }
        if {[regexp -nocase {^tracks=([0-9]+)$} $token -> value]} { set tracks $value }
    }
    if {$tracks < 1} { fail "$name: tracks must be 1 or more" }
    if {$length eq "" || $length <= 0} { fail "$name: rcwire needs len=<um> above 0" }
    if {![info exists wire_r($layer)]} { fail "$name: rcwire needs layer=M2..M7, got '$layer'" }
    set sections [expr {int(ceil($length / $section_um))}]
    set r_ohm [expr {$wire_r($layer) * $length / $sections / $tracks}]
    set c_ff  [expr {$wire_c($layer) * $length / $sections / 2.0 * $tracks}]
    set out [list "* $name: $length um of $layer x $tracks tracks in $sections sections"]
    set node $a
    for {set k 1} {$k <= $sections} {incr k} {
        set next [expr {$k == $sections ? $b : "${name}_n$k"}]
        lappend out "R${name}_$k $node $next {[format %.4g $r_ohm]*wire_scale}"
        lappend out "C${name}_a$k $node $ground {[format %.4g $c_ff]f*wire_scale*cspread}"
        lappend out "C${name}_b$k $next $ground {[format %.4g $c_ff]f*wire_scale*cspread}"
        set node $next
    }
    return $out
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[llength $argv] != 2} { fail "usage: tclsh scripts/annotate.tcl IN.sp OUT.sp" }
lassign $argv in_path out_path

set out {}
set inside ""
set subckts 0
foreach line [read_lines $in_path] {
    set tokens [regexp -all -inline {\S+} [lindex [split $line "\$;"] 0]]
    set head [string tolower [lindex $tokens 0]]

    if {$head eq ".subckt"} {
        if {$inside ne ""} { fail "subcircuit $inside has no .ends" }
        set inside [lindex $tokens 1]
        set ports  [lrange $tokens 2 end]
        set ground [expr {[lsearch -exact $ports vss] >= 0 ? "vss" : "0"}]
        set nets [dict create]
        foreach port $ports {
            if {[string first "=" $port] < 0} { dict set nets $port 1 }
        }
        incr subckts
        lappend out $line
        continue
    }

    if {$head eq ".ends"} {
        if {$inside eq ""} { fail ".ends without .subckt" }
        lappend out "* wire loads"
        set k 0
        foreach net [dict keys $nets] {
            if {[lsearch -exact $supplies [string tolower $net]] >= 0} continue
            lappend out "Cwire_[incr k] $net $ground {${net_cap_ff}f*wire_scale*cspread}"
        }
        lappend out $line
        set inside ""
        continue
    }

    if {$inside ne "" && [llength $tokens] > 0 && [string index $head 0] ni {* .}} {
        if {[string match "x*" $head] && [string tolower [lindex $tokens 3]] eq "rcwire"} {
            foreach node [lrange $tokens 1 2] { dict set nets $node 1 }
            foreach wire_line [ladder $tokens $ground] { lappend out $wire_line }
            continue
        }
        foreach node [element_nodes $tokens] { dict set nets $node 1 }
        if {[string index $head 0] eq "n"} { check_length $tokens }
    } elseif {$inside eq "" && [string match "x*" $head] && [lsearch -nocase $tokens rcwire] >= 0} {
        fail "rcwire outside a subcircuit: $line"
    }
    lappend out $line
}
if {$inside ne ""} { fail "subcircuit $inside has no .ends" }
if {$subckts == 0} { fail "no subcircuit in $in_path" }

if {[catch {open $out_path w} channel]} { fail "cannot write $out_path" }
puts $channel "* Annotated with estimated wire loads from $in_path"
puts $channel [join $out "\n"]
close $channel
