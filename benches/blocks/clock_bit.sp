* ==============================================================================
* clock_bit.sp               Bit 0's deskew line with its clock loads
* ==============================================================================

.subckt clock_bit ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+ dcd0 dcd1 dcd2 dcd3 inp inn ck ckb vdd vss

* deskew line and its routes, as in lane_rx
Xdeskew   ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+         dcd0 dcd1 dcd2 dcd3 ck_line ckb_line vdd vss  rx_deskew
Xw_ck     ck_line   ck   rcwire  len=20  layer=M4  tracks=2
Xw_ckb    ckb_line  ckb  rcwire  len=20  layer=M4  tracks=2

* slicers at trim code 0
Xslicer_a inp inn ck  vss vss vss vss vss vss vdd vss vss vss vss vss vss vdd  qa qa_b vdd vss  rx_slicer
Xslicer_b inp inn ckb vss vss vss vss vss vss vdd vss vss vss vss vss vss vdd  qb qb_b vdd vss  rx_slicer

* demux on ck
Xdemux    qa qb ck q0 q1 q2 q3 bclk vdd vss  rx_demux2
Xelastic  q0 q1 q2 q3 bclk vdd vss  elastic_load

.ends clock_bit
