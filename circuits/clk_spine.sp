* ==============================================================================
* clk_spine.sp               Repeated clock spine to 16 bits
* ==============================================================================

.subckt clk_spine ck ck_b0 ck_b1 ck_b2 ck_b3 ck_b4 ck_b5 ck_b6 ck_b7
+ ck_b8 ck_b9 ck_b10 ck_b11 ck_b12 ck_b13 ck_b14 ck_b15 vdd vss

* Bits sit at 50 um pitch with the receiver between bits 7 and 8. Each branch
* has a buffer at the centre and a repeater at every bit, so no wire runs more
* than 50 um unrepeated. With a repeater only every second bit the far taps lost
* their swing at slow_hot once the wire loads were doubled. Every buffer is two
* inverters, so all taps carry ck in phase, and its PMOS is 1.5 times its NMOS,
* so the high time holds at 125 to 136 ps over eight stages at every corner.
* Each M6 wire is one pi section of 11.86 ohm and 0.176 fF per um, written out
* so the block needs no annotation of its own.

* ------------------------------------------------------------------------------
* Branch to bits 7 .. 0
* ------------------------------------------------------------------------------

* centre buffer
Npl0a  l0_b     ck       vdd      vdd  pmos_lvt  l=20n  nfin=6      $ clk_rx drives two of these
Nnl0a  l0_b     ck       vss      vss  nmos_lvt  l=20n  nfin=4
Npl0b  l0       l0_b     vdd      vdd  pmos_lvt  l=20n  nfin=24     $ 25 um of M6, a tap and a repeater
Nnl0b  l0       l0_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b7    l0       ck_b7    {296.5*wire_scale}
Cw_b7_a  l0       vss      {2.2f*wire_scale*cspread}
Cw_b7_b  ck_b7    vss      {2.2f*wire_scale*cspread}

* repeater at bit 7
Npl1a  l1_b     ck_b7    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnl1a  l1_b     ck_b7    vss      vss  nmos_lvt  l=20n  nfin=4
Npl1b  l1       l1_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnl1b  l1       l1_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b6    l1       ck_b6    {593*wire_scale}
Cw_b6_a  l1       vss      {4.4f*wire_scale*cspread}
Cw_b6_b  ck_b6    vss      {4.4f*wire_scale*cspread}

* repeater at bit 6
Npl2a  l2_b     ck_b6    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnl2a  l2_b     ck_b6    vss      vss  nmos_lvt  l=20n  nfin=4
Npl2b  l2       l2_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnl2b  l2       l2_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b5    l2       ck_b5    {593*wire_scale}
Cw_b5_a  l2       vss      {4.4f*wire_scale*cspread}
Cw_b5_b  ck_b5    vss      {4.4f*wire_scale*cspread}

* repeater at bit 5
Npl3a  l3_b     ck_b5    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnl3a  l3_b     ck_b5    vss      vss  nmos_lvt  l=20n  nfin=4
Npl3b  l3       l3_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnl3b  l3       l3_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b4    l3       ck_b4    {593*wire_scale}
Cw_b4_a  l3       vss      {4.4f*wire_scale*cspread}
Cw_b4_b  ck_b4    vss      {4.4f*wire_scale*cspread}

* repeater at bit 4
Npl4a  l4_b     ck_b4    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnl4a  l4_b     ck_b4    vss      vss  nmos_lvt  l=20n  nfin=4
Npl4b  l4       l4_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnl4b  l4       l4_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b3    l4       ck_b3    {593*wire_scale}
Cw_b3_a  l4       vss      {4.4f*wire_scale*cspread}
Cw_b3_b  ck_b3    vss      {4.4f*wire_scale*cspread}

* repeater at bit 3
Npl5a  l5_b     ck_b3    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnl5a  l5_b     ck_b3    vss      vss  nmos_lvt  l=20n  nfin=4
Npl5b  l5       l5_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnl5b  l5       l5_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b2    l5       ck_b2    {593*wire_scale}
Cw_b2_a  l5       vss      {4.4f*wire_scale*cspread}
Cw_b2_b  ck_b2    vss      {4.4f*wire_scale*cspread}

* repeater at bit 2
Npl6a  l6_b     ck_b2    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnl6a  l6_b     ck_b2    vss      vss  nmos_lvt  l=20n  nfin=4
Npl6b  l6       l6_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnl6b  l6       l6_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b1    l6       ck_b1    {593*wire_scale}
Cw_b1_a  l6       vss      {4.4f*wire_scale*cspread}
Cw_b1_b  ck_b1    vss      {4.4f*wire_scale*cspread}

