# ==============================================================================
# measure.tcl                Figures from driver bench outputs
# ==============================================================================

namespace eval measure {}

proc measure::fail {message} {
    error "measure: $message"
}

proc measure::number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        measure::fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# ------------------------------------------------------------------------------
# Printed values and tables
# ------------------------------------------------------------------------------

# The one value that ngspice printed as "name = number".
proc measure::value {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} { measure::fail "no value printed for $name" }
    if {[llength $found] > 1} { measure::fail "$name printed [llength $found] times" }
    return [measure::number [lindex $found 0] $name]
}

# Rows of numbers from a wrdata file. A header line of names is skipped.
proc measure::table {path columns} {
    if {[catch {open $path r} channel]} { measure::fail "cannot read $path" }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set rows {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $rows] == 0 && ![string is double -strict [lindex $fields 0]]} continue
        if {[llength $fields] != $columns} {
            measure::fail "$path: expected $columns columns, found [llength $fields] in '$line'"
        }
        set row {}
        foreach field $fields { lappend row [measure::number $field "$path entry"] }
        lappend rows $row
    }
    if {[llength $rows] < 2} { measure::fail "$path holds fewer than two rows" }
    return $rows
}

# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

# Rows: frequency, real and imaginary part of Sdd11. Worst return loss in dB
# between fmin and fmax, both included.
proc measure::worst_return_loss {rows fmin fmax} {
    set worst ""
    foreach row $rows {
        lassign $row frequency re im
        if {$frequency < $fmin * (1 - 1e-9) || $frequency > $fmax * (1 + 1e-9)} continue
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} { measure::fail "Sdd11 is zero at $frequency Hz" }
        set loss [expr {-20.0 * log10($magnitude)}]
        if {$worst eq "" || $loss < $worst} { set worst $loss }
    }
    if {$worst eq ""} { measure::fail "no frequency between $fmin and $fmax Hz" }
    return $worst
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Rows: frequency, real and imaginary part of v(return)/v(inject) across a
# break. The loop gain is its negative. Phase margin in degrees at the first
# fall of |loop gain| through 1, interpolated on log frequency.
proc measure::phase_margin {rows} {
    set pi 3.141592653589793
    set first 1
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set raw [expr {atan2(-$im, -$re) * 180.0 / $pi}]
        if {$first} {
            if {$magnitude < 1.0} { measure::fail "loop gain is below 1 at $frequency Hz, the first point" }
            set unwrapped $raw
            set first 0
        } else {
            set step [expr {$raw - $raw_before}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set unwrapped [expr {$unwrapped_before + $step}]
            if {$magnitude_before >= 1.0 && $magnitude < 1.0} {
                set share [expr {log($magnitude_before) / (log($magnitude_before) - log($magnitude))}]
                set crossing [expr {$unwrapped_before + $share * ($unwrapped - $unwrapped_before)}]
                return [expr {180.0 + $crossing}]
            }
        }
        set raw_before $raw
        set unwrapped_before $unwrapped
        set magnitude_before $magnitude
    }
    measure::fail "loop gain never falls through 1"
}

# Rows of v(return)/v(inject) for phase_margin from the two runs of a double
# injection at one net. Rows: frequency and the complex Tv = -v(driver)/v(load)
# of the voltage run, and Ti = -i(driver)/i(load) of the current run. The
# loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2).
proc measure::middlebrook {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        measure::fail "the two injection runs have [llength $voltage_rows] and [llength $current_rows] points"
    }
    set out {}
    foreach v $voltage_rows c $current_rows {
        lassign $v frequency vr vi
        lassign $c other cr ci
        if {abs($frequency - $other) > 1e-6 * abs($frequency)} {
            measure::fail "the injection runs differ in frequency ($frequency, $other Hz)"
        }
        set nr [expr {$vr * $cr - $vi * $ci - 1.0}]
        set ni [expr {$vr * $ci + $vi * $cr}]
        set dr [expr {$vr + $cr + 2.0}]
        set di [expr {$vi + $ci}]
        set d2 [expr {$dr * $dr + $di * $di}]
        if {$d2 == 0} { measure::fail "Tv + Ti + 2 is zero at $frequency Hz" }
        set tr [expr {($nr * $dr + $ni * $di) / $d2}]
        set ti [expr {($ni * $dr - $nr * $di) / $d2}]
        lappend out [list $frequency [expr {-$tr}] [expr {-$ti}]]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Rows: time and value. Time from the first row until the value enters the
# band final +- tolerance for good, interpolated at the band edge.
proc measure::settling_time {rows final tolerance} {
    if {$tolerance <= 0} { measure::fail "tolerance must be above 0" }
    set last_outside -1
    for {set k 0} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows $k] time value
        if {abs($value - $final) > $tolerance} { set last_outside $k }
    }
    set start [lindex $rows 0 0]
    if {$last_outside < 0} { return 0.0 }
    if {$last_outside == [llength $rows] - 1} {
        measure::fail "not settled within [expr {$tolerance * 1e3}] mV by the last point"
    }
    lassign [lindex $rows $last_outside] t0 v0
    lassign [lindex $rows [expr {$last_outside + 1}]] t1 v1
    set edge [expr {$v0 > $final ? $final + $tolerance : $final - $tolerance}]
    set share [expr {($v0 - $edge) / ($v0 - $v1)}]
    return [expr {$t0 + $share * ($t1 - $t0) - $start}]
}

# ------------------------------------------------------------------------------
# Operating point reuse
# ------------------------------------------------------------------------------

# Node voltages of a wrnodev file, as a dict.
proc measure::operating_point {path} {
    if {[catch {open $path r} channel]} { measure::fail "cannot read $path" }
    set lines [split [read $channel] "\n"]
    close $channel
    set nodes [dict create]
    foreach line $lines {
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> node value]} continue
        dict set nodes $node [measure::number $value "node $node"]
    }
    if {[dict size $nodes] == 0} { measure::fail "no node voltage in $path" }
    return $nodes
}

# Lines KEYWORD v(node)=value for every node of an operating point. A node
# matching a glob pattern of OVERRIDES takes that pattern's value instead.
proc measure::node_lines {nodes keyword {overrides {}}} {
    set out {}
    dict for {node value} $nodes {
        foreach {pattern replacement} $overrides {
            if {[string match $pattern $node]} { set value $replacement; break }
        }
        lappend out "$keyword v($node)=$value"
    }
    return [join $out "\n"]
}
