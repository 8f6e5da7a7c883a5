* ==============================================================================
* rx_amp.sp                  Receiver amplifier with constant-gm bias
* ==============================================================================

.subckt rx_amp inp inn ct cal_en iref outp outn vdd vss

* ------------------------------------------------------------------------------
* Calibration switches
* ------------------------------------------------------------------------------
* With cal_en high the pads are cut off and both gates sit on the line
* common mode at ct, so the slicers see the amplifier's own offset only.

Ncal_n     cal_enb      cal_en   vss          vss  nmos_lvt  l=20n  nfin=2
Ncal_p     cal_enb      cal_en   vdd          vdd  pmos_lvt  l=20n  nfin=2

Nser_pn    gp           cal_enb  inp          vss  nmos_lvt  l=20n  nfin=8    $ about 1 kohm with the pmos at 350 mV
Nser_pp    gp           cal_en   inp          vdd  pmos_lvt  l=20n  nfin=8
Nser_nn    gn           cal_enb  inn          vss  nmos_lvt  l=20n  nfin=8
Nser_np    gn           cal_en   inn          vdd  pmos_lvt  l=20n  nfin=8

Ntie_pn    gp           cal_en   ct           vss  nmos_lvt  l=20n  nfin=4    $ carries no current, only holds the gates
Ntie_pp    gp           cal_enb  ct           vdd  pmos_lvt  l=20n  nfin=4
Ntie_nn    gn           cal_en   ct           vss  nmos_lvt  l=20n  nfin=4
Ntie_np    gn           cal_enb  ct           vdd  pmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------
* Each half has its own tail and the degeneration resistor carries no DC
* current. With gm x Rdeg/2 near 1.3 the gain is 2 x Rload / Rdeg over
* 1 + 1/(gm x Rdeg/2), so a bias current error reaches the gain reduced
* by about 2.3. The kit draws one gate length, so every long device is a
* series stack of two l=20n devices with the fins of one.

Nin_p1     outn         gp       in_p_mid     vss  nmos_lvt  l=20n  nfin=96   $ 0.35 uA per fin, weak inversion
Nin_p2     in_p_mid     gp       source_p     vss  nmos_lvt  l=20n  nfin=96   $ stacked for 40 nm of channel: output resistance and matching
Nin_n1     outp         gn       in_n_mid     vss  nmos_lvt  l=20n  nfin=96
Nin_n2     in_n_mid     gn       source_n     vss  nmos_lvt  l=20n  nfin=96
Rdeg       source_p     source_n {2.5k*rspread}                              $ gm x Rdeg/2 near 1.3
Rload_p    outp         vdd      {4.1k*rspread}                              $ output CM near 0.55 V for the slicers at tt
Rload_n    outn         vdd      {4.1k*rspread}

* ------------------------------------------------------------------------------
* Tails and replica
* ------------------------------------------------------------------------------
* The tails run in triode with about 0.1 V across them. A one-third replica
* of one half, with its gate on the line common mode, sets the tail gate
* until it carries the feed current, so each half carries 3 x feed.

Ntail_p    source_p     bias     vss          vss  nmos_lvt  l=20n  nfin=6    $ few fins, so the gate sits high above threshold
Ntail_n    source_n     bias     vss          vss  nmos_lvt  l=20n  nfin=6
Nrep1      bias         ct       rep_mid      vss  nmos_lvt  l=20n  nfin=32   $ third of the input stack
Nrep2      rep_mid      ct       reptail      vss  nmos_lvt  l=20n  nfin=32   $ stacked like the pair it copies
Nreptail   reptail      bias     vss          vss  nmos_lvt  l=20n  nfin=2    $ third of Ntail_p
Nfeed1     bias         pg       feed_mid     vdd  pmos_lvt  l=20n  nfin=20   $ 5 x the mirror diode, stacked like it
Nfeed2     feed_mid     pg       feed         vdd  pmos_lvt  l=20n  nfin=20
Rfeed      vdd          feed     {12k*rspread}                               $ 140 mV, below the mirror's, so the tail gate has room at slow_hot

* ------------------------------------------------------------------------------
* Constant-gm cell
* ------------------------------------------------------------------------------
* A fin ratio of 64 puts about 115 mV across Rgm at tt, so 10 mV of
* threshold mismatch moves the cell current by about 10 %.
* The pmos mirror drops 150 mV in its resistors, which cuts its own share
* of the error to about a quarter.

Nunit1     ng           ng       unit_mid     vss  nmos_lvt  l=20n  nfin=4    $ 0.5 uA per fin
Nunit2     unit_mid     ng       vss          vss  nmos_lvt  l=20n  nfin=4    $ stacked, so the 64 ratio holds off short-channel effects
Nwide1     pg           ng       wide_mid     vss  nmos_lvt  l=20n  nfin=256  $ 64 x unit, deep weak inversion
Nwide2     wide_mid     ng       degen        vss  nmos_lvt  l=20n  nfin=256
Rgm        degen        vss      {60k*rspread}                               $ sets gm of the pair against Rdeg and Rload
Nmirror_d1 pg           pg       mirror_d_mid vdd  pmos_lvt  l=20n  nfin=4    $ 2 uA
Nmirror_d2 mirror_d_mid pg       mirror_d     vdd  pmos_lvt  l=20n  nfin=4    $ stacked for matching in the mirror
Rmirror_d  vdd          mirror_d {75k*rspread}                               $ 150 mV
Nmirror_o1 ng           pg       mirror_o_mid vdd  pmos_lvt  l=20n  nfin=4
Nmirror_o2 mirror_o_mid pg       mirror_o     vdd  pmos_lvt  l=20n  nfin=4
Rmirror_o  vdd          mirror_o {75k*rspread}

* ------------------------------------------------------------------------------
* Start-up from iref
* ------------------------------------------------------------------------------
* The cell has a second state with no current. The sink mirrors 0.5 uA
* of iref, and until the cell's own 4 uA copy beats it the kick device pulls
* the mirror gate down.

Nref       iref         iref     vss          vss  nmos_lvt  l=20n  nfin=200  $ 0.5 uA per fin at 100 uA
Nsink      detect       iref     vss          vss  nmos_lvt  l=20n  nfin=1
Nsense1    detect       pg       sense_mid    vdd  pmos_lvt  l=20n  nfin=8    $ 2 x the mirror diode, clear of the sink at fast_cold
Nsense2    sense_mid    pg       sense        vdd  pmos_lvt  l=20n  nfin=8    $ stacked like the mirror diode
Rsense     vdd          sense    {37.5k*rspread}
Ndet_n     kick         detect   vss          vss  nmos_lvt  l=20n  nfin=1
Ndet_p     kick         detect   vdd          vdd  pmos_lvt  l=20n  nfin=1
Nkick      pg           kick     vss          vss  nmos_lvt  l=20n  nfin=1

.ends rx_amp
