# ==============================================================================
# clock_seeds.tcl            Clock lane spacing over mismatch seeds
# ==============================================================================
#
# usage: tclsh benches/blocks/clock_seeds.tcl [--corner tt] [--dir DIR] [--seeds 20]
#                                             [--code 128] [--temp C] [--blocks "rx_deskew ..."]
# --seeds 0 runs the nominal devices only. --blocks limits the mismatch to the
# named leaf blocks, which draws other offsets than a whole-lane seed.

source [file join [file dirname [info script]] .. .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set period_ps      250.0
set edge_ps        20.0
set line_cm        0.350
set line_swing     0.075
set first_edge_ps  100.0
set settle_ps      1800.0
set window_ps      380.0
set guard_ps       100.0
set dcd_order      {8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15}
set target_ps      125.0
set step_ps        2
set slicer_inp     0.36
set slicer_inn     0.34
set corner         tt
set dir            ""
set seeds          20
set code           128
set temp           ""
set blocks         ""

foreach {key value} $argv {
    switch -- $key {
        --corner { set corner $value }
        --dir    { set dir $value }
        --seeds  { set seeds $value }
        --code   { set code $value }
        --temp   { set temp $value }
        --blocks { set blocks $value }
        default  { spice::fail "unknown option $key" }
    }
}
if {![string is integer -strict $seeds] || $seeds < 0} { spice::fail "--seeds takes a count, not $seeds" }
if {![string is integer -strict $code] || $code < 0 || $code > 255} { spice::fail "deskew code $code is not 0 to 255" }
if {$dir eq ""} { set dir [file join $spice::root build clock_seeds $corner] }
set dir [file normalize $dir]
file mkdir $dir

set header [spice::header $corner $temp]
if {![regexp -line {^\.param vdd=([0-9.]+)} $header -> vdd]} { spice::fail "the corner header has no vdd" }

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

set cells [spice::cells $dir]
set levels [spice::levels $dir {rx_pin clock_rx elastic_load}]
set kit [file join $dir kitcells.sp]
spice::tcl kitcell.tcl $kit {*}$spice::level_kit
set bit [file join $dir clock_bit.sp]
spice::tcl annotate.tcl [file join $spice::root benches blocks clock_bit.sp] $bit

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Line clock at the pads, 50 ohm a side and 20 ps edges, from the common
# mode at time zero.
proc line_sources {stop_ps} {
    global period_ps edge_ps line_cm line_swing first_edge_ps
    set high [expr {$line_cm + $line_swing}]
    set low  [expr {$line_cm - $line_swing}]
    set half [expr {$edge_ps / 2.0}]
    set points [list 0 $line_cm [expr {$first_edge_ps - $half / 2.0}]p $line_cm [expr {$first_edge_ps + $half / 2.0}]p $high]
    for {set rise [expr {$first_edge_ps + $period_ps}]} {$rise < $stop_ps + $period_ps} {set rise [expr {$rise + $period_ps}]} {
        set fall [expr {$rise - $period_ps / 2.0}]
        lappend points [expr {$fall - $half}]p $high [expr {$fall + $half}]p $low
        lappend points [expr {$rise - $half}]p $low [expr {$rise + $half}]p $high
    }
    set text ""
    foreach side {p n} {
        set shown {}
        foreach {time value} $points {
            lappend shown $time [expr {$side eq "n" ? 2 * $line_cm - $value : $value}]
        }
        append text "Vclock_$side clock_${side}_s 0 pwl($shown)\nRclock_$side clock_${side}_s rx_c$side 50\n"
    }
    return $text
}

# Code lines static, dcd through its order, one window each after settle_ps;
# all from bench sources through 1 kohm.
proc control_sources {order} {
    global code settle_ps window_ps
    set text ""
    for {set b 0} {$b < 8} {incr b} {
        append text "Vcode$b code${b}_s 0 [expr {($code >> $b) & 1 ? {{vdd}} : 0}]\nRcode$b code${b}_s code$b 1k\n"
    }
    for {set b 0} {$b < 4} {incr b} {
        set level [expr {([lindex $order 0] >> $b) & 1}]
        set points "0 [expr {$level ? {{vdd}} : 0}]"
        set k 0
        foreach dcd [lrange $order 1 end] {
            incr k
            set next [expr {($dcd >> $b) & 1}]
            if {$next == $level} continue
            set at [expr {$settle_ps + $k * $window_ps}]
            append points " ${at}p [expr {$level ? {{vdd}} : 0}] [expr {$at + 10}]p [expr {$next ? {{vdd}} : 0}]"
            set level $next
        }
        append text "Vdcd$b dcd${b}_s 0 pwl($points)\nRdcd$b dcd${b}_s dcd$b 1k\n"
    }
    append text "Ven en_s 0 {vdd}\nRen en_s en 1k\n"
    return $text
}

# Every deck starts from zero with only the centre tap preset, as the lane
# does, because the operating point of the deskew line and the demux does
# not converge from a cold guess. The bias and the coupling capacitors of
# clk_rx settle within settle_ps, before the first window.
proc write_deck {path cells tag} {
    global header levels kit bit settle_ps window_ps step_ps slicer_inp slicer_inn dir line_cm dcd_order
    set stop [expr {$settle_ps + [llength $dcd_order] * $window_ps}]
    set text "Lobvane clock lane spacing, $tag\n$header.param wire_scale=1\n"
    foreach include [concat [list $cells $kit] $levels [list $bit]] { append text ".include $include\n" }
    append text "\n* supplies\nVrx vdd_rx 0 {vdd}\nVbias vdd_bias 0 {vdd}\n"
    append text "\n* line clock\n[line_sources $stop]"
    append text "\n* controls\n[control_sources $dcd_order]"
    append text "Vinp inp 0 $slicer_inp\nVinn inn 0 $slicer_inn\n"
    append text "\n* clock lane receiver and bit 0\n"
    append text "Iref_clock vdd_bias iref_clock 100u\n"
    append text "Xclock rx_cp rx_cn 0 iref_clock ck_b0 vdd_rx 0 clock_rx\n"
    append text "Xbit ck_b0 en code0 code1 code2 code3 code4 code5 code6 code7\n"
    append text "+ dcd0 dcd1 dcd2 dcd3 inp inn ck ckb vdd_rx 0 clock_bit\n"
    append text "\n* start state\n.ic v(xclock.ct)=$line_cm\n"
    append text "\n.options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "tran 1p ${stop}p 0 ${step_ps}p uic\n"
    append text "wrdata [file join $dir $tag.txt] v(ck) v(ckb)\n"
    append text "let last = time\[length(time)-1\]\nif last ge [expr {$stop * 0.999}]p\n  echo LOBVANE RUN COMPLETE\nend\n"
    append text ".endc\n.end\n"
    spice::write_file $path $text
    return $stop
}

set cpu_total 0.0
proc run_deck {tag cells} {
    global dir cpu_total
    set deck [file join $dir $tag.sp]
    set stop [write_deck $deck $cells $tag]
    spice::run $deck [file join $dir $tag.log]
    set cpu [spice::cpu_seconds [file join $dir $tag.log]]
    set cpu_total [expr {$cpu_total + $cpu}]
    puts "cpu_s_$tag = [format %.1f $cpu]"
    return $stop
}

proc spacings {tag stop} {
    global dir vdd settle_ps window_ps guard_ps target_ps dcd_order
    return [spice::python deskew spacing --waves [file join $dir $tag.txt] --stop ${stop}p --vdd $vdd \
        --start ${settle_ps}p --window ${window_ps}p --guard ${guard_ps}p --dcd [join $dcd_order ,] --target ${target_ps}p]
}

# ------------------------------------------------------------------------------
# Nominal lane
# ------------------------------------------------------------------------------

set stop [run_deck nominal $cells]
set out [spacings nominal $stop]
foreach line [split $out \n] {
    if {[regexp {^\w+ = } $line]} { puts "nominal_code${code}_$line" }
}

# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------
# Each seed's deck steps dcd through every code, as the nominal deck does.

proc seeded_cells {seed} {
    global dir cells blocks
    set path [file join $dir cells_seed$seed.sp]
    if {$blocks eq ""} {
        spice::tcl mismatch.tcl $cells $path $seed
        return $path
    }
    set chosen ""
    set rest ""
    set inside 0
    foreach line [split [spice::read_file $cells] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set inside [expr {[string tolower $name] in $blocks}] }
        if {$inside} { append chosen $line \n } else { append rest $line \n }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
    }
    if {$chosen eq ""} { spice::fail "no block of '$blocks' in the cells" }
    set part [file join $dir cells_part.sp]
    spice::write_file $part $chosen
    spice::tcl mismatch.tcl $part [file join $dir cells_part_seed$seed.sp] $seed
    spice::write_file $path "$rest\n[spice::read_file [file join $dir cells_part_seed$seed.sp]]"
    return $path
}

set worst_before 0.0
set worst_after  0.0
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set stop [run_deck seed$seed [seeded_cells $seed]]
    set out [spacings seed$seed $stop]
    set middle [spice::figure $out spacing_dcd8_ps]
    set error  [spice::figure $out best_error_ps]
    puts "seed${seed}_spacing_dcd8_ps = $middle"
    puts "seed${seed}_best_dcd = [spice::figure $out best_dcd]"
    puts "seed${seed}_spacing_best_ps = [spice::figure $out best_spacing_ps]"
    puts "seed${seed}_dcd0_to_dcd15_ps = [spice::figure $out spacing_dcd0_ps] to [spice::figure $out spacing_dcd15_ps]"
    set before_error [expr {abs($middle - $target_ps)}]
    if {$before_error > $worst_before} { set worst_before $before_error; set worst_before_at $seed }
    if {abs($error) > $worst_after} { set worst_after [expr {abs($error)}]; set worst_after_at $seed }
}
if {$seeds > 0} {
    puts "worst_error_before_trim_ps = [format %.2f $worst_before] (seed $worst_before_at)"
    puts "worst_error_after_trim_ps = [format %.2f $worst_after] (seed $worst_after_at)"
}
puts "cpu_s_total = [format %.1f $cpu_total]"
