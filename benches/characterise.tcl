# ==============================================================================
# characterise.tcl           Block decks shared by the model and lane benches
# ==============================================================================

source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] driver measure.tcl]

proc measure::fail {message} { spice::fail "measure: $message" }

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set ui_ps            125.0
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
set condition_header ""
set supply_points_v  {0.665 0.700 0.735}
set temp_ends_c      {-40 125}
# PRBS7 start states of the left and right data neighbours, then the clock's
set neighbour_states {0x35 0x4b 0x1e 0x62}

# Options of both benches. OPTIONS maps each bench's own options to variables.
proc bench_setup {default_folder {options {}}} {
    global argv env corner dir wire_scale header vdd half_vdd step_ps cells levels kit channel
    foreach {key value} $argv {
        if {$key eq "--corner"} {
            set corner $value
        } elseif {$key eq "--wire-scale"} {
            set wire_scale $value
        } elseif {$key eq "--dir"} {
            set dir $value
        } elseif {[dict exists $options $key]} {
            uplevel #0 [list set [dict get $options $key] $value]
        } else {
            spice::fail "unknown option $key"
        }
    }
    if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set dir $env(SIGNOFF_DIR) }
    if {[info exists env(SIGNOFF_WIRE_SCALE)] && $env(SIGNOFF_WIRE_SCALE) ne ""} { set wire_scale $env(SIGNOFF_WIRE_SCALE) }
    if {$dir eq ""} { set dir [file join $spice::root build $default_folder $corner] }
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

    # netlists
    set cells   [spice::cells $dir "" 1]
    set levels  [spice::levels $dir {tx_pin rx_pin lane_tx lane_rx clock_rx lane elastic_load}]
    set kit     [file join $dir kitcells.sp]
    spice::tcl kitcell.tcl $kit {*}$spice::level_kit
    set channel [file join $spice::root channel channel.sp]
    if {![file exists $channel]} { spice::fail "no channel model at $channel" }
}

