# ==============================================================================
# lane.tcl                   PRBS7 through the transistor lane
# ==============================================================================
#
# usage: tclsh benches/lane.tcl [--corner tt] [--wire-scale 1] [--bits 256] [--dir DIR]
#                               [--standin "BLOCK ..."]
# A stand-in replaces a block by its behavioural model in benches/standins/
# while the lane is brought up, and never under signoff.
#
# Under signoff the corner, cells and folder come from the SIGNOFF_ variables.

source [file join [file dirname [info script]] .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set ui_ps          125.0
set startup_bits   64
set compare_bits   256
set wire_scale     1
set corner         tt
set dir            ""
set train_bits     32
set demux_edge     rise
set edge_clock_ps  15
set edge_data_ps   20
set neighbour_swing 0.150
set step_ps        3
set standins       ""
set line_cm        0.350

foreach {key value} $argv {
    switch -- $key {
        --corner     { set corner $value }
        --wire-scale { set wire_scale $value }
        --bits       { set compare_bits $value }
        --dir        { set dir $value }
        --standin    { set standins $value }
        default      { spice::fail "unknown option $key" }
    }
}
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set dir $env(SIGNOFF_DIR) }
if {$dir eq ""} { set dir [file join $spice::root build lane $corner] }
file mkdir $dir

set header [spice::header $corner]
regexp -line {^\.param vdd=([0-9.]+)} $header -> vdd
if {![info exists vdd]} { spice::fail "the corner header has no vdd" }

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

set cells   [spice::cells $dir "" $standins]
set levels  [spice::levels $dir {lane_tx lane_rx clock_rx lane}]
set kit     [file join $dir kitcells.sp]
spice::tcl kitcell.tcl $kit DFFHQNx1_ASAP7_75t_R INVx2_ASAP7_75t_R
set channel [file join $spice::root channel channel.sp]
if {![file exists $channel]} { spice::fail "no channel model at $channel" }

