* ==============================================================================
* lane.sp                    One data lane and the clock lane, both dies
* ==============================================================================

.subckt lane d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data iref_tx_clock vref
+ tx_dp tx_dn tx_cp tx_cn rx_dp rx_dn rx_cp rx_cn
+ en code0 code1 code2 code3 code4 code5 code6 code7 dcd0 dcd1 dcd2 dcd3
+ tp_a0 tp_a1 tp_a2 tp_a3 tp_a4 tp_a5 tp_a6 tn_a0 tn_a1 tn_a2 tn_a3 tn_a4 tn_a5 tn_a6
+ tp_b0 tp_b1 tp_b2 tp_b3 tp_b4 tp_b5 tp_b6 tn_b0 tn_b1 tn_b2 tn_b3 tn_b4 tn_b5 tn_b6
+ cal_en iref_rx_data iref_rx_clock q0 q1 q2 q3 bclk vdd_tx vdd_rx vss

* transmitting die
Xtx       d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data vref tx_dp tx_dn
+         vdd_tx vss  lane_tx
Xtx_clock vdd_tx vss vdd_tx vss ck0 ck90 ck180 ck270 iref_tx_clock vref
+         tx_cp tx_cn vdd_tx vss  lane_tx_clock

* receiving die
Xrx_clock rx_cp rx_cn vss iref_rx_clock ck_b0 vdd_rx vss  clock_rx
Xrx       rx_dp rx_dn ck_b0 en code0 code1 code2 code3 code4 code5 code6 code7
+         dcd0 dcd1 dcd2 dcd3
+         tp_a0 tp_a1 tp_a2 tp_a3 tp_a4 tp_a5 tp_a6 tn_a0 tn_a1 tn_a2 tn_a3 tn_a4 tn_a5 tn_a6
+         tp_b0 tp_b1 tp_b2 tp_b3 tp_b4 tp_b5 tp_b6 tn_b0 tn_b1 tn_b2 tn_b3 tn_b4 tn_b5 tn_b6
+         cal_en iref_rx_data q0 q1 q2 q3 bclk vdd_rx vss  lane_rx

.ends lane
