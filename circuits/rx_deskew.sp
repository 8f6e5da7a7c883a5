* ==============================================================================
* rx_deskew.sp               Deskew line of one bit, coarse taps and fine steps
* ==============================================================================

.subckt rx_deskew_mux in0 in1 sel selb out vdd vss
Np1   a0    in0   vdd   vdd   pmos_lvt  l=20n  nfin=1
Np2   a0    selb  vdd   vdd   pmos_lvt  l=20n  nfin=1
Nn1   a0    in0   s0    vss   nmos_lvt  l=20n  nfin=2
Nn2   s0    selb  vss   vss   nmos_lvt  l=20n  nfin=2
Np3   a1    in1   vdd   vdd   pmos_lvt  l=20n  nfin=1
Np4   a1    sel   vdd   vdd   pmos_lvt  l=20n  nfin=1
Nn3   a1    in1   s1    vss   nmos_lvt  l=20n  nfin=2
Nn4   s1    sel   vss   vss   nmos_lvt  l=20n  nfin=2
Np5   out   a0    vdd   vdd   pmos_lvt  l=20n  nfin=1
Np6   out   a1    vdd   vdd   pmos_lvt  l=20n  nfin=1
Nn5   out   a0    s2    vss   nmos_lvt  l=20n  nfin=1
Nn6   s2    a1    vss   vss   nmos_lvt  l=20n  nfin=1
Nn7   out   a1    s3    vss   nmos_lvt  l=20n  nfin=1
Nn8   s3    a0    vss   vss   nmos_lvt  l=20n  nfin=1
Ca0   a0    vss   {0.4f*cspread}
Ca1   a1    vss   {0.4f*cspread}
.ends rx_deskew_mux

.subckt rx_deskew_fine_low node on off vdd vss
Nn1   node  on    cap   vss   nmos_lvt  l=20n  nfin=2
Np1   node  off   cap   vdd   pmos_lvt  l=20n  nfin=2
Nn2   cap   off   vss   vss   nmos_lvt  l=20n  nfin=1
C1    cap   vss   {0.08f*cspread}
.ends rx_deskew_fine_low

.subckt rx_deskew_fine_high node on off vdd vss
Nn1   node  on    cap   vss   nmos_lvt  l=20n  nfin=2
Np1   node  off   cap   vdd   pmos_lvt  l=20n  nfin=2
Np2   cap   on    vdd   vdd   pmos_lvt  l=20n  nfin=1
C1    cap   vss   {0.08f*cspread}
.ends rx_deskew_fine_high

.subckt rx_deskew_trim_low node on off vdd vss
Nn1   node  on    cap   vss   nmos_lvt  l=20n  nfin=1
Np1   node  off   cap   vdd   pmos_lvt  l=20n  nfin=1
Nn2   cap   off   vss   vss   nmos_lvt  l=20n  nfin=1
C1    cap   vss   {0.15f*cspread}
.ends rx_deskew_trim_low

.subckt rx_deskew_trim_high node on off vdd vss
Nn1   node  on    cap   vss   nmos_lvt  l=20n  nfin=1
Np1   node  off   cap   vdd   pmos_lvt  l=20n  nfin=1
Np2   cap   on    vdd   vdd   pmos_lvt  l=20n  nfin=1
C1    cap   vss   {0.15f*cspread}
.ends rx_deskew_trim_high

