# ==============================================================================
# clock_path.tcl             Block bench of the forwarded clock path
# ==============================================================================
#
# usage: tclsh benches/blocks/clock_path.tcl ?CORNER? -dir RUNDIR ?-wire_scale N?
#                                            ?-only {front}?

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts spice.tcl]
source [file join $here clock_measure.tcl]

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set corner     tt
set wire_scale 1
set only       {front}
set run_dir    ""
set arguments  $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    switch -- $word {
        -dir        { set arguments [lassign $arguments run_dir] }
        -wire_scale { set arguments [lassign $arguments wire_scale] }
        -only       { set arguments [lassign $arguments only] }
        default {
            if {[string match -* $word]} { spice::fail "unknown option $word" }
            set corner $word
        }
    }
}
if {$wire_scale ni {1 2}} { spice::fail "wire_scale must be 1 or 2" }
foreach part $only {
    if {$part ni {front}} { spice::fail "unknown part $part" }
}
if {$run_dir eq "" && [info exists env(SIGNOFF_DIR)]} { set run_dir $env(SIGNOFF_DIR) }
if {$run_dir eq ""} { spice::fail "no run folder (-dir RUNDIR)" }
file mkdir $run_dir

set header [spice::header $corner]
if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $header -> vdd]} { spice::fail "no vdd in the corner header" }
set half  [expr {$vdd / 2.0}]
set cells [spice::cells [file join $run_dir cells]]

set figures {}
proc figure {name value {format %.2f}} {
    global figures
    set text [format "clock_path.%s = $format" $name $value]
    lappend figures $text
    puts $text
}

# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

proc deck {template name map} {
    global here run_dir header cells wire_scale
    set text [spice::read_file [file join $here $template]]
    set text [string map [concat [list @HEADER@ $header @CELLS@ $cells @WIRE_SCALE@ $wire_scale] $map] $text]
    if {[regexp {@[A-Z_]+@} $text token]} { spice::fail "$template: $token not filled" }
    set path [file join $run_dir $name.sp]
    spice::write_file $path $text
    spice::run $path [file join $run_dir $name.log]
}

proc ps {seconds} { return [expr {$seconds * 1e12}] }

# ------------------------------------------------------------------------------
# Front: clock and data amplifiers to bit 0
# ------------------------------------------------------------------------------
# The clock lane runs from uic with only the centre taps preset, as in the
# lane, and again from its operating point. The second run gives the figures.

if {"front" in $only} {
    set front_stop  4e-9
    set front_from  2e-9
    set line_low    0.275
    set line_high   0.425
    lassign [spice::levels $run_dir {rx_pin clock_rx}] pin level
    foreach start {uic op} {
        set wave_path [file join $run_dir front_$start.txt]
        set log [deck clock_path_front.sp front_$start [list \
            @PIN@ $pin @LEVEL@ $level @LOW@ $line_low @HIGH@ $line_high \
            @START@ [expr {$start eq "uic" ? ".ic v(xclock.ct)=0.35 v(dct)=0.35" : ""}] \
            @UIC@ [expr {$start eq "uic" ? "uic" : ""}] \
            @STOP@ $front_stop @STOP_CHECK@ [expr {$front_stop * 0.999}] @WAVE@ $wave_path]]
        if {![regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> seconds]} { spice::fail "front_$start: no analysis time" }
        figure front_${start}_cpu_s $seconds %.1f
    }

    set wave  [clockmeasure::read_wave [file join $run_dir front_op.txt] \
        {clock_in_p clock_in_n clock_out_p clock_out_n data_in_p data_in_n data_out_p data_out_n ck ck_b0}]
    set times [dict get $wave time]
    foreach lane {clock data} {
        set input  [clockmeasure::difference [dict get $wave ${lane}_in_p] [dict get $wave ${lane}_in_n]]
        set output [clockmeasure::difference [dict get $wave ${lane}_out_p] [dict get $wave ${lane}_out_n]]
        set gain($lane)  [expr {[clockmeasure::tone $times $output 4e9 $front_from] / [clockmeasure::tone $times $input 4e9 $front_from]}]
        set delay($lane) [clockmeasure::crossing_delay $times $input $output $front_from]
        figure ${lane}_amp_gain_4ghz $gain($lane) %.3f
        figure ${lane}_amp_delay_ps [ps $delay($lane)]
    }
    figure amp_delay_difference_ps [ps [expr {abs($delay(clock) - $delay(data))}]]

    lassign [clockmeasure::swing $times [dict get $wave ck_b0] $front_from $front_stop] low high
    figure front_ck_b0_low_mv [expr {1000.0 * $low}] %.1f
    figure front_ck_b0_high_mv [expr {1000.0 * $high}] %.1f
    figure front_ck_b0_swing_pct [expr {100.0 * ($high - $low) / $vdd}] %.1f
    set b0_mean [clockmeasure::mean_cycle [clockmeasure::cycles $times [dict get $wave ck_b0] $half] $front_from]
    figure front_ck_b0_duty_pct [expr {100.0 * [lindex $b0_mean 0] / [lindex $b0_mean 1]}]
}

spice::write_file [file join $run_dir figures.txt] "[join $figures \n]\n"
