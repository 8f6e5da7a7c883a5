# ==============================================================================
# lobvane.sdc                Clocks and interface delays of both dies, in ps
# ==============================================================================

# The word clock comes first because synthesis maps the whole die against the
# first period it finds here, and nearly all of the logic runs on clk_word.
create_clock -name clk_word -period 2000 [get_ports clk_word]

# ------------------------------------------------------------------------------
# Transmitting die
# ------------------------------------------------------------------------------

if {[llength [get_ports -quiet clk_ser]] > 0} {
    create_clock -name clk_ser -period 500 [get_ports clk_ser]
}

# ------------------------------------------------------------------------------
# Receiving die
# ------------------------------------------------------------------------------

# Every lane's bclk is the demux's own half-rate clock with its own phase, and
# the elastic buffers' Gray-coded pointers carry it into clk_rd. Its q is
# taken on bclk falling, so the flow times a half cycle into the capture
# flops and another half cycle from them into the entries.
if {[llength [get_ports -quiet clk_rd]] > 0} {
    create_clock -name clk_rd -period 500 [get_ports clk_rd]
    set groups [list -group {clk_word clk_rd}]
    foreach port [get_ports {bclk[*]}] {
        set name [string map {[ _ ] ""} [get_full_name $port]]
        create_clock -name $name -period 500 $port
        lappend groups -group $name
    }
    set_clock_groups -asynchronous {*}$groups

    # The demux changes q between these delays after its bclk rises at the
    # port (9.2 to 27.1 ps in its block bench at the sign-off and crossed
    # corners), ahead of the die's clock tree, so the tree's latency is not
    # added to them. Every bit is looked up by its exact name, and a missing one
    # stops the read.
    set q_delay_min 5
    set q_delay_max 30
    set lanes       [llength [get_ports {bclk[*]}]]
    if {[catch {llength [get_ports -quiet {q[*]}]} bits] || $bits != 4 * $lanes} {
        error "lobvane.sdc: q must have [expr {4 * $lanes}] bits, four for each bclk"
    }
    for {set lane 0} {$lane < $lanes} {incr lane} {
        set clock bclk_$lane
        if {[llength [get_clocks -quiet $clock]] != 1} { error "lobvane.sdc: no clock $clock" }
        for {set bit 0} {$bit < 4} {incr bit} {
            set name [format {q[%d]} [expr {4 * $lane + $bit}]]
            set port [get_ports -quiet $name]
            if {[llength $port] != 1 || [get_full_name $port] ne $name} { error "lobvane.sdc: no port $name" }
            set_input_delay -clock $clock -network_latency_included -min $q_delay_min $port
            set_input_delay -clock $clock -network_latency_included -max $q_delay_max $port
        }
    }
}
