* ==============================================================================
* rx_demux2.sp               Retiming and 1:2 demux of two slicers
* ==============================================================================

.subckt rx_demux2 da db clk q0 q1 q2 q3 bclk vdd vss

* Every stage is a clocked inverter with its clock devices next to the output.
* Two such stages on complementary clocks cannot race through while the clocks
* overlap, and their outputs are dynamic for at most 250 ps. Each slicer's SR
* latch holds its bit for a whole clk period, which lets slicer A's bit go
* straight from da into the word latches.

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* local clk
Nclock_b_n      clock_b      clk          vss          vss  nmos_lvt  l=20n  nfin=2
Nclock_b_p      clock_b      clk          vdd          vdd  pmos_lvt  l=20n  nfin=2
Nclock_n        clock        clock_b      vss          vss  nmos_lvt  l=20n  nfin=2
Nclock_p        clock        clock_b      vdd          vdd  pmos_lvt  l=20n  nfin=2

* divider, toggles on clk falling, no reset
* Its start state only decides which clk periods open a word, a shift of two
* bits that the logic resolves.
Ndivide_ma      divide_mu    bclk_b       vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndivide_mb      divide_m     clock_b      divide_mu    vdd  pmos_lvt  l=20n  nfin=1
Ndivide_mc      divide_m     clock        divide_md    vss  nmos_lvt  l=20n  nfin=1
Ndivide_md      divide_md    bclk_b       vss          vss  nmos_lvt  l=20n  nfin=1
Ndivide_sa      half_u       divide_m     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndivide_sb      half         clock        half_u       vdd  pmos_lvt  l=20n  nfin=1
Ndivide_sc      half         clock_b      half_d       vss  nmos_lvt  l=20n  nfin=1
Ndivide_sd      half_d       divide_m     vss          vss  nmos_lvt  l=20n  nfin=1

* word clock
Nbclk_b_n       bclk_b       half         vss          vss  nmos_lvt  l=20n  nfin=3   $ ten latch gates and the divider
Nbclk_b_p       bclk_b       half         vdd          vdd  pmos_lvt  l=20n  nfin=3
Nbclk_n         bclk         bclk_b       vss          vss  nmos_lvt  l=20n  nfin=4   $ ten latch gates and the port
Nbclk_p         bclk         bclk_b       vdd          vdd  pmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
* Slicer inputs
* ------------------------------------------------------------------------------

* slicer A, inverted
Nbit_a_n        bit_a_n      da           vss          vss  nmos_lvt  l=20n  nfin=1
Nbit_a_p        bit_a_n      da           vdd          vdd  pmos_lvt  l=20n  nfin=1

* Slicer B's bit is taken on clk rising, in the middle of its 250 ps, because
* the dcd trim moves its own clock by up to 20 ps against clk falling.
Nretime_ma      retime_mu    db           vdd          vdd  pmos_lvt  l=20n  nfin=1
Nretime_mb      retime_m     clock        retime_mu    vdd  pmos_lvt  l=20n  nfin=1
Nretime_mc      retime_m     clock_b      retime_md    vss  nmos_lvt  l=20n  nfin=1
Nretime_md      retime_md    db           vss          vss  nmos_lvt  l=20n  nfin=1
Nretime_sa      bit_b_u      retime_m     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nretime_sb      bit_b        clock_b      bit_b_u      vdd  pmos_lvt  l=20n  nfin=1
Nretime_sc      bit_b        clock        bit_b_d      vss  nmos_lvt  l=20n  nfin=1
Nretime_sd      bit_b_d      retime_m     vss          vss  nmos_lvt  l=20n  nfin=1
Nbit_b_n        bit_b_n      bit_b        vss          vss  nmos_lvt  l=20n  nfin=1
Nbit_b_p        bit_b_n      bit_b        vdd          vdd  pmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
* Word
* ------------------------------------------------------------------------------

* All four outputs change on bclk rising, at clk falling. In either divider
* state the word holds four consecutive bits, oldest in q0:
*   q0  slicer B  bit 2k-3
*   q1  slicer A  bit 2k-2
*   q2  slicer B  bit 2k-1
*   q3  slicer A  bit 2k, decided on the clk rising edge half a period before
*                 the bclk edge
* q2 and q3 are taken on bclk rising. q0 and q1 are taken on bclk falling, one
* clk period earlier, and wait in a latch that is transparent while bclk is
* low.

