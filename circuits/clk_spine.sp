* ==============================================================================
* clk_spine.sp               Repeated clock spine to sixteen deskew lines
* ==============================================================================

.subckt clk_spine ck ck_b0 ck_b1 ck_b2 ck_b3 ck_b4 ck_b5 ck_b6 ck_b7 ck_b8 ck_b9 ck_b10 ck_b11 ck_b12 ck_b13 ck_b14 ck_b15 vdd vss

* branch a: bits 7 to 0, repeated every two taps
Nrep_a0_n1  rep_a0_m  ck  vss  vss  nmos_lvt  l=20n  nfin=4    $ light load on the tap
Nrep_a0_p1  rep_a0_m  ck  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrep_a0_n2  a0_drive  rep_a0_m  vss  vss  nmos_lvt  l=20n  nfin=16   $ drives 100 um of M6 and two taps
Nrep_a0_p2  a0_drive  rep_a0_m  vdd  vdd  pmos_lvt  l=20n  nfin=16
Xw_a0_1  a0_drive  ck_b7  rcwire  len=25  layer=M6
Xw_a0_2  ck_b7  ck_b6  rcwire  len=50  layer=M6

Nrep_a1_n1  rep_a1_m  ck_b6  vss  vss  nmos_lvt  l=20n  nfin=4    $ light load on the tap
Nrep_a1_p1  rep_a1_m  ck_b6  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrep_a1_n2  a1_drive  rep_a1_m  vss  vss  nmos_lvt  l=20n  nfin=16   $ drives 100 um of M6 and two taps
Nrep_a1_p2  a1_drive  rep_a1_m  vdd  vdd  pmos_lvt  l=20n  nfin=16
Xw_a1_1  a1_drive  ck_b5  rcwire  len=50  layer=M6
Xw_a1_2  ck_b5  ck_b4  rcwire  len=50  layer=M6

Nrep_a2_n1  rep_a2_m  ck_b4  vss  vss  nmos_lvt  l=20n  nfin=4    $ light load on the tap
Nrep_a2_p1  rep_a2_m  ck_b4  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrep_a2_n2  a2_drive  rep_a2_m  vss  vss  nmos_lvt  l=20n  nfin=16   $ drives 100 um of M6 and two taps
Nrep_a2_p2  a2_drive  rep_a2_m  vdd  vdd  pmos_lvt  l=20n  nfin=16
Xw_a2_1  a2_drive  ck_b3  rcwire  len=50  layer=M6
Xw_a2_2  ck_b3  ck_b2  rcwire  len=50  layer=M6

Nrep_a3_n1  rep_a3_m  ck_b2  vss  vss  nmos_lvt  l=20n  nfin=4    $ light load on the tap
Nrep_a3_p1  rep_a3_m  ck_b2  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrep_a3_n2  a3_drive  rep_a3_m  vss  vss  nmos_lvt  l=20n  nfin=16   $ drives 100 um of M6 and two taps
Nrep_a3_p2  a3_drive  rep_a3_m  vdd  vdd  pmos_lvt  l=20n  nfin=16
Xw_a3_1  a3_drive  ck_b1  rcwire  len=50  layer=M6
Xw_a3_2  ck_b1  ck_b0  rcwire  len=50  layer=M6

* branch b: bits 8 to 15, repeated every two taps
Nrep_b0_n1  rep_b0_m  ck  vss  vss  nmos_lvt  l=20n  nfin=4    $ light load on the tap
Nrep_b0_p1  rep_b0_m  ck  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrep_b0_n2  b0_drive  rep_b0_m  vss  vss  nmos_lvt  l=20n  nfin=16   $ drives 100 um of M6 and two taps
Nrep_b0_p2  b0_drive  rep_b0_m  vdd  vdd  pmos_lvt  l=20n  nfin=16
Xw_b0_1  b0_drive  ck_b8  rcwire  len=25  layer=M6
Xw_b0_2  ck_b8  ck_b9  rcwire  len=50  layer=M6

Nrep_b1_n1  rep_b1_m  ck_b9  vss  vss  nmos_lvt  l=20n  nfin=4    $ light load on the tap
Nrep_b1_p1  rep_b1_m  ck_b9  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrep_b1_n2  b1_drive  rep_b1_m  vss  vss  nmos_lvt  l=20n  nfin=16   $ drives 100 um of M6 and two taps
Nrep_b1_p2  b1_drive  rep_b1_m  vdd  vdd  pmos_lvt  l=20n  nfin=16
Xw_b1_1  b1_drive  ck_b10  rcwire  len=50  layer=M6
Xw_b1_2  ck_b10  ck_b11  rcwire  len=50  layer=M6

Nrep_b2_n1  rep_b2_m  ck_b11  vss  vss  nmos_lvt  l=20n  nfin=4    $ light load on the tap
Nrep_b2_p1  rep_b2_m  ck_b11  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrep_b2_n2  b2_drive  rep_b2_m  vss  vss  nmos_lvt  l=20n  nfin=16   $ drives 100 um of M6 and two taps
Nrep_b2_p2  b2_drive  rep_b2_m  vdd  vdd  pmos_lvt  l=20n  nfin=16
Xw_b2_1  b2_drive  ck_b12  rcwire  len=50  layer=M6
Xw_b2_2  ck_b12  ck_b13  rcwire  len=50  layer=M6

Nrep_b3_n1  rep_b3_m  ck_b13  vss  vss  nmos_lvt  l=20n  nfin=4    $ light load on the tap
Nrep_b3_p1  rep_b3_m  ck_b13  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrep_b3_n2  b3_drive  rep_b3_m  vss  vss  nmos_lvt  l=20n  nfin=16   $ drives 100 um of M6 and two taps
Nrep_b3_p2  b3_drive  rep_b3_m  vdd  vdd  pmos_lvt  l=20n  nfin=16
Xw_b3_1  b3_drive  ck_b14  rcwire  len=50  layer=M6
Xw_b3_2  ck_b14  ck_b15  rcwire  len=50  layer=M6

.ends clk_spine
