* ==============================================================================
* tx_predriver.sp            Bridge gate drive, make-before-break
* ==============================================================================

.subckt tx_predriver in inb sp_p sp_n sn_p sn_n vdd vss

* ------------------------------------------------------------------------------
* Make-before-break logic
* ------------------------------------------------------------------------------

* Each gate follows the AND or OR of its input and a copy one gate later,
* taken from the other rail. A PMOS gate falls with the early copy and rises
* with the late one, an NMOS gate the other way round, so the bridge always
* has a path through its source and through its sink.

* late copies
Nlate_n      in_late   inb        vss       vss  nmos_lvt  l=20n  nfin=2    $ one gate delay of overlap
Nlate_p      in_late   inb        vdd       vdd  pmos_lvt  l=20n  nfin=2
Nlateb_n     inb_late  in         vss       vss  nmos_lvt  l=20n  nfin=2
Nlateb_p     inb_late  in         vdd       vdd  pmos_lvt  l=20n  nfin=2

* sp_p: nand(inb, inb_late)
Nearly_pp_a  early_pp  inb        vdd       vdd  pmos_lvt  l=20n  nfin=6    $ drives the sp final stage
Nearly_pp_b  early_pp  inb_late   vdd       vdd  pmos_lvt  l=20n  nfin=6
Nearly_pp_c  early_pp  inb_late   stack_pp  vss  nmos_lvt  l=20n  nfin=6
Nearly_pp_d  stack_pp  inb        vss       vss  nmos_lvt  l=20n  nfin=6

* sp_n: nand(in, in_late)
Nearly_pn_a  early_pn  in         vdd       vdd  pmos_lvt  l=20n  nfin=6
Nearly_pn_b  early_pn  in_late    vdd       vdd  pmos_lvt  l=20n  nfin=6
Nearly_pn_c  early_pn  in_late    stack_pn  vss  nmos_lvt  l=20n  nfin=6
Nearly_pn_d  stack_pn  in         vss       vss  nmos_lvt  l=20n  nfin=6

* sn_p: nor(inb, inb_late)
Nearly_np_a  early_np  inb        vss       vss  nmos_lvt  l=20n  nfin=4    $ drives the smaller sn final stage
Nearly_np_b  early_np  inb_late   vss       vss  nmos_lvt  l=20n  nfin=4
Nearly_np_c  early_np  inb_late   stack_np  vdd  pmos_lvt  l=20n  nfin=4
Nearly_np_d  stack_np  inb        vdd       vdd  pmos_lvt  l=20n  nfin=4

* sn_n: nor(in, in_late)
Nearly_nn_a  early_nn  in         vss       vss  nmos_lvt  l=20n  nfin=4
Nearly_nn_b  early_nn  in_late    vss       vss  nmos_lvt  l=20n  nfin=4
Nearly_nn_c  early_nn  in_late    stack_nn  vdd  pmos_lvt  l=20n  nfin=4
Nearly_nn_d  stack_nn  in         vdd       vdd  pmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------

* The turn-off side of each final stage is the weaker one. The switch that
* turns off sets the pad edge, while the turn-on side stays fast. The PMOS
* switch gates are released through a resistor, because a transistor alone
* gave pad edges from 13 ps at fast_cold to 28 ps at slow_hot, and the RC
* holds them within 20 to 35 ps at the three sign-off corners.

* PMOS switch gates
Nsp_p_n      sp_p      early_pp   vss       vss  nmos_lvt  l=20n  nfin=24   $ turn-on: fast fall into 45 fF
Nsp_p_p      sp_p_off  early_pp   vdd       vdd  pmos_lvt  l=20n  nfin=36   $ turn-off: strong, so Rsp_p_off sets the pad edge
Rsp_p_off    sp_p_off  sp_p       {1200*rspread}                            $ 24-32 ps at the pads over the corners
Nsp_n_n      sp_n      early_pn   vss       vss  nmos_lvt  l=20n  nfin=24
Nsp_n_p      sp_n_off  early_pn   vdd       vdd  pmos_lvt  l=20n  nfin=36
Rsp_n_off    sp_n_off  sp_n       {1200*rspread}

* NMOS switch gates
Nsn_p_p      sn_p      early_np   vdd       vdd  pmos_lvt  l=20n  nfin=14   $ turn-on: fast rise into 25 fF
Nsn_p_n      sn_p      early_np   vss       vss  nmos_lvt  l=20n  nfin=12   $ turn-off: faster than the PMOS side
Nsn_n_p      sn_n      early_nn   vdd       vdd  pmos_lvt  l=20n  nfin=14
Nsn_n_n      sn_n      early_nn   vss       vss  nmos_lvt  l=20n  nfin=12

.ends tx_predriver
