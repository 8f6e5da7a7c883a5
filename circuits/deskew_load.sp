* ==============================================================================
* deskew_load.sp             Input stage copy of rx_deskew
* ==============================================================================

.subckt deskew_load ck_in vdd vss

* input stage
Np1      xb         ck_in      vdd        vdd  pmos_lvt  l=20n  nfin=2
Nn1      xb         ck_in      vss        vss  nmos_lvt  l=20n  nfin=2

* what xb drives in rx_deskew: four gate fins of the latch and its inverter
Cxb      xb         vss        {0.15f*cspread}                        $ matches the xb edges within 0.1 ps at tt

.ends deskew_load
