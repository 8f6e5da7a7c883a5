# ==============================================================================
# demux.tcl                  Receiver demux block bench
# ==============================================================================
#
# usage: tclsh benches/blocks/demux.tcl --corner tt --dir DIR [--temp -40] [--bits 96]
#                                       [--with-crossed]
# --with-crossed also runs each crossed corner that shares the corner's
# process, supply and temperature. Under signoff the folder comes from
# SIGNOFF_DIR, and only a failed simulation or measurement ends the bench with
# a non-zero status, so a missed figure fails its row.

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
set with_crossed   0

# capture flops of the elastic buffer level
set capture_clock   v(xelastic.bclk_leaf)
set capture_outputs {v(xelastic.word0) v(xelastic.word1) v(xelastic.word2) v(xelastic.word3)}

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
        --corner       { set arguments [lassign $arguments corner] }
        --temp         { set arguments [lassign $arguments temp] }
        --dir          { set arguments [lassign $arguments dir] }
        --bits         { set arguments [lassign $arguments bit_count] }
        --with-crossed { set with_crossed 1 }
        default        { spice::fail "unknown option $key" }
    }
}
set signoff [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""}]
if {$signoff} { set dir $env(SIGNOFF_DIR) }
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {$dir eq ""} { spice::fail "give a run folder with --dir" }
if {$bit_count < 64 + 4 * ceil($settle_ps / (2 * $period_ps))} {
    spice::fail "$bit_count bits leave fewer than 64 to compare after the settling time"
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# A crossed corner has no slicer timing of its own here, so it takes the
# widest bracket of the three sign-off corners.
proc slicer_pair {name} {
    global slicer_delays
    if {[dict exists $slicer_delays $name]} { return [dict get $slicer_delays $name] }
    return {19.0 47.0}
}

set header [spice::header $corner $temp]
regexp -line {^\.param vdd=([0-9.]+)} $header -> vdd
if {![info exists vdd]} { spice::fail "the corner header has no vdd" }
regexp -line {^\.temp\s+(\S+)} $header -> header_temp
if {![info exists header_temp]} { spice::fail "the corner header has no temperature" }
if {$signoff} {
    if {![info exists env(SIGNOFF_PROCESS)]} { spice::fail "SIGNOFF_PROCESS is not set" }
    set process [string tolower $env(SIGNOFF_PROCESS)]
} else {
    set process [dict get [spice::corner $corner] process]
}

# Each crossed corner with the same process, supply and temperature runs on
# this corner's header with its own rspread and cspread lines.
set runs [list $corner $header]
if {$with_crossed} {
    dict for {name c} [spice::crossed_corners] {
        if {$name eq $corner || [dict get $c process] ne $process} continue
        if {[dict get $c vdd] != $vdd || [dict get $c temp] != $header_temp} continue
        set crossed_header $header
        foreach key {rspread cspread} {
            set count [regsub -all -line "^\\.param $key=.*\$" $crossed_header ".param $key=[dict get $c $key]" crossed_header]
            if {$count != 1} { spice::fail "the corner header has $count $key lines, not one" }
        }
        lappend runs $name $crossed_header
    }
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set dir [file normalize $dir]
file mkdir $dir
set cells [spice::cells $dir]
set kit [file join $dir kitcells.sp]
spice::tcl kitcell.tcl $kit INVx1_ASAP7_75t_R {*}$spice::level_kit
set elastic [lindex [spice::levels $dir {elastic_load}] 0]

# clk_s falls through its midpoint 7.5 ps after the delay, where clk rises
set first_ps [expr {$clock_delay_ps + 7.5}]
set stop_ps [expr {$first_ps + ($bit_count / 2 + 1) * $period_ps}]
set template [spice::read_file [file join [file dirname [info script]] demux.sp]]

# ------------------------------------------------------------------------------
# Both divider start states
# ------------------------------------------------------------------------------

set figures {
    words bits_compared bit_errors first_bit oldest_from_b q_delay_min_ps q_delay_max_ps q_stable_ps
    slicer_a_delay_min_ps slicer_a_delay_max_ps slicer_b_delay_min_ps slicer_b_delay_max_ps
    a_word_setup_ps a_word_hold_ps a_early_setup_ps a_early_hold_ps
    b_retime_setup_ps b_retime_hold_ps b_word_setup_ps b_word_hold_ps
    b_early_setup_ps b_early_hold_ps capture_margin_ps
}
set elastic_figures {
    elastic_captured_bits elastic_changing_bits elastic_next_word_bits elastic_bit_errors
    elastic_setup_ps elastic_hold_ps
}

# Runs both start states on one header, prints their figures and returns the
# misses.
proc run_corner {name header} {
    global dir vdd bit_count seed period_ps clock_delay_ps first_ps dcd_range_ps data_edge_ps
    global settle_ps stop_ps template cells kit elastic capture_clock capture_outputs
    global figures elastic_figures

    lassign [slicer_pair $name] fast slow
    set slicers [file join $dir slicers_$name.sp]
    set sent [file join $dir sent_$name.txt]

    # Slicer B's fastest delay can be negative, and argparse reads "-1.0p" as
    # an option, so those two values follow an equals sign.
    spice::python demux stimulus --count $bit_count --seed $seed --first-rise ${first_ps}p \
        --period ${period_ps}p --a-fast ${fast}p --a-slow ${slow}p \
        --b-fast=[expr {$fast - $dcd_range_ps}]p --b-slow=[expr {$slow + $dcd_range_ps}]p \
        --edge ${data_edge_ps}p --vdd $vdd --deck $slicers --sent $sent
    puts "slicer A clock-to-q $fast to $slow ps, slicer B [expr {$fast - $dcd_range_ps}] to [expr {$slow + $dcd_range_ps}] ps"

    set misses {}
    set firsts {}
    foreach state {0 1} {
        set half   [expr {$state ? $vdd : 0}]
        set half_b [expr {$state ? 0 : $vdd}]
        set base [file join $dir demux_${name}_state$state]
        set deck [string map [list \
            @HEADER@ [string trimright $header] @CELLS@ $cells @KIT@ $kit @ELASTIC@ $elastic \
            @SLICERS@ [string trimright [spice::read_file $slicers]] \
            @FIRST@ $first_ps @CLOCK_DELAY@ $clock_delay_ps \
            @HALF@ $half @HALF_B@ $half_b \
            @STOP@ [format %.1f $stop_ps] @LAST@ [format %.1f [expr {$stop_ps * 0.999}]] \
            @PROBES@ [join [concat $capture_clock $capture_outputs]] \
            @WAVES@ $base.txt] $template]
        spice::write_file $base.sp $deck
        set log [spice::run $base.sp $base.log]

        set out [spice::python demux check $base.txt --sent $sent --stop ${stop_ps}p \
            --start ${settle_ps}p --vdd $vdd]
        puts "state $state [lindex [split $out \n] 0]"
        foreach figure $figures {
            puts [format "%-28s = %s" state${state}_$figure [spice::figure $out $figure]]
        }

        # elastic buffer flops, under the same names in both states
        set taken [spice::python demux elastic $base.txt --stop ${stop_ps}p --start ${settle_ps}p \
            --vdd $vdd --clock $capture_clock --outputs {*}$capture_outputs]
        puts "state $state capture on the [spice::figure $taken elastic_capture_edge] clock edge"
        foreach figure $elastic_figures {
            puts [format "%-28s = %s" $figure [spice::figure $taken $figure]]
        }
        if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> cpu]} {
            puts [format "%-28s = %s" state${state}_cpu_s $cpu]
        }

        set errors [spice::figure $out bit_errors]
        set compared [spice::figure $out bits_compared]
        if {$errors != 0} { lappend misses "$name state $state: $errors bit errors in $compared" }
        if {$compared < 64} { spice::fail "$name state $state: only $compared bits compared" }
        if {[spice::figure $out oldest_from_b] != 1} { lappend misses "$name state $state: q0 holds a slicer A bit" }
        set wrong [spice::figure $taken elastic_bit_errors]
        set captured [spice::figure $taken elastic_captured_bits]
        if {$wrong != 0} { lappend misses "$name state $state: the elastic flops took $wrong of $captured bits wrong" }
        if {$captured < 64} { spice::fail "$name state $state: the elastic flops took only $captured bits" }
        lappend firsts [spice::figure $out first_bit]
    }

    # the two states open their words two bits apart
    set shift [expr {abs([lindex $firsts 1] - [lindex $firsts 0]) % 4}]
    puts [format "%-28s = %s" state_word_shift_bits $shift]
    if {$shift != 2} { lappend misses "$name: the start states shift the words by $shift bits, not 2" }
    return $misses
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

puts "demux, corner $corner[expr {$temp eq {} ? {} : " at $temp C"}]"
set misses [run_corner $corner $header]
foreach {name crossed_header} [lrange $runs 2 end] {
    set c [dict get [spice::crossed_corners] $name]
    puts [format "crossed corner %s, %s, %.3f V, %s C, rspread %.2f, cspread %.2f" $name \
        [string toupper [dict get $c process]] [dict get $c vdd] [dict get $c temp] \
        [dict get $c rspread] [dict get $c cspread]]
    lappend misses {*}[run_corner $name $crossed_header]
}

foreach miss $misses { puts stderr "demux: $miss" }
exit [expr {!$signoff && [llength $misses] > 0}]
