# ==============================================================================
# slicer.tcl                 Slicer trim search and residual offset, seeded
# ==============================================================================
#
# usage: tclsh benches/slicer.tcl [--corner tt] [--temp 25] [--dir DIR] [--seeds 20]
#            [--first 1] [--decisions 3]
#
# Under signoff the corner, temperature, cells and folder come from the
# SIGNOFF_ variables.

source [file join [file dirname [info script]] .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set seeds            20
set first_seed       1
set decisions        3
set trim_steps       7
set residual_steps   7
set residual_span    0.100
set line_cm          0.35
set clock_edge_ps    15
set period_ps        250
set edge_a_ps        15
set edge_b_ps        140
set input_move_ps    55
set input_back_ps    180
set input_edge_ps    20
set sample_before_ps 2
set step_max_ps      2

# Decisions are read one UI after slicer B's edge, when it resets in the lane.
# At slow_hot an input 1 to 4 mV past the threshold still leaves it between
# the rails 60 ps after its edge.
set stop_ps          265

set corner tt
set temp   ""
set dir    ""
foreach {key value} $argv {
    switch -- $key {
        --corner { set corner $value }
        --temp   { set temp $value }
        --dir    { set dir $value }
        --seeds  { set seeds $value }
        --first  { set first_seed $value }
        --decisions { set decisions $value }
        default  { spice::fail "unknown option $key" }
    }
}
if {![string is integer -strict $seeds] || $seeds < 1} { spice::fail "--seeds takes a whole number, not $seeds" }
if {![string is integer -strict $first_seed] || $first_seed < 1} { spice::fail "--first takes a whole number, not $first_seed" }
if {![string is integer -strict $decisions] || $decisions < 1 || $decisions % 2 == 0} {
    spice::fail "--decisions takes an odd whole number, not $decisions"
}
set seed_list {}
for {set s $first_seed} {$s < $first_seed + $seeds} {incr s} { lappend seed_list $s }
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set dir $env(SIGNOFF_DIR) }
if {$dir eq ""} { set dir [file join $spice::root build slicer $corner[expr {$temp eq "" ? "" : "_$temp"}]] }
set dir [file normalize $dir]
file mkdir $dir

set header [spice::header $corner $temp]
if {![regexp -line {^\.param vdd\s*=\s*([0-9.]+)} $header -> vdd]} { spice::fail "the corner header has no vdd" }

