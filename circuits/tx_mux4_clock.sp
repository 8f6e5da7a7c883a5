* ==============================================================================
* tx_mux4_clock.sp           Clock-lane serialiser with data-lane timing
* ==============================================================================

.subckt tx_mux4_clock d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss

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
* Fixed levels and latch loads
* ------------------------------------------------------------------------------

* The clock lane sends 1010 and leaves d unused. Its pass gates take fixed
* levels through on devices as strong as a data driver, and each window
* carries the gate load of the data mux's latches, so the forwarded clock keeps
* the timing of a data bit.

* fixed levels
Nhigh_n         high_n       vss          vdd          vdd  pmos_lvt  l=20n  nfin=3   $ pull-up of a data driver
Nlow_n          low_n        vdd          vss          vss  nmos_lvt  l=20n  nfin=3   $ pull-down of a data driver
Nhigh           high         vss          vdd          vdd  pmos_lvt  l=20n  nfin=3
Nlow            low          vdd          vss          vss  nmos_lvt  l=20n  nfin=3

* latch gate loads
Nload0_n        vss          window0      vss          vss  nmos_lvt  l=20n  nfin=3
Nload0_p        vdd          window0_n    vdd          vdd  pmos_lvt  l=20n  nfin=3
Nload1_n        vss          window1      vss          vss  nmos_lvt  l=20n  nfin=3
Nload1_p        vdd          window1_n    vdd          vdd  pmos_lvt  l=20n  nfin=3
Nload2_n        vss          window2      vss          vss  nmos_lvt  l=20n  nfin=3
Nload2_p        vdd          window2_n    vdd          vdd  pmos_lvt  l=20n  nfin=3
Nload3_n        vss          window3      vss          vss  nmos_lvt  l=20n  nfin=3
Nload3_p        vdd          window3_n    vdd          vdd  pmos_lvt  l=20n  nfin=3

* ------------------------------------------------------------------------------
* Slot select
* ------------------------------------------------------------------------------

* true pass gates
Ntrue0_n        pick_n       window0      low_n        vss  nmos_lvt  l=20n  nfin=3   $ pick node settles within 20 ps
Ntrue0_p        pick_n       window0_n    low_n        vdd  pmos_lvt  l=20n  nfin=3
Ntrue1_n        pick_n       window1      high_n       vss  nmos_lvt  l=20n  nfin=3
Ntrue1_p        pick_n       window1_n    high_n       vdd  pmos_lvt  l=20n  nfin=3
Ntrue2_n        pick_n       window2      low_n        vss  nmos_lvt  l=20n  nfin=3
Ntrue2_p        pick_n       window2_n    low_n        vdd  pmos_lvt  l=20n  nfin=3
Ntrue3_n        pick_n       window3      high_n       vss  nmos_lvt  l=20n  nfin=3
Ntrue3_p        pick_n       window3_n    high_n       vdd  pmos_lvt  l=20n  nfin=3

* complement pass gates
Ncomplement0_n  pick         window0      high         vss  nmos_lvt  l=20n  nfin=3
Ncomplement0_p  pick         window0_n    high         vdd  pmos_lvt  l=20n  nfin=3
Ncomplement1_n  pick         window1      low          vss  nmos_lvt  l=20n  nfin=3
Ncomplement1_p  pick         window1_n    low          vdd  pmos_lvt  l=20n  nfin=3
Ncomplement2_n  pick         window2      high         vss  nmos_lvt  l=20n  nfin=3
Ncomplement2_p  pick         window2_n    high         vdd  pmos_lvt  l=20n  nfin=3
Ncomplement3_n  pick         window3      low          vss  nmos_lvt  l=20n  nfin=3
Ncomplement3_p  pick         window3_n    low          vdd  pmos_lvt  l=20n  nfin=3

* outputs
Nout_n          out          pick_n       vss          vss  nmos_lvt  l=20n  nfin=4   $ drives the pre-driver input
Nout_p          out          pick_n       vdd          vdd  pmos_lvt  l=20n  nfin=4
Noutb_n         outb         pick         vss          vss  nmos_lvt  l=20n  nfin=4
Noutb_p         outb         pick         vdd          vdd  pmos_lvt  l=20n  nfin=4

.ends tx_mux4_clock
