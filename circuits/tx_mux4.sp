* ==============================================================================
* tx_mux4.sp                 Quarter-rate 4:1 serialiser, CMOS
* ==============================================================================

.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss

* ------------------------------------------------------------------------------
* Local clock buffers
* ------------------------------------------------------------------------------

* phase 0 buffers
Nck0_n          ck0_n        ck0         vss          vss  nmos_lvt  l=20n  nfin=2   $ light load on the bench inverter
Nck0_p          ck0_n        ck0         vdd          vdd  pmos_lvt  l=20n  nfin=2
Nselect0_n      select0      ck0_n       vss          vss  nmos_lvt  l=20n  nfin=4   $ sharp edges: they set the bit borders
Nselect0_p      select0      ck0_n       vdd          vdd  pmos_lvt  l=20n  nfin=4
Nretime0_n      retime0      ck0_n       vss          vss  nmos_lvt  l=20n  nfin=3   $ same in every phase, so ck_n loads match
Nretime0_p      retime0      ck0_n       vdd          vdd  pmos_lvt  l=20n  nfin=3

* phase 90 buffers
Nck90_n         ck90_n       ck90        vss          vss  nmos_lvt  l=20n  nfin=2
Nck90_p         ck90_n       ck90        vdd          vdd  pmos_lvt  l=20n  nfin=2
Nselect90_n     select90     ck90_n      vss          vss  nmos_lvt  l=20n  nfin=4
Nselect90_p     select90     ck90_n      vdd          vdd  pmos_lvt  l=20n  nfin=4
Nretime90_n     retime90     ck90_n      vss          vss  nmos_lvt  l=20n  nfin=3
Nretime90_p     retime90     ck90_n      vdd          vdd  pmos_lvt  l=20n  nfin=3

* phase 180 buffers
Nck180_n        ck180_n      ck180       vss          vss  nmos_lvt  l=20n  nfin=2
Nck180_p        ck180_n      ck180       vdd          vdd  pmos_lvt  l=20n  nfin=2
Nselect180_n    select180    ck180_n     vss          vss  nmos_lvt  l=20n  nfin=4
Nselect180_p    select180    ck180_n     vdd          vdd  pmos_lvt  l=20n  nfin=4
Nretime180_n    retime180    ck180_n     vss          vss  nmos_lvt  l=20n  nfin=3
Nretime180_p    retime180    ck180_n     vdd          vdd  pmos_lvt  l=20n  nfin=3

* phase 270 buffers
Nck270_n        ck270_n      ck270       vss          vss  nmos_lvt  l=20n  nfin=2
Nck270_p        ck270_n      ck270       vdd          vdd  pmos_lvt  l=20n  nfin=2
Nselect270_n    select270    ck270_n     vss          vss  nmos_lvt  l=20n  nfin=4
Nselect270_p    select270    ck270_n     vdd          vdd  pmos_lvt  l=20n  nfin=4
Nretime270_n    retime270    ck270_n     vss          vss  nmos_lvt  l=20n  nfin=3
Nretime270_p    retime270    ck270_n     vdd          vdd  pmos_lvt  l=20n  nfin=3

* ------------------------------------------------------------------------------
* Capture on ck180 and stagger
* ------------------------------------------------------------------------------

* Every input is taken by a flip-flop on ck180, because d0 arrives from the
* launch flop well inside its own slot. d1 to d3 then pass latches opened by
* ck270, ck0 and ck90 in turn, so each select input settles over 200 ps
* before its slot opens and holds for over 140 ps after it closes.

