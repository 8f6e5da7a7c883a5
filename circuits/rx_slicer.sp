* ==============================================================================
* rx_slicer.sp               StrongARM slicer with offset trim
* ==============================================================================

.subckt rx_slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

* input common mode
Ravg_p   inp      vcm      {100k*rspread}
Ravg_n   inn      vcm      {100k*rspread}
Cvcm     vcm      vss      {10f*cspread}

* StrongARM
Ntail    tl       clk      vss    vss  nmos_lvt  l=20n  nfin=12
Nin_p    xp       inp      tl     vss  nmos_lvt  l=20n  nfin=24
Nin_n    xn       inn      tl     vss  nmos_lvt  l=20n  nfin=24
Nlat_p   op       on       xp     vss  nmos_lvt  l=20n  nfin=4
Nlat_n   on       op       xn     vss  nmos_lvt  l=20n  nfin=4
Nlatp_p  op       on       vdd    vdd  pmos_lvt  l=20n  nfin=4
Nlatp_n  on       op       vdd    vdd  pmos_lvt  l=20n  nfin=4
Npre_op  op       clk      vdd    vdd  pmos_lvt  l=20n  nfin=2
Npre_on  on       clk      vdd    vdd  pmos_lvt  l=20n  nfin=2
Npre_xp  xp       clk      vdd    vdd  pmos_lvt  l=20n  nfin=2
Npre_xn  xn       clk      vdd    vdd  pmos_lvt  l=20n  nfin=2

* trim fins, gate at vcm when on
Ntrim_n0 xn       gate_n0  tl     vss  nmos_lvt  l=20n  nfin=1
Ntrim_n1 xn       gate_n1  tl     vss  nmos_lvt  l=20n  nfin=2
Ntrim_n2 xn       gate_n2  tl     vss  nmos_lvt  l=20n  nfin=4
Ntrim_n3 xn       gate_n3  tl     vss  nmos_lvt  l=20n  nfin=8
Ntrim_n4 xn       gate_n4  tl     vss  nmos_lvt  l=20n  nfin=16
Ntrim_n5 xn       gate_n5  tl     vss  nmos_lvt  l=20n  nfin=32
Ntrim_p0 xp       gate_p0  tl     vss  nmos_lvt  l=20n  nfin=1
Ntrim_p1 xp       gate_p1  tl     vss  nmos_lvt  l=20n  nfin=2
Ntrim_p2 xp       gate_p2  tl     vss  nmos_lvt  l=20n  nfin=4
Ntrim_p3 xp       gate_p3  tl     vss  nmos_lvt  l=20n  nfin=8
Ntrim_p4 xp       gate_p4  tl     vss  nmos_lvt  l=20n  nfin=16
Ntrim_p5 xp       gate_p5  tl     vss  nmos_lvt  l=20n  nfin=32

* trim gate hold, 1 fF per fin
Chold_n0 gate_n0  vss      {1f*cspread}
Chold_p0 gate_p0  vss      {1f*cspread}
Chold_n1 gate_n1  vss      {2f*cspread}
Chold_p1 gate_p1  vss      {2f*cspread}
Chold_n2 gate_n2  vss      {4f*cspread}
Chold_p2 gate_p2  vss      {4f*cspread}
Chold_n3 gate_n3  vss      {8f*cspread}
Chold_p3 gate_p3  vss      {8f*cspread}
Chold_n4 gate_n4  vss      {16f*cspread}
Chold_p4 gate_p4  vss      {16f*cspread}
Chold_n5 gate_n5  vss      {32f*cspread}
Chold_p5 gate_p5  vss      {32f*cspread}

* trim decode
Nsgn_n   sign_b   trim6    vss    vss  nmos_lvt  l=20n  nfin=1
Nsgn_p   sign_b   trim6    vdd    vdd  pmos_lvt  l=20n  nfin=1

Ninv_n0  trim_b0  trim0    vss    vss  nmos_lvt  l=20n  nfin=1
Ninv_p0  trim_b0  trim0    vdd    vdd  pmos_lvt  l=20n  nfin=1
Ninv_n1  trim_b1  trim1    vss    vss  nmos_lvt  l=20n  nfin=1
Ninv_p1  trim_b1  trim1    vdd    vdd  pmos_lvt  l=20n  nfin=1
Ninv_n2  trim_b2  trim2    vss    vss  nmos_lvt  l=20n  nfin=1
Ninv_p2  trim_b2  trim2    vdd    vdd  pmos_lvt  l=20n  nfin=1
Ninv_n3  trim_b3  trim3    vss    vss  nmos_lvt  l=20n  nfin=1
Ninv_p3  trim_b3  trim3    vdd    vdd  pmos_lvt  l=20n  nfin=1
Ninv_n4  trim_b4  trim4    vss    vss  nmos_lvt  l=20n  nfin=1
Ninv_p4  trim_b4  trim4    vdd    vdd  pmos_lvt  l=20n  nfin=1
Ninv_n5  trim_b5  trim5    vss    vss  nmos_lvt  l=20n  nfin=1
Ninv_p5  trim_b5  trim5    vdd    vdd  pmos_lvt  l=20n  nfin=1