.subckt rx_deskew_fine in out s0 s1 s2 vdd vss
Np1    mid    in     vdd    vdd    pmos_lvt  l=20n  nfin=7
Nn1    mid    in     vss    vss    nmos_lvt  l=20n  nfin=7
Np2    out    mid    vdd    vdd    pmos_lvt  l=20n  nfin=7
Nn2    out    mid    vss    vss    nmos_lvt  l=20n  nfin=7
Np3    s0b    s0     vdd    vdd    pmos_lvt  l=20n  nfin=1
Nn3    s0b    s0     vss    vss    nmos_lvt  l=20n  nfin=1
Np4    s1b    s1     vdd    vdd    pmos_lvt  l=20n  nfin=1
Nn4    s1b    s1     vss    vss    nmos_lvt  l=20n  nfin=1
Np5    s2b    s2     vdd    vdd    pmos_lvt  l=20n  nfin=1
Nn5    s2b    s2     vss    vss    nmos_lvt  l=20n  nfin=1
Xu1   mid   s0   s0b  vdd vss rx_deskew_fine_high
Xu2   mid   s1   s1b  vdd vss rx_deskew_fine_high
Xu3   mid   s1   s1b  vdd vss rx_deskew_fine_high
Xu4   mid   s2   s2b  vdd vss rx_deskew_fine_high
Xu5   mid   s2   s2b  vdd vss rx_deskew_fine_high
Xu6   mid   s2   s2b  vdd vss rx_deskew_fine_high
Xu7   mid   s2   s2b  vdd vss rx_deskew_fine_high
Xu8   out   s0   s0b  vdd vss rx_deskew_fine_low
Xu9   out   s1   s1b  vdd vss rx_deskew_fine_low
Xu10  out   s1   s1b  vdd vss rx_deskew_fine_low
Xu11  out   s2   s2b  vdd vss rx_deskew_fine_low
Xu12  out   s2   s2b  vdd vss rx_deskew_fine_low
Xu13  out   s2   s2b  vdd vss rx_deskew_fine_low
Xu14  out   s2   s2b  vdd vss rx_deskew_fine_low
.ends rx_deskew_fine

.subckt rx_deskew_trim in out s0 s1 s2 s3 vdd vss
Np1    a1     in     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn1    a1     in     vss    vss    nmos_lvt  l=20n  nfin=2
Np2    a2     a1     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn2    a2     a1     vss    vss    nmos_lvt  l=20n  nfin=2
Np3    a3     a2     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn3    a3     a2     vss    vss    nmos_lvt  l=20n  nfin=2
Np4    out    a3     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn4    out    a3     vss    vss    nmos_lvt  l=20n  nfin=2
Np5    s0b    s0     vdd    vdd    pmos_lvt  l=20n  nfin=1
Nn5    s0b    s0     vss    vss    nmos_lvt  l=20n  nfin=1
Np6    s1b    s1     vdd    vdd    pmos_lvt  l=20n  nfin=1
Nn6    s1b    s1     vss    vss    nmos_lvt  l=20n  nfin=1
Np7    s2b    s2     vdd    vdd    pmos_lvt  l=20n  nfin=1
Nn7    s2b    s2     vss    vss    nmos_lvt  l=20n  nfin=1
Np8    s3b    s3     vdd    vdd    pmos_lvt  l=20n  nfin=1
Nn8    s3b    s3     vss    vss    nmos_lvt  l=20n  nfin=1
Xu1   a1    s3   s3b  vdd vss rx_deskew_trim_high
Xu2   a1    s3   s3b  vdd vss rx_deskew_trim_high
Xu3   a2    s3   s3b  vdd vss rx_deskew_trim_low
Xu4   a2    s3   s3b  vdd vss rx_deskew_trim_low
Xu5   a3    s3   s3b  vdd vss rx_deskew_trim_high
Xu6   a3    s3   s3b  vdd vss rx_deskew_trim_high
Xu7   out   s3   s3b  vdd vss rx_deskew_trim_low
Xu8   out   s3   s3b  vdd vss rx_deskew_trim_low
Xu9   a1    s2   s2b  vdd vss rx_deskew_trim_high
Xu10  a2    s2   s2b  vdd vss rx_deskew_trim_low
Xu11  a3    s2   s2b  vdd vss rx_deskew_trim_high
Xu12  out   s2   s2b  vdd vss rx_deskew_trim_low
Xu13  a1    s1   s1b  vdd vss rx_deskew_trim_high
Xu14  a2    s1   s1b  vdd vss rx_deskew_trim_low
Xu15  a1    s0   s0b  vdd vss rx_deskew_trim_high
.ends rx_deskew_trim