* d0 capture on ck180
Nmaster0_a      master0_pu   d0          vdd          vdd  pmos_lvt  l=20n  nfin=1   $ minimum: over 125 ps of slack
Nmaster0_b      master0_n    retime180   master0_pu   vdd  pmos_lvt  l=20n  nfin=1
Nmaster0_c      master0_n    retime0     master0_pd   vss  nmos_lvt  l=20n  nfin=1
Nmaster0_d      master0_pd   d0          vss          vss  nmos_lvt  l=20n  nfin=1
Nmaster0_e      master0      master0_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster0_f      master0      master0_n   vss          vss  nmos_lvt  l=20n  nfin=1
Nmaster0_g      master0_ku   master0     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster0_h      master0_n    retime0     master0_ku   vdd  pmos_lvt  l=20n  nfin=1
Nmaster0_i      master0_n    retime180   master0_kd   vss  nmos_lvt  l=20n  nfin=1
Nmaster0_j      master0_kd   master0     vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture0_a     capture0_pu  master0     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture0_b     capture0_n   retime0     capture0_pu  vdd  pmos_lvt  l=20n  nfin=1
Ncapture0_c     capture0_n   retime180   capture0_pd  vss  nmos_lvt  l=20n  nfin=1
Ncapture0_d     capture0_pd  master0     vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture0_e     capture0     capture0_n  vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture0_f     capture0     capture0_n  vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture0_g     capture0_ku  capture0    vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture0_h     capture0_n   retime180   capture0_ku  vdd  pmos_lvt  l=20n  nfin=1
Ncapture0_i     capture0_n   retime0     capture0_kd  vss  nmos_lvt  l=20n  nfin=1
Ncapture0_j     capture0_kd  capture0    vss          vss  nmos_lvt  l=20n  nfin=1

* d1 capture on ck180
Nmaster1_a      master1_pu   d1          vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster1_b      master1_n    retime180   master1_pu   vdd  pmos_lvt  l=20n  nfin=1
Nmaster1_c      master1_n    retime0     master1_pd   vss  nmos_lvt  l=20n  nfin=1
Nmaster1_d      master1_pd   d1          vss          vss  nmos_lvt  l=20n  nfin=1
Nmaster1_e      master1      master1_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster1_f      master1      master1_n   vss          vss  nmos_lvt  l=20n  nfin=1
Nmaster1_g      master1_ku   master1     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster1_h      master1_n    retime0     master1_ku   vdd  pmos_lvt  l=20n  nfin=1
Nmaster1_i      master1_n    retime180   master1_kd   vss  nmos_lvt  l=20n  nfin=1
Nmaster1_j      master1_kd   master1     vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture1_a     capture1_pu  master1     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture1_b     capture1_n   retime0     capture1_pu  vdd  pmos_lvt  l=20n  nfin=1
Ncapture1_c     capture1_n   retime180   capture1_pd  vss  nmos_lvt  l=20n  nfin=1
Ncapture1_d     capture1_pd  master1     vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture1_e     capture1     capture1_n  vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture1_f     capture1     capture1_n  vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture1_g     capture1_ku  capture1    vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture1_h     capture1_n   retime180   capture1_ku  vdd  pmos_lvt  l=20n  nfin=1
Ncapture1_i     capture1_n   retime0     capture1_kd  vss  nmos_lvt  l=20n  nfin=1
Ncapture1_j     capture1_kd  capture1    vss          vss  nmos_lvt  l=20n  nfin=1

* d2 capture on ck180
Nmaster2_a      master2_pu   d2          vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster2_b      master2_n    retime180   master2_pu   vdd  pmos_lvt  l=20n  nfin=1
Nmaster2_c      master2_n    retime0     master2_pd   vss  nmos_lvt  l=20n  nfin=1
Nmaster2_d      master2_pd   d2          vss          vss  nmos_lvt  l=20n  nfin=1
Nmaster2_e      master2      master2_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster2_f      master2      master2_n   vss          vss  nmos_lvt  l=20n  nfin=1
Nmaster2_g      master2_ku   master2     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster2_h      master2_n    retime0     master2_ku   vdd  pmos_lvt  l=20n  nfin=1
Nmaster2_i      master2_n    retime180   master2_kd   vss  nmos_lvt  l=20n  nfin=1
Nmaster2_j      master2_kd   master2     vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture2_a     capture2_pu  master2     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture2_b     capture2_n   retime0     capture2_pu  vdd  pmos_lvt  l=20n  nfin=1
Ncapture2_c     capture2_n   retime180   capture2_pd  vss  nmos_lvt  l=20n  nfin=1
Ncapture2_d     capture2_pd  master2     vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture2_e     capture2     capture2_n  vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture2_f     capture2     capture2_n  vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture2_g     capture2_ku  capture2    vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture2_h     capture2_n   retime180   capture2_ku  vdd  pmos_lvt  l=20n  nfin=1
Ncapture2_i     capture2_n   retime0     capture2_kd  vss  nmos_lvt  l=20n  nfin=1
Ncapture2_j     capture2_kd  capture2    vss          vss  nmos_lvt  l=20n  nfin=1

