# ==============================================================================
# demux.tcl                  Receiver demux block bench
# ==============================================================================
#
# usage: tclsh benches/blocks/demux.tcl --corner tt --dir DIR [--temp -40] [--bits 96]

source [file join [file dirname [info script]] .. .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set period_ps      250.0
set clock_delay_ps 200.0
set data_edge_ps   20.0
set settle_ps      1500.0
set bit_count      96
set seed           7
set dcd_range_ps   20.0
set corner         tt
set temp           ""
set dir            ""

# Slicer clock-to-q (fastest, slowest) in ps, from rx_slicer at +-30 mV with
# its clock through a bench inverter. Slicer B's clock may sit dcd_range_ps
# either side of clk falling.
set slicer_delays {
    tt        {24.0 34.0}
    slow_hot  {33.0 47.0}
    fast_cold {19.0 26.0}
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments key]
    switch -- $key {
        --corner { set arguments [lassign $arguments corner] }
        --temp   { set arguments [lassign $arguments temp] }
        --dir    { set arguments [lassign $arguments dir] }
        --bits   { set arguments [lassign $arguments bit_count] }
        default  { spice::fail "unknown option $key" }
    }
}
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {$dir eq ""} { spice::fail "give a run folder with --dir" }
# A crossed corner has no slicer timing of its own here, so it takes the
# widest bracket of the three sign-off corners.
if {![dict exists $slicer_delays $corner]} {
    spice::corner $corner
    dict set slicer_delays $corner {19.0 47.0}
}
if {$bit_count < 64 + 4 * ceil($settle_ps / (2 * $period_ps))} {
    spice::fail "$bit_count bits leave fewer than 64 to compare after the settling time"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set dir [file normalize $dir]
file mkdir $dir
set header [spice::header $corner $temp]
regexp -line {^\.param vdd=([0-9.]+)} $header -> vdd
if {![info exists vdd]} { spice::fail "the corner header has no vdd" }
set cells [spice::cells $dir]
set kit [file join $dir kitcells.sp]
spice::tcl kitcell.tcl $kit INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R
set elastic [lindex [spice::levels $dir {elastic_load}] 0]

# clk_s falls through its midpoint 7.5 ps after the delay, where clk rises
set first_ps [expr {$clock_delay_ps + 7.5}]
lassign [dict get $slicer_delays $corner] fast slow
set slicers [file join $dir slicers.sp]
set sent [file join $dir sent.txt]

# Slicer B's fastest delay can be negative, and argparse reads "-1.0p" as an
# option, so those two values follow an equals sign.
spice::python demux stimulus --count $bit_count --seed $seed --first-rise ${first_ps}p \
    --period ${period_ps}p --a-fast ${fast}p --a-slow ${slow}p \
    --b-fast=[expr {$fast - $dcd_range_ps}]p --b-slow=[expr {$slow + $dcd_range_ps}]p \
    --edge ${data_edge_ps}p --vdd $vdd --deck $slicers --sent $sent

set stop_ps [expr {$first_ps + ($bit_count / 2 + 1) * $period_ps}]
set template [spice::read_file [file join [file dirname [info script]] demux.sp]]

# ------------------------------------------------------------------------------
# Both divider start states
# ------------------------------------------------------------------------------

puts "demux, corner $corner[expr {$temp eq {} ? {} : " at $temp C"}]"
puts [format "%-28s = %s" slicer_a_delay_ps "$fast to $slow"]
puts [format "%-28s = %s" slicer_b_delay_ps "[expr {$fast - $dcd_range_ps}] to [expr {$slow + $dcd_range_ps}]"]

set misses {}
set firsts {}
foreach state {0 1} {
    set half   [expr {$state ? $vdd : 0}]
    set half_b [expr {$state ? 0 : $vdd}]
    set waves [file join $dir demux_${corner}_state$state.txt]
    set deck [string map [list \
        @HEADER@ [string trimright $header] @CELLS@ $cells @KIT@ $kit @ELASTIC@ $elastic \
        @SLICERS@ [string trimright [spice::read_file $slicers]] \
        @FIRST@ $first_ps @CLOCK_DELAY@ $clock_delay_ps \
        @HALF@ $half @HALF_B@ $half_b \
        @STOP@ [format %.1f $stop_ps] @LAST@ [format %.1f [expr {$stop_ps * 0.999}]] \
        @WAVES@ $waves] $template]
    set deck_path [file join $dir demux_${corner}_state$state.sp]
    spice::write_file $deck_path $deck
    set log [spice::run $deck_path [file join $dir demux_${corner}_state$state.log]]

    set out [spice::python demux check $waves --sent $sent --stop ${stop_ps}p \
        --start ${settle_ps}p --vdd $vdd]
    puts "state $state [lindex [split $out \n] 0]"
    foreach name {words bits_compared bit_errors first_bit oldest_from_b q_delay_max_ps q_stable_ps
                  slicer_a_delay_min_ps slicer_a_delay_max_ps slicer_b_delay_min_ps slicer_b_delay_max_ps
                  a_word_setup_ps a_word_hold_ps a_early_setup_ps a_early_hold_ps
                  b_retime_setup_ps b_retime_hold_ps b_word_setup_ps b_word_hold_ps
                  b_early_setup_ps b_early_hold_ps capture_margin_ps} {
        puts [format "%-28s = %s" state${state}_$name [spice::figure $out $name]]
    }
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> cpu]} {
        puts [format "%-28s = %s" state${state}_cpu_s $cpu]
    }

    set errors [spice::figure $out bit_errors]
    set compared [spice::figure $out bits_compared]
    if {$errors != 0} { lappend misses "state $state: $errors bit errors in $compared" }
    if {$compared < 64} { lappend misses "state $state: only $compared bits compared" }
    if {[spice::figure $out oldest_from_b] != 1} { lappend misses "state $state: q0 holds a slicer A bit" }
    lappend firsts [spice::figure $out first_bit]
}

# the two states open their words two bits apart
set shift [expr {abs([lindex $firsts 1] - [lindex $firsts 0]) % 4}]
puts [format "%-28s = %s" state_word_shift_bits $shift]
if {$shift != 2} { lappend misses "the start states shift the words by $shift bits, not 2" }

foreach miss $misses { puts stderr "demux: $miss" }
exit [expr {[llength $misses] > 0}]
