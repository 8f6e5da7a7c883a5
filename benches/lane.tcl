# ==============================================================================
# lane.tcl                   Block decks, codes, then PRBS7 through the lane
# ==============================================================================
#
# usage: tclsh benches/lane.tcl [--corner tt] [--wire-scale 1] [--bits 256] [--dir DIR]
#                               [--codes-only 1]
#
# Under signoff the corner, cells and folder come from the SIGNOFF_ variables.

source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] driver measure.tcl]

proc measure::fail {message} { spice::fail "measure: $message" }

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set ui_ps            125.0
set startup_bits     24
set compare_bits     256
set train_bits       16
set wire_scale       1
set corner           tt
set dir              ""
set edge_clock_ps    15
set edge_data_ps     20
set neighbour_swing  0.150
set line_cm          0.350
set step_ps          4
set first_edge_ps    100.0
set probe_swing      0.075
set codes_only       0

foreach {key value} $argv {
    switch -- $key {
        --corner     { set corner $value }
        --wire-scale { set wire_scale $value }
        --bits       { set compare_bits $value }
        --dir        { set dir $value }
        --codes-only { set codes_only $value }
        default      { spice::fail "unknown option $key" }
    }
}
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set dir $env(SIGNOFF_DIR) }
if {[info exists env(SIGNOFF_WIRE_SCALE)] && $env(SIGNOFF_WIRE_SCALE) ne ""} { set wire_scale $env(SIGNOFF_WIRE_SCALE) }
if {$dir eq ""} { set dir [file join $spice::root build lane $corner] }
set dir [file normalize $dir]
file mkdir $dir

set header [spice::header $corner]
if {![regexp -line {^\.param vdd\s*=\s*([0-9.]+)} $header -> vdd]} { spice::fail "the corner header has no vdd" }

set half_vdd [expr {0.5 * $vdd}]