# At -40 C a 2 ps step stops the step decks with "Timestep too small" while
# slicer A decides (at fast and typical process), so cold runs take 1 ps.
if {[regexp -line {^\.temp\s+(-?[0-9.]+)} $header -> deck_temp] && $deck_temp < 0} {
    set step_max_ps 1
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# Every seed gets its own copies of rx_amp and of the two slicers, so that
# delvtrand differs between the instances. A shared subcircuit would give
# both slicers of a seed the same offsets.

set cells [spice::cells [file join $dir cells]]
set cell_text [spice::read_file $cells]
set pins [lindex [spice::levels [file join $dir cells] {rx_pin}] 0]

proc subcircuit {text name} {
    if {![regexp -indices -nocase -line "^\\.subckt\\s+$name\\s" $text start]} {
        spice::fail "no subcircuit $name in the cells"
    }
    set from [lindex $start 0]
    if {![regexp -indices -nocase -line -start $from {^\.ends.*$} $text end]} { spice::fail "subcircuit $name has no end" }
    return "[string range $text $from [lindex $end 1]]\n"
}

proc renamed {body name new} {
    regsub -nocase "^\\.subckt\\s+$name\\s" $body ".subckt $new " body
    regsub -nocase -line "^\\.ends.*$" $body ".ends $new" body
    return $body
}

set amp_body    [subcircuit $cell_text rx_amp]
set slicer_body [subcircuit $cell_text rx_slicer]
set seed_files [dict create]
foreach seed $seed_list {
    set plain [file join $dir cells seed$seed.sp]
    set text "[renamed $amp_body rx_amp rx_amp_s$seed]\n"
    foreach side {a b} { append text "[renamed $slicer_body rx_slicer rx_slicer_s$seed$side]\n" }
    spice::write_file $plain $text
    set seeded [file join $dir cells seed${seed}_mismatch.sp]
    spice::tcl mismatch.tcl $plain $seeded $seed
    dict set seed_files $seed $seeded
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ps {value} { return [format %gp $value] }

# Bench inverter input: starts high (clock low) and toggles at the given
# edges with the bench's edge time.
proc clock_pwl {edges} {
    global vdd clock_edge_ps
    set level $vdd
    set points [list "0 $level"]
    foreach edge $edges {
        set next [expr {$level > 0 ? 0 : $vdd}]
        lappend points "[ps [expr {$edge - $clock_edge_ps / 2.0}]] $level" "[ps [expr {$edge + $clock_edge_ps / 2.0}]] $next"
        set level $next
    }
    return "PWL([join $points { }])"
}

# Line source of one side: slicer A's level around A's edges and B's level
# around B's, in every clock period.
proc line_pulse {from to} {
    global input_move_ps input_edge_ps input_back_ps period_ps
    set width [expr {$input_back_ps - $input_move_ps - $input_edge_ps}]
    return "PULSE($from $to [ps $input_move_ps] [ps $input_edge_ps] [ps $input_edge_ps] [ps $width] [ps $period_ps])"
}

set trim_lines {tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6}

# Slicer A decides at edge_a and B at edge_b in every clock period of COUNT.
proc bench_head {title {cal 1} {count 1}} {
    global header cells pins vdd edge_a_ps edge_b_ps period_ps
    set ck {}
    set ckb {}
    for {set k 0} {$k < $count} {incr k} {
        lappend ck [expr {$edge_a_ps + $k * $period_ps}] [expr {$edge_b_ps + $k * $period_ps}]
        lappend ckb [expr {$edge_b_ps + $k * $period_ps}]
        if {$k < $count - 1} { lappend ckb [expr {$edge_a_ps + ($k + 1) * $period_ps}] }
    }
    set text "* Lobvane slicer bench: $title\n$header\n.param wire_scale=1\n.include $cells\n.include $pins\n"
    append text "\n* bench supplies, reference and calibration enable\n"
    append text "Vdd      vdd      0  {vdd}\nVss      vss      0  0\nVbench   vbench   0  {vdd}\nVbias    vbias    0  {vdd}\n"
    append text "Vcal     cal_s    0  [expr {$cal ? "{vdd}" : 0}]\nRcal     cal_s    cal_en  1k\n"
    append text "Vck_in   ck_in    0  [clock_pwl $ck]\n"
    append text "Vckb_in  ckb_in   0  [clock_pwl $ckb]\n"
    return $text
}

# Receive pins, amplifier, both slicers with their trim lines, clock
# inverters and demux input gates of one seed. SUFFIX picks the seed's own
# copies of the subcircuits, or the nominal cells when empty. CODES holds
# the trim code of slicers a and b, LINE the line differential that each
# of them decides on.
proc front_copy {s suffix {codes {0 0}} {line {0 0}}} {
    global trim_lines line_cm vdd
    lassign $line x_a x_b
    set text "\n* seed $s\n"
    append text "Vlp_$s   lp_$s   0  [line_pulse [expr {$line_cm + $x_a / 2}] [expr {$line_cm + $x_b / 2}]]\n"
    append text "Vln_$s   ln_$s   0  [line_pulse [expr {$line_cm - $x_a / 2}] [expr {$line_cm - $x_b / 2}]]\n"
    append text "Rlp_$s   lp_$s   padp_$s  50\nRln_$s   ln_$s   padn_$s  50\n"
    append text "Xpin_$s  padp_$s padn_$s inp_$s inn_$s ct_$s vdd vss rx_pin\n"
    append text "Iref_$s  vbias   iref_$s  100u\n"
    append text "Xamp_$s  inp_$s inn_$s ct_$s cal_en iref_$s slp_$s sln_$s vdd vss rx_amp$suffix\n"
    foreach side {a b} clock [list ck_$s ckb_$s] code $codes {
        set nets {}
        foreach line $trim_lines high [spice::trim_levels $code] {
            append text "V${line}_$s$side ${line}_$s${side}_s 0 [expr {$high ? "{vdd}" : 0}]\n"
            append text "R${line}_$s$side ${line}_$s${side}_s ${line}_$s$side 1k\n"
            lappend nets ${line}_$s$side
        }
        set cell rx_slicer[expr {$suffix eq "" ? "" : "$suffix$side"}]
        append text "Xsl_$s$side slp_$s sln_$s $clock [join $nets { }] q_$s$side qb_$s$side vdd vss $cell\n"
    }
    append text "Nck_n_$s  ck_$s  ck_in  0 0 nmos_lvt l=20n nfin=8\nNck_p_$s  ck_$s  ck_in  vbench vbench pmos_lvt l=20n nfin=8\n"
    append text "Nckb_n_$s ckb_$s ckb_in 0 0 nmos_lvt l=20n nfin=8\nNckb_p_$s ckb_$s ckb_in vbench vbench pmos_lvt l=20n nfin=8\n"
    append text "* demux inputs: two gates on slicer A, one on B\n"
    append text "Nla_n_$s la_$s q_${s}a vss vss nmos_lvt l=20n nfin=2\nNla_p_$s la_$s q_${s}a vdd vdd pmos_lvt l=20n nfin=2\n"
    append text "Nlb_n_$s lb_$s q_${s}b vss vss nmos_lvt l=20n nfin=1\nNlb_p_$s lb_$s q_${s}b vdd vdd pmos_lvt l=20n nfin=1\n"
    return $text
}

# ------------------------------------------------------------------------------
# Operating points of the seeds
# ------------------------------------------------------------------------------
# From zero the operating point of the whole deck needs gmin stepping, several
# hundred iterations on every step. Each seed's own solution, found once on a
# deck of that seed alone, is given to the steps as nodesets and brings that
# down to about ten. The trim DAC gates are left out, and each step sets them
# from its own code, because a nodeset that disagrees with the code sends the
# solver back to gmin stepping. The nominal copy's solution starts each
# seed's own operating point.

if {![info exists env(SPICE_USERINIT_DIR)]} { set env(SPICE_USERINIT_DIR) [file join $spice::root build spiceinit] }
set fixed_nodes {^(vdd|vss|vbench|vbias|cal_s|ck_in|ckb_in|lp_1|ln_1|t[pn]\d_.*)$}
set prepass_cpu 0.0

proc operating_point {name cal include} {
    global dir prepass_cpu env
    set listing [file join $dir ${name}_op.txt]
    set deck [file join $dir $name.sp]
    set cell [expr {[regexp {seed(\d+)} $name -> seed] ? "_s$seed" : ""}]
    set text "[bench_head "operating point $name" $cal][front_copy 1 $cell]"
    foreach path $include { append text ".include $path\n" }
    # Without a shunt the operating point with cal_en low fails at fast_cold
    # -40 C; 1 Tohm on every node moves nothing, so every deck carries it.
    append text ".options klu rshunt=1e12\n.control\nset noaskquit\nop\nprint all > [file tail $listing]\n"
    append text "echo LOBVANE RUN COMPLETE\nquit\n.endc\n.end\n"
    spice::write_file $deck $text
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec /usr/bin/time -f "%U %S" -o $log.cpu ngspice -b $deck -o $log 2>@1}]
    cd $here
    set prepass_cpu [expr {$prepass_cpu + [spice::cpu_seconds $log]}]
    set env(PYTHONPATH) $spice::root
    if {$status || [catch {exec [file join $spice::root .venv bin python] -m lobvane.logcheck $log}]} { return "" }
    return $listing
}

