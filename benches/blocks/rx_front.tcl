# ==============================================================================
# rx_front.tcl               Block bench of the data receiver front end
# ==============================================================================
#
# usage: tclsh benches/blocks/rx_front.tcl -dir RUNDIR ?-corner tt? ?-temp T?
#            ?-only ac,dac,prbs,sensitivity,mismatch? ?-seeds 1,2,3? ?-codes all|C1,C2,..?

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir .. .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set corner  tt
set temp    ""
set dir     ""
set parts   {ac dac prbs sensitivity mismatch}
set seeds   {1 2 3}
set codes   some
foreach {flag value} $argv {
    switch -- [string trimleft $flag -] {
        corner  { set corner $value }
        temp    { set temp $value }
        dir     { set dir [file normalize $value] }
        only    { set parts [split $value ,] }
        seeds   { set seeds [split $value ,] }
        codes   { set codes $value }
        default { spice::fail "unknown option $flag" }
    }
}
foreach code [split $codes ,] {
    if {$code ni {some all} && !([string is integer -strict $code] && abs($code) <= 63)} {
        spice::fail "-codes takes some, all or a list of codes from -63 to 63, not $codes"
    }
}
if {$dir eq "" && [info exists env(SIGNOFF_DIR)]} { set dir $env(SIGNOFF_DIR) }
if {$dir eq ""} { spice::fail "give a run folder with -dir" }
file mkdir $dir

if {[info exists env(SIGNOFF_VDD)]} {
    set vdd $env(SIGNOFF_VDD)
} else {
    set vdd [dict get [spice::corner $corner] vdd]
}
if {[info exists env(SIGNOFF_RSPREAD)]} {
    set rspread $env(SIGNOFF_RSPREAD)
} else {
    set rspread [dict get [spice::corner $corner] rspread]
}
set tag $corner[expr {$temp eq "" ? "" : "_t$temp"}]
set level [expr {$vdd / 2.0}]

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

set period      250e-12
set first_edge  50e-12
set clock_edge  15e-12
set line_cm     0.35
set bit_time    125e-12
set bit_edge    25e-12
set swing       0.060
set data_lead   100e-12
set prbs_bits   72
set skip_bits   12
set deadline    100e-12
set output_ohm  [expr {4.0e3 * $rspread}]

set template [spice::read_file [file join $bench_dir rx_front.sp.in]]
set header   [spice::header $corner $temp]
set cells    [spice::cells [file join $dir cells]]
set pin      [lindex [spice::levels [file join $dir cells] {rx_pin}] 0]
set kit      [file join $dir cells kitcells.sp]
spice::tcl kitcell.tcl $kit {*}$spice::level_kit
set elastic  [lindex [spice::levels [file join $dir cells] {elastic_load}] 0]

set python [file join $spice::root .venv bin python]
if {![file executable $python]} { set python python3 }
set env(PYTHONPATH) $spice::root

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Negative numbers go out in plain decimals, which argparse takes as values.
proc measure_or_error {args} {
    global python
    set plain {}
    foreach arg $args {
        if {![string is integer -strict $arg] && [string is double -strict $arg] && $arg < 0} {
            set arg [format %.12f $arg]
        }
        lappend plain $arg
    }
    return [exec $python -m lobvane.rx_front {*}$plain]
}

proc measure {args} {
    if {[catch {measure_or_error {*}$args} out]} { spice::fail "measure $args: $out" }
    return $out
}

proc figures {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)(?:[ \t].*)?$} $text] {
        dict set result $name $value
    }
    return $result
}

proc report {name value {format %.4g}} {
    global tag
    puts [format "rx_front.%s.%s = $format" $tag $name $value]
}

# Bench inverter input, high or low at the start and toggling every half period
# from the first edge. ck starts low and ckb high.
proc clock_pwl {count high_first} {
    global period first_edge clock_edge vdd
    set high [expr {$high_first ? $vdd : 0}]
    set low  [expr {$high_first ? 0 : $vdd}]
    set points [list "0 $high"]
    for {set k 0} {$k <= $count} {incr k} {
        foreach {offset from to} [list 0 $high $low [expr {$period / 2}] $low $high] {
            set t [expr {$first_edge + $k * $period + $offset}]
            lappend points [format "%.6g %s" [expr {$t - $clock_edge / 2}] $from]
            lappend points [format "%.6g %s" [expr {$t + $clock_edge / 2}] $to]
        }
    }
    return "PWL([join $points { }])"
}

