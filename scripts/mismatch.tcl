# ==============================================================================
# mismatch.tcl               Seeded threshold mismatch on every transistor
# ==============================================================================
#
# usage: tclsh scripts/mismatch.tcl IN.sp OUT.sp SEED [SIGMA_V]
#
# Each device line (N...) gets delvtrand from a Gaussian of SIGMA_V (default
# 0.010). Devices are taken in file order, so a seed gives the same offsets on
# every machine. A line that already carries delvtrand is an error.

proc fail {message} {
    puts stderr "mismatch: $message"
    exit 1
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    fail "usage: tclsh scripts/mismatch.tcl IN.sp OUT.sp SEED \[SIGMA_V\]"
}
lassign $argv in_path out_path seed sigma
if {$sigma eq ""} { set sigma 0.010 }
if {![string is integer -strict $seed] || $seed < 0} { fail "seed must be a whole number, got '$seed'" }
if {![string is double -strict $sigma] || $sigma <= 0} { fail "sigma must be a positive number, got '$sigma'" }

# Box-Muller on Tcl's seeded generator
expr {srand($seed + 1)}
proc gaussian {sigma} {
    set u1 [expr {max(rand(), 1e-12)}]
    set u2 [expr {rand()}]
    return [expr {$sigma * sqrt(-2.0 * log($u1)) * cos(6.283185307179586 * $u2)}]
}

if {[catch {open $in_path r} channel]} { fail "cannot read $in_path" }
set lines [split [read $channel] "\n"]
close $channel

set out {}
set devices 0
set pending_device 0
foreach line $lines {
    set head [string tolower [string index [string trimleft $line] 0]]
    if {$pending_device && $head ne "+"} {
        lset out end "[lindex $out end] delvtrand=[format %.6f [gaussian $sigma]]"
        set pending_device 0
    }
    if {$head eq "n"} {
        if {[string match -nocase "*delvtrand*" $line]} { fail "delvtrand already set: $line" }
        set code [lindex [split $line "\$"] 0]
        lappend out [string trimright $code]
        set pending_device 1
        incr devices
        continue
    }
    if {$head eq "+" && $pending_device} {
        lset out end "[lindex $out end] [string range [string trimleft [lindex [split $line "\$"] 0]] 1 end]"
        continue
    }
    lappend out $line
}
if {$pending_device} {
    lset out end "[lindex $out end] delvtrand=[format %.6f [gaussian $sigma]]"
}
if {$devices == 0} { fail "no transistor in $in_path" }

if {[catch {open $out_path w} channel]} { fail "cannot write $out_path" }
puts $channel "* Mismatch seed $seed, sigma $sigma V, on $devices devices"
puts $channel [join $out "\n"]
close $channel