# CONDITION_HEADER, when set, stands in for the corner's header in the drift
# decks.
proc deck_head {title} {
    global header condition_header wire_scale cells kit levels channel
    set text "Lobvane, $title\n[expr {$condition_header ne "" ? $condition_header : $header}]"
    append text ".param wire_scale=$wire_scale\n"
    foreach path [concat [list $cells $kit] $levels [list $channel]] {
        append text ".include $path\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------
# Two ngspice runs share the machine. Decks that no later deck waits on go to
# a queue that runs beside the chain of dependent decks, and their logs are
# collected when they are needed.

set cpu_total   0.0
set slots       2
set queue       {}
set running     [dict create]
set finished    [dict create]
set fallbacks   [dict create]

proc deck_cost {name} {
    global dir cpu_total
    set cpu [spice::cpu_seconds [file join $dir $name.log]]
    set cpu_total [expr {$cpu_total + $cpu}]
    puts "cpu_s_$name = [format %.1f $cpu]"
}

# What went wrong with a finished run, or nothing
proc deck_problem {name status message} {
    global dir env
    set log [file join $dir $name.log]
    if {$status} { return "ngspice failed on $name.sp: $message (see $log)" }
    set env(PYTHONPATH) $spice::root
    if {[catch {exec [file join $spice::root .venv bin python] -m lobvane.logcheck $log 2>@1} out]} {
        return "lobvane.logcheck: $out"
    }
    return ""
}

# A deck with a FALLBACK (the same deck at a shorter maximum step) that stops
# with "Timestep too small" or another logged failure runs once more as
# NAME_fine, and its log then stands for NAME's. The stops come at the
# reference nodes early in a run from the preset start, at any corner. A
# fallback at 2 ps that stops too runs a last time at 1 ps as NAME_finest:
# at tt, 0.735 V the sampling deck stopped at 4 ps on iref_rx_data at 0.6 ns
# and at 2 ps on a slicer's reset node at a clock edge, 3.2 ns in.
proc run_deck {name text {fallback ""}} {
    global dir
    if {$fallback eq ""} { set fallback [finer_text $text] }
    queue_service 1
    set deck [file join $dir $name.sp]
    spice::write_file $deck $text
    if {$fallback eq ""} {
        set log [spice::run $deck [file join $dir $name.log]]
        deck_cost $name
    } elseif {[run_checked $name] ne ""} {
        puts "deck_retried_$name = 1"
        set log [run_fallback ${name}_fine $fallback]
    } else {
        set log [spice::read_file [file join $dir $name.log]]
    }
    queue_service 0
    return $log
}

# Runs the written deck NAME, prints its cost and returns what went wrong,
# or nothing
proc run_checked {name} {
    global dir env
    if {![info exists env(SPICE_USERINIT_DIR)]} { set env(SPICE_USERINIT_DIR) [file join $spice::root build spiceinit] }
    set here [pwd]
    cd $dir
    set status [catch {exec /usr/bin/time -f "%U %S" -o $name.log.cpu ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    set problem [deck_problem $name $status $message]
    deck_cost $name
    return $problem
}

# Runs the fallback deck NAME from TEXT, and once more at 1 ps as
# NAME's stem with _finest when it stops at 2 ps
proc run_fallback {name text} {
    global dir
    spice::write_file [file join $dir $name.sp] $text
    set problem [run_checked $name]
    if {$problem eq ""} { return [spice::read_file [file join $dir $name.log]] }
    set finest [finest_deck $name $text]
    if {$finest eq ""} { spice::fail $problem }
    set log [spice::run [file join $dir $finest.sp] [file join $dir $finest.log]]
    deck_cost $finest
    return $log
}

# Writes the fallback NAME_fine from TEXT again with its 2 ps uic transients
# at 1 ps as NAME_finest, and returns that name, or nothing when TEXT has no
# 2 ps transient
proc finest_deck {name text} {
    global dir
    if {[regsub -all " 0 2p uic\n" $text " 0 1p uic\n" text] == 0} { return "" }
    set stem [string range $name 0 end-5]
    puts "deck_retried_${stem}_at_1ps = 1"
    spice::write_file [file join $dir ${stem}_finest.sp] $text
    return ${stem}_finest
}

proc submit_deck {name text {fallback ""}} {
    global dir queue fallbacks
    if {$fallback eq ""} { set fallback [finer_text $text] }
    spice::write_file [file join $dir $name.sp] $text
    if {$fallback ne ""} { dict set fallbacks $name $fallback }
    lappend queue $name
    queue_service 0
}

# Launches queued decks while slots are free, FOREGROUND counting as one, and
# checks every run that has ended as spice::run does.
proc queue_service {foreground} {
    global dir queue running finished slots env fallbacks
    dict for {name channel} $running {
        read $channel
        if {![eof $channel]} continue
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message]
        dict unset running $name
        set problem [deck_problem $name $status $message]
        deck_cost $name
        if {$problem ne "" && [dict exists $fallbacks $name]} {
            puts "deck_retried_$name = 1"
            spice::write_file [file join $dir ${name}_fine.sp] [dict get $fallbacks $name]
            dict unset fallbacks $name
            set queue [linsert $queue 0 ${name}_fine]
            continue
        }
        if {$problem ne "" && [string match *_fine $name]} {
            set finest [finest_deck $name [spice::read_file [file join $dir $name.sp]]]
            if {$finest ne ""} {
                set queue [linsert $queue 0 $finest]
                continue
            }
        }
        if {$problem ne ""} { spice::fail $problem }
        set log [spice::read_file [file join $dir $name.log]]
        if {[string match *_fine $name]} { set name [string range $name 0 end-5] }
        if {[string match *_finest $name]} { set name [string range $name 0 end-7] }
        dict set finished $name $log
    }
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        set env(SPICE_USERINIT_DIR) [file join $spice::root build spiceinit]
    }
    while {[llength $queue] > 0 && [dict size $running] + $foreground < $slots} {
        set queue [lassign $queue name]
        set here [pwd]
        cd $dir
        set log [file join $dir $name.log]
        set channel [open [list | /usr/bin/time -f "%U %S" -o $log.cpu ngspice -b $name.sp -o $log 2>@1] r]
        cd $here
        fconfigure $channel -blocking 0
        dict set running $name $channel
    }
}

# Log of a queued deck, waiting for it
proc collect_deck {name} {
    global finished running queue
    while {![dict exists $finished $name]} {
        if {![dict exists $running $name] && ![dict exists $running ${name}_fine]
                && ![dict exists $running ${name}_finest] && $name ni $queue
                && "${name}_fine" ni $queue && "${name}_finest" ni $queue} {
            spice::fail "deck $name was never queued"
        }
        after 250
        queue_service 0
    }
    return [dict get $finished $name]
}

# A deck's text with its uic transients at the next shorter maximum step, or
# nothing when it has none
proc finer_text {text} {
    global step_ps
    set fine [expr {$step_ps > 2 ? 2 : 1}]
    if {[regsub -all " 0 ${step_ps}p uic\n" $text " 0 ${fine}p uic\n" text] == 0} { return "" }
    return $text
}

# Text of a deck made by SCRIPT at the next shorter maximum step, for a
# second run after a failed one
proc finer {script} {
    global step_ps
    set saved $step_ps
    set step_ps [expr {$step_ps > 2 ? 2 : 1}]
    set status [catch {uplevel 1 $script} result]
    set step_ps $saved
    return -code $status $result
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

proc trim_sources {slicer value {sweep 0}} {
    set levels [spice::trim_levels $value]
    set text ""
    foreach leg {tp tn} first {0 7} {
        set word 0
        for {set bit 0} {$bit < 7} {incr bit} {
            set word [expr {$word | ([lindex $levels [expr {$first + $bit}]] << $bit)}]
        }
        append text [code_sources ${leg}_$slicer $word 7 $sweep]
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

# Neighbour pairs: other PRBS7 phases through 50 ohm and pads, far ends on
# receive pins
proc neighbour_sources {folder tag bits} {
    global ui_ps edge_data_ps neighbour_swing line_cm first_edge_ps
    set text "\n* neighbour pairs\n"
    set high [expr {$line_cm + $neighbour_swing}]
    set low  [expr {$line_cm - $neighbour_swing}]
    set start [expr {$first_edge_ps + 4 * $ui_ps + 60.0}]
    global neighbour_states
    foreach pair {l_d r_d l_c r_c} state $neighbour_states {
        lassign [split $pair _] side lane
        set name n${side}_${lane}
        foreach leg {p n} invert {{} --invert} {
            append text [pwl_source "V$name$leg ${name}${leg}_s 0" [file join $folder ${tag}_$name$leg.pwl] \
                --count $bits --period ${ui_ps}p --edge ${edge_data_ps}p --low $low --high $high \
                --delay ${start}p --state $state {*}$invert]
            append text "R$name$leg ${name}${leg}_s $name$leg 50\n"
            append text "Xpn$name$leg $name$leg vdd_tx 0 pad\n"
        }
        append text "Xrf$name f${side}_${lane}p f${side}_${lane}n f${side}_${lane}_inp f${side}_${lane}_inn ct_$name vdd_rx 0 rx_pin\n"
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
    xtx.xdrv.cm_sense 0.35 xtx.xdrv.top 0.47 xtx.xdrv.bottom 0.22 xtx.xdrv.ref_drain 0.47
    xtx.xdrv.ref_tap 0.42 xtx.xdrv.mirror 0.2 xtx.xdrv.cm_out 0.35 xtx.xdrv.servo_mid 0.43
    xtx.xdrv.servo_load 0.4 xtx.xdrv.servo_tail 0.1 xtx.xdrv.cm_load 0.33 xtx.xdrv.cm_tail 0.12
    xtx.xdrv.bias 0.3 xtx.outp 0.35 xtx.outn 0.35
}

# The bridge held in one state through the pre-driver's resistance
proc held_bridge {} {
    set text "\n* bridge held in one state through the pre-driver's resistance\n"
    foreach {pin level} {sp_p 0 sp_n {vdd} sn_p 0 sn_n {vdd}} {
        append text "Vg_$pin g_$pin 0 $level\nRg_$pin g_$pin $pin 200\n"
    }
    append text "Xtx sp_p sp_n sn_p sn_n iref_tx vref tx_p tx_n vdd_tx 0 tx_pin\n"
    return $text
}

proc driver_nodesets {} {
    global driver_nodeset
    set nodeset {}
    foreach {node value} $driver_nodeset { lappend nodeset "v($node)=$value" }
    return "\n.nodeset [join $nodeset { }]\n"
}

proc start_deck {{ic start.ic}} {
    global line_cm driver_nodeset dir
    set text [deck_head "operating point of the analog blocks"]
    append text "\nVtx     vdd_tx     0   {vdd}\nVrx     vdd_rx     0   {vdd}\n"
    append text "Iref_tx   iref_tx   0  100u\nVbias   vdd_bias   0   {vdd}\nIref_rx   vdd_bias  iref_rx   100u\n"
    append text "Vvref   vref_s  0  0.35\nRvref   vref_s  vref  1k\n"

    append text [held_bridge]

    append text "\n* channel, neighbours idle at the line common mode\n"
    append text "Vcm_neighbour cm_neighbour 0 $line_cm\n"
    append text "Xch nl_p nl_n tx_p tx_n nr_p nr_n fl_p fl_n rx_p rx_n fr_p fr_n 0 channel\n"
    foreach name {nl_p nl_n nr_p nr_n} { append text "R$name cm_neighbour $name 50\n" }
    foreach side {l r} {
        append text "Xrf_$side f${side}_p f${side}_n f${side}_inp f${side}_inn ct_$side vdd_rx 0 rx_pin\n"
    }

    append text "\n* receiving front end, cal_en low, slicer clocks low\n"
    append text "Vcal cal_en 0 0\nVck_low ck_low 0 0\nVtrim_high trim_high 0 {vdd}\n"
    append text "Xrx rx_p rx_n inp inn ct vdd_rx 0 rx_pin\n"
    append text "Xamp inp inn ct cal_en iref_rx out_p out_n vdd_rx 0 rx_amp\n"
    foreach slicer {a b} {
        append text "Xslicer_$slicer out_p out_n ck_low [spice::trim_nets 0 trim_high 0] q_$slicer qb_$slicer vdd_rx 0 rx_slicer\n"
    }
    append text "Xclk out_p out_n ck_clock vdd_rx 0 clk_rx\n"

    append text [driver_nodesets]
    append text ".options klu rshunt=1e9\n.control\nop\n"
    append text "let vod_far = v(rx_p) - v(rx_n)\nprint vod_far\n"
    append text "wrnodev $ic\necho LOBVANE RUN COMPLETE\n.endc\n.end\n"
    return $text
}

# Node names of the start deck and what they are called in the lane deck
set start_map {
    xtx.         {xlane.xtx.xpin. xlane.xtx_clock.xpin.}
    xch.         {xch_data. xch_clock.}
    xamp.        {xlane.xrx.xamp. xlane.xrx_clock.xamp.}
    xslicer_a.   {xlane.xrx.xslicer_a.}
    xslicer_b.   {xlane.xrx.xslicer_b.}
    xclk.        {xlane.xrx_clock.xclk.}
    ct           {xlane.xrx.ct xlane.xrx_clock.ct}
    inp          {xlane.xrx.inp xlane.xrx_clock.inp}
    inn          {xlane.xrx.inn xlane.xrx_clock.inn}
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
# The operating point has both slicers at code 0, so the trim DAC gates of
# the slicers start at the levels of CODES. Charging them through the DAC
# would take a few nanoseconds.
proc start_lines {{rename {}} {codes {}}} {
    global start_nodes start_map vdd
    set nodes $start_nodes
    if {[dict size $codes] > 0} {
        foreach slicer {a b} {
            lassign [spice::trim_gates [dict get $codes trim_$slicer] $vdd] gate_p gate_n
            dict set nodes xslicer_$slicer.gate_p $gate_p
            dict set nodes xslicer_$slicer.gate_n $gate_n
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
# Eye and step deck
# ------------------------------------------------------------------------------
# Both transmitters, channels and neighbours, the clock receiver with its
# spine, and the data receiver's front end with both slicers clocked from the
# bench as the amplifier's load. The deskew line and the demux do not shape
# the eye's position against the deskew input, so they are left out. After
# BITS of PRBS7 the neighbours fall quiet and the data words hold LOW_GROUPS
# words of zeros, then ones to the end, which gives the transmitter's step
# and the clock lane's steady wave from the same run.

# Appends level changes to a PWL file written by the measurement package
proc extend_pwl {path changes edge_ps} {
    set text [string trimright [spice::read_file $path]]
    if {![regexp {\n\+\s*([-0-9.e+]+)\s+([-0-9.e+]+)\s*\n\+\s*\)$} $text -> last level]} {
        spice::fail "cannot extend the PWL source $path"
    }
    set text [string range $text 0 [string last "\n" $text]]
    foreach {time_ps value} $changes {
        if {$value == $level} continue
        append text [format "+ %.6e  %s\n+ %.6e  %s\n" [expr {($time_ps - $edge_ps / 2.0) * 1e-12}] $level \
            [expr {($time_ps + $edge_ps / 2.0) * 1e-12}] $value]
        set level $value
    }
    spice::write_file $path "$text+ )\n"
}

# Time of the data words' change into word GROUP, ps
proc word_time {group} {
    global ui_ps first_edge_ps
    return [expr {$first_edge_ps + 4 * $ui_ps + 20 + $group * 4 * $ui_ps}]
}

proc eye_deck {tag bits low_groups stop_ps probes {clock_lane 1}} {
    global dir ui_ps edge_clock_ps first_edge_ps edge_data_ps vdd
    set text [deck_head [expr {$clock_lane ? "eye position and data step" : "data step"}]]
    append text "\nVtx     vdd_tx     0   {vdd}\nVrx     vdd_rx     0   {vdd}\nVbench  vdd_bench  0   {vdd}\nVss vss 0 0\n"
    append text [transmit_sources $dir $tag $bits]
    set first [expr {($bits + 3) / 4}]
    for {set i 0} {$i < 4} {incr i} {
        extend_pwl [file join $dir ${tag}_d$i.pwl] [list [word_time $first] $vdd [word_time [expr {$first + $low_groups}]] 0] $edge_data_ps
    }
    append text [references]
    append text "Vcal    cal_en 0  0\nVtrim_high trim_high 0 {vdd}\n"

    append text "\n* transmitters and channels\n"
    append text "Xtx       d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data vref tx_dp tx_dn vdd_tx 0 lane_tx\n"
    append text "Xch_data  nl_dp nl_dn tx_dp tx_dn nr_dp nr_dn fl_dp fl_dn rx_dp rx_dn fr_dp fr_dn 0 channel\n"
    if {$clock_lane} {
        append text "Xtx_clock vdd_tx 0 vdd_tx 0 ck0 ck90 ck180 ck270 iref_tx_clock vref tx_cp tx_cn vdd_tx 0 lane_tx_clock\n"
        append text "Xch_clock nl_cp nl_cn tx_cp tx_cn nr_cp nr_cn fl_cp fl_cn rx_cp rx_cn fr_cp fr_cn 0 channel\n"
    }
    append text [neighbour_sources $dir $tag $bits]

    append text "\n* clock receiver, and the data front end with bench-clocked slicers\n"
    if {$clock_lane} {
        append text "Xrx_clock rx_cp rx_cn 0 iref_rx_clock ck_b0 vdd_rx 0 clock_rx\n"
        append text "Xload ck_b0 vdd_rx 0 deskew_load\n"
    }
    append text "Xrx rx_dp rx_dn inp inn ct vdd_rx 0 rx_pin\n"
    append text "Xamp inp inn ct cal_en iref_rx_data slp sln vdd_rx 0 rx_amp\n"
    append text [slicer_clocks]
    foreach slicer {a b} clock {ck ckb} {
        append text "Xslicer_$slicer slp sln $clock [spice::trim_nets 0 trim_high 0] q$slicer q${slicer}_b vdd_rx 0 rx_slicer\n"
    }

    append text "\n* start state\n[supply_lines {vdd_tx vdd_rx vdd_bench vdd_bias}]"
    if {$clock_lane} {
        append text [start_lines {xlane.xtx. xtx. xlane.xtx_clock. xtx_clock. xlane.xrx_clock. xrx_clock.
            xlane.xrx.xamp. xamp. xlane.xrx.xslicer xslicer xlane.xrx.ct ct xlane.xrx.in in xlane.xrx.sl sl
            xch_ xch_ tx_ tx_ rx_ rx_ nl_ nl_ nr_ nr_ fl_ fl_ fr_ fr_ iref_ iref_ vref vref}]
    } else {
        append text [start_lines {xlane.xtx. xtx. xlane.xrx.xamp. xamp. xlane.xrx.xslicer xslicer
            xlane.xrx.ct ct xlane.xrx.in in xlane.xrx.sl sl xch_data. xch_data. tx_d tx_d rx_d rx_d
            nl_d nl_d nr_d nr_d fl_d fl_d fr_d fr_d iref_tx_data iref_tx_data iref_rx_data iref_rx_data vref vref}]
    }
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
    append text "+ dcd0 dcd1 dcd2 dcd3\n+ tp_a0 tp_a1 tp_a2 tp_a3 tp_a4 tp_a5 tp_a6 tn_a0 tn_a1 tn_a2 tn_a3 tn_a4 tn_a5 tn_a6\n"
    append text "+ tp_b0 tp_b1 tp_b2 tp_b3 tp_b4 tp_b5 tp_b6 tn_b0 tn_b1 tn_b2 tn_b3 tn_b4 tn_b5 tn_b6 cal_en iref_rx_data\n"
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
# Receive pins, amplifier, both slicers and the demux, the slicers clocked at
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
    append text "Xrx rx_dp rx_dn inp inn ct vdd_rx 0 rx_pin\n"
    append text "Xamp inp inn ct cal_en iref_rx_data slp sln vdd_rx 0 rx_amp\n"
    append text "Xslicer_a slp sln ck tp_a0 tp_a1 tp_a2 tp_a3 tp_a4 tp_a5 tp_a6 tn_a0 tn_a1 tn_a2 tn_a3 tn_a4 tn_a5 tn_a6 qa qa_b vdd_rx 0 rx_slicer\n"
    append text "Xslicer_b slp sln ckb tp_b0 tp_b1 tp_b2 tp_b3 tp_b4 tp_b5 tp_b6 tn_b0 tn_b1 tn_b2 tn_b3 tn_b4 tn_b5 tn_b6 qb qb_b vdd_rx 0 rx_slicer\n"
    append text "Xdemux qa qb ck q0 q1 q2 q3 bclk vdd_rx 0 rx_demux2\n"
    append text "Xelastic q0 q1 q2 q3 bclk vdd_rx 0 elastic_load\n"
    append text "\n* start state\n[supply_lines {vdd_rx vdd_bench vdd_bias}][start_lines {xlane.xrx.xamp. xamp. xlane.xrx.xslicer xslicer xlane.xrx.ct ct xlane.xrx.in in xlane.xrx.sl sl iref_rx_data iref_rx_data} $codes]"
    append text "\n.options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "$control\nrusage everything\n.endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Slicer offset trim, with cal_en
# ------------------------------------------------------------------------------
# Both slicers are bisected together on the decisions of a short run.

set trim_decisions 4

# The trim decks take at most a 3 ps step: with the trim DAC's hold
# capacitors, 4 ps stops the deck at code 7 at tt with "Timestep too small"
# as the tail turns on.
proc trim_shares {codes tag} {
    global dir ui_ps vdd trim_decisions first_edge_ps step_ps
    set stop [expr {$first_edge_ps + 150 + ($trim_decisions + 1) * 2 * $ui_ps}]
    set waves [file join $dir trim_$tag.txt]
    set control "tran 1p ${stop}p 0 [expr {min($step_ps, 3)}]p uic\nwrdata $waves v(ck) v(ckb) v(qa) v(qb)\n[complete_check $stop]"
    run_deck trim_$tag [front_deck "slicer trim $tag" $codes 1 [common_mode_input] $control]
    set skip [expr {$stop - $trim_decisions * 2 * $ui_ps}]
    set out [spice::python lane ones --waves $waves --stop-ps $stop --skip-ps $skip --vdd $vdd --prefix ""]
    return [list [spice::figure $out share_a] [spice::figure $out share_b]]
}

# A higher code raises the xn side's trim gate, which raises the threshold,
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
                set hi_share($slicer) $share($slicer)
                incr below($slicer)
            }
        }
    }
    foreach slicer {a b} {
        if {!$above($slicer) || !$below($slicer)} {
            spice::fail "slicer $slicer: the trim range does not cross its offset (search ended at $hi($slicer))"
        }
    }

    # The codes beside the result are decided again. A share of ones that
    # rises from the code below through the result to the code above is a
    # step the wrong way and fails. Shares that fall without straddling one
    # half put the 50 % code a step from the result, which is printed.
    foreach side {below above} {
        foreach slicer {a b} {
            dict set codes trim_$slicer [expr {$side eq "below" ? $hi($slicer) - 1 : min($hi($slicer) + 1, 63)}]
        }
        lassign [trim_shares $codes $side] share_$side\(a) share_$side\(b)
    }
    foreach slicer {a b} {
        puts "trim_${slicer}_share_below = $share_below($slicer)"
        puts "trim_${slicer}_share_above = $share_above($slicer)"
        if {$share_below($slicer) < $hi_share($slicer) || $hi_share($slicer) < $share_above($slicer)} {
            spice::fail "slicer $slicer: a trim step went the wrong way, shares of ones $share_below($slicer),\
                $hi_share($slicer) and $share_above($slicer) at codes [expr {$hi($slicer) - 1}] to [expr {$hi($slicer) + 1}]"
        }
        if {$share_below($slicer) <= 0.5 || $share_above($slicer) > 0.5} {
            puts stderr "slicer $slicer: the 50 % code is a step from the result $hi($slicer)"
        }
    }
    foreach slicer {a b} { puts "trim_${slicer}_code = $hi($slicer)" }
    return [dict replace $codes trim_a $hi(a) trim_b $hi(b)]
}

# ------------------------------------------------------------------------------
# Clock path: delay against code, spacing against dcd
# ------------------------------------------------------------------------------
# The deskew enable rises in the middle of a low phase of the line's input,
# so the n-th edge at ck is the n-th input edge after it, however long the
# line is. The third edges are taken, after ckb's hold node has charged. The
# input's phase comes from a short run with en held low.

# The deskew input's phase is taken from a receiver run that has already
# ended, at the edges near 1 ns, where the sweeps' decks would place it.
proc input_phase {waves stop_ps} {
    global ui_ps vdd first_edge_ps
    set out [spice::python lane first-edge --waves $waves --stop-ps $stop_ps --clock v(ck_b0) \
        --after-ps [expr {$first_edge_ps + 900 - 2 * $ui_ps - 100}] --vdd $vdd]
    set edge [spice::figure $out edge_ps]
    # en rises in the middle of the low phase that follows that edge
    return [expr {$edge + 1.5 * $ui_ps}]
}

# The third ck edge after en comes about 560 ps plus the line's delay after
# it, and ckb up to 150 ps later. Without a delay to go by, each point's stop
# takes the slowest line, at slow_hot: about 200 ps plus 2.5 ps a code, and
# 30 % more a unit of wire_scale above 1, since doubled wire loads slow the
# line by up to 27 % (slow_hot, code 64). Every point clears its measures
# first, so a point whose measure fails prints nothing instead of the last
# point's value.
proc clock_sweep_deck {tag points en_ps {delay_ps ""}} {
    global half_vdd wire_scale
    set control ""
    set k 0
    foreach {code dcd} $points {
        set delay [expr {$delay_ps eq "" ? (220 + 2.55 * $code) * (1 + 0.3 * ($wire_scale - 1)) : $delay_ps}]
        set stop [expr {$en_ps + 750 + $delay}]
        foreach {name width value} [list code 8 $code dcd 4 $dcd] {
            for {set b 0} {$b < $width} {incr b} {
                append control "alterparam ${name}_$b=[expr {($value >> $b) & 1}]\n"
            }
        }
        append control "reset\n[tran_line $stop]"
        append control "meas tran in_rise$k when v(ck_b0)=$half_vdd rise=3 td=${en_ps}p\n"
        append control "meas tran ck_rise$k when v(xrx.ck)=$half_vdd rise=3 td=${en_ps}p\n"
        append control "meas tran ckb_rise$k when v(xrx.ckb)=$half_vdd rise=1 td=\$&ck_rise$k\n"
        append control "let delay$k = ck_rise$k - in_rise$k\nlet spacing$k = ckb_rise$k - ck_rise$k\n"
        append control "print delay$k spacing$k\n"
        incr k
    }
    append control "echo LOBVANE RUN COMPLETE\n"
    set first [dict create code [lindex $points 0] dcd [lindex $points 1] trim_a 0 trim_b 0]
    return [receiver_deck "clock path $tag" $first 0 [common_mode_input] $en_ps $control]
}

# Rows of code, dcd, delay and spacing in ps
proc clock_sweep_rows {tag points log} {
    set rows {}
    set k [expr {[llength $points] / 2}]
    for {set i 0} {$i < $k} {incr i} {
        set delay [printed $log delay$i]
        set spacing [printed $log spacing$i]
        if {[llength $delay] != 1 || [llength $spacing] != 1 || $delay <= 0 || $spacing <= 0} {
            spice::fail "clock sweep $tag: point $i was not measured (see clock_$tag.log)"
        }
        lappend rows [list [lindex $points [expr {2 * $i}]] [lindex $points [expr {2 * $i + 1}]] \
            [format %.3f [expr {$delay * 1e12}]] [format %.3f [expr {$spacing * 1e12}]]]
    }
    return $rows
}

proc clock_sweep {tag points en_ps {delay_ps ""}} {
    set log [run_deck clock_$tag [clock_sweep_deck $tag $points $en_ps $delay_ps]]
    return [clock_sweep_rows $tag $points $log]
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

# Offsets in 1 ps steps around an instant found on the coarse offsets, with
# the pads-to-slicer latency taken off and two guards a side, so an instant
# that moves at another condition is still bracketed, if coarsely.
proc fine_offsets {instant latency_ps} {
    set middle [expr {round($instant - $latency_ps)}]
    set offsets [list [expr {$middle - 30}] [expr {$middle - 18}]]
    for {set step -7} {$step <= 7} {incr step} { lappend offsets [expr {$middle + $step}] }
    return [concat $offsets [list [expr {$middle + 18}] [expr {$middle + 30}]]]
}

# The pads-to-slicer latency of a transition depends on the transitions
# before it, so a window placed by the nominal latency can land up to 8 ps
# from where it was aimed, and a condition's instant can then fall between a
# guard and the window's end. The window is moved once so that its middle
# falls on the instant found between that guard and that end: the end is the
# bracket's high bound when the instant lies below the reference instant
# REFERENCE, and its low bound otherwise.
proc recentred_offsets {offsets instant bracket reference} {
    set low  [expr {$instant - $bracket / 2.0}]
    set high [expr {$instant + $bracket / 2.0}]
    set middle [expr {$instant < $reference ? $high + 7 : $low - 7}]
    set shift [expr {round($instant - $middle)}]
    return [lmap offset $offsets { expr {$offset + $shift} }]
}

# OFFSETS maps each slicer to its offsets, the coarse list by default
proc sampling_run {codes ck_ps {tag sampling} {offsets {}} {retry 1}} {
    global dir ui_ps line_cm probe_swing edge_data_ps vdd sampling_offsets
    if {[dict size $offsets] == 0} { set offsets [dict create a $sampling_offsets b $sampling_offsets] }
    set high [expr {$line_cm + $probe_swing}]
    set low  [expr {$line_cm - $probe_swing}]
    set points_p "0 $high"
    set points_n "0 $low"
    set level 1
    set k 0
    foreach offset_a [dict get $offsets a] offset_b [dict get $offsets b] {
        foreach slicer {a b} offset [list $offset_a $offset_b] {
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
    set waves [file join $dir $tag.txt]
    set control "[tran_line $stop]wrdata $waves v(slp) v(sln) v(ck) v(ckb) v(qa) v(qb)\n"
    append control [complete_check $stop]
    set text [front_deck "sampling instants" $codes 0 $input $control]
    run_deck $tag $text [expr {$retry ? [finer { front_deck "sampling instants" $codes 0 $input "[tran_line $stop]wrdata $waves v(slp) v(sln) v(ck) v(ckb) v(qa) v(qb)\n[complete_check $stop]" }] : ""}]
    return [spice::python lane sampling --waves $waves --stop-ps $stop --vdd $vdd \
        --from-ps [expr {$ck_ps - $ui_ps}] --ui-ps $ui_ps --prefix ""]
}

# ------------------------------------------------------------------------------
# Slicer kick on the amplifier output
# ------------------------------------------------------------------------------
# The receiver deck, so both slicers run on the bit's own clock path and load
# the amplifier as in the lane. Most of a slicer's kick follows the input it
# resolves, so two runs hold the data pads at the line's levels of either sign
# through 50 ohm, and both slicers decide with the input. Two more runs hold
# the pads at the common mode and fix opposite decisions by trim codes far to
# either side, which separates each slicer's decision part and the product of
# both decisions. The last KICK_PERIODS clock periods are taken, after the
# clock receiver has settled (about 1.5 ns).

set kick_code     40
set kick_stop_ps  2100
set kick_periods  2
set kick_runs     {p {1 0 0} n {-1 0 0} ab {0 -1 1} ba {0 1 -1}}

proc kick_decks {} {
    global dir kick_code kick_stop_ps kick_runs skew_code line_cm probe_swing
    foreach {tag run} $kick_runs {
        lassign $run sign trim_a trim_b
        set codes [dict create code $skew_code dcd 8 trim_a [expr {$trim_a * $kick_code}] trim_b [expr {$trim_b * $kick_code}]]
        set input "Vdata_p data_p_s 0 [expr {$line_cm + $sign * $probe_swing}]\n"
        append input "Vdata_n data_n_s 0 [expr {$line_cm - $sign * $probe_swing}]\n"
        append input "Rdata_p data_p_s rx_dp 50\nRdata_n data_n_s rx_dn 50\n"
        set waves [file join $dir kick_$tag.txt]
        set control "[tran_line $kick_stop_ps]wrdata $waves v(xrx.slp) v(xrx.sln) v(xrx.ck) v(xrx.ckb) v(xrx.qa) v(xrx.qb)\n"
        append control [complete_check $kick_stop_ps]
        submit_deck kick_$tag [receiver_deck "slicer kick, run $tag" $codes 0 $input 0 $control]
    }
}

proc kick_fit {} {
    global dir vdd ui_ps kick_stop_ps kick_periods kick_runs
    set files {}
    foreach {tag run} $kick_runs {
        collect_deck kick_$tag
        lappend files [file join $dir kick_$tag.txt]
    }
    set out [spice::python kick --waves {*}$files --stop-ps $kick_stop_ps \
        --periods $kick_periods --period-ps [expr {2 * $ui_ps}] --vdd $vdd --out [file join $dir kick]]
    foreach name {kick_level_mv kick_a_own_mv kick_b_own_mv kick_a_own_gain kick_b_own_gain kick_a_at_b_mv
                  kick_b_at_a_mv kick_ab_at_a_mv kick_ab_at_b_mv kick_a_peak_mv kick_b_peak_mv kick_spacing_ps
                  kick_switch_a_ps kick_switch_b_ps} {
        puts "$name = [spice::figure $out $name]"
    }
    field kick.level_v [expr {1e-3 * [spice::figure $out kick_level_mv]}]
    field kick.spacing_ps [spice::figure $out kick_spacing_ps]
    field kick.switch_a_ps [spice::figure $out kick_switch_a_ps]
    field kick.switch_b_ps [spice::figure $out kick_switch_b_ps]
    foreach name {common_v a_v b_v ab_v a_input b_input} {
        field kick.$name @ [file join $dir kick_$name.txt]
    }
}

# ------------------------------------------------------------------------------
# Far-end crosstalk
# ------------------------------------------------------------------------------
# The channel with the victim's transmit pin, its bridge held in one state,
# and a receive pin at every far end. One neighbour pair's bench source steps
# at STEP_PS while the other rests at the common mode. The bridge does not
# switch, so the operating point starts the run.

proc fext_deck {side step_ps stop_ps waves} {
    global line_cm neighbour_swing edge_data_ps
    set text [deck_head "far-end crosstalk from the $side neighbour"]
    append text "\nVtx     vdd_tx     0   {vdd}\nVrx     vdd_rx     0   {vdd}\n"
    append text "Iref_tx   iref_tx   0  100u\nVvref   vref_s  0  0.35\nRvref   vref_s  vref  1k\n"
    append text [held_bridge]

    append text "\n* neighbour sources\n"
    set high [expr {$line_cm + $neighbour_swing}]
    set low  [expr {$line_cm - $neighbour_swing}]
    set t0 [expr {$step_ps - $edge_data_ps / 2.0}]
    set t1 [expr {$step_ps + $edge_data_ps / 2.0}]
    foreach pair {l r} {
        foreach leg {p n} from [list $low $high] to [list $high $low] {
            if {$pair eq [string index $side 0]} {
                append text "Vn$pair$leg n${pair}${leg}_s 0 pwl(0 $from ${t0}p $from ${t1}p $to)\n"
            } else {
                append text "Vn$pair$leg n${pair}${leg}_s 0 $line_cm\n"
            }
            append text "Rn$pair$leg n${pair}${leg}_s n${pair}_$leg 50\n"
            append text "Xpn$pair$leg n${pair}_$leg vdd_tx 0 pad\n"
        }
    }

    append text "\n* channel and far ends\n"
    append text "Xch nl_p nl_n tx_p tx_n nr_p nr_n fl_p fl_n rx_p rx_n fr_p fr_n 0 channel\n"
    foreach pair {fl fr rx} {
        append text "Xrx_$pair ${pair}_p ${pair}_n ${pair}_inp ${pair}_inn ct_$pair vdd_rx 0 rx_pin\n"
    }
    append text [driver_nodesets]
    append text "\n.options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "tran 1p ${stop_ps}p 0 2p\nwrdata $waves v(rx_p) v(rx_n)\n[complete_check $stop_ps]"
    append text "rusage everything\n.endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Amplifier transfer
# ------------------------------------------------------------------------------
# Receive pins, rx_amp and both slicers with their clocks held low. The bench
# sources sit at the line common mode, each through 50 ohm, and the negative
# one mirrors the positive one about it, so the sweep moves the pad
# differential alone. The .ac gain is the slicer input over the pad
# differential at zero input.

proc amp_deck {{tag amp}} {
    global dir line_cm
    set text [deck_head "amplifier transfer"]
    append text "\nVrx     vdd_rx     0   {vdd}\nVbias   vdd_bias   0   {vdd}\n"
    append text "Iref_rx   vdd_bias  iref_rx   100u\n"
    append text "Vcal cal_en 0 0\nVck_low ck_low 0 0\nVtrim_high trim_high 0 {vdd}\n"

    append text "\n* pad sources\n"
    append text "Vcm     cm   0    $line_cm\nVdiff   p_s  cm   dc 0 ac 0.5\nBmirror n_s  0    v=2*v(cm)-v(p_s)\n"
    append text "Rp p_s rx_p 50\nRn n_s rx_n 50\n"

    append text "\n* front end\n"
    append text "Xrx rx_p rx_n inp inn ct vdd_rx 0 rx_pin\n"
    append text "Xamp inp inn ct cal_en iref_rx slp sln vdd_rx 0 rx_amp\n"
    foreach slicer {a b} {
        append text "Xslicer_$slicer slp sln ck_low [spice::trim_nets 0 trim_high 0] q_$slicer qb_$slicer vdd_rx 0 rx_slicer\n"
    }

    append text "\n.options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "dc Vdiff -0.5 0.5 0.005\n"
    append text "wrdata [file join $dir ${tag}_dc.txt] v(rx_p) v(rx_n) v(slp) v(sln)\n"
    append text "ac dec 20 10meg 50g\n"
    append text "let gain = (v(slp) - v(sln)) / (v(rx_p) - v(rx_n))\n"
    append text "let gain_re = real(gain)\nlet gain_im = imag(gain)\n"
    append text "wrdata [file join $dir ${tag}_ac.txt] gain_re gain_im\n"
    append text "echo LOBVANE RUN COMPLETE\nrusage everything\n.endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Slicer thresholds after the trim
# ------------------------------------------------------------------------------
# cal_en is released and the pad differential ramps slowly through 50 ohm
# sources, so each slicer's decisions turn from 0 to 1 once. A slicer's
# threshold is the slicer input midway between the last 0 and the first 1,
# taken at its clock edges. At the found codes the threshold is the residual
# offset, and one code up moves it by the trim LSB. The two decisions beside
# the turn resolved in time, so half the ramp's step between them bounds the
# sensitivity from above.

set ramp_decisions 12

proc ramp_deck {tag codes from_v to_v} {
    global dir ui_ps line_cm first_edge_ps ramp_decisions
    set start [expr {$first_edge_ps + 4 * $ui_ps}]
    set end [expr {$start + $ramp_decisions * 2 * $ui_ps}]
    set stop [expr {$end + 2 * $ui_ps}]
    set input ""
    foreach leg {p n} sign {1 -1} {
        set low  [expr {$line_cm + $sign * $from_v / 2.0}]
        set high [expr {$line_cm + $sign * $to_v / 2.0}]
        append input "Vdata_$leg data_${leg}_s 0 pwl(0 $low ${start}p $low ${end}p $high)\n"
        append input "Rdata_$leg data_${leg}_s rx_d$leg 50\n"
    }
    set waves [file join $dir ramp_$tag.txt]
    set control "[tran_line $stop]wrdata $waves v(slp) v(sln) v(ck) v(ckb) v(qa) v(qb)\n[complete_check $stop]"
    return [list [front_deck "slicer thresholds, $tag codes" $codes 0 $input $control] $stop $start]
}

# ------------------------------------------------------------------------------
# Drift of the skew
# ------------------------------------------------------------------------------
# The receiver deck at another supply or temperature, en high from the start
# and the deskew line at a fixed code. The clock path runs from the clock pads'
# crossing to ck, the data path from a step at the data pads to the slicer
# input's crossing. The clock delay is known only modulo a period, so it is
# unwrapped towards the nominal figure. The clock receiver's period settles
# within 0.5 ps of 250 ps only after about 1.5 ns, so the runs are 2.1 ns
# long, and the nominal run also gives the spine's figures.

set skew_code 128

proc condition_text {vdd_v temp_c} {
    global header
    set text $header
    if {![regsub -line {^\.param vdd\s*=.*$} $text ".param vdd=$vdd_v" text]} { spice::fail "the header has no .param vdd" }
    if {![regsub -line {^\.temp\s.*$} $text ".temp $temp_c" text]} { spice::fail "the header has no .temp" }
    return $text
}

proc skew_deck {tag} {
    global dir line_cm probe_swing edge_data_ps skew_code
    set stop 2100
    set step 1800
    set input ""
    foreach leg {p n} sign {-1 1} {
        set from [expr {$line_cm + $sign * $probe_swing}]
        set to   [expr {$line_cm - $sign * $probe_swing}]
        append input "Vdata_$leg data_${leg}_s 0 pwl(0 $from [expr {$step - $edge_data_ps / 2.0}]p $from [expr {$step + $edge_data_ps / 2.0}]p $to)\n"
        append input "Rdata_$leg data_${leg}_s rx_d$leg 50\n"
    }
    set waves [file join $dir skew_$tag.txt]
    set probes "v(rx_cp) v(rx_cn) v(xrx.ck) v(rx_dp) v(rx_dn) v(xrx.slp) v(xrx.sln) v(xrx_clock.ck) v(ck_b0)"
    for {set branch 1} {$branch < 16} {incr branch} { append probes " v(xrx_clock.ck_b$branch)" }
    set control "[tran_line $stop]wrdata $waves $probes\n"
    append control [complete_check $stop]
    set codes [dict create code $skew_code dcd 8 trim_a 0 trim_b 0]
    return [list [receiver_deck "skew drift $tag" $codes 0 $input 0 $control] $stop $step]
}

# ------------------------------------------------------------------------------
# Slicer aperture
# ------------------------------------------------------------------------------
# Both slicers and the demux, their inputs driven from 50 ohm bench sources at
# the amplifier's output common mode. The amplifier's own pole is in the eye
# already, and through it no pulse would be shorter than the aperture, so the
# pulse is applied where the slicers see it. It rides on a background a few mV
# below both slicers' thresholds and comes once near every clock edge of
# either slicer, moved by 1 ps against the slicer's sampling instant from one
# edge to the next. The measurement reads the true offset at the slicer input.

set aperture_reach_ps    12
set aperture_below_v     0.004
set aperture_peak_v      0.060

proc aperture_run {codes ck_ps instants thresholds_v} {
    global dir ui_ps vdd start_nodes aperture_reach_ps aperture_below_v aperture_peak_v
    set mid [expr {0.5 * ([dict get $start_nodes out_p] + [dict get $start_nodes out_n])}]
    set background [expr {min([lindex $thresholds_v 0], [lindex $thresholds_v 1]) - $aperture_below_v}]
    set peak [expr {$background + $aperture_peak_v}]
    set points_p "0 [expr {$mid + $background / 2.0}]"
    set points_n "0 [expr {$mid - $background / 2.0}]"
    set k 0
    for {set offset -$aperture_reach_ps} {$offset <= $aperture_reach_ps} {incr offset} {
        foreach slicer {a b} instant $instants {
            set centre [expr {$ck_ps + $k * 2 * $ui_ps + ($slicer eq "b" ? $ui_ps : 0) + $instant + $offset}]
            foreach shift {-2 -0.5 0.5 2} level [list $background $peak $peak $background] {
                set time [format %.2f [expr {$centre + $shift}]]
                append points_p " ${time}p [expr {$mid + $level / 2.0}]"
                append points_n " ${time}p [expr {$mid - $level / 2.0}]"
            }
        }
        incr k
    }
    set stop [expr {$ck_ps + ($k + 1) * 2 * $ui_ps}]
    set waves [file join $dir aperture.txt]

    set text [deck_head "slicer aperture"]
    append text "\nVrx     vdd_rx     0   {vdd}\nVbench  vdd_bench  0   {vdd}\nVss vss 0 0\n"
    append text "\n* slicer inputs from 50 ohm bench sources\n"
    append text "Vin_p in_p_s 0 pwl($points_p)\nVin_n in_n_s 0 pwl($points_n)\n"
    append text "Rin_p in_p_s slp 50\nRin_n in_n_s sln 50\n"
    append text [slicer_clocks]
    append text [trim_sources a [dict get $codes trim_a]]
    append text [trim_sources b [dict get $codes trim_b]]
    append text "Xslicer_a slp sln ck tp_a0 tp_a1 tp_a2 tp_a3 tp_a4 tp_a5 tp_a6 tn_a0 tn_a1 tn_a2 tn_a3 tn_a4 tn_a5 tn_a6 qa qa_b vdd_rx 0 rx_slicer\n"
    append text "Xslicer_b slp sln ckb tp_b0 tp_b1 tp_b2 tp_b3 tp_b4 tp_b5 tp_b6 tn_b0 tn_b1 tn_b2 tn_b3 tn_b4 tn_b5 tn_b6 qb qb_b vdd_rx 0 rx_slicer\n"
    append text "Xdemux qa qb ck q0 q1 q2 q3 bclk vdd_rx 0 rx_demux2\n"
    append text "\n* start state\n[supply_lines {vdd_rx vdd_bench}][start_lines {xlane.xrx.xslicer xslicer xlane.xrx.sl sl} $codes]"
    append text "\n.options klu rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "[tran_line $stop]wrdata $waves v(slp) v(sln) v(ck) v(ckb) v(qa) v(qb)\n[complete_check $stop]"
    append text "rusage everything\n.endc\n.end\n"
    run_deck aperture $text [string map [list [tran_line $stop] [finer { tran_line $stop }]] $text]
    return [spice::python characterisation aperture --waves $waves --stop-ps $stop --vdd $vdd \
        --from-ps [expr {$ck_ps - $ui_ps}] --ui-ps $ui_ps \
        --threshold-a-mv [expr {1e3 * [lindex $thresholds_v 0]}] --threshold-b-mv [expr {1e3 * [lindex $thresholds_v 1]}]]
}

# ------------------------------------------------------------------------------
# Supply and temperature conditions
# ------------------------------------------------------------------------------
# The margin cases need the blocks at each supply point at the corner's
# temperature and at both temperature ends at the corner's supply, always at
# the corner's process and spreads. The corner's own condition is left out,
# because the nominal decks cover it.

proc margin_conditions {nominal_vdd nominal_temp} {
    global supply_points_v temp_ends_c
    set conditions {}
    foreach value $supply_points_v {
        if {abs($value - $nominal_vdd) > 1e-6} {
            lappend conditions vdd[string map {. p} [format %.3f $value]] $value $nominal_temp
        }
    }
    foreach value $temp_ends_c {
        if {$value != $nominal_temp} {
            lappend conditions temp_[string map {- m} $value] $nominal_vdd $value
        }
    }
    return $conditions
}

# Evaluates SCRIPT in the caller with the deck globals of one condition: its
# header, its supply for levels and decision thresholds, and its own start
# state once that is known.
proc at_condition {tag condition_vdd condition_temp script} {
    global condition_header vdd half_vdd start_nodes condition_nodes
    set saved [list $vdd $half_vdd $start_nodes]
    set condition_header [condition_text $condition_vdd $condition_temp]
    set vdd $condition_vdd
    set half_vdd [expr {0.5 * $condition_vdd}]
    if {[info exists condition_nodes($tag)]} { set start_nodes $condition_nodes($tag) }
    set status [catch {uplevel 1 $script} result]
    lassign $saved vdd half_vdd start_nodes
    set condition_header ""
    return -code $status $result
}

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

set step_lead_ps     200.0
set step_after_ps    [expr {24 * $ui_ps + 100}]
# Points of code and dcd. dcd loads only the ckb branch and moves the ck delay
# by 0.3 ps over its range at tt, so the single-bit deskew codes also carry
# the dcd sweep, near code 0 where the spacing moves least with the code.
set clock_decks      {deskew_a {0 8 1 0 2 1 4 2 8 4 16 15 32 8} deskew_b {64 8 128 8 255 8}}
# Points of each supply and temperature condition, which scale the nominal
# tables
set condition_points {0 0 0 15 255 8}

# Corner conditions read back from the header, so a crossed corner is
# described as it was run.
proc header_conditions {} {
    global header
    set conditions [dict create]
    foreach {name pattern} {vdd {^\.param vdd\s*=\s*([-0-9.eE+]+)} temp {^\.temp\s+([-0-9.eE+]+)}
                            rspread {rspread\s*=\s*([-0-9.eE+]+)} cspread {cspread\s*=\s*([-0-9.eE+]+)}} {
        if {![regexp -line $pattern $header -> value]} { spice::fail "the corner header has no $name" }
        dict set conditions $name $value
    }
    if {![regexp {7nm_(TT|SS|FF)\.pm} $header -> card]} { spice::fail "the corner header names no model card" }
    dict set conditions process [string tolower $card]
    return $conditions
}

# Lines of the characterisation fields: "name = value", "name[] = values" or
# "name[] @ file", and a dot in a name nests it.
proc field {name args} {
    global fields
    if {[llength $args] == 1} {
        append fields "$name = [lindex $args 0]\n"
    } elseif {[lindex $args 0] eq "@"} {
        append fields "$name\[\] @ [lindex $args 1]\n"
    } else {
        append fields "$name\[\] = [join [lrange $args 1 end] { }]\n"
    }
}

proc characterise {{cases 1}} {
    global dir ui_ps vdd header corner wire_scale condition_header fields cpu_total start_nodes
    global train_bits first_edge_ps trim_decisions step_lead_ps step_after_ps clock_decks
    global skew_code neighbour_swing line_cm condition_nodes condition_points
    set fields ""
    set conditions [header_conditions]
    set nominal_temp [dict get $conditions temp]

    # start state
    set log [run_deck start [start_deck]]
    set start_nodes [measure::operating_point [file join $dir start.ic]]
    set vod_op [lindex [printed $log vod_far] 0]
    if {$vod_op eq ""} { spice::fail "the start deck printed no far-end swing" }
    puts "vod_far_op_mv = [format %.2f [expr {abs($vod_op) * 1e3}]]"

    # Supply and temperature conditions of the margin cases, model bench
    # only, each started from its own operating point
    set margin [expr {$cases ? [margin_conditions $vdd $nominal_temp] : {}}]
    foreach {tag condition_vdd condition_temp} $margin {
        set log [at_condition $tag $condition_vdd $condition_temp { run_deck start_$tag [start_deck start_$tag.ic] }]
        set condition_nodes($tag) [measure::operating_point [file join $dir start_$tag.ic]]
        set value [lindex [printed $log vod_far] 0]
        if {$value eq ""} { spice::fail "the start deck at $tag printed no far-end swing" }
        set static($tag) [expr {abs($value)}]
        puts "vod_far_op_mv_$tag = [format %.2f [expr {abs($value) * 1e3}]]"
    }

    # The nominal drift run goes first, because the clock sweeps take the
    # deskew input's phase from it.
    lassign [skew_deck nominal] text skew_stop skew_step
    submit_deck skew_nominal $text [finer { lindex [skew_deck nominal] 0 }]
    submit_deck amp [amp_deck]
    set low_groups 3
    set prbs_bits [expr {16 + $train_bits}]
    set step_word [word_time [expr {($prbs_bits + 3) / 4 + $low_groups}]]
    set eye_stop [expr {$step_word + 6 * $ui_ps + $step_after_ps}]
    set probes "v(slp) v(sln) v(ck_b0) v(rx_dp) v(rx_dn) v(rx_cp) v(rx_cn)"
    submit_deck eye [eye_deck eye $prbs_bits $low_groups $eye_stop $probes] \
        [finer { eye_deck eye $prbs_bits $low_groups $eye_stop $probes }]

    # At the conditions the data step comes from a deck without the clock
    # lane, and the eye's place against the deskew input from the drift deck.
    # The transmitter fills its pipeline in 16 to 20 bits, and the step
    # follows 12 settled zeros.
    set condition_word [word_time 7]
    set condition_stop [expr {$condition_word + 6 * $ui_ps + $step_after_ps}]
    foreach {tag condition_vdd condition_temp} $margin {
        at_condition $tag $condition_vdd $condition_temp {
            submit_deck skew_$tag [lindex [skew_deck $tag] 0] [finer { lindex [skew_deck $tag] 0 }]
            submit_deck amp_$tag [amp_deck amp_$tag]
            set probes "v(slp) v(sln) v(rx_dp) v(rx_dn)"
            submit_deck step_$tag [eye_deck step_$tag 4 6 $condition_stop $probes 0] \
                [finer { eye_deck step_$tag 4 6 $condition_stop $probes 0 }]
        }
    }
    set fext_step 400.0
    set fext_stop [expr {$fext_step + $step_after_ps + 100}]
    foreach side {left right} {
        submit_deck fext_$side [fext_deck $side $fext_step $fext_stop [file join $dir fext_$side.txt]]
    }
    kick_decks

    # offset trim with cal_en
    set codes [trim_search [dict create code 128 dcd 8 trim_a 0 trim_b 0]]

    # clock path
    collect_deck skew_nominal
    set en_ps [input_phase [file join $dir skew_nominal.txt] $skew_stop]
    foreach {tag points} $clock_decks {
        submit_deck clock_$tag [clock_sweep_deck $tag $points $en_ps] [finer { clock_sweep_deck $tag $points $en_ps }]
    }
    # The clock decks at a higher supply or a lower temperature than the
    # corner's stop early at a 4 ps step, as the fast corner's do at 3 ps, so
    # they start at the finer step.
    foreach {tag condition_vdd condition_temp} $margin {
        collect_deck skew_$tag
        at_condition $tag $condition_vdd $condition_temp {
            set condition_en($tag) [input_phase [file join $dir skew_$tag.txt] $skew_stop]
            if {$condition_vdd > [dict get $conditions vdd] + 1e-6 || $condition_temp < $nominal_temp} {
                submit_deck clock_$tag [finer { clock_sweep_deck $tag $condition_points $condition_en($tag) }]
            } else {
                submit_deck clock_$tag [clock_sweep_deck $tag $condition_points $condition_en($tag)] \
                    [finer { clock_sweep_deck $tag $condition_points $condition_en($tag) }]
            }
        }
    }

    # data path from the pads to the slicer input
    set out [spice::python characterisation skew --waves [file join $dir skew_nominal.txt] \
        --stop-ps $skew_stop --step-ps $skew_step --vdd $vdd --period-ps [expr {2 * $ui_ps}] --expect-ps 0]
    set data_path [spice::figure $out data_ps]

    # Sampling instants, the first clock edge taken from a trim run. The
    # coarse offsets find each instant, and 1 ps steps around it give the
    # instant at every condition, because the coarse bracket of about 4 ps
    # would show as a drift between conditions.
    set trim_stop [expr {$first_edge_ps + 150 + ($trim_decisions + 1) * 2 * $ui_ps}]
    set out [spice::python lane first-edge --waves [file join $dir trim_step0.txt] --stop-ps $trim_stop \
        --clock v(ck) --after-ps 0 --vdd $vdd]
    set ck_ps [expr {[spice::figure $out edge_ps] + 2 * 2 * $ui_ps}]
    set out [sampling_run $codes $ck_ps]
    set offsets [dict create a [fine_offsets [spice::figure $out instant_a_ps] $data_path] \
        b [fine_offsets [spice::figure $out instant_b_ps] $data_path]]
    foreach slicer {a b} { set reference($slicer) [spice::figure $out instant_${slicer}_ps] }
    set runs [concat [list nominal $vdd $nominal_temp] $margin]
    foreach {tag condition_vdd condition_temp} $runs {
        set out [at_condition $tag $condition_vdd $condition_temp { sampling_run $codes $ck_ps sampling_at_$tag $offsets 1 }]
        set moved $offsets
        foreach slicer {a b} {
            set instant [spice::figure $out instant_${slicer}_ps]
            set bracket [spice::figure $out bracket_${slicer}_ps]
            if {$bracket > 2.5} {
                dict set moved $slicer [recentred_offsets [dict get $offsets $slicer] $instant $bracket $reference($slicer)]
            }
        }
        if {$moved ne $offsets} {
            set out [at_condition $tag $condition_vdd $condition_temp { sampling_run $codes $ck_ps sampling_at_${tag}_moved $moved 1 }]
        }
        foreach slicer {a b} {
            set instant [spice::figure $out instant_${slicer}_ps]
            set bracket [spice::figure $out bracket_${slicer}_ps]
            if {$bracket > 2.5} { spice::fail "slicer $slicer at $tag: sampling instant $instant ps outside the 1 ps offsets (bracket $bracket ps)" }
            if {$tag eq "nominal"} {
                set sampling($slicer) $instant
                puts "sampling_${slicer}_ps = $instant"
            } else {
                set condition_sampling($tag,$slicer) $instant
                puts "sampling_${slicer}_ps_$tag = $instant"
            }
        }
    }

    # amplifier
    collect_deck amp
    set out [spice::python characterisation amp-dc --table [file join $dir amp_dc.txt] \
        --in-out [file join $dir amp_dc_in.txt] --out-out [file join $dir amp_dc_out.txt]]
    set source_gain [spice::figure $out source_gain]
    puts "amp_gain_dc = [spice::figure $out pad_gain]"
    set out [spice::python characterisation amp-ac --table [file join $dir amp_ac.txt] --out [file join $dir amp_ac]]
    puts "amp_bandwidth_ghz = [spice::figure $out bandwidth_ghz]"
    foreach {tag condition_vdd condition_temp} $margin {
        collect_deck amp_$tag
        set out [spice::python characterisation amp-dc --table [file join $dir amp_${tag}_dc.txt] \
            --in-out [file join $dir amp_${tag}_dc_in.txt] --out-out [file join $dir amp_${tag}_dc_out.txt]]
        puts "amp_gain_dc_$tag = [spice::figure $out pad_gain]"
        set out [spice::python characterisation amp-ac --table [file join $dir amp_${tag}_ac.txt] \
            --out [file join $dir amp_${tag}_ac]]
        puts "amp_bandwidth_ghz_$tag = [spice::figure $out bandwidth_ghz]"
    }

    # slicer thresholds at the found codes and one code up
    set next [dict create code 128 dcd 8 trim_a [expr {min(63, [dict get $codes trim_a] + 1)}] \
        trim_b [expr {min(63, [dict get $codes trim_b] + 1)}]]
    foreach tag {found next} ramp_codes [list $codes $next] {
        lassign [ramp_deck $tag $ramp_codes [expr {-0.010 / $source_gain}] [expr {0.018 / $source_gain}]] text stop start
        run_deck ramp_$tag $text [finer { lindex [ramp_deck $tag $ramp_codes [expr {-0.010 / $source_gain}] [expr {0.018 / $source_gain}]] 0 }]
        set out [spice::python characterisation threshold --waves [file join $dir ramp_$tag.txt] \
            --stop-ps $stop --from-ps $start --vdd $vdd]
        foreach slicer {a b} {
            set threshold($tag,$slicer) [spice::figure $out threshold_${slicer}_mv]
            set bound($tag,$slicer) [spice::figure $out resolution_${slicer}_mv]
        }
    }
    set lsb [expr {0.5 * ($threshold(next,a) - $threshold(found,a) + $threshold(next,b) - $threshold(found,b))}]
    if {$threshold(next,a) <= $threshold(found,a) || $threshold(next,b) <= $threshold(found,b)} {
        spice::fail "a trim code step does not raise the slicer threshold"
    }
    set sensitivity [expr {max($bound(found,a), $bound(found,b))}]
    foreach slicer {a b} { puts "residual_offset_${slicer}_mv = $threshold(found,$slicer)" }
    puts "trim_lsb_mv = [format %.3f $lsb]"

    # data step, then the eye position from the PRBS7 crossings before it
    collect_deck eye
    set eye_waves [file join $dir eye.txt]
    set out [spice::python characterisation step --waves $eye_waves --stop-ps $eye_stop \
        --plus v(rx_dp) --minus v(rx_dn) --after-ps [expr {$step_word - 100}] \
        --lead-ps $step_lead_ps --length-ps $step_after_ps --out [file join $dir data_step.txt]]
    set step_crossing [spice::figure $out crossing_ps]
    puts "data_step_high_mv = [format %.2f [expr {1e3 * [spice::figure $out high_v]}]]"
    puts "data_step_latency_ps = [format %.1f [expr {$step_crossing - $step_word}]]"
    set out [spice::python lane eye-phase --waves $eye_waves --stop-ps $eye_stop \
        --skip-ps [expr {$first_edge_ps + 8 * $ui_ps}] --until-ps [expr {$step_crossing - 2 * $ui_ps}] \
        --ui-ps $ui_ps --vdd $vdd --plus v(slp) --minus v(sln) --clock v(ck_b0)]
    set eye_phase [spice::figure $out eye_phase_ps]
    puts "eye_phase_ps = $eye_phase"
    spice::python characterisation clock-wave --waves $eye_waves --stop-ps $eye_stop \
        --plus v(rx_cp) --minus v(rx_cn) --span-ps [expr {4 * $ui_ps}] --out [file join $dir clock_wave.txt]
    foreach {tag condition_vdd condition_temp} $margin {
        collect_deck step_$tag
        set out [spice::python characterisation step --waves [file join $dir step_$tag.txt] --stop-ps $condition_stop \
            --plus v(rx_dp) --minus v(rx_dn) --after-ps [expr {$condition_word - 100}] \
            --lead-ps $step_lead_ps --length-ps $step_after_ps --out [file join $dir data_step_$tag.txt]]
        puts "data_step_high_mv_$tag = [format %.2f [expr {1e3 * [spice::figure $out high_v]}]]"
    }

    # far-end crosstalk
    foreach side {left right} {
        collect_deck fext_$side
        spice::python characterisation step --waves [file join $dir fext_$side.txt] --stop-ps $fext_stop \
            --plus v(rx_p) --minus v(rx_n) --at-ps $fext_step --lead-ps $step_lead_ps \
            --length-ps $step_after_ps --out [file join $dir fext_$side.vlist]
    }

    # slicer kick
    kick_fit

    # spine and clock receiver
    set out [spice::python characterisation spine --waves [file join $dir skew_nominal.txt] \
        --stop-ps $skew_stop --vdd $vdd --period-ps [expr {2 * $ui_ps}] \
        --delay-out [file join $dir spine_delay.txt] --loss-out [file join $dir spine_loss.txt]]
    set root_delay [spice::figure $out pad_to_root_ps]
    set clk_rx_high [spice::figure $out clk_rx_high_ps]
    puts "clk_rx_high_ps = $clk_rx_high"

    # deskew and dcd tables
    set rows {}
    foreach {tag points} $clock_decks {
        set rows [concat $rows [clock_sweep_rows $tag $points [collect_deck clock_$tag]]]
    }
    set grid_path [file join $dir clock_grid.txt]
    write_rows $grid_path $rows
    set out [spice::python characterisation clock-tables --rows $grid_path \
        --deskew-out [file join $dir deskew_table.txt] --dcd-out [file join $dir dcd_table.txt]]
    set deskew_check [spice::figure $out deskew_check_error_ps]
    set nominal_delay [spice::figure $out delay_at_$skew_code]
    puts "deskew_check_error_ps = $deskew_check"

    # clock minus data path, nominal
    set out [spice::python characterisation skew --waves [file join $dir skew_nominal.txt] \
        --stop-ps $skew_stop --step-ps $skew_step --vdd $vdd --period-ps [expr {2 * $ui_ps}] \
        --expect-ps [expr {$root_delay + $nominal_delay}]]
    puts "skew_nominal_ps = [spice::figure $out skew_ps]"

    # the same at each condition, with its own clock tables
    foreach {tag condition_vdd condition_temp} $margin {
        at_condition $tag $condition_vdd $condition_temp {
            set out [spice::python characterisation spine --waves [file join $dir skew_$tag.txt] \
                --stop-ps $skew_stop --vdd $vdd --period-ps [expr {2 * $ui_ps}] \
                --delay-out [file join $dir spine_delay_$tag.txt] --loss-out [file join $dir spine_loss_$tag.txt]]
            set condition_root($tag) [spice::figure $out pad_to_root_ps]
            set out [spice::python characterisation skew --waves [file join $dir skew_$tag.txt] \
                --stop-ps $skew_stop --step-ps $skew_step --vdd $vdd --period-ps [expr {2 * $ui_ps}] \
                --expect-ps [expr {$condition_root($tag) + $nominal_delay}]]
            set condition_data($tag) [spice::figure $out data_ps]
            puts "skew_${tag}_ps = [spice::figure $out skew_ps]"
        }
        set condition_rows [clock_sweep_rows $tag $condition_points [collect_deck clock_$tag]]
        write_rows [file join $dir clock_rows_$tag.txt] $condition_rows
        set out [spice::python characterisation scaled-tables --rows [file join $dir clock_rows_$tag.txt] \
            --deskew [file join $dir deskew_table.txt] --dcd [file join $dir dcd_table.txt] \
            --deskew-out [file join $dir deskew_table_$tag.txt] --dcd-out [file join $dir dcd_table_$tag.txt]]
        puts "deskew_scale_$tag = [spice::figure $out deskew_scale]"
        puts "dcd_scale_$tag = [spice::figure $out dcd_scale]"
    }

    # aperture of each slicer, model bench only
    if {$cases} {
        set out [aperture_run $codes $ck_ps [list $sampling(a) $sampling(b)] \
            [list [expr {1e-3 * $threshold(found,a)}] [expr {1e-3 * $threshold(found,b)}]]]
        foreach slicer {a b} {
            set aperture($slicer) [spice::figure $out aperture_${slicer}_ps]
            puts "aperture_${slicer}_ps = $aperture($slicer)"
            puts "aperture_centre_${slicer}_ps = [spice::figure $out centre_${slicer}_ps]"
        }
        puts "aperture_pulse_width_ps = [spice::figure $out pulse_width_ps]"
    }

    # fields
    field corner "\"$corner\""
    field process "\"[dict get $conditions process]\""
    field vdd_v $vdd
    field temp_c $nominal_temp
    field rspread [dict get $conditions rspread]
    field cspread [dict get $conditions cspread]
    field wire_scale $wire_scale
    field ui_ps $ui_ps
    field dt_ps 1.0
    field data_step_v @ [file join $dir data_step.txt]
    field data_step_lead_ps $step_lead_ps
    field data_static_v [expr {abs($vod_op)}]
    field fext_step_v.left @ [file join $dir fext_left.vlist]
    field fext_step_v.right @ [file join $dir fext_right.vlist]
    field fext_step_lead_ps $step_lead_ps
    field neighbour_swing_v $neighbour_swing
    field clock_wave_v @ [file join $dir clock_wave.txt]
    field amp_dc.in_v @ [file join $dir amp_dc_in.txt]
    field amp_dc.out_v @ [file join $dir amp_dc_out.txt]
    foreach part {freq_hz gain_re gain_im} { field amp_ac.$part @ [file join $dir amp_ac_$part.txt] }
    field trim_code_a [dict get $codes trim_a]
    field trim_code_b [dict get $codes trim_b]
    field residual_offset_mv.a $threshold(found,a)
    field residual_offset_mv.b $threshold(found,b)
    field trim_lsb_mv $lsb
    field sensitivity_mv $sensitivity
    field sampling_ps.a $sampling(a)
    field sampling_ps.b $sampling(b)
    field eye_phase_ps $eye_phase
    field deskew_delay_ps @ [file join $dir deskew_table.txt]
    field deskew_measured_codes = {*}[lsort -integer -unique [lmap row $rows {lindex $row 0}]]
    field deskew_method "\"ck delay measured at code 0 and at every single-bit code, every other code built by adding the measured step of each set bit to code 0 (superposition); code 255 measured directly, built minus measured $deskew_check ps. The dcd table is measured at dcd 0, 1, 2, 4, 8 and 15 on codes 0 to 16, moved to code 0 along the spacing against code at dcd 8, and interpolated between.\""
    field dcd_spacing_ps @ [file join $dir dcd_table.txt]
    field dcd_code_measured 0
    field spine_delay_ps @ [file join $dir spine_delay.txt]
    field spine_high_loss_ps @ [file join $dir spine_loss.txt]
    field clk_rx_high_ps $clk_rx_high
    field clock_root_ps $root_delay
    field data_path_ps $data_path
    if {$cases} {
        field aperture_ps.a $aperture(a)
        field aperture_ps.b $aperture(b)
        field condition_method "\"Each condition runs the nominal decks' circuits at its own supply and temperature from its own operating point. The data step comes from a deck without the clock lane. The deskew table is the nominal one with its steps scaled to the delays measured at codes 0 and 255, and the dcd table the nominal one scaled to the spacings measured at dcd 0 and 15 on code 0. The eye moves against the deskew input by the change of the data path less that of the clock path from the pads to the deskew input.\""
    }
    foreach {tag condition_vdd condition_temp} $margin {
        field condition.$tag.vdd_v $condition_vdd
        field condition.$tag.temp_c $condition_temp
        field condition.$tag.data_step_v @ [file join $dir data_step_$tag.txt]
        field condition.$tag.data_static_v $static($tag)
        field condition.$tag.amp_dc.in_v @ [file join $dir amp_${tag}_dc_in.txt]
        field condition.$tag.amp_dc.out_v @ [file join $dir amp_${tag}_dc_out.txt]
        foreach part {freq_hz gain_re gain_im} {
            field condition.$tag.amp_ac.$part @ [file join $dir amp_${tag}_ac_$part.txt]
        }
        field condition.$tag.sampling_ps.a $condition_sampling($tag,a)
        field condition.$tag.sampling_ps.b $condition_sampling($tag,b)
        field condition.$tag.clock_root_ps $condition_root($tag)
        field condition.$tag.data_path_ps $condition_data($tag)
        field condition.$tag.deskew_delay_ps @ [file join $dir deskew_table_$tag.txt]
        field condition.$tag.dcd_spacing_ps @ [file join $dir dcd_table_$tag.txt]
        field condition.$tag.spine_delay_ps @ [file join $dir spine_delay_$tag.txt]
        field condition.$tag.spine_high_loss_ps @ [file join $dir spine_loss_$tag.txt]
    }

    set fields_path [file join $dir characterisation.fields]
    spice::write_file $fields_path $fields
    spice::python characterisation assemble --fields $fields_path --out [file join $dir characterisation.json]
    puts "characterisation_cpu_s = [format %.1f $cpu_total]"
    return [dict create codes $codes eye_phase $eye_phase sampling_a $sampling(a) sampling_b $sampling(b) \
        grid $grid_path en_ps $en_ps rows $rows]
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# Runs the model on the characterisation, echoes its figures and returns them
# PREFIX goes before every printed name, so a bench that prints figures of
# its own under the same names (the lane's eye) keeps them apart. COMMAND run
# gives every margin case, and codes only the nominal training of bit 0.
proc run_model {{prefix ""} {command run}} {
    global dir env
    set python [file join $spice::root .venv bin python]
    set env(PYTHONPATH) $spice::root
    set options [list --characterisation [file join $dir characterisation.json]]
    if {$command eq "run"} { lappend options --dir [file join $dir model] }
    if {[catch {exec $python -m model $command {*}$options 2>@1} out]} {
        spice::fail "model: $out"
    }
    set figures ""
    foreach line [split $out \n] {
        if {[regexp {^\w+ = \S+$} $line]} {
            puts $prefix$line
            append figures $line \n
        }
    }
    if {$figures eq ""} { spice::fail "the model printed no figures: $out" }
    return $figures
}