.subckt rx_deskew ck_in en code0 code1 code2 code3 code4 code5 code6 code7 dcd0 dcd1 dcd2 dcd3 ck ckb vdd vss
Np1   xb    ck_in vdd   vdd   pmos_lvt  l=20n  nfin=2
Nn1   xb    ck_in vss   vss   nmos_lvt  l=20n  nfin=2
Np2   xbb   xb    vdd   vdd   pmos_lvt  l=20n  nfin=1
Nn2   xbb   xb    vss   vss   nmos_lvt  l=20n  nfin=1
Np3   xbd   xbb   vdd   vdd   pmos_lvt  l=20n  nfin=1
Nn3   xbd   xbb   vss   vss   nmos_lvt  l=20n  nfin=1
Nn4   latch xb    en    vss   nmos_lvt  l=20n  nfin=1
Np4   latch xbb   en    vdd   pmos_lvt  l=20n  nfin=1
Np5   enb   latch vdd   vdd   pmos_lvt  l=20n  nfin=1
Nn5   enb   latch vss   vss   nmos_lvt  l=20n  nfin=1
Np6   hp    enb   vdd   vdd   pmos_lvt  l=20n  nfin=1
Np7   latch xb    hp    vdd   pmos_lvt  l=20n  nfin=1
Nn7   latch xbb   hn    vss   nmos_lvt  l=20n  nfin=1
Nn6   hn    enb   vss   vss   nmos_lvt  l=20n  nfin=1
Np8   g1    xbd   vdd   vdd   pmos_lvt  l=20n  nfin=2
Np9   gate  enb   g1    vdd   pmos_lvt  l=20n  nfin=2
Nn8   gate  xbd   vss   vss   nmos_lvt  l=20n  nfin=1
Nn9   gate  enb   vss   vss   nmos_lvt  l=20n  nfin=1
Np0a   h0     gate   vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn0a   h0     gate   vss    vss    nmos_lvt  l=20n  nfin=2
Np0b   t0     h0     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn0b   t0     h0     vss    vss    nmos_lvt  l=20n  nfin=2
Ch0   h0     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct0   t0     vss    {0.08f*cspread}
Np1a   h1     t0     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn1a   h1     t0     vss    vss    nmos_lvt  l=20n  nfin=2
Np1b   t1     h1     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn1b   t1     h1     vss    vss    nmos_lvt  l=20n  nfin=2
Ch1    h1     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct1    t1     vss    {0.08f*cspread}
Np2a   h2     t1     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn2a   h2     t1     vss    vss    nmos_lvt  l=20n  nfin=2
Np2b   t2     h2     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn2b   t2     h2     vss    vss    nmos_lvt  l=20n  nfin=2
Ch2    h2     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct2    t2     vss    {0.08f*cspread}
Np3a   h3     t2     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn3a   h3     t2     vss    vss    nmos_lvt  l=20n  nfin=2
Np3b   t3     h3     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn3b   t3     h3     vss    vss    nmos_lvt  l=20n  nfin=2
Ch3    h3     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct3    t3     vss    {0.08f*cspread}
Np4a   h4     t3     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn4a   h4     t3     vss    vss    nmos_lvt  l=20n  nfin=2
Np4b   t4     h4     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn4b   t4     h4     vss    vss    nmos_lvt  l=20n  nfin=2
Ch4    h4     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct4    t4     vss    {0.08f*cspread}
Np5a   h5     t4     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn5a   h5     t4     vss    vss    nmos_lvt  l=20n  nfin=2
Np5b   t5     h5     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn5b   t5     h5     vss    vss    nmos_lvt  l=20n  nfin=2
Ch5    h5     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct5    t5     vss    {0.08f*cspread}
Np6a   h6     t5     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn6a   h6     t5     vss    vss    nmos_lvt  l=20n  nfin=2
Np6b   t6     h6     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn6b   t6     h6     vss    vss    nmos_lvt  l=20n  nfin=2
Ch6    h6     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct6    t6     vss    {0.08f*cspread}
Np7a   h7     t6     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn7a   h7     t6     vss    vss    nmos_lvt  l=20n  nfin=2
Np7b   t7     h7     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn7b   t7     h7     vss    vss    nmos_lvt  l=20n  nfin=2
Ch7    h7     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct7    t7     vss    {0.08f*cspread}
Np8a   h8     t7     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn8a   h8     t7     vss    vss    nmos_lvt  l=20n  nfin=2
Np8b   t8     h8     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn8b   t8     h8     vss    vss    nmos_lvt  l=20n  nfin=2
Ch8    h8     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct8    t8     vss    {0.08f*cspread}
Np9a   h9     t8     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn9a   h9     t8     vss    vss    nmos_lvt  l=20n  nfin=2
Np9b   t9     h9     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn9b   t9     h9     vss    vss    nmos_lvt  l=20n  nfin=2
Ch9    h9     vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct9    t9     vss    {0.08f*cspread}
Np10a  h10    t9     vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn10a  h10    t9     vss    vss    nmos_lvt  l=20n  nfin=2
Np10b  t10    h10    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn10b  t10    h10    vss    vss    nmos_lvt  l=20n  nfin=2
Ch10   h10    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct10   t10    vss    {0.08f*cspread}
Np11a  h11    t10    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn11a  h11    t10    vss    vss    nmos_lvt  l=20n  nfin=2
Np11b  t11    h11    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn11b  t11    h11    vss    vss    nmos_lvt  l=20n  nfin=2
Ch11   h11    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct11   t11    vss    {0.08f*cspread}
Np12a  h12    t11    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn12a  h12    t11    vss    vss    nmos_lvt  l=20n  nfin=2
Np12b  t12    h12    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn12b  t12    h12    vss    vss    nmos_lvt  l=20n  nfin=2
Ch12   h12    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct12   t12    vss    {0.08f*cspread}
Np13a  h13    t12    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn13a  h13    t12    vss    vss    nmos_lvt  l=20n  nfin=2
Np13b  t13    h13    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn13b  t13    h13    vss    vss    nmos_lvt  l=20n  nfin=2
Ch13   h13    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct13   t13    vss    {0.08f*cspread}
Np14a  h14    t13    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn14a  h14    t13    vss    vss    nmos_lvt  l=20n  nfin=2
Np14b  t14    h14    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn14b  t14    h14    vss    vss    nmos_lvt  l=20n  nfin=2
Ch14   h14    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct14   t14    vss    {0.08f*cspread}
Np15a  h15    t14    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn15a  h15    t14    vss    vss    nmos_lvt  l=20n  nfin=2
Np15b  t15    h15    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn15b  t15    h15    vss    vss    nmos_lvt  l=20n  nfin=2
Ch15   h15    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct15   t15    vss    {0.08f*cspread}
Np16a  h16    t15    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn16a  h16    t15    vss    vss    nmos_lvt  l=20n  nfin=2
Np16b  t16    h16    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn16b  t16    h16    vss    vss    nmos_lvt  l=20n  nfin=2
Ch16   h16    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct16   t16    vss    {0.08f*cspread}
Np17a  h17    t16    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn17a  h17    t16    vss    vss    nmos_lvt  l=20n  nfin=2
Np17b  t17    h17    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn17b  t17    h17    vss    vss    nmos_lvt  l=20n  nfin=2
Ch17   h17    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct17   t17    vss    {0.08f*cspread}
Np18a  h18    t17    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn18a  h18    t17    vss    vss    nmos_lvt  l=20n  nfin=2
Np18b  t18    h18    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn18b  t18    h18    vss    vss    nmos_lvt  l=20n  nfin=2
Ch18   h18    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct18   t18    vss    {0.08f*cspread}
Np19a  h19    t18    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn19a  h19    t18    vss    vss    nmos_lvt  l=20n  nfin=2
Np19b  t19    h19    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn19b  t19    h19    vss    vss    nmos_lvt  l=20n  nfin=2
Ch19   h19    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct19   t19    vss    {0.08f*cspread}
Np20a  h20    t19    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn20a  h20    t19    vss    vss    nmos_lvt  l=20n  nfin=2
Np20b  t20    h20    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn20b  t20    h20    vss    vss    nmos_lvt  l=20n  nfin=2
Ch20   h20    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct20   t20    vss    {0.08f*cspread}
Np21a  h21    t20    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn21a  h21    t20    vss    vss    nmos_lvt  l=20n  nfin=2
Np21b  t21    h21    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn21b  t21    h21    vss    vss    nmos_lvt  l=20n  nfin=2
Ch21   h21    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct21   t21    vss    {0.08f*cspread}
Np22a  h22    t21    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn22a  h22    t21    vss    vss    nmos_lvt  l=20n  nfin=2
Np22b  t22    h22    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn22b  t22    h22    vss    vss    nmos_lvt  l=20n  nfin=2
Ch22   h22    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct22   t22    vss    {0.08f*cspread}
Np23a  h23    t22    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn23a  h23    t22    vss    vss    nmos_lvt  l=20n  nfin=2
Np23b  t23    h23    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn23b  t23    h23    vss    vss    nmos_lvt  l=20n  nfin=2
Ch23   h23    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct23   t23    vss    {0.08f*cspread}
Np24a  h24    t23    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn24a  h24    t23    vss    vss    nmos_lvt  l=20n  nfin=2
Np24b  t24    h24    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn24b  t24    h24    vss    vss    nmos_lvt  l=20n  nfin=2
Ch24   h24    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct24   t24    vss    {0.08f*cspread}
Np25a  h25    t24    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn25a  h25    t24    vss    vss    nmos_lvt  l=20n  nfin=2
Np25b  t25    h25    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn25b  t25    h25    vss    vss    nmos_lvt  l=20n  nfin=2
Ch25   h25    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct25   t25    vss    {0.08f*cspread}
Np26a  h26    t25    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn26a  h26    t25    vss    vss    nmos_lvt  l=20n  nfin=2
Np26b  t26    h26    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn26b  t26    h26    vss    vss    nmos_lvt  l=20n  nfin=2
Ch26   h26    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct26   t26    vss    {0.08f*cspread}
Np27a  h27    t26    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn27a  h27    t26    vss    vss    nmos_lvt  l=20n  nfin=2
Np27b  t27    h27    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn27b  t27    h27    vss    vss    nmos_lvt  l=20n  nfin=2
Ch27   h27    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct27   t27    vss    {0.08f*cspread}
Np28a  h28    t27    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn28a  h28    t27    vss    vss    nmos_lvt  l=20n  nfin=2
Np28b  t28    h28    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn28b  t28    h28    vss    vss    nmos_lvt  l=20n  nfin=2
Ch28   h28    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct28   t28    vss    {0.08f*cspread}
Np29a  h29    t28    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn29a  h29    t28    vss    vss    nmos_lvt  l=20n  nfin=2
Np29b  t29    h29    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn29b  t29    h29    vss    vss    nmos_lvt  l=20n  nfin=2
Ch29   h29    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct29   t29    vss    {0.08f*cspread}
Np30a  h30    t29    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn30a  h30    t29    vss    vss    nmos_lvt  l=20n  nfin=2
Np30b  t30    h30    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn30b  t30    h30    vss    vss    nmos_lvt  l=20n  nfin=2
Ch30   h30    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct30   t30    vss    {0.08f*cspread}
Np31a  h31    t30    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn31a  h31    t30    vss    vss    nmos_lvt  l=20n  nfin=2
Np31b  t31    h31    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nn31b  t31    h31    vss    vss    nmos_lvt  l=20n  nfin=2
Ch31   h31    vss    {(0.10f+0.15f*wire_scale+0.08f)*cspread}
Ct31   t31    vss    {0.08f*cspread}
Npend  tend   t31    vdd    vdd    pmos_lvt  l=20n  nfin=2
Nnend  tend   t31    vss    vss    nmos_lvt  l=20n  nfin=2
Nps3   sb3    code3  vdd    vdd    pmos_lvt  l=20n  nfin=1
Nns3   sb3    code3  vss    vss    nmos_lvt  l=20n  nfin=1
Nps4   sb4    code4  vdd    vdd    pmos_lvt  l=20n  nfin=1
Nns4   sb4    code4  vss    vss    nmos_lvt  l=20n  nfin=1
Nps5   sb5    code5  vdd    vdd    pmos_lvt  l=20n  nfin=1
Nns5   sb5    code5  vss    vss    nmos_lvt  l=20n  nfin=1
Nps6   sb6    code6  vdd    vdd    pmos_lvt  l=20n  nfin=1
Nns6   sb6    code6  vss    vss    nmos_lvt  l=20n  nfin=1
Nps7   sb7    code7  vdd    vdd    pmos_lvt  l=20n  nfin=1
Nns7   sb7    code7  vss    vss    nmos_lvt  l=20n  nfin=1
Xm1_0  t0     t1     code3 sb3 m1_0   vdd vss rx_deskew_mux
Xm1_1  t2     t3     code3 sb3 m1_1   vdd vss rx_deskew_mux
Xm1_2  t4     t5     code3 sb3 m1_2   vdd vss rx_deskew_mux
Xm1_3  t6     t7     code3 sb3 m1_3   vdd vss rx_deskew_mux
Xm1_4  t8     t9     code3 sb3 m1_4   vdd vss rx_deskew_mux
Xm1_5  t10    t11    code3 sb3 m1_5   vdd vss rx_deskew_mux
Xm1_6  t12    t13    code3 sb3 m1_6   vdd vss rx_deskew_mux
Xm1_7  t14    t15    code3 sb3 m1_7   vdd vss rx_deskew_mux
Xm1_8  t16    t17    code3 sb3 m1_8   vdd vss rx_deskew_mux
Xm1_9  t18    t19    code3 sb3 m1_9   vdd vss rx_deskew_mux
Xm1_10 t20    t21    code3 sb3 m1_10  vdd vss rx_deskew_mux
Xm1_11 t22    t23    code3 sb3 m1_11  vdd vss rx_deskew_mux
Xm1_12 t24    t25    code3 sb3 m1_12  vdd vss rx_deskew_mux
Xm1_13 t26    t27    code3 sb3 m1_13  vdd vss rx_deskew_mux
Xm1_14 t28    t29    code3 sb3 m1_14  vdd vss rx_deskew_mux
Xm1_15 t30    t31    code3 sb3 m1_15  vdd vss rx_deskew_mux
Xm2_0  m1_0   m1_1   code4 sb4 m2_0   vdd vss rx_deskew_mux
Xm2_1  m1_2   m1_3   code4 sb4 m2_1   vdd vss rx_deskew_mux
Xm2_2  m1_4   m1_5   code4 sb4 m2_2   vdd vss rx_deskew_mux
Xm2_3  m1_6   m1_7   code4 sb4 m2_3   vdd vss rx_deskew_mux
Xm2_4  m1_8   m1_9   code4 sb4 m2_4   vdd vss rx_deskew_mux
Xm2_5  m1_10  m1_11  code4 sb4 m2_5   vdd vss rx_deskew_mux
Xm2_6  m1_12  m1_13  code4 sb4 m2_6   vdd vss rx_deskew_mux
Xm2_7  m1_14  m1_15  code4 sb4 m2_7   vdd vss rx_deskew_mux
Xm3_0  m2_0   m2_1   code5 sb5 m3_0   vdd vss rx_deskew_mux
Xm3_1  m2_2   m2_3   code5 sb5 m3_1   vdd vss rx_deskew_mux
Xm3_2  m2_4   m2_5   code5 sb5 m3_2   vdd vss rx_deskew_mux
Xm3_3  m2_6   m2_7   code5 sb5 m3_3   vdd vss rx_deskew_mux
Xm4_0  m3_0   m3_1   code6 sb6 m4_0   vdd vss rx_deskew_mux
Xm4_1  m3_2   m3_3   code6 sb6 m4_1   vdd vss rx_deskew_mux
Xm5_0  m4_0   m4_1   code7 sb7 sel    vdd vss rx_deskew_mux
Npsx   selx   sel    vdd    vdd    pmos_lvt  l=20n  nfin=1
Nnsx   selx   sel    vss    vss    nmos_lvt  l=20n  nfin=1
Npsd   seld   selx   vdd    vdd    pmos_lvt  l=20n  nfin=3
Nnsd   seld   selx   vss    vss    nmos_lvt  l=20n  nfin=3
Xfine seld  fine  code0 code1 code2 vdd vss rx_deskew_fine
Xtrim_ck fine  trck  vss vdd vss vdd  vdd vss rx_deskew_trim
Xtrim_ckb fine trckb dcd0 dcd1 dcd2 dcd3 vdd vss rx_deskew_trim
Npc0   ck1    trck   vdd    vdd    pmos_lvt  l=20n  nfin=2
Nnc0   ck1    trck   vss    vss    nmos_lvt  l=20n  nfin=2
Npc1   ck     ck1    vdd    vdd    pmos_lvt  l=20n  nfin=6
Nnc1   ck     ck1    vss    vss    nmos_lvt  l=20n  nfin=6
Npb0   ckb1   trckb  vdd    vdd    pmos_lvt  l=20n  nfin=1
Nnb0   ckb1   trckb  vss    vss    nmos_lvt  l=20n  nfin=1
Npb1   ckb2   ckb1   vdd    vdd    pmos_lvt  l=20n  nfin=2
Nnb1   ckb2   ckb1   vss    vss    nmos_lvt  l=20n  nfin=2
Npb2   ckb    ckb2   vdd    vdd    pmos_lvt  l=20n  nfin=4
Nnb2   ckb    ckb2   vss    vss    nmos_lvt  l=20n  nfin=4
.ends rx_deskew
