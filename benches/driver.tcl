# ==============================================================================
# driver.tcl                 Driver levels, mismatch, return loss, CM loop
# ==============================================================================
#
# usage: tclsh benches/driver.tcl [--corner tt] [--temp 25] [--dir DIR]
#
# Under signoff the corner, temperature, cells and folder come from the
# SIGNOFF_ variables. LOBVANE_CHANNEL names another channel model.

source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] driver measure.tcl]

# a failed measurement ends the run with one plain line on stderr
proc measure::fail {message} { spice::fail "measure: $message" }

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set seeds              20
set source_target_ma   3.0
set band_low_hz        10e6
set band_high_hz       4e9
set settle_band_v      0.005
set start_window_ns    25
set start_step_ps      20

# gate levels of the two static states: sp_p sp_n sn_p sn_n (1 = vdd)
set gate_levels {
    1 {0 1 0 1}
    0 {1 0 1 0}
}

set corner tt
set temp   ""
set dir    ""
foreach {key value} $argv {
    switch -- $key {
        --corner { set corner $value }
        --temp   { set temp $value }
        --dir    { set dir $value }
        default  { spice::fail "unknown option $key" }
    }
}
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} { set corner $env(SIGNOFF_CORNER) }
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set dir $env(SIGNOFF_DIR) }
if {$dir eq ""} { set dir [file join $spice::root build driver $corner[expr {$temp eq "" ? "" : "_$temp"}]] }
set dir [file normalize $dir]
file mkdir $dir

set header [spice::header $corner $temp]
if {![regexp -line {^\.param vdd\s*=\s*([0-9.]+)} $header -> vdd]} { spice::fail "the corner header has no vdd" }

set channel [file join $spice::root channel channel.sp]
if {[info exists env(LOBVANE_CHANNEL)] && $env(LOBVANE_CHANNEL) ne ""} { set channel $env(LOBVANE_CHANNEL) }
if {![file exists $channel]} { spice::fail "no channel model at $channel" }

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# Subcircuits NAMES out of an annotated netlist, so mismatch seeds depend on the
# driver's own devices only.
proc subcircuits {path names} {
    set text ""
    set keep 0
    foreach line [split [spice::read_file $path] "\n"] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tokens 0]] eq ".subckt"} {
            set keep [expr {[lsearch -exact $names [lindex $tokens 1]] >= 0}]
        }
        if {$keep} { append text $line "\n" }
        if {[string tolower [lindex $tokens 0]] eq ".ends"} { set keep 0 }
    }
    foreach name $names {
        if {![regexp -line "^\\.subckt\\s+$name\\s" $text]} { spice::fail "no subcircuit $name in $path" }
    }
    return $text
}

set cells [spice::cells $dir]
set driver [file join $dir driver.sp]
spice::write_file $driver [subcircuits $cells tx_driver]
set passives [file join $dir passives.sp]
spice::write_file $passives [subcircuits $cells {pad rx_term}]
set pins [spice::levels $dir {tx_pin rx_pin}]

# The CM loop is broken at the gate of its sense device: 1 MH closes it for
# the operating point and 1 F carries the injected signal.
proc loop_break {in_path out_path} {
    set out {}
    set broken 0
    foreach line [split [spice::read_file $in_path] "\n"] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] eq "Ncm_sense"} {
            if {[lindex $tokens 2] ne "cm_sense"} { spice::fail "Ncm_sense gate is not cm_sense" }
            set line [join [lreplace $tokens 2 2 cm_loop]]
            incr broken
        }
        if {[string match -nocase ".ends tx_driver*" $line]} {
            lappend out "Lbreak   cm_sense   cm_loop    1meg" \
                        "Cbreak   cm_loop    cm_inject  1" \
                        "Vinject  cm_inject  vss        dc 0 ac 1"
        }
        lappend out $line
    }
    if {$broken != 1} { spice::fail "found Ncm_sense $broken times in $in_path" }
    spice::write_file $out_path [join $out "\n"]
}