* bit levels 0 or vcm, steered by the sign
Nlvl_n0  level0   trim_b0  vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_p0  level0   trim_b0  vcm    vdd  pmos_lvt  l=20n  nfin=1
Nsel_n0  gate_n0  sign_b   level0 vss  nmos_lvt  l=20n  nfin=1
Nsel_m0  gate_n0  trim6    level0 vdd  pmos_lvt  l=20n  nfin=1
Noff_n0  gate_n0  trim6    vss    vss  nmos_lvt  l=20n  nfin=1
Nsel_p0  gate_p0  trim6    level0 vss  nmos_lvt  l=20n  nfin=1
Nsel_q0  gate_p0  sign_b   level0 vdd  pmos_lvt  l=20n  nfin=1
Noff_p0  gate_p0  sign_b   vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_n1  level1   trim_b1  vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_p1  level1   trim_b1  vcm    vdd  pmos_lvt  l=20n  nfin=1
Nsel_n1  gate_n1  sign_b   level1 vss  nmos_lvt  l=20n  nfin=1
Nsel_m1  gate_n1  trim6    level1 vdd  pmos_lvt  l=20n  nfin=1
Noff_n1  gate_n1  trim6    vss    vss  nmos_lvt  l=20n  nfin=1
Nsel_p1  gate_p1  trim6    level1 vss  nmos_lvt  l=20n  nfin=1
Nsel_q1  gate_p1  sign_b   level1 vdd  pmos_lvt  l=20n  nfin=1
Noff_p1  gate_p1  sign_b   vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_n2  level2   trim_b2  vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_p2  level2   trim_b2  vcm    vdd  pmos_lvt  l=20n  nfin=1
Nsel_n2  gate_n2  sign_b   level2 vss  nmos_lvt  l=20n  nfin=1
Nsel_m2  gate_n2  trim6    level2 vdd  pmos_lvt  l=20n  nfin=1
Noff_n2  gate_n2  trim6    vss    vss  nmos_lvt  l=20n  nfin=1
Nsel_p2  gate_p2  trim6    level2 vss  nmos_lvt  l=20n  nfin=1
Nsel_q2  gate_p2  sign_b   level2 vdd  pmos_lvt  l=20n  nfin=1
Noff_p2  gate_p2  sign_b   vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_n3  level3   trim_b3  vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_p3  level3   trim_b3  vcm    vdd  pmos_lvt  l=20n  nfin=1
Nsel_n3  gate_n3  sign_b   level3 vss  nmos_lvt  l=20n  nfin=1
Nsel_m3  gate_n3  trim6    level3 vdd  pmos_lvt  l=20n  nfin=1
Noff_n3  gate_n3  trim6    vss    vss  nmos_lvt  l=20n  nfin=1
Nsel_p3  gate_p3  trim6    level3 vss  nmos_lvt  l=20n  nfin=1
Nsel_q3  gate_p3  sign_b   level3 vdd  pmos_lvt  l=20n  nfin=1
Noff_p3  gate_p3  sign_b   vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_n4  level4   trim_b4  vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_p4  level4   trim_b4  vcm    vdd  pmos_lvt  l=20n  nfin=1
Nsel_n4  gate_n4  sign_b   level4 vss  nmos_lvt  l=20n  nfin=1
Nsel_m4  gate_n4  trim6    level4 vdd  pmos_lvt  l=20n  nfin=1
Noff_n4  gate_n4  trim6    vss    vss  nmos_lvt  l=20n  nfin=1
Nsel_p4  gate_p4  trim6    level4 vss  nmos_lvt  l=20n  nfin=1
Nsel_q4  gate_p4  sign_b   level4 vdd  pmos_lvt  l=20n  nfin=1
Noff_p4  gate_p4  sign_b   vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_n5  level5   trim_b5  vss    vss  nmos_lvt  l=20n  nfin=1
Nlvl_p5  level5   trim_b5  vcm    vdd  pmos_lvt  l=20n  nfin=1
Nsel_n5  gate_n5  sign_b   level5 vss  nmos_lvt  l=20n  nfin=1
Nsel_m5  gate_n5  trim6    level5 vdd  pmos_lvt  l=20n  nfin=1
Noff_n5  gate_n5  trim6    vss    vss  nmos_lvt  l=20n  nfin=1
Nsel_p5  gate_p5  trim6    level5 vss  nmos_lvt  l=20n  nfin=1
Nsel_q5  gate_p5  sign_b   level5 vdd  pmos_lvt  l=20n  nfin=1
Noff_p5  gate_p5  sign_b   vss    vss  nmos_lvt  l=20n  nfin=1

* output buffers and SR latch
Nbuf_pn  set      op       vss    vss  nmos_lvt  l=20n  nfin=2
Nbuf_pp  set      op       vdd    vdd  pmos_lvt  l=20n  nfin=2
Nbuf_nn  reset    on       vss    vss  nmos_lvt  l=20n  nfin=2
Nbuf_np  reset    on       vdd    vdd  pmos_lvt  l=20n  nfin=2

Nsq_a    stack_q  reset    vdd    vdd  pmos_lvt  l=20n  nfin=4
Nsq_b    q        qb       stack_q vdd pmos_lvt  l=20n  nfin=4
Nsq_c    q        reset    vss    vss  nmos_lvt  l=20n  nfin=2
Nsq_d    q        qb       vss    vss  nmos_lvt  l=20n  nfin=2
Nsb_a    stack_b  set      vdd    vdd  pmos_lvt  l=20n  nfin=4
Nsb_b    qb       q        stack_b vdd pmos_lvt  l=20n  nfin=4
Nsb_c    qb       set      vss    vss  nmos_lvt  l=20n  nfin=2
Nsb_d    qb       q        vss    vss  nmos_lvt  l=20n  nfin=2

.ends rx_slicer
