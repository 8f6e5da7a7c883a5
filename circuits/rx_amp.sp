* ==============================================================================
* rx_amp.sp                  Receiver amplifier with constant-gm bias
* ==============================================================================

.subckt rx_amp inp inn ct cal_en iref outp outn vdd vss

* calibration switches
* With cal_en high the pads are cut off and both gates sit on the line
* common mode at ct, so the slicers see the amplifier's own offset only.
Ncal_n   cal_enb  cal_en   vss    vss  nmos_lvt  l=20n  nfin=2
Ncal_p   cal_enb  cal_en   vdd    vdd  pmos_lvt  l=20n  nfin=2

Nser_pn  gp       cal_enb  inp    vss  nmos_lvt  l=20n  nfin=8    $ about 1 kohm with the pmos at 350 mV
Nser_pp  gp       cal_en   inp    vdd  pmos_lvt  l=20n  nfin=8
Nser_nn  gn       cal_enb  inn    vss  nmos_lvt  l=20n  nfin=8
Nser_np  gn       cal_en   inn    vdd  pmos_lvt  l=20n  nfin=8

Ntie_pn  gp       cal_en   ct     vss  nmos_lvt  l=20n  nfin=4    $ carries no current, only holds the gates
Ntie_pp  gp       cal_enb  ct     vdd  pmos_lvt  l=20n  nfin=4
Ntie_nn  gn       cal_en   ct     vss  nmos_lvt  l=20n  nfin=4
Ntie_np  gn       cal_enb  ct     vdd  pmos_lvt  l=20n  nfin=4

* input pair and loads
Nin_p    outn     gp       tail   vss  nmos_lvt  l=40n  nfin=96   $ 0.25 uA per fin, weak inversion
Nin_n    outp     gn       tail   vss  nmos_lvt  l=40n  nfin=96   $ long: drain moves with the corner CM
Rload_p  outp     load     {2.4k*rspread}                        $ gain 2 with gm = 12 x cell
Rload_n  outn     load     {2.4k*rspread}
Rcm      vdd      load     {1.8k*rspread}                        $ output CM near 0.55 V for the slicers

* tail and replica
* The tail runs in triode with 30 to 200 mV across it, so it is not a current
* source. A one-eighth replica of one half, with its gate on the line common
* mode, sets the tail gate until it carries 1.5 x the cell current.
Ntail    tail     bias     vss    vss  nmos_lvt  l=20n  nfin=16   $ 16 x replica tail
Nrep     bias     ct       reptail vss nmos_lvt  l=40n  nfin=12   $ one eighth of a half
Nreptail reptail  bias     vss    vss  nmos_lvt  l=20n  nfin=1
Nfeed    bias     pg       vdd    vdd  pmos_lvt  l=40n  nfin=12   $ 1.5 x cell current

* constant-gm cell
Nunit    ng       ng       vss    vss  nmos_lvt  l=40n  nfin=8    $ current density of the pair
Nwide    pg       ng       source vss  nmos_lvt  l=40n  nfin=32   $ 4 x unit
Rgm      source   vss      {21k*rspread}                         $ sets gm of the pair to 0.83 / rspread mS
Nmir_d   pg       pg       vdd    vdd  pmos_lvt  l=40n  nfin=8    $ long: the two drains differ by 0.2 V
Nmir_o   ng       pg       vdd    vdd  pmos_lvt  l=40n  nfin=8

* start-up from iref
* The cell has a second state with no current. The sink mirrors iref, and
* until the cell's own copy beats it the kick device pulls the mirror gate down.
Nref     iref     iref     vss    vss  nmos_lvt  l=20n  nfin=50   $ 2 uA per fin at 100 uA
Nsink    detect   iref     vss    vss  nmos_lvt  l=20n  nfin=1
Nsense   detect   pg       vdd    vdd  pmos_lvt  l=20n  nfin=12   $ beats the 2 uA sink at every corner
Ndet_n   kick     detect   vss    vss  nmos_lvt  l=20n  nfin=1
Ndet_p   kick     detect   vdd    vdd  pmos_lvt  l=20n  nfin=1
Nkick    pg       kick     vss    vss  nmos_lvt  l=20n  nfin=1

.ends rx_amp