* q3, master while bclk is low
Nword3_ma       word3_mu     bit_a_n      vdd          vdd  pmos_lvt  l=20n  nfin=1
Nword3_mb       word3_m      bclk         word3_mu     vdd  pmos_lvt  l=20n  nfin=1
Nword3_mc       word3_m      bclk_b       word3_md     vss  nmos_lvt  l=20n  nfin=1
Nword3_md       word3_md     bit_a_n      vss          vss  nmos_lvt  l=20n  nfin=1
Nword3_sa       word3_su     word3_m      vdd          vdd  pmos_lvt  l=20n  nfin=1
Nword3_sb       word3_s      bclk_b       word3_su     vdd  pmos_lvt  l=20n  nfin=1
Nword3_sc       word3_s      bclk         word3_sd     vss  nmos_lvt  l=20n  nfin=1
Nword3_sd       word3_sd     word3_m      vss          vss  nmos_lvt  l=20n  nfin=1
Nq3_n           q3           word3_s      vss          vss  nmos_lvt  l=20n  nfin=2
Nq3_p           q3           word3_s      vdd          vdd  pmos_lvt  l=20n  nfin=2

* q2
Nword2_ma       word2_mu     bit_b_n      vdd          vdd  pmos_lvt  l=20n  nfin=1
Nword2_mb       word2_m      bclk         word2_mu     vdd  pmos_lvt  l=20n  nfin=1
Nword2_mc       word2_m      bclk_b       word2_md     vss  nmos_lvt  l=20n  nfin=1
Nword2_md       word2_md     bit_b_n      vss          vss  nmos_lvt  l=20n  nfin=1
Nword2_sa       word2_su     word2_m      vdd          vdd  pmos_lvt  l=20n  nfin=1
Nword2_sb       word2_s      bclk_b       word2_su     vdd  pmos_lvt  l=20n  nfin=1
Nword2_sc       word2_s      bclk         word2_sd     vss  nmos_lvt  l=20n  nfin=1
Nword2_sd       word2_sd     word2_m      vss          vss  nmos_lvt  l=20n  nfin=1
Nq2_n           q2           word2_s      vss          vss  nmos_lvt  l=20n  nfin=2
Nq2_p           q2           word2_s      vdd          vdd  pmos_lvt  l=20n  nfin=2

* q1, early capture while bclk is high
Nearly1_aa      early1_au    da           vdd          vdd  pmos_lvt  l=20n  nfin=1
Nearly1_ab      early1_a     bclk_b       early1_au    vdd  pmos_lvt  l=20n  nfin=1
Nearly1_ac      early1_a     bclk         early1_ad    vss  nmos_lvt  l=20n  nfin=1
Nearly1_ad      early1_ad    da           vss          vss  nmos_lvt  l=20n  nfin=1
Nearly1_ba      early1_bu    early1_a     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nearly1_bb      early1_b     bclk         early1_bu    vdd  pmos_lvt  l=20n  nfin=1
Nearly1_bc      early1_b     bclk_b       early1_bd    vss  nmos_lvt  l=20n  nfin=1
Nearly1_bd      early1_bd    early1_a     vss          vss  nmos_lvt  l=20n  nfin=1
Nword1_sa       word1_su     early1_b     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nword1_sb       word1_s      bclk_b       word1_su     vdd  pmos_lvt  l=20n  nfin=1
Nword1_sc       word1_s      bclk         word1_sd     vss  nmos_lvt  l=20n  nfin=1
Nword1_sd       word1_sd     early1_b     vss          vss  nmos_lvt  l=20n  nfin=1
Nq1_n           q1           word1_s      vss          vss  nmos_lvt  l=20n  nfin=2
Nq1_p           q1           word1_s      vdd          vdd  pmos_lvt  l=20n  nfin=2

* q0
Nearly0_aa      early0_au    bit_b        vdd          vdd  pmos_lvt  l=20n  nfin=1
Nearly0_ab      early0_a     bclk_b       early0_au    vdd  pmos_lvt  l=20n  nfin=1
Nearly0_ac      early0_a     bclk         early0_ad    vss  nmos_lvt  l=20n  nfin=1
Nearly0_ad      early0_ad    bit_b        vss          vss  nmos_lvt  l=20n  nfin=1
Nearly0_ba      early0_bu    early0_a     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nearly0_bb      early0_b     bclk         early0_bu    vdd  pmos_lvt  l=20n  nfin=1
Nearly0_bc      early0_b     bclk_b       early0_bd    vss  nmos_lvt  l=20n  nfin=1
Nearly0_bd      early0_bd    early0_a     vss          vss  nmos_lvt  l=20n  nfin=1
Nword0_sa       word0_su     early0_b     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nword0_sb       word0_s      bclk_b       word0_su     vdd  pmos_lvt  l=20n  nfin=1
Nword0_sc       word0_s      bclk         word0_sd     vss  nmos_lvt  l=20n  nfin=1
Nword0_sd       word0_sd     early0_b     vss          vss  nmos_lvt  l=20n  nfin=1
Nq0_n           q0           word0_s      vss          vss  nmos_lvt  l=20n  nfin=2
Nq0_p           q0           word0_s      vdd          vdd  pmos_lvt  l=20n  nfin=2

.ends rx_demux2