# Trim word lines tp0..6 and tn0..6 from the logic
proc trim_nets {code} {
    set nets {}
    foreach high [measure code-bits $code] { lappend nets [expr {$high ? "vdd" : "vss"}] }
    return [join $nets " "]
}

# copy: dict of line_p line_n cal code_a code_b inject; mode demux or probe.
proc deck {name title copies mode cycles start control {cellfile ""}} {
    global template header cells pin kit elastic dir vdd
    if {$cellfile eq ""} { set cellfile $cells }
    if {![regexp {\*@COPY BEGIN\n(.*)\*@COPY END\n} $template -> body]} { spice::fail "template has no copy block" }
    set drop [expr {$mode eq "demux" ? "PROBE" : "DEMUX"}]
    regsub -all "\\*@$drop BEGIN\n.*?\\*@$drop END\n" $body "" body
    regsub -all {\*@\w+ (BEGIN|END)\n} $body "" body
    set text ""
    set k 0
    foreach copy $copies {
        set map [list @K@ $k]
        foreach key {line_p line_n cal inject} {
            lappend map @[string toupper $key]@ [dict get $copy $key]
        }
        lappend map @TRIM_A@ [trim_nets [dict get $copy code_a]] @TRIM_B@ [trim_nets [dict get $copy code_b]]
        append text [string map $map $body] "\n"
        incr k
    }
    set deck [string map [list \
        @TITLE@ $title @HEADER@ $header @CELLS@ $cellfile @PIN@ $pin @KIT@ $kit @ELASTIC@ $elastic \
        @CK_PWL@ [clock_pwl $cycles 1] @CKB_PWL@ [clock_pwl $cycles 0] \
        @START@ $start @CONTROL@ $control] $template]
    set open  [string first "*@COPY BEGIN\n" $deck]
    set close [string first "*@COPY END\n" $deck]
    set deck "[string range $deck 0 [expr {$open - 1}]]$text[string range $deck [expr {$close + 12}] end]"
    set path [file join $dir $name.sp]
    spice::write_file $path $deck
    return [spice::run $path [file join $dir $name.log]]
}

proc copy {args} {
    global line_cm vdd
    set copy [dict create line_p "dc $line_cm" line_n "dc $line_cm" cal "dc $vdd" \
        code_a 0 code_b 0 inject "dc 0"]
    foreach {key value} $args { dict set copy $key $value }
    return $copy
}

# Every run starts from the settled state of copy 0, so no operating point is
# solved: the latches and the divider would otherwise need gmin stepping. The
# trim DAC gates of each copy start at their own code's level.
proc start_state {copies {divider ""}} {
    global settled vdd
    set lines {}
    set k 0
    foreach copy $copies {
        set nodes [dict create]
        dict for {name value} $settled {
            if {![regsub {^(\w+?)_0(\.|$)} $name "\\1_$k\\2" local]} continue
            if {[regexp {^(line_|cal_)} $local]} continue
            dict set nodes $local $value
        }
        foreach side {a b} slicer {xsla xslb} {
            lassign [measure gate-levels [dict get $copy code_$side] $vdd] gate_p gate_n
            dict set nodes $slicer\_$k.gate_p $gate_p
            dict set nodes $slicer\_$k.gate_n $gate_n
        }
        dict for {name value} $nodes { lappend lines ".ic v($name)=$value" }
        incr k
    }
    if {$divider ne ""} {
        lappend lines ".ic v(xdmx_0.half)=[expr {$divider ? $vdd : 0}]"
        lappend lines ".ic v(xdmx_0.xdiv.slave)=[expr {$divider ? 0 : $vdd}]"
    }
    return [join $lines \n]
}

# Copy 0 runs from zero with clocks for 6 ns; its final node voltages start
# every later run of the same cells.
proc settle {name cellfile} {
    global dir settled
    set raw [file join $dir $name.raw]
    set control [join [list ".control" "set filetype=ascii" "option interp" \
        "tran 0.25n 6n 0 1p uic" "write $raw" [end_check time 5.99e-9] ".endc"] \n]
    deck $name "settling" [list [copy]] probe 24 "" $control $cellfile
    set result [measure settled $raw]
    set settled [dict create]
    foreach {- node value} [regexp -all -inline -line {^node (\S+) (\S+)$} $result] {
        dict set settled $node $value
    }
    return [dict get [figures $result] drift_mv]
}

proc end_check {vector last} {
    return "let last = ${vector}\[length(${vector})-1\]\nif last ge $last\n  echo LOBVANE RUN COMPLETE\nend"
}

