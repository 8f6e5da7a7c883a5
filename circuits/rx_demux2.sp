* ==============================================================================
* rx_demux2.sp               Retiming and 1:2 demux of two slicers
* ==============================================================================

* ------------------------------------------------------------------------------
* Static master-slave flop, captures d on the rising edge of ck
* ------------------------------------------------------------------------------

.subckt rx_demux2_flop d ck ckb q vdd vss

* master, transparent while ck is low
Npass_mn master   ckb      d      vss  nmos_lvt  l=20n  nfin=1
Npass_mp master   ck       d      vdd  pmos_lvt  l=20n  nfin=1
Ninv_mn  master_b master   vss    vss  nmos_lvt  l=20n  nfin=1
Ninv_mp  master_b master   vdd    vdd  pmos_lvt  l=20n  nfin=1
Nkeep_mn master   master_b keep_mn vss nmos_lvt  l=20n  nfin=1
Nkeep_mc keep_mn  ck       vss    vss  nmos_lvt  l=20n  nfin=1
Nkeep_mp master   master_b keep_mp vdd pmos_lvt  l=20n  nfin=1
Nkeep_md keep_mp  ckb      vdd    vdd  pmos_lvt  l=20n  nfin=1

* slave, transparent while ck is high
Npass_sn slave    ck       master_b vss nmos_lvt l=20n  nfin=1
Npass_sp slave    ckb      master_b vdd pmos_lvt l=20n  nfin=1
Ninv_sn  q        slave    vss    vss  nmos_lvt  l=20n  nfin=2
Ninv_sp  q        slave    vdd    vdd  pmos_lvt  l=20n  nfin=2
Nkeep_sn slave    q        keep_sn vss nmos_lvt  l=20n  nfin=1
Nkeep_sc keep_sn  ckb      vss    vss  nmos_lvt  l=20n  nfin=1
Nkeep_sp slave    q        keep_sp vdd pmos_lvt  l=20n  nfin=1
Nkeep_sd keep_sp  ck       vdd    vdd  pmos_lvt  l=20n  nfin=1

.ends rx_demux2_flop

* ------------------------------------------------------------------------------
* Demux
* ------------------------------------------------------------------------------

.subckt rx_demux2 da db clk q0 q1 q2 q3 bclk vdd vss

* local clock, delayed by about one slicer clock-to-q so that each capture
* edge falls in the middle of the bit it samples
Nck1_n   ck1      clk      vss    vss  nmos_lvt  l=20n  nfin=2
Nck1_p   ck1      clk      vdd    vdd  pmos_lvt  l=20n  nfin=2
Nck2_n   ck2      ck1      vss    vss  nmos_lvt  l=20n  nfin=2
Nck2_p   ck2      ck1      vdd    vdd  pmos_lvt  l=20n  nfin=2
Nck3_n   ck_late_b ck2     vss    vss  nmos_lvt  l=20n  nfin=4
Nck3_p   ck_late_b ck2     vdd    vdd  pmos_lvt  l=20n  nfin=4
Nck4_n   ck_late  ck_late_b vss   vss  nmos_lvt  l=20n  nfin=4
Nck4_p   ck_late  ck_late_b vdd   vdd  pmos_lvt  l=20n  nfin=4

* capture and retime
* A's bit is taken on the falling edge and B's on the rising edge, then B's is
* moved onto the falling edge, so every falling edge holds one B bit and the A
* bit after it
Xcap_a   da       ck_late_b ck_late  bit_a    vdd vss rx_demux2_flop
Xcap_b   db       ck_late  ck_late_b bit_b_r  vdd vss rx_demux2_flop
Xret_b   bit_b_r  ck_late_b ck_late  bit_b    vdd vss rx_demux2_flop
Xold_a   bit_a    ck_late_b ck_late  old_a    vdd vss rx_demux2_flop
Xold_b   bit_b    ck_late_b ck_late  old_b    vdd vss rx_demux2_flop

* divider, no reset
* It toggles on the rising edge, half a clk period away from every change of
* the falling-edge registers that the word flops sample
Xdiv     toggle   ck_late  ck_late_b half     vdd vss rx_demux2_flop
Ntog_n   toggle   half     vss    vss  nmos_lvt  l=20n  nfin=1
Ntog_p   toggle   half     vdd    vdd  pmos_lvt  l=20n  nfin=1
Nbc1_n   half_b   half     vss    vss  nmos_lvt  l=20n  nfin=2
Nbc1_p   half_b   half     vdd    vdd  pmos_lvt  l=20n  nfin=2
Nbc2_n   bclk     half_b   vss    vss  nmos_lvt  l=20n  nfin=4
Nbc2_p   bclk     half_b   vdd    vdd  pmos_lvt  l=20n  nfin=4

* word outputs on bclk rising
* In either divider state the word holds four consecutive bits, oldest in q0:
*   q0  slicer B  bit 2k-3
*   q1  slicer A  bit 2k-2
*   q2  slicer B  bit 2k-1
*   q3  slicer A  bit 2k, decided on the clk rising edge one period before
*                 the bclk edge
* The start state only decides which clk periods open a word, a shift of two
* bits that the logic resolves.
Xword0   old_b    bclk     half_b   q0       vdd vss rx_demux2_flop
Xword1   old_a    bclk     half_b   q1       vdd vss rx_demux2_flop
Xword2   bit_b    bclk     half_b   q2       vdd vss rx_demux2_flop
Xword3   bit_a    bclk     half_b   q3       vdd vss rx_demux2_flop

.ends rx_demux2