set driver_loop [file join $dir driver_loop.sp]
loop_break $driver $driver_loop

# The reference servo is measured by double injection at the mirror gate net,
# which every servo path crosses. Its drivers move to mirror_drive.
proc injection_split {in_path out_path net drivers} {
    set out {}
    set moved 0
    foreach line [split [spice::read_file $in_path] "\n"] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lsearch -exact $drivers [lindex $tokens 0]] >= 0} {
            set last [expr {[string match N* [lindex $tokens 0]] ? 4 : 2}]
            for {set k 1} {$k <= $last} {incr k} {
                if {[lindex $tokens $k] eq $net} { lset tokens $k ${net}_drive; incr moved }
            }
            set line [join $tokens]
        }
        if {[string match -nocase ".ends tx_driver*" $line]} {
            lappend out "Vbreak   $net       ${net}_drive  dc 0 ac {injection_voltage}" \
                        "Ibreak   vss        $net          dc 0 ac {injection_current}"
        }
        lappend out $line
    }
    if {$moved != [llength $drivers]} { spice::fail "moved $moved of [llength $drivers] drivers of $net" }
    spice::write_file $out_path [join $out "\n"]
}

set driver_servo [file join $dir driver_servo.sp]
injection_split $driver $driver_servo mirror {Nservo_drive Rservo_load}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

set template [spice::read_file [file join $spice::root benches driver testbench.sp]]

set feed_dc {Vfeed_p        padp         line_p        0
Vfeed_n        padn         line_n        0}

# bias tee: 1 H feeds the line at DC, 1 F couples the 100 ohm port
set feed_port {Lfeed_p        padp         line_p        1
Lfeed_n        padn         line_n        1
Cport_p        padp         port_p        1
Cport_n        padn         port_n        1
Rport_p        port_p       port_source_p 50
Rport_n        port_n       port_source_n 50
Vport_p        port_source_p 0            dc 0 ac 1
Vport_n        port_source_n 0            dc 0 ac 1 180}

# first guess for the nominal operating point, so Newton converges directly
set nodeset_generic [join {
    ".nodeset v(padp)=0.35 v(padn)=0.35 v(line_p)=0.35 v(line_n)=0.35"
    ".nodeset v(far_p)=0.35 v(far_n)=0.35 v(centre)=0.35 v(iref)=0.35"
    ".nodeset v(xtx.outp)=0.35 v(xtx.outn)=0.35 v(amp_p)=0.35 v(amp_n)=0.35"
    ".nodeset v(xtx.xdrv.cm_sense)=0.35 v(xtx.xdrv.top)=0.47 v(xtx.xdrv.bottom)=0.22"
    ".nodeset v(xtx.xdrv.ref_drain)=0.47 v(xtx.xdrv.ref_tap)=0.42 v(xtx.xdrv.mirror)=0.15"
    ".nodeset v(xtx.xdrv.cm_out)=0.35 v(xtx.xdrv.servo_mid)=0.37 v(xtx.xdrv.servo_load)=0.4"
    ".nodeset v(xtx.xdrv.servo_tail)=0.1 v(xtx.xdrv.cm_load)=0.33 v(xtx.xdrv.cm_tail)=0.12"
    ".nodeset v(xtx.xdrv.bias)=0.3"
} "\n"]

