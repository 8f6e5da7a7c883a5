* ==============================================================================
* elastic_load.sp            Elastic buffer input flops on the demux
* ==============================================================================

.subckt elastic_load q0 q1 q2 q3 bclk vdd vss

* Each word bit enters one kit flop clocked by bclk, which also carries the
* four clock pins. The inverted outputs are left open.
Xflop0    vss vdd bclk q0 qn0  DFFHQNx1_ASAP7_75t_R
Xflop1    vss vdd bclk q1 qn1  DFFHQNx1_ASAP7_75t_R
Xflop2    vss vdd bclk q2 qn2  DFFHQNx1_ASAP7_75t_R
Xflop3    vss vdd bclk q3 qn3  DFFHQNx1_ASAP7_75t_R

.ends elastic_load
