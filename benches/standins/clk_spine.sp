* ==============================================================================
* clk_spine.sp               Behavioural stand-in of the clock spine
* ==============================================================================

.subckt clk_spine ck ck_b0 ck_b1 ck_b2 ck_b3 ck_b4 ck_b5 ck_b6 ck_b7 ck_b8 ck_b9 ck_b10 ck_b11 ck_b12 ck_b13 ck_b14 ck_b15 vdd vss
Rspine ck far 1k
Cspine far vss 20f
Bb0 ck_b0 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb1 ck_b1 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb2 ck_b2 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb3 ck_b3 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb4 ck_b4 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb5 ck_b5 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb6 ck_b6 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb7 ck_b7 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb8 ck_b8 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb9 ck_b9 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb10 ck_b10 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb11 ck_b11 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb12 ck_b12 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb13 ck_b13 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb14 ck_b14 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
Bb15 ck_b15 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(far) - {vdd} / 2)))
.ends clk_spine