# Decision of slicer A on its third edge, and the slicer input just before it.
proc search_control {count} {
    global first_edge period
    set edge   [expr {$first_edge + 2 * $period}]
    set decide [expr {$first_edge + 3 * $period - 10e-12}]
    set end    [expr {$first_edge + 3 * $period}]
    set lines [list "tran 1p $end 0 1p uic"]
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "meas tran d$k find v(da_$k) at=$decide"
        lappend lines "let input$k = v(out_p_$k)-v(out_n_$k)"
        lappend lines "meas tran m$k avg input$k from=[expr {$edge - 25e-12}] to=[expr {$edge - 5e-12}]"
    }
    lappend lines [end_check time [expr {$end * 0.999}]]
    return ".control\n[join $lines \n]\n.endc"
}

# Injection bisection on copies that share everything but their codes.
proc threshold_search {name copies low high steps {cellfile ""}} {
    global dir level
    set state [file join $dir $name.json]
    set count [llength $copies]
    measure bisect-init $state $count --low=[join $low ,] --high=[join $high ,]
    for {set step 0} {$step < $steps} {incr step} {
        set applied [measure bisect-next $state]
        set run {}
        foreach copy $copies current $applied { lappend run [dict replace $copy inject "dc $current"] }
        deck $name "$name, step $step" $run probe 3 [start_state $run] [search_control $count] $cellfile
        measure bisect-update $state [file join $dir $name.log] $level --decision d --measured m
    }
    return [list [measure bisect-result $state] [measure bisect-applied $state]]
}

# Injection for a trim code's threshold, from a curve of 4.5 mV a step. The
# step is about 3 mV at SS, 0.665 V, -40 C, 6 mV at fast_cold, -40 C and
# near 8 mV at FF, 0.665 V, 125 C, so each search spans 120 % of its guess
# either side (0.7 mV resolution at code 63 after 10 steps).
proc expected_current {code} {
    global output_ohm
    return [expr {4.5e-3 * $code / (2 * $output_ohm)}]
}

# ------------------------------------------------------------------------------
# Amplifier gain, bandwidth and output common mode
# ------------------------------------------------------------------------------

report settle_drift_mv [settle settle_$tag $cells]

if {"ac" in $parts} {
    # Slicer B evaluates with its input pair on discharged nodes, the load A
    # sees when it samples. Its cross-coupled pair may sit at the balanced
    # point in this operating point, which does not change the input load.
    set one [copy line_p "dc $line_cm ac 0.5" line_n "dc $line_cm ac 0.5 180" cal "dc 0"]
    set wave [file join $dir ac_$tag.txt]
    set control [join [list ".control" "op" \
        "let cm = (v(out_p_0)+v(out_n_0))/2" "print cm" \
        "ac dec 40 100meg 100g" \
        "let gain = mag(v(out_p_0,out_n_0)/v(pad_p_0,pad_n_0))" \
        "wrdata $wave gain" [end_check frequency 99e9] ".endc"] \n]
    set start [string map {.ic .nodeset} [start_state [list $one]]]
    set log [deck ac_$tag "gain and bandwidth" [list $one] probe 1 $start $control]
    set op [figures $log]
    set ac [figures [measure ac $wave]]
    report amp_gain [dict get $ac gain]
    report amp_bandwidth_ghz [dict get $ac bandwidth_ghz]
    report amp_cm_mv [expr {1e3 * [dict get $op cm]}]
}

# ------------------------------------------------------------------------------
# Slicer offset and trim sweep, nominal devices
# ------------------------------------------------------------------------------