proc deck {name state cells feed extra control} {
    global template header passives pins channel gate_levels dir cpu_total
    set levels {}
    foreach level [dict get $gate_levels $state] { lappend levels [expr {$level ? "{vdd}" : "0"}] }
    lassign $levels sp_p sp_n sn_p sn_n
    set text [string map [list \
        @TITLE@ "$name, state $state" @HEADER@ $header @DRIVER@ $cells @PASSIVES@ $passives \
        @TX_PIN@ [lindex $pins 0] @RX_PIN@ [lindex $pins 1] \
        @CHANNEL@ $channel @SP_P@ $sp_p @SP_N@ $sp_n @SN_P@ $sn_p @SN_N@ $sn_n \
        @FEED@ $feed @EXTRA@ $extra @CONTROL@ $control] $template]
    set path [file join $dir $name.sp]
    spice::write_file $path $text
    set log [spice::run $path [file join $dir $name.log]]
    set cpu_total [expr {$cpu_total + [spice::cpu_seconds [file join $dir $name.log]]}]
    return $log
}

# CPU seconds of every ngspice run of the bench, printed at its end
set cpu_total 0.0

set control_static {op
@SAVE@
let vod_far = v(far_p) - v(far_n)
let vcm = (v(padp) + v(padn)) / 2
let i_source = -@n.xtx.xdrv.nsource[ids] * @n.xtx.xdrv.nsource[m]
let i_supply = -i(vsupply)
let r_ch = (v(line_p) - v(line_n) - v(far_p) + v(far_n)) / i(vfeed_p)
print vod_far vcm i_source i_supply r_ch
echo LOBVANE RUN COMPLETE}

set control_return {ac dec 40 10meg 4g
let sdd = v(padp) - v(padn) - 1
set wr_singlescale
set wr_vecnames
wrdata @FILE@ sdd
echo LOBVANE RUN COMPLETE}

set control_loop {ac dec 20 1k 20g
let ratio = v(xtx.xdrv.cm_sense) / v(xtx.xdrv.cm_loop)
set wr_singlescale
set wr_vecnames
wrdata @FILE@ ratio
echo LOBVANE RUN COMPLETE}

set control_servo {ac dec 20 1k 20g
let tv = -v(xtx.xdrv.mirror_drive) / v(xtx.xdrv.mirror)
set wr_singlescale
set wr_vecnames
wrdata @VOLTAGE@ tv
alterparam injection_voltage = 0
alterparam injection_current = 1
reset
ac dec 20 1k 20g
let ti = i(v.xtx.xdrv.vbreak) / (1 - i(v.xtx.xdrv.vbreak))
wrdata @CURRENT@ ti
echo LOBVANE RUN COMPLETE}

set control_start {tran @STEP@p @STOP@n uic
let vcm = (v(padp) + v(padn)) / 2
set wr_singlescale
set wr_vecnames
wrdata @FILE@ vcm
let last = time[length(time)-1]
if last ge @LAST@n
  echo LOBVANE RUN COMPLETE
end}

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# ------------------------------------------------------------------------------
# Static states, nominal devices
# ------------------------------------------------------------------------------

foreach state {1 0} {
    set nodes [file join $dir nominal_$state.ic]
    set text [deck nominal_$state $state $driver $feed_dc $nodeset_generic \
        [string map [list @SAVE@ "wrnodev [file tail $nodes]"] $control_static]]
    foreach name {vod_far vcm i_source i_supply r_ch} {
        set nominal($state,$name) [measure::value $text $name]
    }
    spice::write_file [file join $dir nominal_$state.nodeset] \
        [measure::node_lines [measure::operating_point $nodes] .nodeset]
}

foreach state {1 0} { figure vod_far_mv [expr {abs($nominal($state,vod_far)) * 1e3}] }
foreach state {1 0} { figure vcm_mv [expr {$nominal($state,vcm) * 1e3}] }
foreach state {1 0} {
    figure i_source_ma [expr {$nominal($state,i_source) * 1e3}]
    figure i_error_pct [expr {($nominal($state,i_source) * 1e3 / $source_target_ma - 1) * 100}]
}
foreach state {1 0} { figure i_supply_ma [expr {$nominal($state,i_supply) * 1e3}] }
figure r_ch_ohm $nominal(1,r_ch)

# ------------------------------------------------------------------------------
# Return loss at the driver pads
# ------------------------------------------------------------------------------

