* ==============================================================================
* lane_rx.sp                 Receiver of one data bit, pads to demux
* ==============================================================================

.subckt lane_rx padp padn ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+ dcd0 dcd1 dcd2 dcd3
+ tp_a0 tp_a1 tp_a2 tp_a3 tp_a4 tp_a5 tp_a6 tn_a0 tn_a1 tn_a2 tn_a3 tn_a4 tn_a5 tn_a6
+ tp_b0 tp_b1 tp_b2 tp_b3 tp_b4 tp_b5 tp_b6 tn_b0 tn_b1 tn_b2 tn_b3 tn_b4 tn_b5 tn_b6 cal_en iref
+ q0 q1 q2 q3 bclk vdd vss

* pins
Xpin      padp  padn  inp inn ct vdd vss  rx_pin

* amplifier
Xamp      inp   inn   ct cal_en iref slp sln vdd vss  rx_amp

* deskew line
Xdeskew   ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+         dcd0 dcd1 dcd2 dcd3 ck_line ckb_line vdd vss  rx_deskew
Xw_ck     ck_line   ck   rcwire  len=20  layer=M4  tracks=2
Xw_ckb    ckb_line  ckb  rcwire  len=20  layer=M4  tracks=2

* slicers
Xslicer_a slp sln ck  tp_a0 tp_a1 tp_a2 tp_a3 tp_a4 tp_a5 tp_a6 tn_a0 tn_a1 tn_a2 tn_a3 tn_a4 tn_a5 tn_a6
+         qa qa_b vdd vss  rx_slicer
Xslicer_b slp sln ckb tp_b0 tp_b1 tp_b2 tp_b3 tp_b4 tp_b5 tp_b6 tn_b0 tn_b1 tn_b2 tn_b3 tn_b4 tn_b5 tn_b6
+         qb qb_b vdd vss  rx_slicer

* demux
Xdemux    qa qb ck q0 q1 q2 q3 bclk vdd vss  rx_demux2

* elastic buffer inputs
Xelastic  q0 q1 q2 q3 bclk vdd vss  elastic_load

.ends lane_rx
