* ==============================================================================
* lane_rx.sp                 Receiver of one data bit, pads to demux
* ==============================================================================

.subckt lane_rx padp padn ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+ dcd0 dcd1 dcd2 dcd3 trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 cal_en iref
+ q0 q1 q2 q3 bclk vdd vss

* pads and termination
Xpadp     padp  vdd vss  pad
Xpadn     padn  vdd vss  pad
Xw_padp   padp  termp  rcwire  len=10  layer=M7  tracks=8
Xw_padn   padn  termn  rcwire  len=10  layer=M7  tracks=8
Xterm     termp termn ct vdd vss  rx_term

* amplifier
Xamp      termp termn ct cal_en iref slp sln vdd vss  rx_amp

* deskew line
Xdeskew   ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+         dcd0 dcd1 dcd2 dcd3 ck_line ckb_line vdd vss  rx_deskew
Xw_ck     ck_line   ck   rcwire  len=20  layer=M4  tracks=2
Xw_ckb    ckb_line  ckb  rcwire  len=20  layer=M4  tracks=2

* slicers
Xslicer_a slp sln ck  trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6
+         qa qa_b vdd vss  rx_slicer
Xslicer_b slp sln ckb trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6
+         qb qb_b vdd vss  rx_slicer

* demux
Xdemux    qa qb ck q0 q1 q2 q3 bclk vdd vss  rx_demux2

.ends lane_rx
