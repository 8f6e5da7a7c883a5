* forwarded clock lane against a data lane's front end
* ==============================================================================
* clock_path_front.sp        Deck template: clock and data amplifiers
* ==============================================================================

@HEADER@
.param wire_scale = @WIRE_SCALE@
.include @CELLS@
.include @PIN@
.include @LEVEL@

* ------------------------------------------------------------------------------
* Supplies and line
* ------------------------------------------------------------------------------
* One 4 GHz line clock with 25 ps edges feeds both lanes through 50 ohm a side,
* so the two amplifiers see the same input.

Vrx       vdd_rx    0         {vdd}
Vbias     vdd_bias  0         {vdd}
Vbench    vdd_bench 0         {vdd}

Vline_p   line_p    0         pulse(@LOW@ @HIGH@ 100p 25p 25p 100p 250p)
Vline_n   line_n    0         pulse(@HIGH@ @LOW@ 100p 25p 25p 100p 250p)
Rclock_p  line_p    cpad_p    50
Rclock_n  line_n    cpad_n    50
Rdata_p   line_p    dpad_p    50
Rdata_n   line_n    dpad_n    50

* ------------------------------------------------------------------------------
* Clock lane: receiver, spine, 15 loads and bit 0's deskew input
* ------------------------------------------------------------------------------

Iref_c    vdd_bias  iref_c    100u
Xclock    cpad_p cpad_n 0 iref_c ck_b0 vdd_rx 0 clock_rx
Xload0    ck_b0     vdd_rx 0  deskew_load

* ------------------------------------------------------------------------------
* Data lane: receive pins, amplifier and two clocked slicers
* ------------------------------------------------------------------------------

Iref_d    vdd_bias  iref_d    100u
Xpin      dpad_p dpad_n din_p din_n dct vdd_rx 0 rx_pin
Xamp      din_p din_n dct 0 iref_d slp sln vdd_rx 0 rx_amp

* The slicers sample at the middle of each half period, as in the lane.
Vsample   sample_s  0         pulse(0 {vdd} 180p 15p 15p 110p 250p)
Nsa_n     ck_a      sample_s  0         0          nmos_lvt  l=20n  nfin=8
Nsa_p     ck_a      sample_s  vdd_bench vdd_bench  pmos_lvt  l=20n  nfin=8
Nsb_n     ck_b      ck_a      0         0          nmos_lvt  l=20n  nfin=8
Nsb_p     ck_b      ck_a      vdd_bench vdd_bench  pmos_lvt  l=20n  nfin=8
Xslicer_a slp sln ck_a vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx qa qa_b vdd_rx 0 rx_slicer
Xslicer_b slp sln ck_b vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx qb qb_b vdd_rx 0 rx_slicer
Nqa_n     qa_load   qa        0         0          nmos_lvt  l=20n  nfin=1
Nqa_p     qa_load   qa        vdd_rx    vdd_rx     pmos_lvt  l=20n  nfin=1
Nqb_n     qb_load   qb        0         0          nmos_lvt  l=20n  nfin=1
Nqb_p     qb_load   qb        vdd_rx    vdd_rx     pmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* From uic only the centre taps are preset, as in the lane.

@START@
.options klu rshunt=1e9
.control
tran 1p @STOP@ 0 2p @UIC@
wrdata @WAVE@ v(xclock.inp) v(xclock.inn) v(xclock.ckp) v(xclock.ckn) v(din_p) v(din_n) v(slp) v(sln) v(xclock.ck) v(ck_b0)
rusage time
let last = time[length(time)-1]
if last ge @STOP_CHECK@
  echo LOBVANE RUN COMPLETE
end
.endc

.end
