* ==============================================================================
* tx_mux4.sp                 Quarter-rate 4:1 serialiser, CMOS
* ==============================================================================

.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss

* ------------------------------------------------------------------------------
* Local clock buffers
* ------------------------------------------------------------------------------

Nck0_n          ck0_n        ck0          vss          vss  nmos_lvt  l=20n  nfin=2   $ light load on the bench inverter
Nck0_p          ck0_n        ck0          vdd          vdd  pmos_lvt  l=20n  nfin=2
Nselect0_n      select0      ck0_n        vss          vss  nmos_lvt  l=20n  nfin=4   $ sharp edges: they set the bit borders
Nselect0_p      select0      ck0_n        vdd          vdd  pmos_lvt  l=20n  nfin=4

Nck90_n         ck90_n       ck90         vss          vss  nmos_lvt  l=20n  nfin=2
Nck90_p         ck90_n       ck90         vdd          vdd  pmos_lvt  l=20n  nfin=2
Nselect90_n     select90     ck90_n       vss          vss  nmos_lvt  l=20n  nfin=4
Nselect90_p     select90     ck90_n       vdd          vdd  pmos_lvt  l=20n  nfin=4

Nck180_n        ck180_n      ck180        vss          vss  nmos_lvt  l=20n  nfin=2
Nck180_p        ck180_n      ck180        vdd          vdd  pmos_lvt  l=20n  nfin=2
Nselect180_n    select180    ck180_n      vss          vss  nmos_lvt  l=20n  nfin=4
Nselect180_p    select180    ck180_n      vdd          vdd  pmos_lvt  l=20n  nfin=4

Nck270_n        ck270_n      ck270        vss          vss  nmos_lvt  l=20n  nfin=2
Nck270_p        ck270_n      ck270        vdd          vdd  pmos_lvt  l=20n  nfin=2
Nselect270_n    select270    ck270_n      vss          vss  nmos_lvt  l=20n  nfin=4
Nselect270_p    select270    ck270_n      vdd          vdd  pmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
* Slot windows
* ------------------------------------------------------------------------------

* Window i is high while ck[i] is high and ck[i+1] low. Both polarities come
* from one gate level, NAND of the two high phases and NOR of their
* complements, so the pass gates open and close with aligned edges.

* window 0, 0 to 125 ps
Nwindow0_a      window0_n    select0      window0_x    vss  nmos_lvt  l=20n  nfin=2   $ opening phase next to the output
Nwindow0_b      window0_x    select270    vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow0_c      window0_n    select0      vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow0_d      window0_n    select270    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow0_e      window0      select180    window0_y    vdd  pmos_lvt  l=20n  nfin=2
Nwindow0_f      window0_y    select90     vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow0_g      window0      select180    vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow0_h      window0      select90     vss          vss  nmos_lvt  l=20n  nfin=2

* window 1, 125 to 250 ps
Nwindow1_a      window1_n    select90     window1_x    vss  nmos_lvt  l=20n  nfin=2
Nwindow1_b      window1_x    select0      vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow1_c      window1_n    select90     vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow1_d      window1_n    select0      vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow1_e      window1      select270    window1_y    vdd  pmos_lvt  l=20n  nfin=2
Nwindow1_f      window1_y    select180    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow1_g      window1      select270    vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow1_h      window1      select180    vss          vss  nmos_lvt  l=20n  nfin=2

* window 2, 250 to 375 ps
Nwindow2_a      window2_n    select180    window2_x    vss  nmos_lvt  l=20n  nfin=2
Nwindow2_b      window2_x    select90     vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow2_c      window2_n    select180    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow2_d      window2_n    select90     vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow2_e      window2      select0      window2_y    vdd  pmos_lvt  l=20n  nfin=2
Nwindow2_f      window2_y    select270    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow2_g      window2      select0      vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow2_h      window2      select270    vss          vss  nmos_lvt  l=20n  nfin=2

* window 3, 375 to 500 ps
Nwindow3_a      window3_n    select270    window3_x    vss  nmos_lvt  l=20n  nfin=2
Nwindow3_b      window3_x    select180    vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow3_c      window3_n    select270    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow3_d      window3_n    select180    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow3_e      window3      select90     window3_y    vdd  pmos_lvt  l=20n  nfin=2
Nwindow3_f      window3_y    select0      vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow3_g      window3      select90     vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow3_h      window3      select0      vss          vss  nmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
* Retiming latches
* ------------------------------------------------------------------------------

* Each latch is a transmission gate opened by one slot window, so it is
* transparent for 125 ps. The first latch of each input opens in window 1 or
* 2, between two launches on ck0. d0 then waits for slot 0 of the next cycle,
* d1 and d2 pass one more latch and d3 two more. Every latch input settles
* over 100 ps before its window closes and holds over 100 ps after, and every
* pass-gate input changes over 100 ps away from both ends of its slot.

* The storage nodes are dynamic and float for at most 375 ps. Leakage moves
* them by at most 25 mV in that time at slow_hot, and the clocks run
* whenever data is sent, so the latches have no keepers.

* d0, window 2
Nlatch0a_n      store0a      window2      d0           vss  nmos_lvt  l=20n  nfin=1
Nlatch0a_p      store0a      window2_n    d0           vdd  pmos_lvt  l=20n  nfin=1
Ndrive0b_n      drive0_n     store0a      vss          vss  nmos_lvt  l=20n  nfin=3   $ drives one pass gate
Ndrive0b_p      drive0_n     store0a      vdd          vdd  pmos_lvt  l=20n  nfin=3