foreach cal {1 0} {
    set listing [operating_point nominal_cal$cal $cal {}]
    if {$listing eq ""} { spice::fail "no nominal operating point with cal_en $cal (see $dir/nominal_cal$cal.log)" }
    set start [file join $dir nominal_cal${cal}_nodesets.sp]
    spice::python slicer nodesets $listing --seeds 1 --out $start --fixed $fixed_nodes
    set combined ""
    foreach s $seed_list {
        set own [operating_point seed${s}_cal$cal $cal [list [dict get $seed_files $s] $start]]
        if {$own eq ""} {
            puts stderr "slicer: seed $s, cal_en $cal: no operating point of its own, the nominal one is used"
            set own $listing
        }
        set part [file join $dir seed${s}_cal${cal}_nodesets.sp]
        spice::python slicer nodesets $own --seeds $s --first $s --out $part --fixed $fixed_nodes
        append combined [spice::read_file $part]
    }
    set nodesets($cal) [file join $dir nodesets_cal$cal.sp]
    spice::write_file $nodesets($cal) $combined
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
# Each step is one deck of every seed, run from its operating point, in
# which slicer A decides on ck and slicer B half a period later on ckb, once
# in every clock period. The operating point settles the trim DAC gates for
# the step's code. In a running transient a code change would take a few
# nanoseconds to settle there, through the DAC's 33 kohm and its gate
# capacitance. The first decision of each slicer is not counted, because it
# starts from the operating point's tail and kickback state and can sit
# 15 mV away from the running clock's threshold.

set step_cpu 0.0
set records ""

# codes: dict of seed and side to code; lines: dict of seed to {x_a x_b}.
# Returns a dict of seed and side to {vin q...}, the input at the first
# counted decision and the output after each of COUNT counted decisions.
proc step {name cal codes lines {count 1}} {
    global dir seeds seed_list seed_files nodesets stop_ps step_max_ps step_cpu vdd
    global edge_a_ps edge_b_ps period_ps sample_before_ps
    set edges [expr {$count + 1}]
    set deck [bench_head "$name, $seeds seeds" $cal $edges]
    dict for {s path} $seed_files { append deck ".include $path\n" }
    append deck ".include $nodesets($cal)\n"
    set saved {}
    set gates {}
    foreach s $seed_list {
        set pair [list [dict get $codes ${s}a] [dict get $codes ${s}b]]
        append deck [front_copy $s _s$s $pair [dict get $lines $s]]
        lappend saved v(slp_$s) v(sln_$s) v(q_${s}a) v(q_${s}b)
        foreach side {a b} code $pair {
            lassign [spice::trim_gates $code $vdd] gate_p gate_n
            lappend gates ".nodeset v(xsl_$s$side.gate_p)=$gate_p v(xsl_$s$side.gate_n)=$gate_n"
        }
    }
    append deck "\n* trim DAC gates at the code's level\n[join $gates \n]\n"
    set stop [expr {$stop_ps + $count * $period_ps}]
    append deck "\n.save [join $saved { }]\n.options klu noinit rshunt=1e12\n.control\nset noaskquit\n"
    # A measure at the transient's own stop time can fall out of its interval,
    # so the run goes 5 ps past the last read
    append deck "tran 1p [ps [expr {$stop + 5}]] 0 [ps $step_max_ps]\n"
    foreach s $seed_list {
        append deck "let input_$s = v(slp_$s) - v(sln_$s)\n"
        foreach side {a b} edge [list $edge_a_ps $edge_b_ps] {
            set outputs {}
            for {set k 1} {$k < $edges} {incr k} {
                set read [expr {$k == $edges - 1 ? $stop : $edge + ($k + 1) * $period_ps - $sample_before_ps}]
                append deck "meas tran q_$s${side}_$k find v(q_$s$side) at=[ps $read]\n"
                lappend outputs "\$&q_$s${side}_$k"
            }
            append deck "meas tran vin_$s$side find input_$s at=[ps [expr {$edge + $period_ps - $sample_before_ps}]]\n"
            append deck "echo decision $s $side \$&vin_$s$side [join $outputs { }]\n"
        }
    }
    append deck "echo LOBVANE RUN COMPLETE\nquit\n.endc\n.end\n"
    set path [file join $dir $name.sp]
    spice::write_file $path $deck
    set log [spice::run $path [file join $dir $name.log]]
    set step_cpu [expr {$step_cpu + [spice::cpu_seconds [file join $dir $name.log]]}]
    set result [dict create]
    foreach line [regexp -all -inline -line {^decision \d+ [ab] .*$} $log] {
        set fields [split [string trim $line]]
        if {[llength $fields] != 4 + $count} { spice::fail "$name: garbled decision line '$line'" }
        dict set result [lindex $fields 1][lindex $fields 2] [lrange $fields 3 end]
    }
    if {[dict size $result] != 2 * $seeds} { spice::fail "$name: [dict size $result] decisions for [expr {2 * $seeds}] slicers" }
    return $result
}

# ------------------------------------------------------------------------------
# Trim search with cal_en
# ------------------------------------------------------------------------------
# The logic bisects the signed code from the middle and keeps the upper code
# of the last interval. Each step takes DECISIONS decisions, and more ones
# than zeros mean the amplifier's offset is above the slicer's threshold, so
# the code must rise. The decisions are counted again by the summary from
# the records, which also judges the two codes beside the result.

proc ones {outputs} {
    global vdd
    set count 0
    foreach q $outputs { if {$q > $vdd / 2} { incr count } }
    return $count
}

proc record_line {kind index s side code outputs} {
    return "$kind $index $s $side $code [join $outputs { }]\n"
}

set slicers {}
set quiet [dict create]
foreach s $seed_list {
    dict set quiet $s {0 0}
    foreach side {a b} {
        lappend slicers $s$side
        set low($s$side) -63
        set high($s$side) 63
    }
}
for {set index 0} {$index < $trim_steps} {incr index} {
    set codes [dict create]
    foreach k $slicers { dict set codes $k [expr {int(floor(($low($k) + $high($k)) / 2.0))}] }
    set result [step trim$index 1 $codes $quiet $decisions]
    foreach k $slicers {
        set outputs [dict get $result $k]
        set code [dict get $codes $k]
        append records [record_line trim $index [string range $k 0 end-1] [string index $k end] $code $outputs]
        if {2 * [ones [lrange $outputs 1 end]] > $decisions} { set low($k) $code } else { set high($k) $code }
    }
}
set kept [dict create]
foreach k $slicers {
    dict set kept $k $high($k)
    append records "code [string range $k 0 end-1] [string index $k end] $high($k)\n"
}

# Both codes beside the result, each decided again. A search that ends at
# either end of the range has failed (its runs never fell on both sides), and
# its checks stay inside the range, so the other seeds' runs go on.
foreach which {below above} {
    set codes [dict create]
    foreach k $slicers { dict set codes $k [expr {$which eq "below" ? max($high($k) - 1, -63) : min($high($k) + 1, 63)}] }
    set result [step check_$which 1 $codes $quiet $decisions]
    foreach k $slicers {
        append records [record_line check $which [string range $k 0 end-1] [string index $k end] \
            [dict get $codes $k] [dict get $result $k]]
    }
}

# ------------------------------------------------------------------------------
# Residual offset, cal_en low
# ------------------------------------------------------------------------------
# The line differential is bisected for each slicer, and the slicer-input
# differential at its sampling edge is read at every step.

foreach k $slicers {
    set low($k) [expr {-$residual_span}]
    set high($k) $residual_span
}
for {set index 0} {$index < $residual_steps} {incr index} {
    set lines [dict create]
    foreach s $seed_list {
        dict set lines $s [list [expr {($low(${s}a) + $high(${s}a)) / 2.0}] [expr {($low(${s}b) + $high(${s}b)) / 2.0}]]
    }
    set result [step residual$index 0 $kept $lines]
    foreach k $slicers {
        lassign [dict get $result $k] vin q
        set x [lindex [dict get $lines [string range $k 0 end-1]] [expr {[string index $k end] eq "b"}]]
        append records "residual $index [string range $k 0 end-1] [string index $k end] $x $q $vin\n"
        if {$q > $vdd / 2} { set high($k) $x } else { set low($k) $x }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set record_file [file join $dir records.txt]
spice::write_file $record_file $records
# A slicer whose search fails still leaves every other figure printed, and
# then fails the bench. Notes and failures both come on the summary's
# standard error, so only its exit status fails the bench: a note beside a
# result does not.
set python [file join $spice::root .venv bin python]
set env(PYTHONPATH) $spice::root
set failed [catch {exec $python -m lobvane.slicer summary $record_file --first $first_seed --seeds $seeds --vdd $vdd \
    --trim-steps $trim_steps --decisions $decisions --residual-steps $residual_steps --span $residual_span 2>@1} out]
puts $out
puts "cpu_s = [format %.1f [expr {$prepass_cpu + $step_cpu}]]"
if {$failed} { exit 1 }
