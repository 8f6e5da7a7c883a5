* ==============================================================================
* rx_amp.sp                  Receiver amplifier with constant-gm bias
* ==============================================================================

.subckt rx_amp inp inn ct cal_en iref outp outn vdd vss

* calibration switches
Ncal_n   cal_enb  cal_en   vss    vss  nmos_lvt  l=20n  nfin=2
Ncal_p   cal_enb  cal_en   vdd    vdd  pmos_lvt  l=20n  nfin=2

Nser_pn  gp       cal_enb  inp    vss  nmos_lvt  l=20n  nfin=8    $ about 1 kohm with the pmos at 350 mV
Nser_pp  gp       cal_en   inp    vdd  pmos_lvt  l=20n  nfin=8
Nser_nn  gn       cal_enb  inn    vss  nmos_lvt  l=20n  nfin=8
Nser_np  gn       cal_en   inn    vdd  pmos_lvt  l=20n  nfin=8

Ntie_pn  gp       cal_en   ct     vss  nmos_lvt  l=20n  nfin=4
Ntie_pp  gp       cal_enb  ct     vdd  pmos_lvt  l=20n  nfin=4
Ntie_nn  gn       cal_en   ct     vss  nmos_lvt  l=20n  nfin=4
Ntie_np  gn       cal_enb  ct     vdd  pmos_lvt  l=20n  nfin=4

* input pair and loads
Nin_p    outn     gp       tail   vss  nmos_lvt  l=40n  nfin=96   $ 0.25 uA per fin, weak inversion
Nin_n    outp     gn       tail   vss  nmos_lvt  l=40n  nfin=96
Rload_p  outp     load     {2.4k*rspread}
Rload_n  outn     load     {2.4k*rspread}
Rcm      vdd      load     {1.8k*rspread}                        $ lowers the output common mode only

* tail and replica
Ntail    tail     bias     vss    vss  nmos_lvt  l=20n  nfin=16   $ 16 x replica tail, triode at 80 mV
Nrep     bias     ct       reptail vss nmos_lvt  l=40n  nfin=12   $ one eighth of a half, gate at line CM
Nreptail reptail  bias     vss    vss  nmos_lvt  l=20n  nfin=1
Nfeed    bias     pg       vdd    vdd  pmos_lvt  l=40n  nfin=12   $ 1.5 x cell current

* constant-gm cell
Nunit    ng       ng       vss    vss  nmos_lvt  l=40n  nfin=8    $ same current density as the pair
Nwide    pg       ng       source vss  nmos_lvt  l=40n  nfin=32   $ 4 x unit
Rgm      source   vss      {21k*rspread}
Nmir_d   pg       pg       vdd    vdd  pmos_lvt  l=40n  nfin=8    $ long: the two drains differ by 0.2 V
Nmir_o   ng       pg       vdd    vdd  pmos_lvt  l=40n  nfin=8

* start-up from iref
Nref     iref     iref     vss    vss  nmos_lvt  l=20n  nfin=50   $ 2 uA per fin
Nsink    detect   iref     vss    vss  nmos_lvt  l=20n  nfin=1
Nsense   detect   pg       vdd    vdd  pmos_lvt  l=20n  nfin=12   $ beats the sink at every corner once running
Ndet_n   kick     detect   vss    vss  nmos_lvt  l=20n  nfin=1
Ndet_p   kick     detect   vdd    vdd  pmos_lvt  l=20n  nfin=1
Nkick    pg       kick     vss    vss  nmos_lvt  l=20n  nfin=1

.ends rx_amp