foreach state {1 0} {
    set data [file join $dir return_$state.txt]
    deck return_$state $state $driver $feed_port ".include [file join $dir nominal_$state.nodeset]" \
        [string map [list @FILE@ $data] $control_return]
    figure rl_db [measure::worst_return_loss [measure::table $data 3] $band_low_hz $band_high_hz]
}

# ------------------------------------------------------------------------------
# Common-mode loop gain
# ------------------------------------------------------------------------------

foreach state {1 0} {
    set data [file join $dir loop_$state.txt]
    deck loop_$state $state $driver_loop $feed_dc ".include [file join $dir nominal_$state.nodeset]" \
        [string map [list @FILE@ $data] $control_loop]
    figure cm_phase_margin_deg [measure::phase_margin [measure::table $data 3]]
}

# ------------------------------------------------------------------------------
# Reference servo loop gain
# ------------------------------------------------------------------------------

set voltage_data [file join $dir servo_voltage.txt]
set current_data [file join $dir servo_current.txt]
deck servo 1 $driver_servo $feed_dc \
    ".param injection_voltage = 1 injection_current = 0\n.include [file join $dir nominal_1.nodeset]" \
    [string map [list @VOLTAGE@ $voltage_data @CURRENT@ $current_data] $control_servo]
figure servo_phase_margin_deg [measure::phase_margin \
    [measure::middlebrook [measure::table $voltage_data 3] [measure::table $current_data 3]]]

# ------------------------------------------------------------------------------
# Start-up from either rail
# ------------------------------------------------------------------------------

# The run starts from the nominal state with the line, its sense node and the
# CM amplifier output at a rail, and skips the operating point (uic), because
# Newton finds no clean way from the nominal guess to a clamped line.
set railed_nodes {padp padn xtx.outp xtx.outn line_p line_n far_p far_n amp_p amp_n centre xchannel.*
    xtx.xdrv.cm_sense xtx.xdrv.cm_out}
set start_point [measure::operating_point [file join $dir nominal_1.ic]]
foreach {rail level} [list low 0 high $vdd] {
    set overrides {}
    foreach pattern $railed_nodes { lappend overrides $pattern $level }
    set data [file join $dir start_$rail.txt]
    set control [string map [list @FILE@ $data @STEP@ $start_step_ps @STOP@ $start_window_ns \
        @LAST@ [expr {$start_window_ns * 0.9999}]] $control_start]
    deck start_$rail 1 $driver $feed_dc [measure::node_lines $start_point .ic $overrides] $control
    set seconds [measure::settling_time [measure::table $data 2] $nominal(1,vcm) $settle_band_v]
    figure cm_start_${rail}_ns [expr {$seconds * 1e9}]
}

# ------------------------------------------------------------------------------
# Mismatch seeds
# ------------------------------------------------------------------------------

for {set seed 1} {$seed <= $seeds} {incr seed} {
    set seeded [file join $dir driver_seed$seed.sp]
    spice::tcl mismatch.tcl $driver $seeded $seed
    foreach state {1 0} {
        set text [deck seed${seed}_$state $state $seeded $feed_dc \
            ".include [file join $dir nominal_$state.nodeset]" [string map {@SAVE@ ""} $control_static]]
        set mismatch($seed,$state,vcm) [measure::value $text vcm]
        set mismatch($seed,$state,vod_far) [measure::value $text vod_far]
    }
}

for {set seed 1} {$seed <= $seeds} {incr seed} {
    foreach state {1 0} { figure vcm_mismatch_mv [expr {$mismatch($seed,$state,vcm) * 1e3}] }
}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    foreach state {1 0} { figure vod_mismatch_mv [expr {abs($mismatch($seed,$state,vod_far)) * 1e3}] }
}
figure seeds $seeds %d
puts "bench_cpu_s = [format %.1f $cpu_total]"
