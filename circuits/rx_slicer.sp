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
Ntrim_n0 xn       gate_n0  tl     vss  nmos_lvt  l=20n  nfin=2
Ntrim_n1 xn       gate_n1  tl     vss  nmos_lvt  l=20n  nfin=4
Ntrim_n2 xn       gate_n2  tl     vss  nmos_lvt  l=20n  nfin=8
Ntrim_n3 xn       gate_n3  tl     vss  nmos_lvt  l=20n  nfin=16
Ntrim_n4 xn       gate_n4  tl     vss  nmos_lvt  l=20n  nfin=32
Ntrim_n5 xn       gate_n5  tl     vss  nmos_lvt  l=20n  nfin=64
Ntrim_p0 xp       gate_p0  tl     vss  nmos_lvt  l=20n  nfin=2
Ntrim_p1 xp       gate_p1  tl     vss  nmos_lvt  l=20n  nfin=4
Ntrim_p2 xp       gate_p2  tl     vss  nmos_lvt  l=20n  nfin=8
Ntrim_p3 xp       gate_p3  tl     vss  nmos_lvt  l=20n  nfin=16
Ntrim_p4 xp       gate_p4  tl     vss  nmos_lvt  l=20n  nfin=32
Ntrim_p5 xp       gate_p5  tl     vss  nmos_lvt  l=20n  nfin=64

* trim gate hold, 2 fF per fin
Chold_n0 gate_n0  vss      {4f*cspread}
Chold_n1 gate_n1  vss      {8f*cspread}
Chold_n2 gate_n2  vss      {16f*cspread}
Chold_n3 gate_n3  vss      {32f*cspread}
Chold_n4 gate_n4  vss      {64f*cspread}
Chold_n5 gate_n5  vss      {128f*cspread}
Chold_p0 gate_p0  vss      {4f*cspread}
Chold_p1 gate_p1  vss      {8f*cspread}
Chold_p2 gate_p2  vss      {16f*cspread}
Chold_p3 gate_p3  vss      {32f*cspread}
Chold_p4 gate_p4  vss      {64f*cspread}
Chold_p5 gate_p5  vss      {128f*cspread}

* trim decode
Nsgn_n   sign_b   trim6    vss    vss  nmos_lvt  l=20n  nfin=1
Nsgn_p   sign_b   trim6    vdd    vdd  pmos_lvt  l=20n  nfin=1