* repeater at bit 1
Npl7a  l7_b     ck_b1    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnl7a  l7_b     ck_b1    vss      vss  nmos_lvt  l=20n  nfin=4
Npl7b  l7       l7_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnl7b  l7       l7_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b0    l7       ck_b0    {593*wire_scale}
Cw_b0_a  l7       vss      {4.4f*wire_scale*cspread}
Cw_b0_b  ck_b0    vss      {4.4f*wire_scale*cspread}

* ------------------------------------------------------------------------------
* Branch to bits 8 .. 15
* ------------------------------------------------------------------------------

* centre buffer
Nph0a  h0_b     ck       vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnh0a  h0_b     ck       vss      vss  nmos_lvt  l=20n  nfin=4
Nph0b  h0       h0_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnh0b  h0       h0_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b8    h0       ck_b8    {296.5*wire_scale}
Cw_b8_a  h0       vss      {2.2f*wire_scale*cspread}
Cw_b8_b  ck_b8    vss      {2.2f*wire_scale*cspread}

* repeater at bit 8
Nph1a  h1_b     ck_b8    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnh1a  h1_b     ck_b8    vss      vss  nmos_lvt  l=20n  nfin=4
Nph1b  h1       h1_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnh1b  h1       h1_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b9    h1       ck_b9    {593*wire_scale}
Cw_b9_a  h1       vss      {4.4f*wire_scale*cspread}
Cw_b9_b  ck_b9    vss      {4.4f*wire_scale*cspread}

* repeater at bit 9
Nph2a  h2_b     ck_b9    vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnh2a  h2_b     ck_b9    vss      vss  nmos_lvt  l=20n  nfin=4
Nph2b  h2       h2_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnh2b  h2       h2_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b10   h2       ck_b10   {593*wire_scale}
Cw_b10_a h2       vss      {4.4f*wire_scale*cspread}
Cw_b10_b ck_b10   vss      {4.4f*wire_scale*cspread}

* repeater at bit 10
Nph3a  h3_b     ck_b10   vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnh3a  h3_b     ck_b10   vss      vss  nmos_lvt  l=20n  nfin=4
Nph3b  h3       h3_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnh3b  h3       h3_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b11   h3       ck_b11   {593*wire_scale}
Cw_b11_a h3       vss      {4.4f*wire_scale*cspread}
Cw_b11_b ck_b11   vss      {4.4f*wire_scale*cspread}

* repeater at bit 11
Nph4a  h4_b     ck_b11   vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnh4a  h4_b     ck_b11   vss      vss  nmos_lvt  l=20n  nfin=4
Nph4b  h4       h4_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnh4b  h4       h4_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b12   h4       ck_b12   {593*wire_scale}
Cw_b12_a h4       vss      {4.4f*wire_scale*cspread}
Cw_b12_b ck_b12   vss      {4.4f*wire_scale*cspread}

* repeater at bit 12
Nph5a  h5_b     ck_b12   vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnh5a  h5_b     ck_b12   vss      vss  nmos_lvt  l=20n  nfin=4
Nph5b  h5       h5_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnh5b  h5       h5_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b13   h5       ck_b13   {593*wire_scale}
Cw_b13_a h5       vss      {4.4f*wire_scale*cspread}
Cw_b13_b ck_b13   vss      {4.4f*wire_scale*cspread}

* repeater at bit 13
Nph6a  h6_b     ck_b13   vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnh6a  h6_b     ck_b13   vss      vss  nmos_lvt  l=20n  nfin=4
Nph6b  h6       h6_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnh6b  h6       h6_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b14   h6       ck_b14   {593*wire_scale}
Cw_b14_a h6       vss      {4.4f*wire_scale*cspread}
Cw_b14_b ck_b14   vss      {4.4f*wire_scale*cspread}

* repeater at bit 14
Nph7a  h7_b     ck_b14   vdd      vdd  pmos_lvt  l=20n  nfin=6
Nnh7a  h7_b     ck_b14   vss      vss  nmos_lvt  l=20n  nfin=4
Nph7b  h7       h7_b     vdd      vdd  pmos_lvt  l=20n  nfin=24
Nnh7b  h7       h7_b     vss      vss  nmos_lvt  l=20n  nfin=16
Rw_b15   h7       ck_b15   {593*wire_scale}
Cw_b15_a h7       vss      {4.4f*wire_scale*cspread}
Cw_b15_b ck_b15   vss      {4.4f*wire_scale*cspread}
.ends clk_spine