set dac_codes {-63 -32 -31 -1 0 1 2 15 16 31 32 63}
if {$codes eq "all"} {
    set dac_codes {}
    for {set code -63} {$code <= 63} {incr code} { lappend dac_codes $code }
} elseif {$codes ne "some"} {
    set dac_codes [lsort -integer -unique [split $codes ,]]
}
set dac_chunk 32
set zero_current ""
if {"dac" in $parts || "sensitivity" in $parts} {
    set thresholds {}
    set applied {}
    for {set first 0} {$first < [llength $dac_codes]} {incr first $dac_chunk} {
        set copies {}
        set lows {}
        set highs {}
        foreach code [lrange $dac_codes $first [expr {$first + $dac_chunk - 1}]] {
            lappend copies [copy code_a $code]
            set guess [expected_current $code]
            set margin [expr {abs($guess) * 1.2 + 25e-3 / (2 * $output_ohm)}]
            lappend lows [expr {$guess - $margin}]
            lappend highs [expr {$guess + $margin}]
        }
        set name dac_$tag[expr {[llength $dac_codes] > $dac_chunk ? "_[expr {$first / $dac_chunk}]" : ""}]
        lassign [threshold_search $name $copies $lows $highs 10] found current
        lappend thresholds {*}$found
        lappend applied {*}$current
    }
    set table ""
    foreach code $dac_codes value $thresholds current $applied {
        append table "$code [expr {1e3 * $value}]\n"
        if {$code == 0} { set offset_mv [expr {1e3 * $value}]; set zero_current $current }
    }
    spice::write_file [file join $dir dac_$tag.txt] $table
    if {[info exists offset_mv]} { report slicer_offset_mv $offset_mv }
    set dac [figures [measure dac [file join $dir dac_$tag.txt]]]
    foreach name {step_max step_min step_mean range_low range_high monotonic} {
        report trim_$name [dict get $dac $name]
    }
    report trim_range_pos_mv [dict get $dac range_high]
    report trim_range_neg_mv [expr {-[dict get $dac range_low]}]
    report trim_lsb_max_mv [dict get $dac step_max]
    report trim_monotonic [dict get $dac monotonic] %d
}

# ------------------------------------------------------------------------------
# Sensitivity: alternating decisions around the threshold, resolved in time
# ------------------------------------------------------------------------------

if {"sensitivity" in $parts} {
    if {$zero_current eq ""} { spice::fail "the sensitivity run needs code 0 in the trim sweep" }
    set state [file join $dir sense_$tag.json]
    set cycles 8
    measure bisect-init $state 1 --low=0 --high=4e-6
    for {set step 0} {$step < 9} {incr step} {
        set amplitude [measure bisect-next $state]
        set points [list "0 [expr {$zero_current + $amplitude}]"]
        for {set k 1} {$k <= $cycles} {incr k} {
            set sign [expr {$k % 2 ? -1 : 1}]
            set t [expr {$first_edge + ($k - 0.5) * $period}]
            lappend points "[expr {$t - 10e-12}] [expr {$zero_current - $sign * $amplitude}]"
            lappend points "[expr {$t + 10e-12}] [expr {$zero_current + $sign * $amplitude}]"
        }
        set wave [file join $dir sense_$tag.txt]
        set end [expr {$first_edge + $cycles * $period}]
        set control [join [list ".control" "tran 1p $end 0 1p uic" \
            "wrdata $wave v(ck_0) v(da_0) v(out_p_0,out_n_0)" [end_check time [expr {$end * 0.999}]] ".endc"] \n]
        set one [copy inject "PWL([join $points { }])"]
        deck sense_$tag "sensitivity, step $step" [list $one] probe $cycles [start_state [list $one]] $control
        spice::write_file [file join $dir sense_$tag.check] \
            [measure alternating $wave $level $deadline]
        measure bisect-update $state [file join $dir sense_$tag.check] 0.5 --decision d --measured m
    }
    set bounds [figures [measure bisect-bounds $state]]
    foreach key {failed passed} {
        set value [dict get $bounds $key]
        if {[string is double -strict $value]} { report sensitivity_${key}_mv [expr {1e3 * $value}] }
    }
}

# ------------------------------------------------------------------------------
# PRBS7 through both slicers and the demux, both divider start states
# ------------------------------------------------------------------------------

