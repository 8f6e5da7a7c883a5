* ==============================================================================
* tx_pin.sp                  Transmit pin: driver, route, pad, back termination
* ==============================================================================

.subckt tx_pin sp_p sp_n sn_p sn_n iref vref padp padn vdd vss

* driver
Xdrv      sp_p sp_n sn_p sn_n iref vref outp outn vdd vss  tx_driver

* The route carries the whole bridge current. It leaves the swing alone,
* because the back termination sits at the pad, but takes headroom from the
* bridge, so it is kept short and wide.
Xw_padp   outp  padp  rcwire  len=5  layer=M7  tracks=32   $ 1.95 ohm, 6 mV at 3 mA
Xw_padn   outn  padn  rcwire  len=5  layer=M7  tracks=32

* pads and back termination
Xpadp     padp  vdd vss  pad
Xpadn     padn  vdd vss  pad
Rterm     padp  padn  {100*rspread}                        $ back termination

.ends tx_pin