* d3 capture on ck180
Nmaster3_a      master3_pu   d3          vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster3_b      master3_n    retime180   master3_pu   vdd  pmos_lvt  l=20n  nfin=1
Nmaster3_c      master3_n    retime0     master3_pd   vss  nmos_lvt  l=20n  nfin=1
Nmaster3_d      master3_pd   d3          vss          vss  nmos_lvt  l=20n  nfin=1
Nmaster3_e      master3      master3_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster3_f      master3      master3_n   vss          vss  nmos_lvt  l=20n  nfin=1
Nmaster3_g      master3_ku   master3     vdd          vdd  pmos_lvt  l=20n  nfin=1
Nmaster3_h      master3_n    retime0     master3_ku   vdd  pmos_lvt  l=20n  nfin=1
Nmaster3_i      master3_n    retime180   master3_kd   vss  nmos_lvt  l=20n  nfin=1
Nmaster3_j      master3_kd   master3     vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture3_a     capture3_pu  master3     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture3_b     capture3_n   retime0     capture3_pu  vdd  pmos_lvt  l=20n  nfin=1
Ncapture3_c     capture3_n   retime180   capture3_pd  vss  nmos_lvt  l=20n  nfin=1
Ncapture3_d     capture3_pd  master3     vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture3_e     capture3     capture3_n  vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture3_f     capture3     capture3_n  vss          vss  nmos_lvt  l=20n  nfin=1
Ncapture3_g     capture3_ku  capture3    vdd          vdd  pmos_lvt  l=20n  nfin=1
Ncapture3_h     capture3_n   retime180   capture3_ku  vdd  pmos_lvt  l=20n  nfin=1
Ncapture3_i     capture3_n   retime0     capture3_kd  vss  nmos_lvt  l=20n  nfin=1
Ncapture3_j     capture3_kd  capture3    vss          vss  nmos_lvt  l=20n  nfin=1

* d1 stagger
Ndelay1_a       delay1_pu    capture1    vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay1_b       delay1_n     retime90    delay1_pu    vdd  pmos_lvt  l=20n  nfin=1
Ndelay1_c       delay1_n     retime270   delay1_pd    vss  nmos_lvt  l=20n  nfin=1
Ndelay1_d       delay1_pd    capture1    vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay1_e       delay1       delay1_n    vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay1_f       delay1       delay1_n    vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay1_g       delay1_ku    delay1      vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay1_h       delay1_n     retime270   delay1_ku    vdd  pmos_lvt  l=20n  nfin=1
Ndelay1_i       delay1_n     retime90    delay1_kd    vss  nmos_lvt  l=20n  nfin=1
Ndelay1_j       delay1_kd    delay1      vss          vss  nmos_lvt  l=20n  nfin=1

* d2 stagger
Ndelay2a_a      delay2a_pu   capture2    vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay2a_b      delay2a_n    retime90    delay2a_pu   vdd  pmos_lvt  l=20n  nfin=1
Ndelay2a_c      delay2a_n    retime270   delay2a_pd   vss  nmos_lvt  l=20n  nfin=1
Ndelay2a_d      delay2a_pd   capture2    vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay2a_e      delay2a      delay2a_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay2a_f      delay2a      delay2a_n   vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay2a_g      delay2a_ku   delay2a     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay2a_h      delay2a_n    retime270   delay2a_ku   vdd  pmos_lvt  l=20n  nfin=1
Ndelay2a_i      delay2a_n    retime90    delay2a_kd   vss  nmos_lvt  l=20n  nfin=1
Ndelay2a_j      delay2a_kd   delay2a     vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay2b_a      delay2b_pu   delay2a     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay2b_b      delay2b_n    retime180   delay2b_pu   vdd  pmos_lvt  l=20n  nfin=1
Ndelay2b_c      delay2b_n    retime0     delay2b_pd   vss  nmos_lvt  l=20n  nfin=1
Ndelay2b_d      delay2b_pd   delay2a     vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay2b_e      delay2b      delay2b_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay2b_f      delay2b      delay2b_n   vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay2b_g      delay2b_ku   delay2b     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay2b_h      delay2b_n    retime0     delay2b_ku   vdd  pmos_lvt  l=20n  nfin=1
Ndelay2b_i      delay2b_n    retime180   delay2b_kd   vss  nmos_lvt  l=20n  nfin=1
Ndelay2b_j      delay2b_kd   delay2b     vss          vss  nmos_lvt  l=20n  nfin=1