proc includes {} {
    global cells levels kit channel
    set text ""
    foreach path [concat [list $cells $kit] $levels [list $channel]] {
        append text ".include $path\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

# A PRBS7 PWL source written by the measurement package, so the bench and the
# checker share one generator. Returns the line that includes it.
proc pwl_source {element file args} {
    spice::python prbs pwl --out $file --element $element {*}$args
    return ".include $file\n"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Static code lines: each bit from a bench source through 1 kohm.
proc code_sources {name value width} {
    global vdd
    set text ""
    for {set b 0} {$b < $width} {incr b} {
        set level [expr {(($value >> $b) & 1) ? "{vdd}" : "0"}]
        append text "V${name}$b  ${name}${b}_s  0  $level\n"
        append text "R${name}$b  ${name}${b}_s  ${name}$b  1k\n"
    }
    return $text
}

# Sign-magnitude 7-bit trim code from a signed value
proc trim_word {value} {
    return [expr {$value < 0 ? (64 | (-$value)) : $value}]
}

proc lane_deck {path bits codes stop_ps probes} {
    global slicer_cm header wire_scale ui_ps edge_clock_ps edge_data_ps neighbour_swing line_cm vdd step_ps
    set text "Lobvane lane, PRBS7 at 8 Gb/s\n"
    append text $header
    append text ".param wire_scale=$wire_scale\n"
    append text [includes]

    append text "\n* supplies, one for each die and one for the bench\n"
    append text "Vtx     vdd_tx     0   {vdd}\n"
    append text "Vrx     vdd_rx     0   {vdd}\n"
    append text "Vbench  vdd_bench  0   {vdd}\n"

    append text "\n* four 2 GHz phases through bench inverters, each starting in its own state\n"
    set period [expr {4 * $ui_ps}]
    set width [expr {2 * $ui_ps - $edge_clock_ps}]
    foreach phase {0 90 180 270} shift {0 1 2 3} {
        set rise [expr {100.0 + $shift * $ui_ps}]
        if {$rise - 2 * $ui_ps > 0} {
            # high at time zero: the bench input rises as the phase falls
            set edge [expr {$rise - 2 * $ui_ps - $edge_clock_ps / 2.0}]
            append text "Vck$phase ck${phase}_s 0 pulse(0 {vdd} ${edge}p ${edge_clock_ps}p ${edge_clock_ps}p ${width}p ${period}p)\n"
        } else {
            set edge [expr {$rise - $edge_clock_ps / 2.0}]
            append text "Vck$phase ck${phase}_s 0 pulse({vdd} 0 ${edge}p ${edge_clock_ps}p ${edge_clock_ps}p ${width}p ${period}p)\n"
        }
        append text "Xck$phase vss vdd_bench ck${phase}_s ck$phase INVx2_ASAP7_75t_R\n"
    }
    append text "Xck_launch vss vdd_bench ck0_s ck_launch INVx2_ASAP7_75t_R\n"

    append text "\n* launch flops on ck0, data inverted for QN, D moving on ck0's falling edge\n"
    set folder [file dirname $path]
    set tag [file rootname [file tail $path]]
    set groups [expr {($bits + 3) / 4}]
    for {set i 0} {$i < 4} {incr i} {
        append text [pwl_source "Vd$i d${i}_s 0" [file join $folder ${tag}_d$i.pwl] \
            --count $groups --period [expr {4 * $ui_ps}]p --edge ${edge_data_ps}p --low 0 --high $vdd \
            --delay [expr {100.0 + 2 * $ui_ps}]p --every 4 --phase $i --invert]
        append text "Xlaunch$i vss vdd_bench ck_launch d${i}_s d$i DFFHQNx1_ASAP7_75t_R\n"
    }
    append text "Vss vss 0 0\n"

    append text "\n* references\n"
    append text "Iref_tx_data   iref_tx_data   0  100u\n"
    append text "Iref_tx_clock  iref_tx_clock  0  100u\n"
    append text "Vbias   vdd_bias   0   {vdd}\n"
    append text "Iref_rx_data   vdd_bias  iref_rx_data   100u\n"
    append text "Iref_rx_clock  vdd_bias  iref_rx_clock  100u\n"
    append text "Vvref   vref_s  0  0.35\n"
    append text "Rvref   vref_s  vref  1k\n"

    append text "\n* static codes from the logic\n"
    append text [code_sources code [dict get $codes code] 8]
    append text [code_sources dcd  [dict get $codes dcd] 4]
    append text [code_sources trim_a [trim_word [dict get $codes trim_a]] 7]
    append text [code_sources trim_b [trim_word [dict get $codes trim_b]] 7]
    append text "Ven     en_s  0  {vdd}\nRen     en_s  en  1k\n"
    append text "Vcal    cal_s 0  0\nRcal    cal_s cal_en 1k\n"

    append text "\n* lane\n"
    append text "Xlane d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data iref_tx_clock vref\n"
    append text "+ tx_dp tx_dn tx_cp tx_cn rx_dp rx_dn rx_cp rx_cn\n"
    append text "+ en code0 code1 code2 code3 code4 code5 code6 code7 dcd0 dcd1 dcd2 dcd3\n"
    append text "+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6\n"
    append text "+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6\n"
    append text "+ cal_en iref_rx_data iref_rx_clock q0 q1 q2 q3 bclk vdd_tx vdd_rx 0 lane\n"

    append text "\n* channels, victim pair in the middle\n"
    append text "Xch_data  nl_dp nl_dn tx_dp tx_dn nr_dp nr_dn fl_dp fl_dn rx_dp rx_dn fr_dp fr_dn 0 channel\n"
    append text "Xch_clock nl_cp nl_cn tx_cp tx_cn nr_cp nr_cn fl_cp fl_cn rx_cp rx_cn fr_cp fr_cn 0 channel\n"

    append text "\n* neighbour pairs: other PRBS7 phases through 50 ohm, pads and far terminations\n"
    set high [expr {$line_cm + $neighbour_swing}]
    set low  [expr {$line_cm - $neighbour_swing}]
    set start [expr {100.0 + 4 * $ui_ps + 60.0}]
    foreach pair {l_d r_d l_c r_c} state {0x35 0x4b 0x1e 0x62} {
        lassign [split $pair _] side lane
        set name n${side}_${lane}
        foreach leg {p n} invert {{} --invert} {
            append text [pwl_source "V$name$leg ${name}${leg}_s 0" [file join $folder ${tag}_$name$leg.pwl] \
                --count $bits --period ${ui_ps}p --edge ${edge_data_ps}p --low $low --high $high \
                --delay ${start}p --state $state {*}$invert]
            append text "R$name$leg ${name}${leg}_s $name$leg 50\n"
            append text "Xpn$name$leg $name$leg vdd_tx 0 pad\n"
            append text "Xpf$name$leg f${side}_${lane}$leg vdd_rx 0 pad\n"
        }
        append text "Xtf$name f${side}_${lane}p f${side}_${lane}n ct_$name vdd_rx 0 rx_term\n"
    }

    # The whole lane has no operating point that ngspice finds, so it starts
    # from zero with its slow nodes preset: the slicers' input common mode from
    # the receiver's own operating point, and both centre taps at the line's.
    append text "\n.ic v(xlane.xrx.xslicer_a.vcm)=$slicer_cm v(xlane.xrx.xslicer_b.vcm)=$slicer_cm\n"
    append text ".ic v(xlane.xrx.ct)=$line_cm v(xlane.xrx_clock.ct)=$line_cm\n"
    append text "\n.options klu rshunt=1e9\n.control\n"
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "tran 1p ${stop_ps}p 0 ${step_ps}p uic\n"
    append text "wrdata [file join [file dirname $path] [file rootname [file tail $path]].txt] $probes\n"
    append text "let last = time\[length(time)-1\]\n"
    append text "if last ge [expr {$stop_ps * 0.999}]p\n  echo LOBVANE RUN COMPLETE\nend\n"
    append text ".endc\n.end\n"
    spice::write_file $path $text
}

# ------------------------------------------------------------------------------
# Receiver-only decks for the characterisation
# ------------------------------------------------------------------------------

# lane_rx alone: pads held at the line's common mode through 50 ohm, the
# deskew input from a bench clock at 4 GHz through two bench inverters.
proc rx_deck {path codes cal stop_ps control} {
    global header wire_scale ui_ps edge_clock_ps line_cm
    set text "Lobvane receiver characterisation\n"
    append text $header
    append text ".param wire_scale=$wire_scale\n"
    append text [includes]
    append text "Vrx     vdd_rx     0   {vdd}\n"
    append text "Vbench  vdd_bench  0   {vdd}\n"
    append text "Vcm     cm_s  0  $line_cm\n"
    append text "Rlinep  cm_s  padp  50\nRlinen  cm_s  padn  50\n"
    set period [expr {2 * $ui_ps}]
    append text "Vck ck_s 0 pulse(0 {vdd} 500p ${edge_clock_ps}p ${edge_clock_ps}p [expr {$ui_ps - $edge_clock_ps}]p ${period}p)\n"
    append text "Xck1 vss vdd_bench ck_s ck_m INVx2_ASAP7_75t_R\n"
    append text "Xck2 vss vdd_bench ck_m ck_in INVx2_ASAP7_75t_R\n"
    append text "Vss vss 0 0\n"
    append text "Iref_rx vdd_bench iref 100u\n"
    foreach {name width} {code 8 dcd 4 trim_a 7 trim_b 7} {
        set value [dict get $codes $name]
        if {[string match trim* $name]} { set value [trim_word $value] }
        for {set b 0} {$b < $width} {incr b} {
            append text ".param ${name}_$b=[expr {($value >> $b) & 1}]\n"
            append text "V${name}$b ${name}${b}_s 0 {${name}_$b*vdd}\nR${name}$b ${name}${b}_s ${name}$b 1k\n"
        }
    }
    append text "Ven en_s 0 {vdd}\nRen en_s en 1k\n"
    append text "Vcal cal_s 0 [expr {$cal ? "{vdd}" : 0}]\nRcal cal_s cal_en 1k\n"
    append text "Xrx padp padn ck_in en code0 code1 code2 code3 code4 code5 code6 code7\n"
    append text "+ dcd0 dcd1 dcd2 dcd3 trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6\n"
    append text "+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 cal_en iref\n"
    append text "+ q0 q1 q2 q3 bclk vdd_rx 0 lane_rx\n"
    append text ".options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text $control
    append text ".endc\n.end\n"
    spice::write_file $path $text
}

# ------------------------------------------------------------------------------
# Slicer offset trim, with cal_en
# ------------------------------------------------------------------------------
# Both slicers are searched together: the share of ones at each code, over the
# decisions of a short run, bisected between the two ends of the range.

proc ones_share {codes tag} {
    global dir ui_ps vdd step_ps
    set deck [file join $dir trim_$tag.sp]
    set stop [expr {500 + 12 * 2 * $ui_ps}]
    set waves [file join $dir trim_$tag.txt]
    rx_deck $deck $codes 1 $stop "tran 1p ${stop}p 0 ${step_ps}p\nwrdata $waves v(xrx.ck) v(xrx.ckb) v(xrx.qa) v(xrx.qb) v(xrx.xslicer_a.vcm)\nlet last = time\[length(time)-1\]\nif last ge [expr {$stop * 0.999}]p\n  echo LOBVANE RUN COMPLETE\nend\n"
    spice::run $deck [file join $dir trim_$tag.log]
    set out [spice::python lane ones --waves $waves --stop-ps $stop --skip-ps 1000 --vdd $vdd]
    regexp {share_a = ([0-9.]+)} $out -> share_a
    regexp {share_b = ([0-9.]+)} $out -> share_b
    if {![info exists share_a] || ![info exists share_b]} { spice::fail "trim run $tag: no share of ones in '$out'" }
    return [list $share_a $share_b]
}

# Last value of one column of a wrdata table
proc final_value {path column} {
    set lines [split [string trim [spice::read_file $path]] \n]
    set names [string tolower [lindex $lines 0]]
    set index [lsearch -exact $names [string tolower $column]]
    if {$index < 0} { spice::fail "$path has no column $column" }
    return [lindex [lindex $lines end] $index]
}

proc trim_search {} {
    set codes [dict create code 128 dcd 8 trim_a 0 trim_b 0]
    set low  -63
    set high  63
    dict set codes trim_a $low;  dict set codes trim_b $low
    lassign [ones_share $codes low] low_a low_b
    dict set codes trim_a $high; dict set codes trim_b $high
    lassign [ones_share $codes high] high_a high_b
    foreach slicer {a b} {
        set lo($slicer) $low
        set hi($slicer) $high
        set rising($slicer) [expr {[set high_$slicer] > [set low_$slicer]}]
        set span($slicer) [expr {abs([set high_$slicer] - [set low_$slicer])}]
    }
    foreach slicer {a b} {
        if {$span($slicer) < 0.5} { spice::fail "slicer $slicer: the trim range does not cross its offset (share of ones [set low_$slicer] to [set high_$slicer])" }
    }
    for {set step 0} {$step < 7} {incr step} {
        foreach slicer {a b} { dict set codes trim_$slicer [expr {int(floor(($lo($slicer) + $hi($slicer)) / 2.0))}] }
        lassign [ones_share $codes step$step] share(a) share(b)
        foreach slicer {a b} {
            set code [dict get $codes trim_$slicer]
            set above [expr {$share($slicer) > 0.5}]
            if {$above == $rising($slicer)} { set hi($slicer) $code } else { set lo($slicer) $code }
        }
    }
    global dir slicer_cm
    set slicer_cm [final_value [file join $dir trim_step6.txt] v(xrx.xslicer_a.vcm)]
    return [list $hi(a) $hi(b)]
}

# ------------------------------------------------------------------------------
# Deskew line delay against code
# ------------------------------------------------------------------------------
# Delay from the line input's second rising edge to the second rising edge at
# slicer A's clock, for every coarse tap at fine step 0, then every fine step
# of the chosen tap's neighbourhood, then ck to ckb spacing against dcd.

proc delay_sweep {tag codes vary values measure} {
    global dir ui_ps step_ps
    set stop [expr {500 + 6 * 2 * $ui_ps}]
    set control ""
    set k 0
    foreach value $values {
        foreach {name width} $vary {
            for {set b 0} {$b < $width} {incr b} {
                append control "alterparam ${name}_$b=[expr {($value >> $b) & 1}]\n"
            }
        }
        append control "reset\ntran 1p ${stop}p 0 ${step_ps}p\n"
        append control [string map [list @K $k] $measure]
        incr k
    }
    append control "echo LOBVANE RUN COMPLETE\n"
    set deck [file join $dir sweep_$tag.sp]
    rx_deck $deck $codes 0 $stop $control
    set log [spice::run $deck [file join $dir sweep_$tag.log]]
    set result {}
    for {set i 0} {$i < $k} {incr i} {
        if {![regexp -line "^m$i\\s*=\\s*(\[-0-9.eE+\]+)" $log -> value]} {
            spice::fail "deskew sweep $tag: measure $i failed (see sweep_$tag.log)"
        }
        set ps [expr {$value * 1e12}]
        if {$ps <= 0 || $ps > 2000} { spice::fail "deskew sweep $tag: measure $i gave $ps ps (see sweep_$tag.log)" }
        lappend result [lindex $values $i] $ps
    }
    return $result
}

set half_vdd [expr {0.5 * $vdd}]
set delay_measure "let t_in = -1
let t_out = 1
meas tran t_in when v(ck_in)=$half_vdd rise=2
meas tran t_out when v(xrx.ck)=$half_vdd rise=2
let m@K = t_out - t_in
print m@K
"
set spacing_measure "let t_ck = -1
let t_ckb = 1
meas tran t_ck when v(xrx.ck)=$half_vdd rise=2
meas tran t_ckb when v(xrx.ckb)=$half_vdd rise=1 td=\$&t_ck
let m@K = t_ckb - t_ck
print m@K
"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

set cpu_start [clock milliseconds]

# offset trim with cal_en
lassign [trim_search] trim_a trim_b
puts "trim_a_code = $trim_a"
puts "trim_b_code = $trim_b"

# training run: where the eye sits against the deskew input
set codes [dict create code 128 dcd 8 trim_a $trim_a trim_b $trim_b]
set train_stop [expr {100.0 + ($startup_bits + $train_bits + 8) * $ui_ps}]
lane_deck [file join $dir train.sp] [expr {$startup_bits + $train_bits}] $codes $train_stop \
    "v(xlane.xrx.slp) v(xlane.xrx.sln) v(xlane.ck_b0) v(xlane.xrx.ck)"
spice::run [file join $dir train.sp] [file join $dir train.log]

# deskew table
set coarse {}
for {set tap 0} {$tap < 32} {incr tap 2} { lappend coarse [expr {$tap * 8}] }
set table [delay_sweep coarse $codes {code 8} $coarse $delay_measure]
set table_path [file join $dir deskew_coarse.txt]
spice::write_file $table_path "[join [lmap {c d} $table {list $c $d}] \n]\n"
set out [spice::python lane centre --waves [file join $dir train.txt] \
    --stop-ps $train_stop --skip-ps [expr {100.0 + $startup_bits * $ui_ps}] --ui-ps $ui_ps \
    --table $table_path --anchor-code 128 --vdd $vdd]
foreach line [split $out \n] { if {[regexp {^\w+ = } $line]} { puts $line } }
if {![regexp {coarse_code = (\d+)} $out -> coarse_code]} { spice::fail "no coarse code chosen: $out" }
if {![regexp {target_ps = ([-0-9.]+)} $out -> target_ps]} { spice::fail "no target delay: $out" }
regexp {anchor_shift_ps = ([-0-9.]+)} $out -> anchor_shift

# fine steps around the chosen tap
set fine {}
for {set c $coarse_code} {$c <= min(255, $coarse_code + 15)} {incr c} { lappend fine $c }
set fine_table [delay_sweep fine $codes {code 8} $fine $delay_measure]
set best_code $coarse_code
set best_error 1e9
foreach {c d} $fine_table {
    set error [expr {abs($d + $anchor_shift - $target_ps)}]
    if {$error < $best_error} { set best_error $error; set best_code $c }
}
dict set codes code $best_code
puts "deskew_code = $best_code"

# duty-cycle trim: ckb half a clock period after ck
set dcd_table [delay_sweep dcd $codes {dcd 4} {4 5 6 7 8 9 10 11 12} $spacing_measure]
set best_dcd 8
set best_error 1e9
foreach {c d} $dcd_table {
    set error [expr {abs($d - $ui_ps)}]
    if {$error < $best_error} { set best_error $error; set best_dcd $c }
}
dict set codes dcd $best_dcd
puts "dcd_code = $best_dcd"

# ------------------------------------------------------------------------------
# PRBS run
# ------------------------------------------------------------------------------

set total [expr {$startup_bits + $compare_bits + 32}]
set stop [expr {100.0 + ($total + 8) * $ui_ps}]
set probes "v(xlane.xrx.slp) v(xlane.xrx.sln) v(xlane.xrx.ck) v(xlane.xrx.ckb) v(q0) v(q1) v(q2) v(q3) v(bclk) v(rx_dp) v(rx_dn) i(vtx) i(vrx) i(vbias)"
set deck [file join $dir lane.sp]
set waves [file join $dir lane.txt]
lane_deck $deck $total $codes $stop $probes
set log [spice::run $deck [file join $dir lane.log]]

# bits compared after start-up
set start_ps [expr {100.0 + $startup_bits * $ui_ps}]
set out [spice::python prbs check $waves --stop ${stop}p --clock v(bclk) \
    --data v(q0) v(q1) v(q2) v(q3) --vdd $vdd --bits $compare_bits \
    --skip [expr {$startup_bits / 4}] --edge $demux_edge]
set errors [spice::figure $out errors]
set bits   [spice::figure $out bits]
puts "errors = $errors"
puts "bits = $bits"

# eye at the slicer input
set out [spice::python eye $waves --stop ${stop}p --plus v(xlane.xrx.slp) --minus v(xlane.xrx.sln) \
    --clock v(xlane.xrx.ck) --clock-b v(xlane.xrx.ckb) --vdd $vdd --ui ${ui_ps}p \
    --start ${start_ps}p --plot [file join $dir eye.png] --title "slicer input, $corner"]
foreach name {eye_height_mv eye_height_a_mv eye_height_b_mv eye_width_ps eye_width_ui} {
    puts "$name = [spice::figure $out $name]"
}

# energy of the IP's own supplies over the compared bits
set window_bits [expr {$compare_bits}]
set t1_ps [expr {$start_ps + $window_bits * $ui_ps}]
set out [spice::python energy $waves --stop ${stop}p --supply i(vtx)=$vdd --supply i(vrx)=$vdd \
    --supply i(vbias)=$vdd --from ${start_ps}p --to ${t1_ps}p --bits $window_bits]
puts "energy_pj_bit = [spice::figure $out energy_pj_bit]"
puts "power_mw = [spice::figure $out power_mw]"

# simulation cost
if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> analysis]} {
    puts "cpu_s_per_bit = [format %.3f [expr {$analysis / $total}]]"
}
