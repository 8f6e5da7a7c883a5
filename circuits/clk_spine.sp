* ==============================================================================
* clk_spine.sp               Repeated clock spine to 16 bits
* ==============================================================================

.subckt clk_spine ck ck_b0 ck_b1 ck_b2 ck_b3 ck_b4 ck_b5 ck_b6 ck_b7
+ ck_b8 ck_b9 ck_b10 ck_b11 ck_b12 ck_b13 ck_b14 ck_b15 vdd vss

* Bits sit at 50 um pitch with the receiver between bits 7 and 8. Each branch
* has a buffer at the centre and one at bits 6, 4 and 2 (9, 11 and 13), so no
* wire runs more than 100 um unrepeated. Every buffer is two inverters, so all
* taps carry ck in phase.

* ------------------------------------------------------------------------------
* Branch to bits 7 .. 0
* ------------------------------------------------------------------------------

* centre buffer
Npl0a  l0_b     ck       vdd      vdd  pmos_lvt  l=20n  nfin=4      $ clk_rx drives two of these
Nnl0a  l0_b     ck       vss      vss  nmos_lvt  l=20n  nfin=4
Npl0b  l0       l0_b     vdd      vdd  pmos_lvt  l=20n  nfin=16     $ 75 um of M6, two taps and a repeater
Nnl0b  l0       l0_b     vss      vss  nmos_lvt  l=20n  nfin=16
Xw_b7  l0       ck_b7    rcwire  len=25   layer=M6
Xw_b6  ck_b7    ck_b6    rcwire  len=50   layer=M6

* repeater at bit 6
Npl1a  l1_b     ck_b6    vdd      vdd  pmos_lvt  l=20n  nfin=4      $ light load on the wire end
Nnl1a  l1_b     ck_b6    vss      vss  nmos_lvt  l=20n  nfin=4
Npl1b  l1       l1_b     vdd      vdd  pmos_lvt  l=20n  nfin=16
Nnl1b  l1       l1_b     vss      vss  nmos_lvt  l=20n  nfin=16
Xw_b5  l1       ck_b5    rcwire  len=50   layer=M6
Xw_b4  ck_b5    ck_b4    rcwire  len=50   layer=M6

* repeater at bit 4
Npl2a  l2_b     ck_b4    vdd      vdd  pmos_lvt  l=20n  nfin=4
Nnl2a  l2_b     ck_b4    vss      vss  nmos_lvt  l=20n  nfin=4
Npl2b  l2       l2_b     vdd      vdd  pmos_lvt  l=20n  nfin=16
Nnl2b  l2       l2_b     vss      vss  nmos_lvt  l=20n  nfin=16
Xw_b3  l2       ck_b3    rcwire  len=50   layer=M6
Xw_b2  ck_b3    ck_b2    rcwire  len=50   layer=M6

* repeater at bit 2
Npl3a  l3_b     ck_b2    vdd      vdd  pmos_lvt  l=20n  nfin=4
Nnl3a  l3_b     ck_b2    vss      vss  nmos_lvt  l=20n  nfin=4
Npl3b  l3       l3_b     vdd      vdd  pmos_lvt  l=20n  nfin=16     $ full swing at ck_b0 at slow_hot
Nnl3b  l3       l3_b     vss      vss  nmos_lvt  l=20n  nfin=16
Xw_b1  l3       ck_b1    rcwire  len=50   layer=M6
Xw_b0  ck_b1    ck_b0    rcwire  len=50   layer=M6

* ------------------------------------------------------------------------------
* Branch to bits 8 .. 15
* ------------------------------------------------------------------------------

* centre buffer
Nph0a  h0_b     ck       vdd      vdd  pmos_lvt  l=20n  nfin=4
Nnh0a  h0_b     ck       vss      vss  nmos_lvt  l=20n  nfin=4
Nph0b  h0       h0_b     vdd      vdd  pmos_lvt  l=20n  nfin=16
Nnh0b  h0       h0_b     vss      vss  nmos_lvt  l=20n  nfin=16
Xw_b8  h0       ck_b8    rcwire  len=25   layer=M6
Xw_b9  ck_b8    ck_b9    rcwire  len=50   layer=M6

* repeater at bit 9
Nph1a  h1_b     ck_b9    vdd      vdd  pmos_lvt  l=20n  nfin=4
Nnh1a  h1_b     ck_b9    vss      vss  nmos_lvt  l=20n  nfin=4
Nph1b  h1       h1_b     vdd      vdd  pmos_lvt  l=20n  nfin=16
Nnh1b  h1       h1_b     vss      vss  nmos_lvt  l=20n  nfin=16
Xw_b10 h1       ck_b10   rcwire  len=50   layer=M6
Xw_b11 ck_b10   ck_b11   rcwire  len=50   layer=M6

* repeater at bit 11
Nph2a  h2_b     ck_b11   vdd      vdd  pmos_lvt  l=20n  nfin=4
Nnh2a  h2_b     ck_b11   vss      vss  nmos_lvt  l=20n  nfin=4
Nph2b  h2       h2_b     vdd      vdd  pmos_lvt  l=20n  nfin=16
Nnh2b  h2       h2_b     vss      vss  nmos_lvt  l=20n  nfin=16
Xw_b12 h2       ck_b12   rcwire  len=50   layer=M6
Xw_b13 ck_b12   ck_b13   rcwire  len=50   layer=M6

* repeater at bit 13
Nph3a  h3_b     ck_b13   vdd      vdd  pmos_lvt  l=20n  nfin=4
Nnh3a  h3_b     ck_b13   vss      vss  nmos_lvt  l=20n  nfin=4
Nph3b  h3       h3_b     vdd      vdd  pmos_lvt  l=20n  nfin=16
Nnh3b  h3       h3_b     vss      vss  nmos_lvt  l=20n  nfin=16
Xw_b14 h3       ck_b14   rcwire  len=50   layer=M6
Xw_b15 ck_b14   ck_b15   rcwire  len=50   layer=M6

.ends clk_spine
