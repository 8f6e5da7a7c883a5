* ==============================================================================
* lane_tx.sp                 Transmitters of a data and the clock lane
* ==============================================================================

.subckt lane_tx d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref vref padp padn vdd vss

* serialiser and pre-driver
Xmux      d0 d1 d2 d3 ck0 ck90 ck180 ck270 ser serb vdd vss        tx_mux4
Xpre      ser serb gate_sp_p gate_sp_n gate_sn_p gate_sn_n vdd vss tx_predriver

* pre-driver to bridge gates
Xw_sp_p   gate_sp_p  sp_p  rcwire  len=15  layer=M4  tracks=2
Xw_sp_n   gate_sp_n  sp_n  rcwire  len=15  layer=M4  tracks=2
Xw_sn_p   gate_sn_p  sn_p  rcwire  len=15  layer=M4  tracks=2
Xw_sn_n   gate_sn_n  sn_n  rcwire  len=15  layer=M4  tracks=2

* driver and pins
Xpin      sp_p sp_n sn_p sn_n iref vref padp padn vdd vss           tx_pin

.ends lane_tx

.subckt lane_tx_clock d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref vref padp padn vdd vss

* clock serialiser, d unused, and pre-driver
Xmux      d0 d1 d2 d3 ck0 ck90 ck180 ck270 ser serb vdd vss        tx_mux4_clock
Xpre      ser serb gate_sp_p gate_sp_n gate_sn_p gate_sn_n vdd vss tx_predriver

* pre-driver to bridge gates
Xw_sp_p   gate_sp_p  sp_p  rcwire  len=15  layer=M4  tracks=2
Xw_sp_n   gate_sp_n  sp_n  rcwire  len=15  layer=M4  tracks=2
Xw_sn_p   gate_sn_p  sn_p  rcwire  len=15  layer=M4  tracks=2
Xw_sn_n   gate_sn_n  sn_n  rcwire  len=15  layer=M4  tracks=2

* driver and pins
Xpin      sp_p sp_n sn_p sn_n iref vref padp padn vdd vss           tx_pin

.ends lane_tx_clock