* d1, windows 1 and 3
Nlatch1a_n      store1a      window1      d1           vss  nmos_lvt  l=20n  nfin=2   $ three latch fins on every window
Nlatch1a_p      store1a      window1_n    d1           vdd  pmos_lvt  l=20n  nfin=2
Nstage1a_n      stage1a      store1a      vss          vss  nmos_lvt  l=20n  nfin=1
Nstage1a_p      stage1a      store1a      vdd          vdd  pmos_lvt  l=20n  nfin=1
Nlatch1b_n      store1b      window3      stage1a      vss  nmos_lvt  l=20n  nfin=3
Nlatch1b_p      store1b      window3_n    stage1a      vdd  pmos_lvt  l=20n  nfin=3
Ndrive1_n       drive1       store1b      vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive1_p       drive1       store1b      vdd          vdd  pmos_lvt  l=20n  nfin=3

* d2, windows 2 and 0
Nlatch2a_n      store2a      window2      d2           vss  nmos_lvt  l=20n  nfin=1
Nlatch2a_p      store2a      window2_n    d2           vdd  pmos_lvt  l=20n  nfin=1
Nstage2a_n      stage2a      store2a      vss          vss  nmos_lvt  l=20n  nfin=1
Nstage2a_p      stage2a      store2a      vdd          vdd  pmos_lvt  l=20n  nfin=1
Nlatch2b_n      store2b      window0      stage2a      vss  nmos_lvt  l=20n  nfin=2
Nlatch2b_p      store2b      window0_n    stage2a      vdd  pmos_lvt  l=20n  nfin=2
Ndrive2_n       drive2       store2b      vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive2_p       drive2       store2b      vdd          vdd  pmos_lvt  l=20n  nfin=3

* d3, windows 2, 0 and 1
Nlatch3a_n      store3a      window2      d3           vss  nmos_lvt  l=20n  nfin=1
Nlatch3a_p      store3a      window2_n    d3           vdd  pmos_lvt  l=20n  nfin=1
Nstage3a_n      stage3a      store3a      vss          vss  nmos_lvt  l=20n  nfin=1
Nstage3a_p      stage3a      store3a      vdd          vdd  pmos_lvt  l=20n  nfin=1
Nlatch3b_n      store3b      window0      stage3a      vss  nmos_lvt  l=20n  nfin=1
Nlatch3b_p      store3b      window0_n    stage3a      vdd  pmos_lvt  l=20n  nfin=1
Nstage3b_n      stage3b      store3b      vss          vss  nmos_lvt  l=20n  nfin=1
Nstage3b_p      stage3b      store3b      vdd          vdd  pmos_lvt  l=20n  nfin=1
Nlatch3c_n      store3c      window1      stage3b      vss  nmos_lvt  l=20n  nfin=1
Nlatch3c_p      store3c      window1_n    stage3b      vdd  pmos_lvt  l=20n  nfin=1
Ndrive3b_n      drive3_n     store3c      vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive3b_p      drive3_n     store3c      vdd          vdd  pmos_lvt  l=20n  nfin=3

* second polarity
Ndrive0_n       drive0       drive0_n     vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive0_p       drive0       drive0_n     vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive1b_n      drive1_n     drive1       vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive1b_p      drive1_n     drive1       vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive2b_n      drive2_n     drive2       vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive2b_p      drive2_n     drive2       vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive3_n       drive3       drive3_n     vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive3_p       drive3       drive3_n     vdd          vdd  pmos_lvt  l=20n  nfin=3

* ------------------------------------------------------------------------------
* Slot select
* ------------------------------------------------------------------------------

* true pass gates
Ntrue0_n        pick_n       window0      drive0_n     vss  nmos_lvt  l=20n  nfin=3   $ pick node settles within 20 ps
Ntrue0_p        pick_n       window0_n    drive0_n     vdd  pmos_lvt  l=20n  nfin=3
Ntrue1_n        pick_n       window1      drive1_n     vss  nmos_lvt  l=20n  nfin=3
Ntrue1_p        pick_n       window1_n    drive1_n     vdd  pmos_lvt  l=20n  nfin=3
Ntrue2_n        pick_n       window2      drive2_n     vss  nmos_lvt  l=20n  nfin=3
Ntrue2_p        pick_n       window2_n    drive2_n     vdd  pmos_lvt  l=20n  nfin=3
Ntrue3_n        pick_n       window3      drive3_n     vss  nmos_lvt  l=20n  nfin=3
Ntrue3_p        pick_n       window3_n    drive3_n     vdd  pmos_lvt  l=20n  nfin=3

* complement pass gates
Ncomplement0_n  pick         window0      drive0       vss  nmos_lvt  l=20n  nfin=3
Ncomplement0_p  pick         window0_n    drive0       vdd  pmos_lvt  l=20n  nfin=3
Ncomplement1_n  pick         window1      drive1       vss  nmos_lvt  l=20n  nfin=3
Ncomplement1_p  pick         window1_n    drive1       vdd  pmos_lvt  l=20n  nfin=3
Ncomplement2_n  pick         window2      drive2       vss  nmos_lvt  l=20n  nfin=3
Ncomplement2_p  pick         window2_n    drive2       vdd  pmos_lvt  l=20n  nfin=3
Ncomplement3_n  pick         window3      drive3       vss  nmos_lvt  l=20n  nfin=3
Ncomplement3_p  pick         window3_n    drive3       vdd  pmos_lvt  l=20n  nfin=3

* outputs
Nout_n          out          pick_n       vss          vss  nmos_lvt  l=20n  nfin=4   $ drives the pre-driver input
Nout_p          out          pick_n       vdd          vdd  pmos_lvt  l=20n  nfin=4
Noutb_n         outb         pick         vss          vss  nmos_lvt  l=20n  nfin=4
Noutb_p         outb         pick         vdd          vdd  pmos_lvt  l=20n  nfin=4

.ends tx_mux4
