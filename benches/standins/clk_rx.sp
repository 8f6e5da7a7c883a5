* ==============================================================================
* clk_rx.sp                  Behavioural stand-in of the clock receiver
* ==============================================================================

.subckt clk_rx inp inn ck vdd vss
Bcmp  raw vss v = {vdd} * 0.5 * (1 + tanh(40 * (v(inp) - v(inn))))
Rraw  raw ck 100
Craw  ck  vss 40f
.ends clk_rx
