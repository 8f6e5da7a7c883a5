# ==============================================================================
# slicer.tcl                 Slicer trim search and residual offset, seeded
# ==============================================================================
#
# usage: tclsh benches/slicer.tcl [--corner tt] [--temp 25] [--dir DIR] [--seeds 20]
#
# Under signoff the corner, temperature, cells and folder come from the
# SIGNOFF_ variables.

source [file join [file dirname [info script]] .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set seeds            20
set trim_steps       7
set residual_steps   7
set residual_span    0.100
set line_cm          0.35
set clock_edge_ps    15
set edge_a_ps        15
set edge_b_ps        140
set input_move_ps    55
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
        default  { spice::fail "unknown option $key" }
    }
}
if {![string is integer -strict $seeds] || $seeds < 1} { spice::fail "--seeds takes a whole number, not $seeds" }
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set dir $env(SIGNOFF_DIR) }
if {$dir eq ""} { set dir [file join $spice::root build slicer $corner[expr {$temp eq "" ? "" : "_$temp"}]] }
set dir [file normalize $dir]
file mkdir $dir

set header [spice::header $corner $temp]
if {![regexp -line {^\.param vdd\s*=\s*([0-9.]+)} $header -> vdd]} { spice::fail "the corner header has no vdd" }

# At fast process and -40 C a 2 ps step stops the step decks with "Timestep
# too small" while slicer A decides, so such corners take 1 ps.
if {[regexp -line {7nm_FF\.pm} $header] && [regexp -line {^\.temp\s+(-?[0-9.]+)} $header -> deck_temp] && $deck_temp < 0} {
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
set seed_files {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set plain [file join $dir cells seed$seed.sp]
    set text "[renamed $amp_body rx_amp rx_amp_s$seed]\n"
    foreach side {a b} { append text "[renamed $slicer_body rx_slicer rx_slicer_s$seed$side]\n" }
    spice::write_file $plain $text
    set seeded [file join $dir cells seed${seed}_mismatch.sp]
    spice::tcl mismatch.tcl $plain $seeded $seed
    lappend seed_files $seeded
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

# Line source of one side: slicer A's level until the input moves, then B's.
proc line_pulse {from to} {
    global input_move_ps input_edge_ps
    return "PULSE($from $to [ps $input_move_ps] [ps $input_edge_ps] [ps $input_edge_ps] 1 2)"
}

set legs {trp0 trp1 trp2 trp3 trp4 trp5 trn0 trn1 trn2 trn3 trn4 trn5}

proc bench_head {title {cal 1}} {
    global header cells pins vdd edge_a_ps edge_b_ps
    set text "* Lobvane slicer bench: $title\n$header\n.param wire_scale=1\n.include $cells\n.include $pins\n"
    append text "\n* bench supplies, reference and calibration enable\n"
    append text "Vdd      vdd      0  {vdd}\nVss      vss      0  0\nVbench   vbench   0  {vdd}\nVbias    vbias    0  {vdd}\n"
    append text "Vcal     cal_s    0  [expr {$cal ? "{vdd}" : 0}]\nRcal     cal_s    cal_en  1k\n"
    append text "Vck_in   ck_in    0  [clock_pwl [list $edge_a_ps $edge_b_ps]]\n"
    append text "Vckb_in  ckb_in   0  [clock_pwl [list $edge_b_ps]]\n"
    return $text
}

# Receive pins, amplifier, both slicers with their trim lines, clock
# inverters and demux input gates of one seed. SUFFIX picks the seed's own
# copies of the subcircuits, or the nominal cells when empty. CODES holds
# the trim code of slicers a and b, LINE the line differential that each
# of them decides on.
proc front_copy {s suffix {codes {0 0}} {line {0 0}}} {
    global legs line_cm vdd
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
        foreach leg $legs off [spice::trim_levels $code] {
            append text "V${leg}_$s$side ${leg}_$s${side}_s 0 [expr {$off ? "{vdd}" : 0}]\n"
            append text "R${leg}_$s$side ${leg}_$s${side}_s ${leg}_$s$side 1k\n"
            lappend nets ${leg}_$s$side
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
# down to about ten. The trim lines are left out, and each step sets its own
# leg gates, because a nodeset that disagrees with the code sends the solver
# back to gmin stepping. The nominal copy's solution starts each seed's own
# operating point.

if {![info exists env(SPICE_USERINIT_DIR)]} { set env(SPICE_USERINIT_DIR) [file join $spice::root build spiceinit] }
set fixed_nodes {^(vdd|vss|vbench|vbias|cal_s|ck_in|ckb_in|lp_1|ln_1|tr[pn]\d_.*)$}
set prepass_cpu 0.0

proc operating_point {name cal include} {
    global dir prepass_cpu env
    set listing [file join $dir ${name}_op.txt]
    set deck [file join $dir $name.sp]
    set cell [expr {[regexp {seed(\d+)} $name -> seed] ? "_s$seed" : ""}]
    set text "[bench_head "operating point $name" $cal][front_copy 1 $cell]"
    foreach path $include { append text ".include $path\n" }
    append text ".options klu\n.control\nset noaskquit\nop\nprint all > [file tail $listing]\n"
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
    if {$cal} {
        if {![regexp -line {^xsl_1a\.vcm = (\S+)$} [spice::read_file $listing] -> slicer_cm]} {
            spice::fail "no slicer common mode in $listing"
        }
    }
    set start [file join $dir nominal_cal${cal}_nodesets.sp]
    spice::python slicer nodesets $listing --seeds 1 --out $start --fixed $fixed_nodes
    set combined ""
    for {set s 1} {$s <= $seeds} {incr s} {
        set own [operating_point seed${s}_cal$cal $cal [list [lindex $seed_files [expr {$s - 1}]] $start]]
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
# which slicer A decides on ck and slicer B half a period later on ckb. The
# operating point settles the trim leg gates and the slicers' common-mode
# node for the step's code. In a running transient a code change would take
# several nanoseconds to settle there, because the leg gates' hold
# capacitors charge from the common-mode node through 50 kohm.

set sample_a [ps [expr {$edge_a_ps - $sample_before_ps}]]
set sample_b [ps [expr {$edge_b_ps - $sample_before_ps}]]
set step_cpu 0.0
set records ""

# codes: dict of seed and side to code; lines: dict of seed to {x_a x_b}.
# Returns a dict of seed and side to {q vin}.
proc step {name cal codes lines} {
    global dir seeds seed_files nodesets slicer_cm legs stop_ps step_max_ps sample_a sample_b step_cpu
    set deck [bench_head "$name, $seeds seeds" $cal]
    foreach path $seed_files { append deck ".include $path\n" }
    append deck ".include $nodesets($cal)\n"
    set saved {}
    set gates {}
    for {set s 1} {$s <= $seeds} {incr s} {
        set pair [list [dict get $codes ${s}a] [dict get $codes ${s}b]]
        append deck [front_copy $s _s$s $pair [dict get $lines $s]]
        lappend saved v(slp_$s) v(sln_$s) v(q_${s}a) v(q_${s}b)
        foreach side {a b} code $pair {
            foreach leg $legs off [spice::trim_levels $code] {
                set gate xsl_$s$side.gate_[string index $leg 2][string index $leg 3]
                lappend gates ".nodeset v($gate)=[expr {$off ? 0 : $slicer_cm}]"
            }
        }
    }
    append deck "\n* trim leg gates at the common mode or at vss\n[join $gates \n]\n"
    append deck "\n.save [join $saved { }]\n.options klu noinit\n.control\nset noaskquit\n"
    append deck "tran 1p [ps $stop_ps] 0 [ps $step_max_ps]\nlet last = length(time) - 1\n"
    for {set s 1} {$s <= $seeds} {incr s} {
        append deck "let input_$s = v(slp_$s) - v(sln_$s)\n"
        foreach side {a b} sample [list $sample_a $sample_b] {
            append deck "let q_$s$side = v(q_$s$side)\[last\]\nmeas tran vin_$s$side find input_$s at=$sample\n"
            append deck "echo decision $s $side \$&q_$s$side \$&vin_$s$side\n"
        }
    }
    append deck "echo LOBVANE RUN COMPLETE\nquit\n.endc\n.end\n"
    set path [file join $dir $name.sp]
    spice::write_file $path $deck
    set log [spice::run $path [file join $dir $name.log]]
    set step_cpu [expr {$step_cpu + [spice::cpu_seconds [file join $dir $name.log]]}]
    set result [dict create]
    foreach {- s side q vin} [regexp -all -inline -line {^decision (\d+) ([ab]) (\S+) (\S+)$} $log] {
        dict set result $s$side [list $q $vin]
    }
    if {[dict size $result] != 2 * $seeds} { spice::fail "$name: [dict size $result] decisions for [expr {2 * $seeds}] slicers" }
    return $result
}

# ------------------------------------------------------------------------------
# Trim search with cal_en
# ------------------------------------------------------------------------------
# The logic bisects the sign-magnitude code from the middle and keeps the
# upper code of the last interval. A one means the amplifier's offset is
# above the slicer's threshold, so the code must rise.

set slicers {}
set quiet [dict create]
for {set s 1} {$s <= $seeds} {incr s} {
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
    set result [step trim$index 1 $codes $quiet]
    foreach k $slicers {
        lassign [dict get $result $k] q vin
        set code [dict get $codes $k]
        append records "trim $index [string range $k 0 end-1] [string index $k end] $code $q $vin\n"
        if {$q > $vdd / 2} { set low($k) $code } else { set high($k) $code }
    }
}
set kept [dict create]
foreach k $slicers {
    dict set kept $k $high($k)
    append records "code [string range $k 0 end-1] [string index $k end] $high($k)\n"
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
    for {set s 1} {$s <= $seeds} {incr s} {
        dict set lines $s [list [expr {($low(${s}a) + $high(${s}a)) / 2.0}] [expr {($low(${s}b) + $high(${s}b)) / 2.0}]]
    }
    set result [step residual$index 0 $kept $lines]
    foreach k $slicers {
        lassign [dict get $result $k] q vin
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
# then fails the bench.
set python [file join $spice::root .venv bin python]
set env(PYTHONPATH) $spice::root
set failed [catch {exec $python -m lobvane.slicer summary $record_file --seeds $seeds --vdd $vdd \
    --trim-steps $trim_steps --residual-steps $residual_steps --span $residual_span} out]
puts $out
puts "cpu_s = [format %.1f [expr {$prepass_cpu + $step_cpu}]]"
if {$failed} { exit 1 }
