* ==============================================================================
* rx_pin.sp                  Receive pin: pads, termination, amplifier route
* ==============================================================================

.subckt rx_pin padp padn inp inn ct vdd vss

* pads and termination
Xpadp     padp  vdd vss  pad
Xpadn     padn  vdd vss  pad
Xterm     padp  padn  ct  vdd vss  rx_term

* routes to the amplifier, which carry no DC
Xw_inp    padp  inp  rcwire  len=10  layer=M7  tracks=8
Xw_inn    padn  inn  rcwire  len=10  layer=M7  tracks=8

.ends rx_pin
