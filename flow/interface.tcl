# ==============================================================================
# interface.tcl              Timing of the receiving die's q interface
# ==============================================================================
#
# usage: NETLIST=... SDC_FILE=... SLOW_LIB_FILES=... FAST_LIB_FILES=...
#        sta -no_init -no_splash -exit flow/interface.tcl

set latency_ps 200
set scenes     {slow fast}

proc fail {message} {
    puts stderr "interface: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env($name)] || [string trim $env($name)] eq ""} { fail "$name is not set" }
    return [string trim $env($name)]
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

set netlist [setting NETLIST]
set sdc     [setting SDC_FILE]
foreach path [list $netlist $sdc] {
    if {![file readable $path]} { fail "cannot read $path" }
}

define_corners {*}$scenes
foreach scene $scenes variable {SLOW_LIB_FILES FAST_LIB_FILES} {
    foreach library [setting $variable] {
        if {![file readable $library]} { fail "cannot read $library" }
        if {[catch {read_liberty -corner $scene $library} message]} { fail "cannot read $library: $message" }
    }
}
if {[catch {read_verilog $netlist} message]} { fail "cannot read $netlist: $message" }
if {[catch {link_design lobvane_rx} message] || !$message} { fail "cannot link lobvane_rx: $message" }
if {[catch {read_sdc $sdc} message]} { fail "cannot read $sdc: $message" }

# ------------------------------------------------------------------------------
# Capture flops
# ------------------------------------------------------------------------------

# A q bit counts as timed when its path ends in a setup check at a register's
# data pin. Every register that a q bit reaches is a capture flop, timed or
# not, so that a bit without a constraint still shows its endpoint.
if {[catch {get_ports -quiet {q[*]}} q_ports] || [llength $q_ports] == 0} { fail "lobvane_rx has no q port" }

set register_data [dict create]
foreach pin [all_registers -edge_triggered -data_pins] { dict set register_data [get_full_name $pin] 1 }

set capture_pins  [dict create]
set capture_cells [dict create]
set timed         0
foreach port $q_ports {
    set found 0
    foreach path_end [find_timing_paths -from $port -path_delay max -unconstrained \
                          -group_path_count 100 -endpoint_path_count 1] {
        set pin  [$path_end pin]
        set name [get_full_name $pin]
        if {![dict exists $register_data $name]} continue
        dict set capture_pins $name $pin
        dict set capture_cells [get_full_name [$pin instance]] [$pin instance]
        if {[$path_end is_check] && ![$path_end is_unconstrained]} { set found 1 }
    }
    incr timed $found
    if {!$found} { puts stderr "interface: [get_full_name $port] has no timed path to a capture flop" }
}
if {[dict size $capture_pins] == 0} { fail "no q bit reaches a register" }

# an endpoint is unconstrained when it lacks a setup or a hold check
set unconstrained 0
dict for {name pin} $capture_pins {
    foreach delay {max min} {
        set checked 0
        foreach path_end [find_timing_paths -to $pin -path_delay $delay -group_path_count 100 -endpoint_path_count 1] {
            if {[$path_end is_check] && ![$path_end is_unconstrained]} { set checked 1 }
        }
        if {!$checked} {
            incr unconstrained
            break
        }
    }
}

set falling 0
foreach pin [all_registers -fall_clock [get_clocks {bclk_*}] -edge_triggered -data_pins] {
    if {[dict exists $capture_pins [get_full_name $pin]]} { incr falling }
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

# Worst slack in ps of the checks among PATH_ENDS, or empty when there is none
proc worst_slack {path_ends} {
    set worst ""
    foreach path_end $path_ends {
        if {![$path_end is_check] || [$path_end is_unconstrained]} continue
        set slack [expr {[$path_end slack] * 1e12}]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    return $worst
}

foreach {name value} [list q_bits [llength $q_ports] q_bits_timed $timed capture_flops [dict size $capture_pins] \
                          capture_flops_falling_edge $falling capture_unconstrained_endpoints $unconstrained] {
    puts "$name = $value"
}

set q_to  [dict values $capture_pins]
set cells [dict values $capture_cells]
foreach clocking {ideal latency} {
    if {$clocking eq "latency"} {
        set_clock_latency $latency_ps [get_clocks {bclk_*}]
        set label latency$latency_ps
    } else {
        set label ideal
    }
    foreach scene $scenes {
        foreach {check delay} {setup max hold min} {
            set arguments [list -path_delay $delay -scenes $scene -group_path_count 100 -endpoint_path_count 1]
            set q_slack     [worst_slack [find_timing_paths -from $q_ports -to $q_to {*}$arguments]]
            set entry_slack [worst_slack [find_timing_paths -from $cells {*}$arguments]]
            foreach {path slack} [list q_capture $q_slack capture_entry $entry_slack] {
                set name ${path}_${check}_slack_${scene}_${label}_ps
                if {$slack eq ""} { fail "no $name" }
                puts "$name = [format %.1f $slack]"
            }
        }
    }
}

if {$timed != [llength $q_ports]} { fail "[expr {[llength $q_ports] - $timed}] q bits have no timed path" }
