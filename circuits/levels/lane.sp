* ==============================================================================
* lane.sp                    One data lane and the clock lane, both dies
* ==============================================================================

.subckt lane d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data iref_tx_clock vref
+ tx_dp tx_dn tx_cp tx_cn rx_dp rx_dn rx_cp rx_cn
+ en code0 code1 code2 code3 code4 code5 code6 code7 dcd0 dcd1 dcd2 dcd3
+ trp_a0 trp_a1 trp_a2 trp_a3 trp_a4 trp_a5 trn_a0 trn_a1 trn_a2 trn_a3 trn_a4 trn_a5
+ trp_b0 trp_b1 trp_b2 trp_b3 trp_b4 trp_b5 trn_b0 trn_b1 trn_b2 trn_b3 trn_b4 trn_b5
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
+         trp_a0 trp_a1 trp_a2 trp_a3 trp_a4 trp_a5 trn_a0 trn_a1 trn_a2 trn_a3 trn_a4 trn_a5
+         trp_b0 trp_b1 trp_b2 trp_b3 trp_b4 trp_b5 trn_b0 trn_b1 trn_b2 trn_b3 trn_b4 trn_b5
+         cal_en iref_rx_data q0 q1 q2 q3 bclk vdd_rx vss  lane_rx

.ends lane
