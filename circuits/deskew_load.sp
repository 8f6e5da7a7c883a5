* ==============================================================================
* deskew_load.sp             Input stage copy of a deskew line
* ==============================================================================

.subckt deskew_load ck_in vdd vss

* same input inverter as rx_deskew
Nload_p   ck_b   ck_in  vdd  vdd  pmos_lvt  l=20n  nfin=2
Nload_n   ck_b   ck_in  vss  vss  nmos_lvt  l=20n  nfin=2

* the line's next gate
Nnext_p   next   ck_b   vdd  vdd  pmos_lvt  l=20n  nfin=2
Nnext_n   next   ck_b   vss  vss  nmos_lvt  l=20n  nfin=2

.ends deskew_load
