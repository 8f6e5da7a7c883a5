* ==============================================================================
* rx_slicer.sp               StrongARM slicer with offset trim
* ==============================================================================

.subckt rx_slicer inp inn clk trp0 trp1 trp2 trp3 trp4 trp5 trn0 trn1 trn2 trn3 trn4 trn5 q qb vdd vss

* ------------------------------------------------------------------------------
* Input common mode
* ------------------------------------------------------------------------------

Ravg_p    inp      vcm      {100k*rspread}                          $ 200 kohm across the pair, about 2 % of the amplifier gain
Ravg_n    inn      vcm      {100k*rspread}
Cvcm      vcm      vss      {10f*cspread}                           $ holds vcm against the clock kick of the on legs

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

Ntail     tl       clk      vss      vss  nmos_lvt  l=20n  nfin=12  $ half the pair, sets clock-to-q and kickback
Nin_p     xp       inp      tl       vss  nmos_lvt  l=20n  nfin=22  $ trim range +-154 mV at SS -40 C, +-142 mV with 24
Nin_n     xn       inn      tl       vss  nmos_lvt  l=20n  nfin=22
Nlat_p    op       on       xp       vss  nmos_lvt  l=20n  nfin=4
Nlat_n    on       op       xn       vss  nmos_lvt  l=20n  nfin=4
Nlatp_p   op       on       vdd      vdd  pmos_lvt  l=20n  nfin=4
Nlatp_n   on       op       vdd      vdd  pmos_lvt  l=20n  nfin=4
Npre_op   op       clk      vdd      vdd  pmos_lvt  l=20n  nfin=2
Npre_on   on       clk      vdd      vdd  pmos_lvt  l=20n  nfin=2
Npre_xp   xp       clk      vdd      vdd  pmos_lvt  l=20n  nfin=2
Npre_xn   xn       clk      vdd      vdd  pmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
* Trim legs
* ------------------------------------------------------------------------------
* A leg that is on has its gate at vcm, so its current follows the input
* pair's over corners. The n legs pull xn and move the threshold up, the p
* legs pull xp and move it down. Leg sources stay on tl and are never
* switched, because a floating leg source charges on every clock and puts a
* jump into the trim curve at the sign change.

Ntrim_n0  xn       gate_n0  tl       vss  nmos_lvt  l=20n  nfin=1   $ binary legs, 1 to 32 fins
Ntrim_n1  xn       gate_n1  tl       vss  nmos_lvt  l=20n  nfin=2
Ntrim_n2  xn       gate_n2  tl       vss  nmos_lvt  l=20n  nfin=4
Ntrim_n3  xn       gate_n3  tl       vss  nmos_lvt  l=20n  nfin=8
Ntrim_n4  xn       gate_n4  tl       vss  nmos_lvt  l=20n  nfin=16
Ntrim_n5  xn       gate_n5  tl       vss  nmos_lvt  l=20n  nfin=32
Ntrim_p0  xp       gate_p0  tl       vss  nmos_lvt  l=20n  nfin=1
Ntrim_p1  xp       gate_p1  tl       vss  nmos_lvt  l=20n  nfin=2
Ntrim_p2  xp       gate_p2  tl       vss  nmos_lvt  l=20n  nfin=4
Ntrim_p3  xp       gate_p3  tl       vss  nmos_lvt  l=20n  nfin=8
Ntrim_p4  xp       gate_p4  tl       vss  nmos_lvt  l=20n  nfin=16
Ntrim_p5  xp       gate_p5  tl       vss  nmos_lvt  l=20n  nfin=32

* gate hold, 1 fF per fin
Chold_n0  gate_n0  vss      {1f*cspread}                            $ without it the steps at codes 16 and 32 reverse
Chold_p0  gate_p0  vss      {1f*cspread}
Chold_n1  gate_n1  vss      {2f*cspread}
Chold_p1  gate_p1  vss      {2f*cspread}
Chold_n2  gate_n2  vss      {4f*cspread}
Chold_p2  gate_p2  vss      {4f*cspread}
Chold_n3  gate_n3  vss      {8f*cspread}
Chold_p3  gate_p3  vss      {8f*cspread}
Chold_n4  gate_n4  vss      {16f*cspread}
Chold_p4  gate_p4  vss      {16f*cspread}
Chold_n5  gate_n5  vss      {32f*cspread}
Chold_p5  gate_p5  vss      {32f*cspread}

