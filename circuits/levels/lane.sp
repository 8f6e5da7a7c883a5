* ==============================================================================
* lane.sp                    One data lane and the clock lane, both dies
* ==============================================================================

.subckt lane d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data iref_tx_clock vref
+ tx_dp tx_dn tx_cp tx_cn rx_dp rx_dn rx_cp rx_cn
+ en code0 code1 code2 code3 code4 code5 code6 code7 dcd0 dcd1 dcd2 dcd3
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6
+ cal_en iref_rx_data iref_rx_clock q0 q1 q2 q3 bclk vdd_tx vdd_rx vss

* transmitting die
Xtx       d0 d1 d2 d3 ck0 ck90 ck180 ck270 iref_tx_data vref tx_dp tx_dn
+         vdd_tx vss  lane_tx
Xtx_clock vdd_tx vss vdd_tx vss ck0 ck90 ck180 ck270 iref_tx_clock vref
+         tx_cp tx_cn vdd_tx vss  lane_tx_clock

* receiving die
Xrx_clock rx_cp rx_cn vss iref_rx_clock ck_b0 vdd_rx vss  clock_rx
Xrx       rx_dp rx_dn ck_b0 en code0 code1 code2 code3 code4 code5 code6 code7
+         dcd0 dcd1 dcd2 dcd3 trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+         trim_a6 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6
+         cal_en iref_rx_data q0 q1 q2 q3 bclk vdd_rx vss  lane_rx

.ends lane