* d3 stagger
Ndelay3a_a      delay3a_pu   capture3    vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3a_b      delay3a_n    retime90    delay3a_pu   vdd  pmos_lvt  l=20n  nfin=1
Ndelay3a_c      delay3a_n    retime270   delay3a_pd   vss  nmos_lvt  l=20n  nfin=1
Ndelay3a_d      delay3a_pd   capture3    vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay3a_e      delay3a      delay3a_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3a_f      delay3a      delay3a_n   vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay3a_g      delay3a_ku   delay3a     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3a_h      delay3a_n    retime270   delay3a_ku   vdd  pmos_lvt  l=20n  nfin=1
Ndelay3a_i      delay3a_n    retime90    delay3a_kd   vss  nmos_lvt  l=20n  nfin=1
Ndelay3a_j      delay3a_kd   delay3a     vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay3b_a      delay3b_pu   delay3a     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3b_b      delay3b_n    retime180   delay3b_pu   vdd  pmos_lvt  l=20n  nfin=1
Ndelay3b_c      delay3b_n    retime0     delay3b_pd   vss  nmos_lvt  l=20n  nfin=1
Ndelay3b_d      delay3b_pd   delay3a     vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay3b_e      delay3b      delay3b_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3b_f      delay3b      delay3b_n   vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay3b_g      delay3b_ku   delay3b     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3b_h      delay3b_n    retime0     delay3b_ku   vdd  pmos_lvt  l=20n  nfin=1
Ndelay3b_i      delay3b_n    retime180   delay3b_kd   vss  nmos_lvt  l=20n  nfin=1
Ndelay3b_j      delay3b_kd   delay3b     vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay3c_a      delay3c_pu   delay3b     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3c_b      delay3c_n    retime270   delay3c_pu   vdd  pmos_lvt  l=20n  nfin=1
Ndelay3c_c      delay3c_n    retime90    delay3c_pd   vss  nmos_lvt  l=20n  nfin=1
Ndelay3c_d      delay3c_pd   delay3b     vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay3c_e      delay3c      delay3c_n   vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3c_f      delay3c      delay3c_n   vss          vss  nmos_lvt  l=20n  nfin=1
Ndelay3c_g      delay3c_ku   delay3c     vdd          vdd  pmos_lvt  l=20n  nfin=1
Ndelay3c_h      delay3c_n    retime90    delay3c_ku   vdd  pmos_lvt  l=20n  nfin=1
Ndelay3c_i      delay3c_n    retime270   delay3c_kd   vss  nmos_lvt  l=20n  nfin=1
Ndelay3c_j      delay3c_kd   delay3c     vss          vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
* Slot select
* ------------------------------------------------------------------------------

* Slot i passes while ck[i] is high and ck[i+1] low. The pass gates take
* statically driven data, so no floating stack node shares charge with the
* pick nodes and the output delay does not depend on earlier bits.

* slot windows
Nwindow0_a      window0_n    select0     window0_x    vss  nmos_lvt  l=20n  nfin=2   $ opening phase next to the output
Nwindow0_b      window0_x    select270   vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow0_c      window0_n    select0     vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow0_d      window0_n    select270   vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow0_e      window0      select180   window0_y    vdd  pmos_lvt  l=20n  nfin=2
Nwindow0_f      window0_y    select90    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow0_g      window0      select180   vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow0_h      window0      select90    vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow1_a      window1_n    select90    window1_x    vss  nmos_lvt  l=20n  nfin=2
Nwindow1_b      window1_x    select0     vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow1_c      window1_n    select90    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow1_d      window1_n    select0     vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow1_e      window1      select270   window1_y    vdd  pmos_lvt  l=20n  nfin=2
Nwindow1_f      window1_y    select180   vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow1_g      window1      select270   vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow1_h      window1      select180   vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow2_a      window2_n    select180   window2_x    vss  nmos_lvt  l=20n  nfin=2
Nwindow2_b      window2_x    select90    vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow2_c      window2_n    select180   vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow2_d      window2_n    select90    vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow2_e      window2      select0     window2_y    vdd  pmos_lvt  l=20n  nfin=2
Nwindow2_f      window2_y    select270   vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow2_g      window2      select0     vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow2_h      window2      select270   vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow3_a      window3_n    select270   window3_x    vss  nmos_lvt  l=20n  nfin=2
Nwindow3_b      window3_x    select180   vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow3_c      window3_n    select270   vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow3_d      window3_n    select180   vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow3_e      window3      select90    window3_y    vdd  pmos_lvt  l=20n  nfin=2
Nwindow3_f      window3_y    select0     vdd          vdd  pmos_lvt  l=20n  nfin=2
Nwindow3_g      window3      select90    vss          vss  nmos_lvt  l=20n  nfin=2
Nwindow3_h      window3      select0     vss          vss  nmos_lvt  l=20n  nfin=2

