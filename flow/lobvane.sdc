# ==============================================================================
# lobvane.sdc                Clocks of both dies, in ps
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
# the elastic buffers' Gray-coded pointers carry it into clk_rd.
if {[llength [get_ports -quiet clk_rd]] > 0} {
    create_clock -name clk_rd -period 500 [get_ports clk_rd]
    set groups [list -group {clk_word clk_rd}]
    foreach port [get_ports {bclk[*]}] {
        set name [string map {[ _ ] ""} [get_full_name $port]]
        create_clock -name $name -period 500 $port
        lappend groups -group $name
    }
    set_clock_groups -asynchronous {*}$groups
}