* ------------------------------------------------------------------------------
* Leg enables, low turns a leg on
* ------------------------------------------------------------------------------
* Each gate has its own inverter supplied from vcm, so it sits at vcm or at
* vss and is never left floating. The pull-up grows with its leg to bring the
* large legs' gates back to vcm after the precharge kick. A one-fin pull-up
* left the 32-fin gate about 5 mV high and a 7.4 mV step at code 32 (tt).

Nup_n0    gate_n0  trn0     vcm      vdd  pmos_lvt  l=20n  nfin=1   $ source at vcm, the gate draws no static current
Ndown_n0  gate_n0  trn0     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_n1    gate_n1  trn1     vcm      vdd  pmos_lvt  l=20n  nfin=1
Ndown_n1  gate_n1  trn1     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_n2    gate_n2  trn2     vcm      vdd  pmos_lvt  l=20n  nfin=2
Ndown_n2  gate_n2  trn2     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_n3    gate_n3  trn3     vcm      vdd  pmos_lvt  l=20n  nfin=4
Ndown_n3  gate_n3  trn3     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_n4    gate_n4  trn4     vcm      vdd  pmos_lvt  l=20n  nfin=8
Ndown_n4  gate_n4  trn4     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_n5    gate_n5  trn5     vcm      vdd  pmos_lvt  l=20n  nfin=16  $ half the leg's fins from the 2-fin leg up
Ndown_n5  gate_n5  trn5     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_p0    gate_p0  trp0     vcm      vdd  pmos_lvt  l=20n  nfin=1
Ndown_p0  gate_p0  trp0     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_p1    gate_p1  trp1     vcm      vdd  pmos_lvt  l=20n  nfin=1
Ndown_p1  gate_p1  trp1     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_p2    gate_p2  trp2     vcm      vdd  pmos_lvt  l=20n  nfin=2
Ndown_p2  gate_p2  trp2     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_p3    gate_p3  trp3     vcm      vdd  pmos_lvt  l=20n  nfin=4
Ndown_p3  gate_p3  trp3     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_p4    gate_p4  trp4     vcm      vdd  pmos_lvt  l=20n  nfin=8
Ndown_p4  gate_p4  trp4     vss      vss  nmos_lvt  l=20n  nfin=1
Nup_p5    gate_p5  trp5     vcm      vdd  pmos_lvt  l=20n  nfin=16
Ndown_p5  gate_p5  trp5     vss      vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------

Nbuf_pn   set      op       vss      vss  nmos_lvt  l=20n  nfin=2
Nbuf_pp   set      op       vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbuf_nn   reset    on       vss      vss  nmos_lvt  l=20n  nfin=2
Nbuf_np   reset    on       vdd      vdd  pmos_lvt  l=20n  nfin=2

Nsq_a     stack_q  reset    vdd      vdd  pmos_lvt  l=20n  nfin=4   $ stacked pull-up, twice the pull-down
Nsq_b     q        qb       stack_q  vdd  pmos_lvt  l=20n  nfin=4
Nsq_c     q        reset    vss      vss  nmos_lvt  l=20n  nfin=2
Nsq_d     q        qb       vss      vss  nmos_lvt  l=20n  nfin=2
Nsb_a     stack_b  set      vdd      vdd  pmos_lvt  l=20n  nfin=4
Nsb_b     qb       q        stack_b  vdd  pmos_lvt  l=20n  nfin=4
Nsb_c     qb       set      vss      vss  nmos_lvt  l=20n  nfin=2
Nsb_d     qb       q        vss      vss  nmos_lvt  l=20n  nfin=2

.ends rx_slicer