* data drivers
Ndrive0_n       drive0       capture0_n  vss          vss  nmos_lvt  l=20n  nfin=3   $ drives one pass gate in each mux
Ndrive0_p       drive0       capture0_n  vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive0b_n      drive0_n     capture0    vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive0b_p      drive0_n     capture0    vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive1_n       drive1       delay1_n    vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive1_p       drive1       delay1_n    vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive1b_n      drive1_n     delay1      vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive1b_p      drive1_n     delay1      vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive2_n       drive2       delay2b_n   vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive2_p       drive2       delay2b_n   vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive2b_n      drive2_n     delay2b     vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive2b_p      drive2_n     delay2b     vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive3_n       drive3       delay3c_n   vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive3_p       drive3       delay3c_n   vdd          vdd  pmos_lvt  l=20n  nfin=3
Ndrive3b_n      drive3_n     delay3c     vss          vss  nmos_lvt  l=20n  nfin=3
Ndrive3b_p      drive3_n     delay3c     vdd          vdd  pmos_lvt  l=20n  nfin=3

* true pass gates
Ntrue0_n        pick_n       window0     drive0_n     vss  nmos_lvt  l=20n  nfin=3   $ pick node settles within 20 ps
Ntrue0_p        pick_n       window0_n   drive0_n     vdd  pmos_lvt  l=20n  nfin=3
Ntrue1_n        pick_n       window1     drive1_n     vss  nmos_lvt  l=20n  nfin=3
Ntrue1_p        pick_n       window1_n   drive1_n     vdd  pmos_lvt  l=20n  nfin=3
Ntrue2_n        pick_n       window2     drive2_n     vss  nmos_lvt  l=20n  nfin=3
Ntrue2_p        pick_n       window2_n   drive2_n     vdd  pmos_lvt  l=20n  nfin=3
Ntrue3_n        pick_n       window3     drive3_n     vss  nmos_lvt  l=20n  nfin=3
Ntrue3_p        pick_n       window3_n   drive3_n     vdd  pmos_lvt  l=20n  nfin=3

* complement pass gates
Ncomplement0_n  pick         window0     drive0       vss  nmos_lvt  l=20n  nfin=3
Ncomplement0_p  pick         window0_n   drive0       vdd  pmos_lvt  l=20n  nfin=3
Ncomplement1_n  pick         window1     drive1       vss  nmos_lvt  l=20n  nfin=3
Ncomplement1_p  pick         window1_n   drive1       vdd  pmos_lvt  l=20n  nfin=3
Ncomplement2_n  pick         window2     drive2       vss  nmos_lvt  l=20n  nfin=3
Ncomplement2_p  pick         window2_n   drive2       vdd  pmos_lvt  l=20n  nfin=3
Ncomplement3_n  pick         window3     drive3       vss  nmos_lvt  l=20n  nfin=3
Ncomplement3_p  pick         window3_n   drive3       vdd  pmos_lvt  l=20n  nfin=3

* outputs
Nout_n          out          pick_n      vss          vss  nmos_lvt  l=20n  nfin=4   $ drives the pre-driver input
Nout_p          out          pick_n      vdd          vdd  pmos_lvt  l=20n  nfin=4
Noutb_n         outb         pick        vss          vss  nmos_lvt  l=20n  nfin=4
Noutb_p         outb         pick        vdd          vdd  pmos_lvt  l=20n  nfin=4

.ends tx_mux4
