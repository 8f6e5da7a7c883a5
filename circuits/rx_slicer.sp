* ==============================================================================
* rx_slicer.sp               StrongARM slicer with offset trim
* ==============================================================================

.subckt rx_slicer inp inn clk tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

Ntail     tl       clk      vss      vss  nmos_lvt  l=20n  nfin=12  $ half the pair, sets clock-to-q and kickback
Nin_p     xp       inp      tl       vss  nmos_lvt  l=20n  nfin=22  $ matched by the trim pair below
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
* Offset trim
* ------------------------------------------------------------------------------
* A second input pair of the main pair's size sits on the same tail, with its
* gates on two resistor DACs instead of the slicer inputs, so the threshold
* follows the DACs' differential voltage at every corner. A DAC's voltage is
* the conductance-weighted mean of vdd, vss and its seven word lines. A line
* stays tied to its resistor whether high or low, so the total conductance
* never changes and one step of a word moves the gate by exactly one unit.
* Each code step raises the n word and lowers the p word by one, which keeps
* the pair's common level fixed. No transistor is switched by the code, so
* device mismatch gives one fixed offset and cannot reverse a step.

Ntrim_p   xp       gate_p   tl       vss  nmos_lvt  l=20n  nfin=22  $ the input pair's size, so the DAC acts like an input
Ntrim_n   xn       gate_n   tl       vss  nmos_lvt  l=20n  nfin=22

* p gate, a unit of 0.05 uS
Rtop_p    vdd      gate_p   {49k*rspread}                           $ with Rbot, centre near the amplifier's output CM
Rbot_p    gate_p   vss      {320k*rspread}
Rw_p0     tp0      gate_p   {20Meg*rspread}
Rw_p1     tp1      gate_p   {10Meg*rspread}
Rw_p2     tp2      gate_p   {5Meg*rspread}
Rw_p3     tp3      gate_p   {2.5Meg*rspread}
Rw_p4     tp4      gate_p   {1.25Meg*rspread}
Rw_p5     tp5      gate_p   {625k*rspread}
Rw_p6     tp6      gate_p   {312.5k*rspread}                        $ line sources must stay under 4.9 kohm, see below
Chold_p   gate_p   vss      {22f*cspread}                           $ holds the gate against the drain's clock swing

* A line source of resistance r takes r/R from the weight of a line of R.
* At a word's 63 to 64 carry this shrinks the word step by 4096 r / 20 Meg of
* a unit at most, so line sources under 4.9 kohm keep every step rising
* whatever their mismatch. Equal 1 kohm sources take 7 % off the code step
* there.

* n gate
Rtop_n    vdd      gate_n   {49k*rspread}
Rbot_n    gate_n   vss      {320k*rspread}
Rw_n0     tn0      gate_n   {20Meg*rspread}
Rw_n1     tn1      gate_n   {10Meg*rspread}
Rw_n2     tn2      gate_n   {5Meg*rspread}
Rw_n3     tn3      gate_n   {2.5Meg*rspread}
Rw_n4     tn4      gate_n   {1.25Meg*rspread}
Rw_n5     tn5      gate_n   {625k*rspread}
Rw_n6     tn6      gate_n   {312.5k*rspread}
Chold_n   gate_n   vss      {22f*cspread}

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
