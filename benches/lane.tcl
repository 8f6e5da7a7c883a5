# ==============================================================================
# lane.tcl                   Block decks and model, then PRBS7 through the lane
# ==============================================================================
#
# usage: tclsh benches/lane.tcl [--corner tt] [--wire-scale 1] [--bits 256] [--dir DIR]
#                               [--codes-only 1] [--neighbour-sets {{S1 S2 S3 S4} ...}]
#
# Under signoff the corner, cells and folder come from the SIGNOFF_ variables.

source [file join [file dirname [info script]] characterise.tcl]
source [file join $spice::root scripts logic.tcl]

set startup_bits     24
set compare_bits     256
set codes_only       0

set neighbour_sets   [list $neighbour_states]

bench_setup lane {--bits compare_bits --codes-only codes_only --neighbour-sets neighbour_sets}
foreach states $neighbour_sets {
    if {[llength $states] != 4} { spice::fail "every set of --neighbour-sets takes four PRBS7 states" }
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
    append text "+ tp_a0 tp_a1 tp_a2 tp_a3 tp_a4 tp_a5 tp_a6 tn_a0 tn_a1 tn_a2 tn_a3 tn_a4 tn_a5 tn_a6\n"
    append text "+ tp_b0 tp_b1 tp_b2 tp_b3 tp_b4 tp_b5 tp_b6 tn_b0 tn_b1 tn_b2 tn_b3 tn_b4 tn_b5 tn_b6\n"
    append text "+ cal_en iref_rx_data iref_rx_clock q0 q1 q2 q3 bclk vdd_tx vdd_rx 0 lane\n"

    append text "\n* channels, victim pair in the middle\n"
    append text "Xch_data  nl_dp nl_dn tx_dp tx_dn nr_dp nr_dn fl_dp fl_dn rx_dp rx_dn fr_dp fr_dn 0 channel\n"
    append text "Xch_clock nl_cp nl_cn tx_cp tx_cn nr_cp nr_cn fl_cp fl_cn rx_cp rx_cn fr_cp fr_cn 0 channel\n"
    append text [neighbour_sources $dir $tag $bits]

    append text "\n* start state\n[supply_lines {vdd_tx vdd_rx vdd_bench vdd_bias}][start_lines {} $codes]"
    append text [transient $stop_ps [file join $dir $tag.txt] $probes]
    return $text
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# nominal block decks and the model's own codes; the supply and temperature
# cases belong to the model bench
set result [characterise 0]
run_model model_ codes
set codes [dict get $result codes]

# codes of the logic, trained on the model's tables of this characterisation
set logic_dir [file join $dir logic]
set sets [logic::tables $logic_dir tables [file join $dir characterisation.json]]
set simulator [logic::build [file join $logic_dir build]]
set trained [logic::lane_codes $simulator $sets [file join $logic_dir bring_up.log] $corner]
foreach {key name} {code deskew_code dcd dcd_code trim_a trim_a_code trim_b trim_b_code} {
    dict set codes $key [dict get $trained $key]
    puts "logic_$name = [dict get $trained $key]"
}
puts "logic_bring_up_failures = [dict get $trained failures]"
foreach row [dict get $result rows] {
    lassign $row code dcd delay spacing
    puts "grid_delay_ps_code${code}_dcd$dcd = $delay"
    puts "grid_spacing_ps_code${code}_dcd$dcd = $spacing"
}

# The chosen codes are checked once on the clock path and never moved. The
# target puts slicer A's sampling instant on the eye centre, modulo one UI.
set en_ps [dict get $result en_ps]
set eye_phase [dict get $result eye_phase]
set rows [clock_sweep check [list [dict get $codes code] [dict get $codes dcd]] $en_ps]
lassign [lindex $rows 0] - - delay spacing
set base [expr {fmod($eye_phase - [dict get $result sampling_a], $ui_ps)}]
set target [expr {$base + $ui_ps * round(($delay - $base) / $ui_ps)}]
puts "deskew_code_final = [dict get $codes code]"
puts "dcd_code_final = [dict get $codes dcd]"
puts "deskew_delay_ps = $delay"
puts "ck_to_ckb_ps = $spacing"
puts "deskew_error_ps = [format %.2f [expr {$delay - $target}]]"
if {$codes_only} exit

# ------------------------------------------------------------------------------
# PRBS run
# ------------------------------------------------------------------------------

# The first 16 to 20 bits go to the transmitter's pipeline filling from zero
# (20 at fast_cold), and the demux delivers the last compared bits about 8 UI
# after they are sent. The capture flops show each word half a bclk period
# and a leaf buffer's delay after the demux does, so the run takes 3 UI more
# to compare as many bits at the flops.
set capture_bits     3
set total [expr {$startup_bits + $compare_bits + 4 + $capture_bits}]
set stop [expr {$first_edge_ps + ($total + 4) * $ui_ps}]
set elastic "xlane.xrx.xelastic"
set words [lmap n {0 1 2 3} { format "v(%s.word%d)" $elastic $n }]
set probes "v(xlane.xrx.slp) v(xlane.xrx.sln) v(xlane.xrx.ck) v(xlane.xrx.ckb) v(xlane.xrx.qa) v(xlane.xrx.qb) v(q0) v(q1) v(q2) v(q3) v(bclk) [join $words] v($elastic.bclk_leaf) v(rx_dp) v(rx_dn) i(vtx) i(vrx) i(vbias)"
set start_ps [expr {$first_edge_ps + $startup_bits * $ui_ps}]

# Figures of the run TAG, whose neighbours started from STATES
proc lane_figures {tag states} {
    global dir env stop total vdd ui_ps corner compare_bits startup_bits first_edge_ps start_ps elastic words
    set waves [file join $dir $tag.txt]
    set lane_cpu [spice::cpu_seconds [file join $dir $tag.log]]

    # bits compared after start-up, at the capture flops and at the demux
    # The flops change shortly after bclk_leaf falls and hold until the next
    # fall, so they are sampled half a period after each falling edge.
    set startup_groups [expr {$startup_bits / 4}]
    set out [spice::python prbs check $waves --stop ${stop}p --clock v($elastic.bclk_leaf) \
        --data {*}$words --vdd $vdd --bits $compare_bits --skip $startup_groups --edge fall]
    puts "errors = [spice::figure $out errors]"
    puts "bits = [spice::figure $out bits]"
    set out [spice::python prbs check $waves --stop ${stop}p --clock v(bclk) \
        --data v(q0) v(q1) v(q2) v(q3) --vdd $vdd --bits $compare_bits --skip $startup_groups --edge rise]
    puts "demux_errors = [spice::figure $out errors]"
    puts "demux_bits = [spice::figure $out bits]"

    # eye at the slicer input
    set out [spice::python eye $waves --stop ${stop}p --plus v(xlane.xrx.slp) --minus v(xlane.xrx.sln) \
        --clock v(xlane.xrx.ck) --clock-b v(xlane.xrx.ckb) --vdd $vdd --ui ${ui_ps}p \
        --start ${start_ps}p --plot [file join $dir [expr {$tag eq "lane" ? "eye" : "eye_$tag"}].png] \
        --title "slicer input, $corner"]
    foreach name {eye_height_mv eye_height_a_mv eye_height_b_mv eye_width_ps eye_width_ui} {
        puts "$name = [spice::figure $out $name]"
    }
    set height [spice::figure $out eye_height_mv]
    set width [spice::figure $out eye_width_ps]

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

    # model against the transistor lane
    # Victim symbol k crosses at the far end at first + k UI, and each
    # neighbour's source at start + k UI. Only symbols that reached the far end
    # before the stop are compared, and the model skips those sent before the
    # transistor eye's start.
    set neighbour_start [expr {$first_edge_ps + 4 * $ui_ps + 60.0}]
    set out [spice::python lane first-bit --waves $waves --stop-ps $stop --plus v(rx_dp) --minus v(rx_dn) \
        --from-ps $start_ps --count 64 --earliest-ps [word_time 0] --ui-ps $ui_ps]
    set first_bit [spice::figure $out first_bit_ps]
    set victim_count [expr {int(floor(($stop - $first_bit) / $ui_ps)) - 1}]
    set skip [expr {int(ceil(($start_ps - $first_bit) / $ui_ps))}]
    set bits_files [lmap name {victim left right} { file join $dir ${tag}_bits_$name.txt }]
    spice::python lane sent-bits --count $victim_count --victim [lindex $bits_files 0] \
        --left [lindex $bits_files 1] --right [lindex $bits_files 2] \
        --left-state [lindex $states 0] --right-state [lindex $states 1]
    set out [spice::python lane slicer-parity --waves $waves --stop-ps $stop --clock v(xlane.xrx.ck) \
        --clock-b v(xlane.xrx.ckb) --output v(xlane.xrx.qa) --output-b v(xlane.xrx.qb) \
        --victim [lindex $bits_files 0] --first-bit-ps $first_bit --from-ps $start_ps --ui-ps $ui_ps --vdd $vdd]
    set parity_a [spice::figure $out slicer_a_parity]
    puts "slicer_a_parity = $parity_a"
    set out [spice::python lane sampling-offsets --waves $waves --stop-ps $stop --plus v(xlane.xrx.slp) \
        --minus v(xlane.xrx.sln) --clock v(xlane.xrx.ck) --clock-b v(xlane.xrx.ckb) --from-ps $start_ps \
        --ui-ps $ui_ps --vdd $vdd]
    set offset_a [spice::figure $out offset_a_ps]
    set offset_b [spice::figure $out offset_b_ps]
    set python [file join $spice::root .venv bin python]
    set env(PYTHONPATH) $spice::root
    if {[catch {exec $python -m model compare --characterisation [file join $dir characterisation.json] \
            --victim [lindex $bits_files 0] --left [lindex $bits_files 1] --right [lindex $bits_files 2] \
            --neighbour-offset-ps [expr {$neighbour_start - $first_bit}] --sampling-offset-ps $offset_a $offset_b \
            --skip $skip --slicer-a-parity $parity_a 2>@1} out]} {
        spice::fail "model compare: $out"
    }
    set model_height [spice::figure $out eye_height_mv]
    puts "model_bits_eye_height_a_mv = [spice::figure $out eye_height_a_mv]"
    puts "model_bits_eye_height_b_mv = [spice::figure $out eye_height_b_mv]"
    set model_width [spice::figure $out eye_width_ps]
    puts "model_bits_eye_height_mv = $model_height"
    puts "model_bits_eye_width_ps = $model_width"
    puts "model_eye_height_err_pct = [format %.2f [expr {100.0 * abs($model_height - $height) / $height}]]"
    puts "model_eye_width_err_pct = [format %.2f [expr {100.0 * abs($model_width - $width) / $width}]]"

    # simulation cost
    set out [spice::python netlist count [file join $dir $tag.sp]]
    puts "devices = [spice::figure $out devices]"
    puts "cpu_s_per_bit = [format %.3f [expr {$lane_cpu / $total}]]"
}

# One run for each set of neighbour states, side by side. With the
# amplifiers' stacked pairs a 4 ps maximum step stops the lane deck with
# "Timestep too small" (at 9.5 ns at tt, and at 6.2 ns with the neighbours
# from 0x5a 0x27 0x71 0x0d), so every lane deck takes 3 ps at most.
set step_ps [expr {min($step_ps, 3)}]
set runs {}
foreach states $neighbour_sets {
    set tag [expr {[llength $neighbour_sets] == 1 ? "lane" : "lane_[join $states _]"}]
    set neighbour_states $states
    submit_deck $tag [lane_deck $tag $total $codes $stop $probes]
    lappend runs $tag $states
}
foreach {tag states} $runs {
    collect_deck $tag
    if {$tag ne "lane"} { puts "neighbour states [join $states { }]:" }
    lane_figures $tag $states
}
puts "bench_cpu_s = [format %.1f $cpu_total]"
