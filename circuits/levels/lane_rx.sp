* ==============================================================================
* lane_rx.sp                 Receiver of one data bit, pads to demux
* ==============================================================================

.subckt lane_rx padp padn ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+ dcd0 dcd1 dcd2 dcd3
+ trp_a0 trp_a1 trp_a2 trp_a3 trp_a4 trp_a5 trn_a0 trn_a1 trn_a2 trn_a3 trn_a4 trn_a5
+ trp_b0 trp_b1 trp_b2 trp_b3 trp_b4 trp_b5 trn_b0 trn_b1 trn_b2 trn_b3 trn_b4 trn_b5 cal_en iref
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
Xslicer_a slp sln ck  trp_a0 trp_a1 trp_a2 trp_a3 trp_a4 trp_a5 trn_a0 trn_a1 trn_a2 trn_a3 trn_a4 trn_a5
+         qa qa_b vdd vss  rx_slicer
Xslicer_b slp sln ckb trp_b0 trp_b1 trp_b2 trp_b3 trp_b4 trp_b5 trn_b0 trn_b1 trn_b2 trn_b3 trn_b4 trn_b5
+         qb qb_b vdd vss  rx_slicer

* demux
Xdemux    qa qb ck q0 q1 q2 q3 bclk vdd vss  rx_demux2

* elastic buffer inputs
Xelastic  q0 q1 q2 q3 bclk vdd vss  elastic_load

.ends lane_rx