# A 4 ps maximum step costs 10 % less than 3 ps at tt, and 5 ps stops the
# trim deck at tt with "Timestep too small". At fast process and
# -40 C a 3 ps step stops the receiver decks on a spine edge with "Timestep
# too small", so such corners take 2 ps.
if {[regexp -line {7nm_FF\.pm} $header] && [regexp -line {^\.temp\s+(-?[0-9.]+)} $header -> temp] && $temp < 0} {
    set step_ps 2
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

set cells   [spice::cells $dir "" 1]
set levels  [spice::levels $dir {lane_tx lane_rx clock_rx lane}]
set kit     [file join $dir kitcells.sp]
spice::tcl kitcell.tcl $kit INVx2_ASAP7_75t_R
set channel [file join $spice::root channel channel.sp]
if {![file exists $channel]} { spice::fail "no channel model at $channel" }

proc deck_head {title} {
    global header wire_scale cells kit levels channel
    set text "Lobvane lane bench, $title\n$header"
    append text ".param wire_scale=$wire_scale\n"
    foreach path [concat [list $cells $kit] $levels [list $channel]] {
        append text ".include $path\n"
    }
    return $text
}

# Runs a deck and returns its log; every deck's CPU time goes to the bench log.
set cpu_total 0.0
proc run_deck {name text} {
    global dir cpu_total
    set deck [file join $dir $name.sp]
    spice::write_file $deck $text
    set log [spice::run $deck [file join $dir $name.log]]
    set cpu [spice::cpu_seconds [file join $dir $name.log]]
    set cpu_total [expr {$cpu_total + $cpu}]
    puts "cpu_s_$name = [format %.1f $cpu]"
    return $log
}

# A PRBS7 PWL source written by the measurement package, so the bench and the
# checker share one generator. Returns the line that includes it.
proc pwl_source {element file args} {
    spice::python prbs pwl --out $file --element $element {*}$args
    return ".include $file\n"
}

# ------------------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------------------

# Static code lines from bench sources through 1 kohm. With sweep set, each
# level is a parameter NAME_BIT that alterparam can change.
proc code_sources {name value width {sweep 0}} {
    set text ""
    for {set b 0} {$b < $width} {incr b} {
        set bit [expr {($value >> $b) & 1}]
        if {$sweep} {
            append text ".param ${name}_$b=$bit\n"
            append text "V${name}$b  ${name}${b}_s  0  {${name}_$b*vdd}\n"
        } else {
            append text "V${name}$b  ${name}${b}_s  0  [expr {$bit ? "{vdd}" : "0"}]\n"
        }
        append text "R${name}$b  ${name}${b}_s  ${name}$b  1k\n"
    }
    return $text
}

# Leg enable levels of a signed trim code, trp0..5 then trn0..5, 1 for a leg
# that is off, from the measurement package's decode of the logic's code.
set leg_levels [dict create]
proc trim_levels {value} {
    global leg_levels
    if {![dict exists $leg_levels $value]} {
        set levels [spice::python rx_front code-bits -- $value]
        if {[llength $levels] != 12} { spice::fail "code-bits $value gave '$levels'" }
        dict set leg_levels $value $levels
    }
    return [dict get $leg_levels $value]
}

proc trim_sources {slicer value {sweep 0}} {
    set levels [trim_levels $value]
    set text ""
    foreach leg {trp trn} first {0 6} {
        set word 0
        for {set bit 0} {$bit < 6} {incr bit} {
            set word [expr {$word | ([lindex $levels [expr {$first + $bit}]] << $bit)}]
        }
        append text [code_sources ${leg}_$slicer $word 6 $sweep]
    }
    return $text
}

# en is high throughout, or rises at EN_PS with a 20 ps edge while the
# deskew input is low, so the first edge through the line is known.
proc receiver_codes {codes {sweep 0} {en_ps ""}} {
    set text [code_sources code [dict get $codes code] 8 $sweep]
    append text [code_sources dcd [dict get $codes dcd] 4 $sweep]
    append text [trim_sources a [dict get $codes trim_a] $sweep]
    append text [trim_sources b [dict get $codes trim_b] $sweep]
    if {$en_ps eq ""} {
        append text "Ven     en_s  0  {vdd}\n"
    } else {
        append text "Ven     en_s  0  pwl(0 0 [expr {$en_ps - 10}]p 0 [expr {$en_ps + 10}]p {vdd})\n"
    }
    append text "Ren     en_s  en  1k\n"
    return $text
}

# Four 2 GHz phases and the data words d[3:0] through bench inverters
proc transmit_sources {folder tag bits} {
    global ui_ps edge_clock_ps edge_data_ps first_edge_ps vdd
    set text "\n* four 2 GHz phases through bench inverters\n"
    set period [expr {4 * $ui_ps}]
    set width [expr {2 * $ui_ps - $edge_clock_ps}]
    foreach phase {0 90 180 270} shift {0 1 2 3} {
        set rise [expr {$first_edge_ps + $shift * $ui_ps}]
        if {$rise - 2 * $ui_ps > 0} {
            set edge [expr {$rise - 2 * $ui_ps - $edge_clock_ps / 2.0}]
            append text "Vck$phase ck${phase}_s 0 pulse(0 {vdd} ${edge}p ${edge_clock_ps}p ${edge_clock_ps}p ${width}p ${period}p)\n"
        } else {
            set edge [expr {$rise - $edge_clock_ps / 2.0}]
            append text "Vck$phase ck${phase}_s 0 pulse({vdd} 0 ${edge}p ${edge_clock_ps}p ${edge_clock_ps}p ${width}p ${period}p)\n"
        }
        append text "Xck$phase vss vdd_bench ck${phase}_s ck$phase INVx2_ASAP7_75t_R\n"
    }

    # Each word bit changes 20 ps after ck0 rises, as from a launch flop's
    # clock-to-output, and the serialiser captures it on ck180.
    append text "\n* data words through bench inverters, inverted at the source\n"
    set groups [expr {($bits + 3) / 4}]
    for {set i 0} {$i < 4} {incr i} {
        append text [pwl_source "Vd$i d${i}_s 0" [file join $folder ${tag}_d$i.pwl] \
            --count $groups --period [expr {4 * $ui_ps}]p --edge ${edge_data_ps}p --low 0 --high $vdd \
            --delay [expr {$first_edge_ps + 4 * $ui_ps + 20}]p --every 4 --phase $i --invert]
        append text "Xd$i vss vdd_bench d${i}_s d$i INVx2_ASAP7_75t_R\n"
    }
    return $text
}

# Neighbour pairs: other PRBS7 phases through 50 ohm, pads and far terminations
proc neighbour_sources {folder tag bits} {
    global ui_ps edge_data_ps neighbour_swing line_cm first_edge_ps
    set text "\n* neighbour pairs\n"
    set high [expr {$line_cm + $neighbour_swing}]
    set low  [expr {$line_cm - $neighbour_swing}]
    set start [expr {$first_edge_ps + 4 * $ui_ps + 60.0}]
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
    return $text
}

proc references {} {
    set text "\n* references\n"
    append text "Iref_tx_data   iref_tx_data   0  100u\n"
    append text "Iref_tx_clock  iref_tx_clock  0  100u\n"
    append text "Vbias   vdd_bias   0   {vdd}\n"
    append text "Iref_rx_data   vdd_bias  iref_rx_data   100u\n"
    append text "Iref_rx_clock  vdd_bias  iref_rx_clock  100u\n"
    append text "Vvref   vref_s  0  0.35\n"
    append text "Rvref   vref_s  vref  1k\n"
    return $text
}

proc transient {stop_ps waves probes} {
    global step_ps
    set text "\n.options klu rshunt=1e9\n.control\n"
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "tran 1p ${stop_ps}p 0 ${step_ps}p uic\n"
    append text "wrdata $waves $probes\n"
    append text "rusage everything\n"
    append text "let last = time\[length(time)-1\]\n"
    append text "if last ge [expr {$stop_ps * 0.999}]p\n  echo LOBVANE RUN COMPLETE\nend\n"
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------
# ngspice finds no operating point for a whole die, so every deck starts from
# zero with the slow analog nodes preset from the operating point of the
# analog blocks alone: the driver with its bridge held, pads, channel,
# termination, the amplifier with both slicers' input dividers, and the clock
# receiver's self-biased stages. The data and clock lanes share these blocks,
# so one lane's operating point presets both. Digital nodes settle within a
# few bits.

set driver_nodeset {
    xdrv.cm_sense 0.35 xdrv.top 0.47 xdrv.bottom 0.22 xdrv.ref_drain 0.47
    xdrv.ref_tap 0.42 xdrv.mirror 0.2 xdrv.cm_out 0.35 xdrv.servo_mid 0.43
    xdrv.servo_load 0.4 xdrv.servo_tail 0.1 xdrv.cm_load 0.33 xdrv.cm_tail 0.12
    xdrv.bias 0.3
}

proc start_deck {} {
    global line_cm driver_nodeset dir
    set text [deck_head "operating point of the analog blocks"]
    append text "\nVtx     vdd_tx     0   {vdd}\nVrx     vdd_rx     0   {vdd}\n"
    append text "Iref_tx   iref_tx   0  100u\nVbias   vdd_bias   0   {vdd}\nIref_rx   vdd_bias  iref_rx   100u\n"
    append text "Vvref   vref_s  0  0.35\nRvref   vref_s  vref  1k\n"

    append text "\n* bridge held in one state through the pre-driver's resistance\n"
    foreach {pin level} {sp_p 0 sp_n {vdd} sn_p 0 sn_n {vdd}} {
        append text "Vg_$pin g_$pin 0 $level\nRg_$pin g_$pin $pin 200\n"
    }
    append text "Xdrv sp_p sp_n sn_p sn_n iref_tx vref tx_p tx_n vdd_tx 0 tx_driver\n"
    append text "Xpad_tx_p tx_p vdd_tx 0 pad\nXpad_tx_n tx_n vdd_tx 0 pad\n"

    append text "\n* channel, neighbours idle at the line common mode\n"
    append text "Vcm_neighbour cm_neighbour 0 $line_cm\n"
    append text "Xch nl_p nl_n tx_p tx_n nr_p nr_n fl_p fl_n rx_p rx_n fr_p fr_n 0 channel\n"
    foreach name {nl_p nl_n nr_p nr_n} { append text "R$name cm_neighbour $name 50\n" }
    foreach side {l r} {
        append text "Xtf_$side f${side}_p f${side}_n ct_$side vdd_rx 0 rx_term\n"
    }

    append text "\n* receiving front end, cal_en low, slicer clocks low\n"
    append text "Vcal cal_en 0 0\nVck_low ck_low 0 0\nVtrim_off trim_off 0 {vdd}\n"
    append text "Xpad_rx_p rx_p vdd_rx 0 pad\nXpad_rx_n rx_n vdd_rx 0 pad\n"
    append text "Xterm rx_p rx_n ct vdd_rx 0 rx_term\n"
    append text "Xamp rx_p rx_n ct cal_en iref_rx out_p out_n vdd_rx 0 rx_amp\n"
    foreach slicer {a b} {
        append text "Xslicer_$slicer out_p out_n ck_low trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off q_$slicer qb_$slicer vdd_rx 0 rx_slicer\n"
    }
    append text "Xclk out_p out_n ck_clock vdd_rx 0 clk_rx\n"

    set nodeset {}
    foreach {node value} $driver_nodeset { lappend nodeset "v($node)=$value" }
    append text "\n.nodeset [join $nodeset { }]\n"
    append text ".options klu rshunt=1e9\n.control\nop\n"
    append text "let vod_far = v(rx_p) - v(rx_n)\nprint vod_far\n"
    append text "wrnodev start.ic\necho LOBVANE RUN COMPLETE\n.endc\n.end\n"
    return $text
}

# Node names of the start deck and what they are called in the lane deck
set start_map {
    xdrv.        {xlane.xtx.xdrv. xlane.xtx_clock.xdrv.}
    xch.         {xch_data. xch_clock.}
    xamp.        {xlane.xrx.xamp. xlane.xrx_clock.xamp.}
    xslicer_a.   {xlane.xrx.xslicer_a.}
    xslicer_b.   {xlane.xrx.xslicer_b.}
    xclk.        {xlane.xrx_clock.xclk.}
    ct           {xlane.xrx.ct xlane.xrx_clock.ct}
    out_p        {xlane.xrx.slp xlane.xrx_clock.ckp}
    out_n        {xlane.xrx.sln xlane.xrx_clock.ckn}
    tx_p         {tx_dp tx_cp}
    tx_n         {tx_dn tx_cn}
    rx_p         {rx_dp rx_cp}
    rx_n         {rx_dn rx_cn}
    nl_p         {nl_dp nl_cp}
    nl_n         {nl_dn nl_cn}
    nr_p         {nr_dp nr_cp}
    nr_n         {nr_dn nr_cn}
    fl_p         {fl_dp fl_cp}
    fl_n         {fl_dn fl_cn}
    fr_p         {fr_dp fr_cp}
    fr_n         {fr_dn fr_cn}
    iref_tx      {iref_tx_data iref_tx_clock}
    iref_rx      {iref_rx_data iref_rx_clock}
    vref         {vref}
}

# Under uic a capacitor starts at the difference of its nodes' .ic values,
# and a node without one counts as 0 V, so the supplies are preset too.
proc supply_lines {names} {
    set lines {}
    foreach name $names { lappend lines "v($name)={vdd}" }
    return ".ic [join $lines { }] v(vss)=0\n"
}

# .ic lines of the start state. Lane names are used as they are, or RENAME
# maps lane prefixes to another deck's hierarchy and drops every other node.
# The operating point has every trim leg off, so the gates of the legs that
# CODES turns on start at the slicer's common mode. Charging them from zero
# would pull vcm down for a few nanoseconds.
proc start_lines {{rename {}} {codes {}}} {
    global start_nodes start_map
    set nodes $start_nodes
    if {[dict size $codes] > 0} {
        foreach slicer {a b} {
            set levels [trim_levels [dict get $codes trim_$slicer]]
            set vcm [dict get $start_nodes xslicer_$slicer.vcm]
            foreach leg {p n} first {0 6} {
                for {set bit 0} {$bit < 6} {incr bit} {
                    if {![lindex $levels [expr {$first + $bit}]]} { dict set nodes xslicer_$slicer.gate_$leg$bit $vcm }
                }
            }
        }
    }
    set lines {}
    dict for {node value} $nodes {
        set names {}
        foreach {from targets} $start_map {
            set length [string length $from]
            if {[string index $from end] eq "." ? [string equal -length $length $from $node] : $node eq $from} {
                foreach to $targets { lappend names $to[string range $node $length end] }
                break
            }
        }
        foreach name $names {
            if {[llength $rename] > 0} {
                set renamed ""
                foreach {from to} $rename {
                    if {[string equal -length [string length $from] $from $name]} {
                        set renamed $to[string range $name [string length $from] end]
                        break
                    }
                }
                if {$renamed eq ""} continue
                set name $renamed
            }
            lappend lines ".ic v($name)=[format %.5f $value]"
        }
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------

proc lane_deck {tag bits codes stop_ps probes} {
    global dir
    set text [deck_head "PRBS7 at 8 Gb/s"]
    append text "\n* supplies, one for each die and one for the bench\n"
    append text "Vtx     vdd_tx     0   {vdd}\nVrx     vdd_rx     0   {vdd}\nVbench  vdd_bench  0   {vdd}\nVss vss 0 0\n"
    append text [transmit_sources $dir $tag $bits]
    append text [references]
    append text "\n* static codes from the logic\n"
    append text [receiver_codes $codes]
    append text "Vcal    cal_s 0  0\nRcal    cal_s cal_en 1k\n"

    append text "\n* lane\n"
    append text "Xlane d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data iref_tx_clock vref\n"
    append text "+ tx_dp tx_dn tx_cp tx_cn rx_dp rx_dn rx_cp rx_cn\n"
    append text "+ en code0 code1 code2 code3 code4 code5 code6 code7 dcd0 dcd1 dcd2 dcd3\n"
    append text "+ trp_a0 trp_a1 trp_a2 trp_a3 trp_a4 trp_a5 trn_a0 trn_a1 trn_a2 trn_a3 trn_a4 trn_a5\n"
    append text "+ trp_b0 trp_b1 trp_b2 trp_b3 trp_b4 trp_b5 trn_b0 trn_b1 trn_b2 trn_b3 trn_b4 trn_b5\n"
    append text "+ cal_en iref_rx_data iref_rx_clock q0 q1 q2 q3 bclk vdd_tx vdd_rx 0 lane\n"

    append text "\n* channels, victim pair in the middle\n"
    append text "Xch_data  nl_dp nl_dn tx_dp tx_dn nr_dp nr_dn fl_dp fl_dn rx_dp rx_dn fr_dp fr_dn 0 channel\n"
    append text "Xch_clock nl_cp nl_cn tx_cp tx_cn nr_cp nr_cn fl_cp fl_cn rx_cp rx_cn fr_cp fr_cn 0 channel\n"
    append text [neighbour_sources $dir $tag $bits]

    append text "\n* start state\n[supply_lines {vdd_tx vdd_rx vdd_bench vdd_bias}][start_lines {} $codes]"
    append text [transient $stop_ps [file join $dir $tag.txt] $probes]
    return $text
}

# Slicer clocks ck and ckb at 4 GHz, each through two bench inverters
proc slicer_clocks {} {
    global ui_ps edge_clock_ps first_edge_ps
    set period [expr {2 * $ui_ps}]
    set width [expr {$ui_ps - $edge_clock_ps}]
    set text ""
    foreach name {ck ckb} shift {0 1} {
        set edge [expr {$first_edge_ps + $shift * $ui_ps - $edge_clock_ps / 2.0}]
        append text "V$name ${name}_s 0 pulse(0 {vdd} ${edge}p ${edge_clock_ps}p ${edge_clock_ps}p ${width}p ${period}p)\n"
        append text "X${name}_1 vss vdd_bench ${name}_s ${name}_m INVx2_ASAP7_75t_R\n"
        append text "X${name}_2 vss vdd_bench ${name}_m $name INVx2_ASAP7_75t_R\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Eye deck
# ------------------------------------------------------------------------------
# Both transmitters, channels and neighbours, the clock receiver with its
# spine, and the data receiver's front end with both slicers clocked from the
# bench as the amplifier's load. The deskew line and the demux do not shape
# the eye's position against the deskew input, so they are left out.

proc eye_deck {tag bits stop_ps probes} {
    global dir ui_ps edge_clock_ps first_edge_ps
    set text [deck_head "eye position"]
    append text "\nVtx     vdd_tx     0   {vdd}\nVrx     vdd_rx     0   {vdd}\nVbench  vdd_bench  0   {vdd}\nVss vss 0 0\n"
    append text [transmit_sources $dir $tag $bits]
    append text [references]
    append text "Vcal    cal_en 0  0\nVtrim_off trim_off 0 {vdd}\n"

    append text "\n* transmitters and channels\n"
    append text "Xtx       d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data vref tx_dp tx_dn vdd_tx 0 lane_tx\n"
    append text "Xtx_clock vdd_tx 0 vdd_tx 0 ck0 ck90 ck180 ck270 iref_tx_clock vref tx_cp tx_cn vdd_tx 0 lane_tx_clock\n"
    append text "Xch_data  nl_dp nl_dn tx_dp tx_dn nr_dp nr_dn fl_dp fl_dn rx_dp rx_dn fr_dp fr_dn 0 channel\n"
    append text "Xch_clock nl_cp nl_cn tx_cp tx_cn nr_cp nr_cn fl_cp fl_cn rx_cp rx_cn fr_cp fr_cn 0 channel\n"
    append text [neighbour_sources $dir $tag $bits]

    append text "\n* clock receiver, and the data front end with bench-clocked slicers\n"
    append text "Xrx_clock rx_cp rx_cn 0 iref_rx_clock ck_b0 vdd_rx 0 clock_rx\n"
    append text "Xload ck_b0 vdd_rx 0 deskew_load\n"
    append text "Xpadp rx_dp vdd_rx 0 pad\nXpadn rx_dn vdd_rx 0 pad\n"
    append text "Xterm rx_dp rx_dn ct vdd_rx 0 rx_term\n"
    append text "Xamp rx_dp rx_dn ct cal_en iref_rx_data slp sln vdd_rx 0 rx_amp\n"
    append text [slicer_clocks]
    foreach slicer {a b} clock {ck ckb} {
        append text "Xslicer_$slicer slp sln $clock trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off q$slicer q${slicer}_b vdd_rx 0 rx_slicer\n"
    }

    append text "\n* start state\n[supply_lines {vdd_tx vdd_rx vdd_bench vdd_bias}]"
    append text [start_lines {xlane.xtx. xtx. xlane.xtx_clock. xtx_clock. xlane.xrx_clock. xrx_clock.
        xlane.xrx.xamp. xamp. xlane.xrx.xslicer xslicer xlane.xrx.ct ct xlane.xrx.sl sl
        xch_ xch_ tx_ tx_ rx_ rx_ nl_ nl_ nr_ nr_ fl_ fl_ fr_ fr_ iref_ iref_ vref vref}]
    append text [transient $stop_ps [file join $dir $tag.txt] $probes]
    return $text
}

# ------------------------------------------------------------------------------
# Receiver deck
# ------------------------------------------------------------------------------
# The data receiver with the clock receiver and its spine in front of the
# deskew line: the bit's whole clock path, loaded by both slicers and the
# demux. The clock pads take a 4 GHz clock at the line's swing through 50 ohm;
# the data pads take INPUT, a PWL pair or the common mode.

proc receiver_deck {title codes cal input en_ps control} {
    global line_cm ui_ps probe_swing edge_data_ps first_edge_ps
    set text [deck_head $title]
    append text "\nVrx     vdd_rx     0   {vdd}\nVbias   vdd_bias   0   {vdd}\nVss vss 0 0\n"
    append text "Iref_rx_data   vdd_bias  iref_rx_data   100u\n"
    append text "Iref_rx_clock  vdd_bias  iref_rx_clock  100u\n"

    append text "\n* forwarded clock at the pads\n"
    set high [expr {$line_cm + $probe_swing}]
    set low  [expr {$line_cm - $probe_swing}]
    set width [expr {$ui_ps - $edge_data_ps}]
    set period [expr {2 * $ui_ps}]
    set start [expr {$first_edge_ps - $edge_data_ps / 2.0}]
    append text "Vclock_p clock_p_s 0 pulse($low $high ${start}p ${edge_data_ps}p ${edge_data_ps}p ${width}p ${period}p)\n"
    append text "Vclock_n clock_n_s 0 pulse($high $low ${start}p ${edge_data_ps}p ${edge_data_ps}p ${width}p ${period}p)\n"
    append text "Rclock_p clock_p_s rx_cp 50\nRclock_n clock_n_s rx_cn 50\n"

    append text "\n* data pads\n$input"
    append text [receiver_codes $codes 1 [expr {$en_ps > 0 ? $en_ps : ""}]]
    append text "Vcal cal_s 0 [expr {$cal ? "{vdd}" : 0}]\nRcal cal_s cal_en 1k\n"
    append text "Xrx_clock rx_cp rx_cn 0 iref_rx_clock ck_b0 vdd_rx 0 clock_rx\n"
    append text "Xrx rx_dp rx_dn ck_b0 en code0 code1 code2 code3 code4 code5 code6 code7\n"
    append text "+ dcd0 dcd1 dcd2 dcd3\n+ trp_a0 trp_a1 trp_a2 trp_a3 trp_a4 trp_a5 trn_a0 trn_a1 trn_a2 trn_a3 trn_a4 trn_a5\n"
    append text "+ trp_b0 trp_b1 trp_b2 trp_b3 trp_b4 trp_b5 trn_b0 trn_b1 trn_b2 trn_b3 trn_b4 trn_b5 cal_en iref_rx_data\n"
    append text "+ q0 q1 q2 q3 bclk vdd_rx 0 lane_rx\n"
    append text "\n* start state\n[supply_lines {vdd_rx vdd_bias}]"
    append text [start_lines {xlane.xrx. xrx. xlane.xrx_clock. xrx_clock. iref_rx iref_rx} $codes]
    append text "\n.options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "$control\nrusage everything\n.endc\n.end\n"
    return $text
}

proc common_mode_input {} {
    global line_cm
    return "Vdata_cm data_cm 0 $line_cm\nRdata_p data_cm rx_dp 50\nRdata_n data_cm rx_dn 50\n"
}

proc tran_line {stop_ps} {
    global step_ps
    return "tran 1p ${stop_ps}p 0 ${step_ps}p uic\n"
}

proc complete_check {stop_ps} {
    return "let last = time\[length(time)-1\]\nif last ge [expr {$stop_ps * 0.999}]p\n  echo LOBVANE RUN COMPLETE\nend\n"
}

# Value of 'name = number' lines printed by ngspice, in order
proc printed {log name} {
    set values {}
    foreach {all value} [regexp -all -inline -line "^$name\\s*=\\s*(\[-0-9.eE+\]+)" $log] {
        lappend values $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Front-end deck
# ------------------------------------------------------------------------------
# Termination, amplifier, both slicers and the demux, the slicers clocked at
# 4 GHz through two bench inverters each. With cal_en the amplifier's inputs
# sit on the centre tap, so a slicer decides by its own offset and the
# amplifier's.

proc front_deck {title codes cal input control} {
    global line_cm ui_ps edge_clock_ps first_edge_ps
    set text [deck_head $title]
    append text "\nVrx     vdd_rx     0   {vdd}\nVbench  vdd_bench  0   {vdd}\nVbias   vdd_bias   0   {vdd}\nVss vss 0 0\n"
    append text "Iref_rx_data   vdd_bias  iref_rx_data   100u\n"
    append text $input
    append text [slicer_clocks]
    append text [trim_sources a [dict get $codes trim_a]]
    append text [trim_sources b [dict get $codes trim_b]]
    append text "Vcal cal_s 0 [expr {$cal ? "{vdd}" : 0}]\nRcal cal_s cal_en 1k\n"
    append text "Xpadp rx_dp vdd_rx 0 pad\nXpadn rx_dn vdd_rx 0 pad\n"
    append text "Xterm rx_dp rx_dn ct vdd_rx 0 rx_term\n"
    append text "Xamp rx_dp rx_dn ct cal_en iref_rx_data slp sln vdd_rx 0 rx_amp\n"
    append text "Xslicer_a slp sln ck trp_a0 trp_a1 trp_a2 trp_a3 trp_a4 trp_a5 trn_a0 trn_a1 trn_a2 trn_a3 trn_a4 trn_a5 qa qa_b vdd_rx 0 rx_slicer\n"
    append text "Xslicer_b slp sln ckb trp_b0 trp_b1 trp_b2 trp_b3 trp_b4 trp_b5 trn_b0 trn_b1 trn_b2 trn_b3 trn_b4 trn_b5 qb qb_b vdd_rx 0 rx_slicer\n"
    append text "Xdemux qa qb ck q0 q1 q2 q3 bclk vdd_rx 0 rx_demux2\n"
    append text "\n* start state\n[supply_lines {vdd_rx vdd_bench vdd_bias}][start_lines {xlane.xrx.xamp. xamp. xlane.xrx.xslicer xslicer xlane.xrx.ct ct xlane.xrx.sl sl iref_rx_data iref_rx_data} $codes]"
    append text "\n.options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "$control\nrusage everything\n.endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Slicer offset trim, with cal_en
# ------------------------------------------------------------------------------
# Both slicers are bisected together on the decisions of a short run.

set trim_decisions 4

proc trim_shares {codes tag} {
    global dir ui_ps vdd trim_decisions first_edge_ps
    set stop [expr {$first_edge_ps + 150 + ($trim_decisions + 1) * 2 * $ui_ps}]
    set waves [file join $dir trim_$tag.txt]
    set control "[tran_line $stop]wrdata $waves v(ck) v(ckb) v(qa) v(qb)\n[complete_check $stop]"
    run_deck trim_$tag [front_deck "slicer trim $tag" $codes 1 [common_mode_input] $control]
    set skip [expr {$stop - $trim_decisions * 2 * $ui_ps}]
    set out [spice::python lane ones --waves $waves --stop-ps $stop --skip-ps $skip --vdd $vdd --prefix ""]
    return [list [spice::figure $out share_a] [spice::figure $out share_b]]
}

# A higher code turns on more legs on the xn side, which raises the threshold,
# so the share of ones falls as the code rises. The search therefore starts
# from the middle without runs at the range ends, and a slicer whose runs
# never fall on both sides of one half has its offset outside the range.
proc trim_search {codes} {
    foreach slicer {a b} {
        set lo($slicer) -63
        set hi($slicer) 63
        set above($slicer) 0
        set below($slicer) 0
    }
    for {set step 0} {$step < 7} {incr step} {
        foreach slicer {a b} {
            dict set codes trim_$slicer [expr {int(floor(($lo($slicer) + $hi($slicer)) / 2.0))}]
        }
        lassign [trim_shares $codes step$step] share(a) share(b)
        foreach slicer {a b} {
            set code [dict get $codes trim_$slicer]
            if {$share($slicer) > 0.5} {
                set lo($slicer) $code
                incr above($slicer)
            } else {
                set hi($slicer) $code
                incr below($slicer)
            }
        }
    }
    foreach slicer {a b} {
        if {!$above($slicer) || !$below($slicer)} {
            spice::fail "slicer $slicer: the trim range does not cross its offset (search ended at $hi($slicer))"
        }
        puts "trim_${slicer}_code = $hi($slicer)"
    }
    return [dict replace $codes trim_a $hi(a) trim_b $hi(b)]
}

# ------------------------------------------------------------------------------
# Clock path: delay against code, spacing against dcd
# ------------------------------------------------------------------------------
# The deskew enable rises in the middle of a low phase of the line's input,
# so the n-th edge at ck is the n-th input edge after it, however long the
# line is. The third edges are taken, after ckb's hold node has charged. The
# input's phase comes from a short run with en held low.

proc input_phase {} {
    global dir ui_ps vdd first_edge_ps
    set stop [expr {$first_edge_ps + 900}]
    set waves [file join $dir phase.txt]
    set control "[tran_line $stop]wrdata $waves v(ck_b0)\n[complete_check $stop]"
    set codes [dict create code 0 dcd 8 trim_a 0 trim_b 0]
    run_deck phase [receiver_deck "deskew input phase" $codes 0 [common_mode_input] [expr {$stop + 100}] $control]
    set out [spice::python lane first-edge --waves $waves --stop-ps $stop --clock v(ck_b0) \
        --after-ps [expr {$stop - 2 * $ui_ps - 100}] --vdd $vdd]
    set edge [spice::figure $out edge_ps]
    # en rises in the middle of the low phase that follows that edge
    return [expr {$edge + 1.5 * $ui_ps}]
}

# The third ck edge after en comes about 560 ps plus the line's delay after
# it, and ckb up to 150 ps later. Without a delay to go by, each point's stop
# takes the slowest line, at slow_hot: about 200 ps plus 2.5 ps a code.
proc clock_sweep {tag codes points en_ps {delay_ps ""}} {
    global half_vdd
    set control ""
    set k 0
    foreach {code dcd} $points {
        set delay [expr {$delay_ps eq "" ? 220 + 2.55 * $code : $delay_ps}]
        set stop [expr {$en_ps + 750 + $delay}]
        foreach {name width value} [list code 8 $code dcd 4 $dcd] {
            for {set b 0} {$b < $width} {incr b} {
                append control "alterparam ${name}_$b=[expr {($value >> $b) & 1}]\n"
            }
        }
        append control "reset\n[tran_line $stop]"
        append control "meas tran in_rise when v(ck_b0)=$half_vdd rise=3 td=${en_ps}p\n"
        append control "meas tran ck_rise when v(xrx.ck)=$half_vdd rise=3 td=${en_ps}p\n"
        append control "meas tran ckb_rise when v(xrx.ckb)=$half_vdd rise=1 td=\$&ck_rise\n"
        append control "let delay$k = ck_rise - in_rise\nlet spacing$k = ckb_rise - ck_rise\n"
        append control "print delay$k spacing$k\n"
        incr k
    }
    append control "echo LOBVANE RUN COMPLETE\n"
    set first [dict create code [lindex $points 0] dcd [lindex $points 1] trim_a 0 trim_b 0]
    set log [run_deck clock_$tag [receiver_deck "clock path $tag" $first 0 [common_mode_input] $en_ps $control]]
    set rows {}
    for {set i 0} {$i < $k} {incr i} {
        set delay [printed $log delay$i]
        set spacing [printed $log spacing$i]
        if {[llength $delay] != 1 || [llength $spacing] != 1} {
            spice::fail "clock sweep $tag: point $i was not measured (see clock_$tag.log)"
        }
        lappend rows [list [lindex $points [expr {2 * $i}]] [lindex $points [expr {2 * $i + 1}]] \
            [format %.3f [expr {$delay * 1e12}]] [format %.3f [expr {$spacing * 1e12}]]]
    }
    return $rows
}

proc write_rows {path rows} {
    set text ""
    foreach row $rows { append text [join $row " "] "\n" }
    spice::write_file $path $text
}

# ------------------------------------------------------------------------------
# Sampling instant of each slicer
# ------------------------------------------------------------------------------
# The data pads toggle once near every clock edge of either slicer, each
# transition moved by another offset against the edge. A slicer's sampling
# instant lies between the latest transition it still saw and the earliest
# it missed, both taken at the slicer input against its clock's 50 % crossing.

set sampling_offsets {-30 -22 -16 -11 -7 -3 1 5 9 14 20 28}

proc sampling_run {codes ck_ps} {
    global dir ui_ps line_cm probe_swing edge_data_ps vdd sampling_offsets
    set high [expr {$line_cm + $probe_swing}]
    set low  [expr {$line_cm - $probe_swing}]
    set points_p "0 $high"
    set points_n "0 $low"
    set level 1
    set k 0
    foreach offset $sampling_offsets {
        foreach slicer {a b} {
            set edge [expr {$ck_ps + $k * 2 * $ui_ps + ($slicer eq "b" ? $ui_ps : 0)}]
            set t0 [expr {$edge + $offset - $edge_data_ps / 2.0}]
            set t1 [expr {$edge + $offset + $edge_data_ps / 2.0}]
            set from [expr {$level ? $high : $low}]
            set to   [expr {$level ? $low : $high}]
            append points_p " ${t0}p $from ${t1}p $to"
            append points_n " ${t0}p $to ${t1}p $from"
            set level [expr {!$level}]
        }
        incr k
    }
    set input "Vdata_p data_p_s 0 pwl($points_p)\nVdata_n data_n_s 0 pwl($points_n)\n"
    append input "Rdata_p data_p_s rx_dp 50\nRdata_n data_n_s rx_dn 50\n"
    set stop [expr {$ck_ps + ($k + 1) * 2 * $ui_ps}]
    set waves [file join $dir sampling.txt]
    set control "[tran_line $stop]wrdata $waves v(slp) v(sln) v(ck) v(ckb) v(qa) v(qb)\n"
    append control [complete_check $stop]
    run_deck sampling [front_deck "sampling instants" $codes 0 $input $control]
    return [spice::python lane sampling --waves $waves --stop-ps $stop --vdd $vdd \
        --from-ps [expr {$ck_ps - $ui_ps}] --ui-ps $ui_ps --prefix ""]
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# start state
set log [run_deck start [start_deck]]
set start_nodes [measure::operating_point [file join $dir start.ic]]
set vod_op [lindex [printed $log vod_far] 0]
if {$vod_op eq ""} { spice::fail "the start deck printed no far-end swing" }
puts "vod_far_op_mv = [format %.2f [expr {abs($vod_op) * 1e3}]]"

# offset trim with cal_en
set codes [trim_search [dict create code 128 dcd 8 trim_a 0 trim_b 0]]

# clock path grid
set en_ps [input_phase]
set grid {0 8  128 8  255 8  128 15}
set grid_rows [clock_sweep grid $codes $grid $en_ps]
set grid_path [file join $dir clock_grid.txt]
write_rows $grid_path $grid_rows
foreach row $grid_rows {
    lassign $row code dcd delay spacing
    puts "grid_delay_ps_code${code}_dcd$dcd = $delay"
    puts "grid_spacing_ps_code${code}_dcd$dcd = $spacing"
}

# sampling instants, the first clock edge taken from a trim run
set trim_stop [expr {$first_edge_ps + 150 + ($trim_decisions + 1) * 2 * $ui_ps}]
set out [spice::python lane first-edge --waves [file join $dir trim_step0.txt] --stop-ps $trim_stop \
    --clock v(ck) --after-ps 0 --vdd $vdd]
set ck_ps [expr {[spice::figure $out edge_ps] + 2 * 2 * $ui_ps}]
set out [sampling_run $codes $ck_ps]
set sampling_a [spice::figure $out instant_a_ps]
set sampling_b [spice::figure $out instant_b_ps]
puts "sampling_a_ps = $sampling_a"
puts "sampling_b_ps = $sampling_b"

# eye position against the deskew input
set train_total [expr {8 + $train_bits}]
set train_stop [expr {$first_edge_ps + ($train_total + 8) * $ui_ps}]
run_deck eye [eye_deck eye $train_total $train_stop "v(slp) v(sln) v(ck_b0)"]
set out [spice::python lane eye-phase --waves [file join $dir eye.txt] --stop-ps $train_stop \
    --skip-ps [expr {$first_edge_ps + 8 * $ui_ps}] --ui-ps $ui_ps --vdd $vdd \
    --plus v(slp) --minus v(sln) --clock v(ck_b0)]
set eye_phase [spice::figure $out eye_phase_ps]
puts "eye_phase_ps = $eye_phase"

# codes from the block figures
set python [file join $spice::root .venv bin python]
set env(PYTHONPATH) $spice::root
if {[catch {exec $python -m model.codes --grid $grid_path --eye-phase-ps $eye_phase \
        --sampling-a-ps $sampling_a --sampling-b-ps $sampling_b --ui-ps $ui_ps 2>@1} out]} {
    spice::fail "model.codes: $out"
}
foreach line [split $out \n] { if {[regexp {^\w+ = } $line]} { puts $line } }
dict set codes code [spice::figure $out deskew_code]
dict set codes dcd [spice::figure $out dcd_code]
set target [spice::figure $out deskew_target_ps]

# The chosen codes on the clock path, each moved by its slope while the
# interpolation misses by more than most of a step: the dcd curve bends at
# slow_hot, and the spacing also moves with the deskew code.
set spacing_target [spice::figure $out spacing_target_ps]
set slope [expr {([lindex $grid_rows 2 2] - [lindex $grid_rows 0 2]) / 255.0}]
set low_row [lsearch -inline -index 1 [lsearch -all -inline -index 0 $grid_rows 128] 8]
set high_row [lsearch -inline -index 1 [lsearch -all -inline -index 0 $grid_rows 128] 15]
set dcd_slope [expr {([lindex $high_row 3] - [lindex $low_row 3]) / 7.0}]
for {set pass 0} {$pass < 3} {incr pass} {
    set rows [clock_sweep check$pass $codes [list [dict get $codes code] [dict get $codes dcd]] $en_ps \
        [expr {$target + 50}]]
    lassign [lindex $rows 0] - - delay spacing
    set dcd [dict get $codes dcd]
    set local $dcd_slope
    set move_code [expr {round(($delay - $target) / $slope)}]
    if {abs($delay - $target) < 0.75 * $slope} { set move_code 0 }
    set move_dcd [expr {$local > 0 ? round(($spacing_target - $spacing) / $local) : 0}]
    if {$local > 0 && abs($spacing_target - $spacing) < 0.75 * $local} { set move_dcd 0 }
    set next_dcd [expr {min(15, max(0, $dcd + $move_dcd))}]
    if {$pass == 2 || ($move_code == 0 && $next_dcd == $dcd)} break
    dict set codes code [expr {min(255, max(0, [dict get $codes code] - $move_code))}]
    dict set codes dcd $next_dcd
}
puts "deskew_code_final = [dict get $codes code]"
puts "dcd_code_final = [dict get $codes dcd]"
puts "deskew_delay_ps = $delay"
puts "ck_to_ckb_ps = $spacing"
puts "deskew_error_ps = [format %.2f [expr {$delay - $target}]]"
puts "characterisation_cpu_s = [format %.1f $cpu_total]"
if {$codes_only} exit

# ------------------------------------------------------------------------------
# PRBS run
# ------------------------------------------------------------------------------

# The first 16 to 20 bits go to the transmitter's pipeline filling from zero
# (20 at fast_cold), and the demux delivers the last compared bits about 8 UI
# after they are sent.
set total [expr {$startup_bits + $compare_bits + 4}]
set stop [expr {$first_edge_ps + ($total + 4) * $ui_ps}]
set probes "v(xlane.xrx.slp) v(xlane.xrx.sln) v(xlane.xrx.ck) v(xlane.xrx.ckb) v(q0) v(q1) v(q2) v(q3) v(bclk) v(rx_dp) v(rx_dn) i(vtx) i(vrx) i(vbias)"
set waves [file join $dir lane.txt]
set cpu_before $cpu_total
set log [run_deck lane [lane_deck lane $total $codes $stop $probes]]
set lane_cpu [expr {$cpu_total - $cpu_before}]

# bits compared after start-up
set start_ps [expr {$first_edge_ps + $startup_bits * $ui_ps}]
set out [spice::python prbs check $waves --stop ${stop}p --clock v(bclk) \
    --data v(q0) v(q1) v(q2) v(q3) --vdd $vdd --bits $compare_bits \
    --skip [expr {$startup_bits / 4}] --edge rise]
puts "errors = [spice::figure $out errors]"
puts "bits = [spice::figure $out bits]"

# eye at the slicer input
set out [spice::python eye $waves --stop ${stop}p --plus v(xlane.xrx.slp) --minus v(xlane.xrx.sln) \
    --clock v(xlane.xrx.ck) --clock-b v(xlane.xrx.ckb) --vdd $vdd --ui ${ui_ps}p \
    --start ${start_ps}p --plot [file join $dir eye.png] --title "slicer input, $corner"]
foreach name {eye_height_mv eye_height_a_mv eye_height_b_mv eye_width_ps eye_width_ui} {
    puts "$name = [spice::figure $out $name]"
}

# far-end swing after the longest runs, first and last 32 compared bits
set out [spice::python lane swing --waves $waves --stop-ps $stop --plus v(rx_dp) --minus v(rx_dn) \
    --from-ps $start_ps --bits $compare_bits --ui-ps $ui_ps --window 32]
puts "vod_far_first_mv = [spice::figure $out first_mv]"
puts "vod_far_last_mv = [spice::figure $out last_mv]"

# energy of the IP's own supplies over the compared bits
set t1_ps [expr {$start_ps + $compare_bits * $ui_ps}]
set out [spice::python energy $waves --stop ${stop}p --supply i(vtx)=$vdd --supply i(vrx)=$vdd \
    --supply i(vbias)=$vdd --from ${start_ps}p --to ${t1_ps}p --bits $compare_bits]
puts "energy_pj_bit = [spice::figure $out energy_pj_bit]"
puts "power_mw = [spice::figure $out power_mw]"

# simulation cost
set out [spice::python netlist count [file join $dir lane.sp]]
puts "devices = [spice::figure $out devices]"
puts "cpu_s_per_bit = [format %.3f [expr {$lane_cpu / $total}]]"
puts "bench_cpu_s = [format %.1f $cpu_total]"
