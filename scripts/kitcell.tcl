# ==============================================================================
# kitcell.tcl                Kit standard cells as OSDI device netlists
# ==============================================================================
#
# usage: tclsh scripts/kitcell.tcl OUT.sp CELL [CELL ...]
#
# Copies each named cell of the kit's extracted SPICE netlist, with the
# subcircuits it calls, into a run folder. Device lines become OSDI instances
# (N prefix) and lose the W and layout coordinates that the model card rejects.

proc fail {message} {
    puts stderr "kitcell: $message"
    exit 1
}

if {[llength $argv] < 2} { fail "usage: tclsh scripts/kitcell.tcl OUT.sp CELL \[CELL ...\]" }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set source [file join $env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]
if {[catch {open $source r} channel]} { fail "cannot read $source" }
set text [read $channel]
close $channel

# subcircuits by name
set lines {}
foreach line [split $text "\n"] {
    if {[string match "+*" $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
array set body {}
set current ""
foreach line $lines {
    set tokens [regexp -all -inline {\S+} [lindex [split $line "\$"] 0]]
    set head [string tolower [lindex $tokens 0]]
    if {$head eq ".subckt"} {
        set current [lindex $tokens 1]
        set body($current) [list [join $tokens]]
        continue
    }
    if {$current eq ""} continue
    if {$head eq ".ends"} {
        lappend body($current) ".ends $current"
        set current ""
        continue
    }
    if {[llength $tokens] == 0 || [string index $head 0] eq "*"} continue
    if {[string index $head 0] eq "m"} {
        set kept {}
        foreach token $tokens {
            if {![regexp -nocase {^w=} $token]} { lappend kept $token }
        }
        set tokens [lreplace $kept 0 0 "N[lindex $kept 0]"]
    }
    lappend body($current) [join $tokens]
}

# each cell with the subcircuits it calls
set wanted {}
set queue [lrange $argv 1 end]
while {[llength $queue] > 0} {
    set queue [lassign $queue cell]
    if {[lsearch -exact $wanted $cell] >= 0} continue
    if {![info exists body($cell)]} { fail "no cell $cell in the kit netlist" }
    lappend wanted $cell
    foreach line $body($cell) {
        if {[string match -nocase "x*" $line]} {
            set positional {}
            foreach token [lrange $line 1 end] {
                if {[string first "=" $token] >= 0} break
                lappend positional $token
            }
            lappend queue [lindex $positional end]
        }
    }
}

if {[catch {open [lindex $argv 0] w} channel]} { fail "cannot write [lindex $argv 0]" }
puts $channel "* Kit cells [lrange $argv 1 end], converted for OSDI from the kit's extracted netlist"
foreach cell [lreverse $wanted] {
    puts $channel [join $body($cell) "\n"]
    puts $channel ""
}
close $channel