if {"prbs" in $parts} {
    set sent [expr {$prbs_bits + 16}]
    lassign [split [measure pattern $sent $bit_time $bit_edge -1 1 $data_lead] \n] bits points
    set line_p {}
    set line_n {}
    foreach {t v} $points {
        lappend line_p "$t [expr {$line_cm + $v * $swing}]"
        lappend line_n "$t [expr {$line_cm - $v * $swing}]"
    }
    set cycles [expr {int(($data_lead + $prbs_bits * $bit_time) / $period) + 1}]
    set end    [expr {$first_edge + $cycles * $period}]
    set one [copy line_p "PWL([join $line_p { }])" line_n "PWL([join $line_n { }])" cal "dc 0"]
    set from [expr {$end - 8 * $period}]
    foreach divider {0 1} {
        set name prbs_${tag}_d$divider
        set words [file join $dir ${name}_words.txt]
        set slicer_a [file join $dir ${name}_a.txt]
        set slicer_b [file join $dir ${name}_b.txt]
        set eye [file join $dir ${name}_eye.txt]
        set control [join [list ".control" "tran 1p $end 0 1p uic" \
            "wrdata $words v(bclk_0) v(q0_0) v(q1_0) v(q2_0) v(q3_0)" \
            "wrdata $slicer_a v(ck_0) v(da_0)" "wrdata $slicer_b v(ckb_0) v(db_0)" \
            "wrdata $eye v(ck_0) v(ckb_0) v(out_p_0,out_n_0)" \
            "meas tran supply avg i(vdd) from=$from to=$end" \
            "meas tran clock avg i(vbench) from=$from to=$end" \
            [end_check time [expr {$end * 0.999}]] ".endc"] \n]
        set log [deck $name "PRBS7, divider $divider" [list $one] demux $cycles [start_state [list $one] $divider] $control]
        set check [figures [measure words $words $level $period $sent $skip_bits]]
        report prbs_bits_d$divider [dict get $check bits] %d
        report prbs_errors_d$divider [dict get $check errors] %d
        foreach side {a b} wave [list $slicer_a $slicer_b] {
            set cq [figures [measure clock-to-q $wave $level]]
            report clock_to_q_${side}_max_ps_d$divider [dict get $cq cq_max_ps]
            report clock_to_q_${side}_mean_ps_d$divider [dict get $cq cq_mean_ps]
        }
        set margin [figures [measure margins $eye $level]]
        report sample_early_ps_d$divider [dict get $margin early_ps]
        report sample_late_ps_d$divider [dict get $margin late_ps]
        set logged [figures $log]
        report power_uw_d$divider [expr {-1e6 * $vdd * [dict get $logged supply]}]
        report clock_power_uw_d$divider [expr {-1e6 * $vdd * [dict get $logged clock]}]
    }
}

# ------------------------------------------------------------------------------
# Mismatch seeds: raw offset, trim search with cal_en, residual
# ------------------------------------------------------------------------------

if {"mismatch" in $parts} {
    set residuals {}
    set raw_offsets {}
    foreach seed $seeds {
        set seeded [spice::cells [file join $dir cells] $seed]
        set name seed${seed}_$tag
        report seed${seed}_settle_drift_mv [settle ${name}_settle $seeded]
        set search [file join $dir ${name}_code.json]
        set raw    [file join $dir ${name}_raw.json]
        measure code-init $search
        measure bisect-init $raw 1 --low=-65e-6 --high=65e-6

        # raw threshold on copy 0 while copy 1 runs the code search
        for {set step 0} {$step < 16} {incr step} {
            set code [measure code-next $search]
            if {$code eq "done"} break
            set current [measure bisect-next $raw]
            set run [list [copy inject "dc $current"] [copy code_a $code code_b $code]]
            set log [deck ${name}_search "seed $seed, search step $step" $run probe 3 \
                [start_state $run] [search_control 2] $seeded]
            measure bisect-update $raw [file join $dir ${name}_search.log] $level --decision d --measured m
            if {[catch {measure_or_error code-update $search $code [file join $dir ${name}_search.log] d1 $level} message]} {
                puts stderr $message
                break
            }
            set amp_offset [dict get [figures $log] m1]
        }
        if {[catch {measure_or_error code-result $search} result]} {
            report seed${seed}_trim_found 0 %d
            lappend residuals 1e9
            continue
        }
        set found [figures $result]
        set low  [dict get $found low]
        set high [dict get $found high]
        set slicer_raw [measure bisect-result $raw]

        lassign [threshold_search ${name}_residual \
            [list [copy code_a $low] [copy code_a $high]] -15e-6 15e-6 10 $seeded] after
        set residual_low  [expr {1e3 * ([lindex $after 0] - $amp_offset)}]
        set residual_high [expr {1e3 * ([lindex $after 1] - $amp_offset)}]
        set chosen [expr {abs($residual_low) < abs($residual_high) ? $residual_low : $residual_high}]
        lappend residuals $chosen
        report seed${seed}_amp_offset_mv [expr {1e3 * $amp_offset}]
        report seed${seed}_slicer_offset_mv [expr {1e3 * $slicer_raw}]
        report seed${seed}_raw_offset_mv [expr {1e3 * ($slicer_raw - $amp_offset)}]
        report seed${seed}_code_low $low %d
        report seed${seed}_residual_low_mv $residual_low
        report seed${seed}_residual_high_mv $residual_high
        report seed${seed}_residual_mv $chosen
        lappend raw_offsets [expr {1e3 * ($slicer_raw - $amp_offset)}]
    }
    report residual_worst_mv [measure worst {*}$residuals]
    set sum 0.0
    foreach value $raw_offsets { set sum [expr {$sum + $value * $value}] }
    report raw_offset_rms_mv [expr {sqrt($sum / [llength $raw_offsets])}]
}
