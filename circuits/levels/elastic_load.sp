* ==============================================================================
* elastic_load.sp            Elastic buffer capture flops on the demux
* ==============================================================================

.subckt elastic_load q0 q1 q2 q3 bclk vdd vss

* The demux changes q0 to q3 9 to 27 ps after bclk rises, which is less than a
* kit flop's hold need plus any clock-tree delay. The capture flops therefore
* take the word on bclk falling, in the middle of its 500 ps, and the die's
* clock tree may delay their clock by about 200 ps before their hold runs
* short. They are the cell that the flow maps the capture register to.

* leaf clock buffer of the receiving die
Xclock_a  vss vdd bclk     bclk_b     INVx2_ASAP7_75t_R
Xclock_b  vss vdd bclk_b   bclk_leaf  INVx2_ASAP7_75t_R

* capture on the falling edge
Xflop0    vss vdd bclk_leaf q0 word0    DFFLQx4_ASAP7_75t_R
Xflop1    vss vdd bclk_leaf q1 word1    DFFLQx4_ASAP7_75t_R
Xflop2    vss vdd bclk_leaf q2 word2    DFFLQx4_ASAP7_75t_R
Xflop3    vss vdd bclk_leaf q3 word3    DFFLQx4_ASAP7_75t_R

.ends elastic_load
