* ==============================================================================
* deskew_load.sp             Input stage copy of rx_deskew
* ==============================================================================

.subckt deskew_load ck_in vdd vss

* input stage
Np1    xb       ck_in    vdd      vdd  pmos_lvt  l=20n  nfin=2      $ as rx_deskew
Nn1    xb       ck_in    vss      vss  nmos_lvt  l=20n  nfin=2
Np2    xbb      xb       vdd      vdd  pmos_lvt  l=20n  nfin=1
Nn2    xbb      xb       vss      vss  nmos_lvt  l=20n  nfin=1
Np3    xbd      xbb      vdd      vdd  pmos_lvt  l=20n  nfin=1
Nn3    xbd      xbb      vss      vss  nmos_lvt  l=20n  nfin=1

* latch and gate inputs, biased as with en high
Nn4    vdd      xb       vdd      vss  nmos_lvt  l=20n  nfin=1
Np4    vdd      xbb      vdd      vdd  pmos_lvt  l=20n  nfin=1
Np7    vdd      xb       vdd      vdd  pmos_lvt  l=20n  nfin=1
Nn7    vdd      xbb      vdd      vss  nmos_lvt  l=20n  nfin=1
Np8    vdd      xbd      vdd      vdd  pmos_lvt  l=20n  nfin=2
Nn8    vss      xbd      vss      vss  nmos_lvt  l=20n  nfin=1

.ends deskew_load
