# ==============================================================================
# clock_measure.tcl          Edge, delay and settling measurements of clocks
# ==============================================================================

namespace eval clockmeasure {}

proc clockmeasure::fail {message} {
    error "clockmeasure: $message"
}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

# Reads a file written by ngspice's wrdata, which repeats the time before every
# vector. Returns a dict with the key time and one key for each name in signals.
proc clockmeasure::read_wave {path signals} {
    if {[llength $signals] == 0} { clockmeasure::fail "no signal named for $path" }
    if {[catch {open $path r} channel]} { clockmeasure::fail "cannot read $path" }
    set text [read $channel]
    close $channel

    set columns [expr {2 * [llength $signals]}]
    set times {}
    foreach name $signals { set values($name) {} }
    set row 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            clockmeasure::fail "$path row $row has [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} { clockmeasure::fail "$path row $row: '$field' is not a number" }
        }
        set time [lindex $fields 0]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            clockmeasure::fail "$path row $row: time runs backwards"
        }
        lappend times $time
        set k 1
        foreach name $signals {
            lappend values($name) [lindex $fields $k]
            incr k 2
        }
    }
    if {[llength $times] < 2} { clockmeasure::fail "$path holds fewer than two rows" }

    set wave [dict create time $times]
    foreach name $signals { dict set wave $name $values($name) }
    return $wave
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Times at which values cross level, linearly interpolated. edge is rise, fall
# or both.
proc clockmeasure::crossings {times values level edge} {
    if {$edge ni {rise fall both}} { clockmeasure::fail "edge must be rise, fall or both, not '$edge'" }
    set out {}
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising  [expr {$previous_value < $level && $value >= $level}]
        set falling [expr {$previous_value >= $level && $value < $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend out [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time  $time
        set previous_value $value
    }
    return $out
}

proc clockmeasure::first_after {edges time what} {
    foreach edge $edges {
        if {$edge > $time} { return $edge }
    }
    clockmeasure::fail "no $what after [format %.4g $time] s"
}

# ------------------------------------------------------------------------------
# Deskew line delays
# ------------------------------------------------------------------------------

# Delays of one run whose input clock starts after a quiet line. The first
# input rise maps onto the first ck rise after it, and the first input fall onto
# the first ckb rise after it. Returns ck_delay, ckb_delay, spacing (ck rise to
# ckb rise) and input_high, all in seconds.
proc clockmeasure::deskew_delays {wave level} {
    set times [dict get $wave time]
    set input_rise [clockmeasure::crossings $times [dict get $wave ck_in] $level rise]
    set input_fall [clockmeasure::crossings $times [dict get $wave ck_in] $level fall]
    set ck_rise    [clockmeasure::crossings $times [dict get $wave ck] $level rise]
    set ckb_rise   [clockmeasure::crossings $times [dict get $wave ckb] $level rise]

    if {[llength $input_rise] == 0} { clockmeasure::fail "ck_in never rises" }
    set start    [lindex $input_rise 0]
    set stop     [clockmeasure::first_after $input_fall $start "ck_in fall"]
    set ck_edge  [clockmeasure::first_after $ck_rise $start "ck rise"]
    set ckb_edge [clockmeasure::first_after $ckb_rise $stop "ckb rise"]
    return [dict create \
        ck_delay   [expr {$ck_edge - $start}] \
        ckb_delay  [expr {$ckb_edge - $stop}] \
        spacing    [expr {$ckb_edge - $ck_edge}] \
        input_high [expr {$stop - $start}]]
}

# Steps between consecutive delays of a list ordered by code. Returns range
# (last minus first), largest and smallest step, and the index of each.
proc clockmeasure::steps {delays} {
    if {[llength $delays] < 2} { clockmeasure::fail "steps need at least two delays" }
    set largest  -Inf
    set smallest Inf
    for {set k 1} {$k < [llength $delays]} {incr k} {
        set step [expr {[lindex $delays $k] - [lindex $delays [expr {$k - 1}]]}]
        if {$step > $largest}  { set largest $step;  set largest_at $k }
        if {$step < $smallest} { set smallest $step; set smallest_at $k }
    }
    return [dict create \
        range       [expr {[lindex $delays end] - [lindex $delays 0]}] \
        largest     $largest \
        largest_at  $largest_at \
        smallest    $smallest \
        smallest_at $smallest_at]
}

# ------------------------------------------------------------------------------
# Clock cycles, settling and levels
# ------------------------------------------------------------------------------

# One entry for every complete cycle after start: rise time, high time and
# period.
proc clockmeasure::cycles {times values level {start 0}} {
    set rises {}
    foreach edge [clockmeasure::crossings $times $values $level rise] {
        if {$edge >= $start} { lappend rises $edge }
    }
    set falls [clockmeasure::crossings $times $values $level fall]
    set out {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall [clockmeasure::first_after $falls $rise "fall"]
        if {$fall >= $next} { clockmeasure::fail "no fall between rises at [format %.4g $rise] s" }
        lappend out [list $rise [expr {$fall - $rise}] [expr {$next - $rise}]]
    }
    if {[llength $out] == 0} { clockmeasure::fail "no complete cycle after [format %.4g $start] s" }
    return $out
}

# Mean high time and period of the cycles that start at or after from.
proc clockmeasure::mean_cycle {cycles from} {
    set count 0
    set high  0.0
    set period 0.0
    foreach cycle $cycles {
        lassign $cycle rise cycle_high cycle_period
        if {$rise < $from} continue
        incr count
        set high   [expr {$high + $cycle_high}]
        set period [expr {$period + $cycle_period}]
    }
    if {$count == 0} { clockmeasure::fail "no cycle after [format %.4g $from] s" }
    return [list [expr {$high / $count}] [expr {$period / $count}]]
}

# Start of the first cycle from which every cycle keeps its high time and
# period within tolerance of the reference pair {high period}.
proc clockmeasure::settle_time {cycles reference tolerance} {
    lassign $reference high period
    set settled ""
    foreach cycle $cycles {
        lassign $cycle rise cycle_high cycle_period
        set good [expr {abs($cycle_high - $high) <= $tolerance && abs($cycle_period - $period) <= $tolerance}]
        if {!$good} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $rise
        }
    }
    if {$settled eq ""} { clockmeasure::fail "clock never settles within [format %.3g $tolerance] s" }
    return $settled
}

# Lowest and highest value between from and to.
proc clockmeasure::swing {times values from to} {
    set low  Inf
    set high -Inf
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$value < $low}  { set low $value }
        if {$value > $high} { set high $value }
    }
    if {$low == Inf} { clockmeasure::fail "no sample between [format %.4g $from] and [format %.4g $to] s" }
    return [list $low $high]
}