Nnd_na0  off_n0   trim0    stack_n0 vss nmos_lvt  l=20n  nfin=1
Nnd_nb0  stack_n0 sign_b  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_nc0  off_n0   trim0    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_nd0  off_n0   sign_b  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_nn0 gate_n0  off_n0   vss    vss  nmos_lvt  l=20n  nfin=2
Ndrv_np0 gate_n0  off_n0   vcm    vdd  pmos_lvt  l=20n  nfin=2
Nnd_pa0  off_p0   trim0    stack_p0 vss nmos_lvt  l=20n  nfin=1
Nnd_pb0  stack_p0 trim6  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_pc0  off_p0   trim0    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_pd0  off_p0   trim6  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_pn0 gate_p0  off_p0   vss    vss  nmos_lvt  l=20n  nfin=2
Ndrv_pp0 gate_p0  off_p0   vcm    vdd  pmos_lvt  l=20n  nfin=2
Nnd_na1  off_n1   trim1    stack_n1 vss nmos_lvt  l=20n  nfin=1
Nnd_nb1  stack_n1 sign_b  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_nc1  off_n1   trim1    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_nd1  off_n1   sign_b  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_nn1 gate_n1  off_n1   vss    vss  nmos_lvt  l=20n  nfin=4
Ndrv_np1 gate_n1  off_n1   vcm    vdd  pmos_lvt  l=20n  nfin=4
Nnd_pa1  off_p1   trim1    stack_p1 vss nmos_lvt  l=20n  nfin=1
Nnd_pb1  stack_p1 trim6  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_pc1  off_p1   trim1    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_pd1  off_p1   trim6  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_pn1 gate_p1  off_p1   vss    vss  nmos_lvt  l=20n  nfin=4
Ndrv_pp1 gate_p1  off_p1   vcm    vdd  pmos_lvt  l=20n  nfin=4
Nnd_na2  off_n2   trim2    stack_n2 vss nmos_lvt  l=20n  nfin=1
Nnd_nb2  stack_n2 sign_b  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_nc2  off_n2   trim2    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_nd2  off_n2   sign_b  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_nn2 gate_n2  off_n2   vss    vss  nmos_lvt  l=20n  nfin=8
Ndrv_np2 gate_n2  off_n2   vcm    vdd  pmos_lvt  l=20n  nfin=8
Nnd_pa2  off_p2   trim2    stack_p2 vss nmos_lvt  l=20n  nfin=1
Nnd_pb2  stack_p2 trim6  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_pc2  off_p2   trim2    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_pd2  off_p2   trim6  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_pn2 gate_p2  off_p2   vss    vss  nmos_lvt  l=20n  nfin=8
Ndrv_pp2 gate_p2  off_p2   vcm    vdd  pmos_lvt  l=20n  nfin=8
Nnd_na3  off_n3   trim3    stack_n3 vss nmos_lvt  l=20n  nfin=1
Nnd_nb3  stack_n3 sign_b  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_nc3  off_n3   trim3    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_nd3  off_n3   sign_b  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_nn3 gate_n3  off_n3   vss    vss  nmos_lvt  l=20n  nfin=16
Ndrv_np3 gate_n3  off_n3   vcm    vdd  pmos_lvt  l=20n  nfin=16
Nnd_pa3  off_p3   trim3    stack_p3 vss nmos_lvt  l=20n  nfin=1
Nnd_pb3  stack_p3 trim6  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_pc3  off_p3   trim3    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_pd3  off_p3   trim6  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_pn3 gate_p3  off_p3   vss    vss  nmos_lvt  l=20n  nfin=16
Ndrv_pp3 gate_p3  off_p3   vcm    vdd  pmos_lvt  l=20n  nfin=16
Nnd_na4  off_n4   trim4    stack_n4 vss nmos_lvt  l=20n  nfin=1
Nnd_nb4  stack_n4 sign_b  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_nc4  off_n4   trim4    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_nd4  off_n4   sign_b  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_nn4 gate_n4  off_n4   vss    vss  nmos_lvt  l=20n  nfin=32
Ndrv_np4 gate_n4  off_n4   vcm    vdd  pmos_lvt  l=20n  nfin=32
Nnd_pa4  off_p4   trim4    stack_p4 vss nmos_lvt  l=20n  nfin=1
Nnd_pb4  stack_p4 trim6  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_pc4  off_p4   trim4    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_pd4  off_p4   trim6  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_pn4 gate_p4  off_p4   vss    vss  nmos_lvt  l=20n  nfin=32
Ndrv_pp4 gate_p4  off_p4   vcm    vdd  pmos_lvt  l=20n  nfin=32
Nnd_na5  off_n5   trim5    stack_n5 vss nmos_lvt  l=20n  nfin=1
Nnd_nb5  stack_n5 sign_b  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_nc5  off_n5   trim5    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_nd5  off_n5   sign_b  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_nn5 gate_n5  off_n5   vss    vss  nmos_lvt  l=20n  nfin=64
Ndrv_np5 gate_n5  off_n5   vcm    vdd  pmos_lvt  l=20n  nfin=64
Nnd_pa5  off_p5   trim5    stack_p5 vss nmos_lvt  l=20n  nfin=1
Nnd_pb5  stack_p5 trim6  vss    vss  nmos_lvt  l=20n  nfin=1
Nnd_pc5  off_p5   trim5    vdd    vdd  pmos_lvt  l=20n  nfin=1
Nnd_pd5  off_p5   trim6  vdd    vdd  pmos_lvt  l=20n  nfin=1
Ndrv_pn5 gate_p5  off_p5   vss    vss  nmos_lvt  l=20n  nfin=64
Ndrv_pp5 gate_p5  off_p5   vcm    vdd  pmos_lvt  l=20n  nfin=64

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