# Time average between from and to, by the trapezoid rule over the samples
# inside the window.
proc clockmeasure::average {times values from to} {
    set area 0.0
    set span 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$previous_time ne ""} {
            set width [expr {$time - $previous_time}]
            set area [expr {$area + 0.5 * ($value + $previous_value) * $width}]
            set span [expr {$span + $width}]
        }
        set previous_time  $time
        set previous_value $value
    }
    if {$span <= 0} { clockmeasure::fail "no interval between [format %.4g $from] and [format %.4g $to] s" }
    return [expr {$area / $span}]
}

# ------------------------------------------------------------------------------
# Differential amplifiers
# ------------------------------------------------------------------------------

# Difference of two equally sampled signals.
proc clockmeasure::difference {plus minus} {
    if {[llength $plus] != [llength $minus]} { clockmeasure::fail "signals of unequal length" }
    set out {}
    foreach p $plus m $minus { lappend out [expr {$p - $m}] }
    return $out
}

# Amplitude of the component at frequency over the whole periods after from,
# from a linear interpolation on a grid of 200 points a period.
proc clockmeasure::tone {times values frequency from} {
    set period [expr {1.0 / $frequency}]
    set count  [expr {int(floor(([lindex $times end] - $from) / $period))}]
    if {$count < 1} { clockmeasure::fail "no whole period after [format %.4g $from] s" }
    set points [expr {200 * $count}]
    set step   [expr {$count * $period / $points}]
    set real 0.0
    set imag 0.0
    set k 1
    for {set n 0} {$n < $points} {incr n} {
        set time [expr {$from + $n * $step}]
        while {$k < [llength $times] - 1 && [lindex $times $k] < $time} { incr k }
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
        set phase [expr {2.0 * acos(-1) * $frequency * $time}]
        set real [expr {$real + $value * cos($phase)}]
        set imag [expr {$imag + $value * sin($phase)}]
    }
    return [expr {2.0 * hypot($real, $imag) / $points}]
}

# Mean delay from every zero crossing of input after from to the next zero
# crossing of output in the same direction.
proc clockmeasure::crossing_delay {times input output from} {
    set total 0.0
    set count 0
    foreach edge {rise fall} {
        set outs [clockmeasure::crossings $times $output 0.0 $edge]
        foreach start [clockmeasure::crossings $times $input 0.0 $edge] {
            if {$start < $from} continue
            foreach out $outs {
                if {$out > $start} {
                    set total [expr {$total + $out - $start}]
                    incr count
                    break
                }
            }
        }
    }
    if {$count == 0} { clockmeasure::fail "no output crossing follows an input crossing" }
    return [expr {$total / $count}]
}
