* ==============================================================================
* tx_driver.sp               Current-mode H-bridge driver with CMFB
* ==============================================================================

.subckt tx_driver sp_p sp_n sn_p sn_n iref vref padp padn vdd vss

* ------------------------------------------------------------------------------
* Top source and reference
* ------------------------------------------------------------------------------

Nsource           top         mirror      vdd         vdd  pmos_lvt  l=20n  nfin=4  m=60  $ 3 mA with the gate near vss at slow_hot 125 C
Nreference        ref_drain   mirror      vdd         vdd  pmos_lvt  l=20n  nfin=4  m=2   $ 1/30 of Nsource

* The reference drain is held at top through a 1/30 replica of the on switch
* and of half the line load, whose bottom the servo holds at the sensed line
* common mode. Sensing top itself would close a positive loop through the
* source's own current.
Nreplica          ref_tap     vss         ref_drain   vdd  pmos_lvt  l=20n  nfin=4  m=8   $ 1/30 of an on top switch
Rreplica          ref_tap     iref        {780*rspread}                                  $ 30 x half the line load, R_ch near 6 ohm

Nclamp            iref        vss         vss         vss  nmos_lvt  l=20n  nfin=2        $ pin clamp, bounds iref before the servo acts

* ------------------------------------------------------------------------------
* Reference servo
* ------------------------------------------------------------------------------

Nservo_sense      servo_load  cm_sense    servo_tail  vss  nmos_lvt  l=20n  nfin=8        $ weak inversion at 1.25 uA
Nservo_iref       servo_mid   iref        servo_tail  vss  nmos_lvt  l=20n  nfin=8
Nservo_tail       servo_tail  bias        vss         vss  nmos_lvt  l=20n  nfin=1        $ 2.5 uA, half the bias leg
Nservo_load_in    servo_load  servo_load  vdd         vdd  pmos_lvt  l=20n  nfin=4
Nservo_load_out   servo_mid   servo_load  vdd         vdd  pmos_lvt  l=20n  nfin=4
Cservo            servo_mid   vdd         {2p*cspread}                                   $ dominant pole, 60 degrees at fast_cold -40 C

Nservo_drive      mirror      servo_mid   vdd         vdd  pmos_lvt  l=20n  nfin=8        $ 2-15 uA into Rservo_load
Rservo_load       mirror      vss         {20k*rspread}                                  $ resistive load keeps the mirror pole near 400 MHz

* ------------------------------------------------------------------------------
* H-bridge
* ------------------------------------------------------------------------------

Nswitch_top_p     padp        sp_p        top         vdd  pmos_lvt  l=20n  nfin=4  m=240 $ 30-60 mV at 3 mA
Nswitch_top_n     padn        sp_n        top         vdd  pmos_lvt  l=20n  nfin=4  m=240
Nswitch_bottom_p  padp        sn_p        bottom      vss  nmos_lvt  l=20n  nfin=4  m=125 $ 30-75 mV at 3 mA
Nswitch_bottom_n  padn        sn_n        bottom      vss  nmos_lvt  l=20n  nfin=4  m=125

Nsink             bottom      cm_out      vss         vss  nmos_lvt  l=20n  nfin=4  m=140 $ gate 0.30-0.38 V, inside the amplifier's range

Rterm             padp        padn        {100*rspread}                                  $ back termination

* ------------------------------------------------------------------------------
* Common-mode loop
* ------------------------------------------------------------------------------

Rsense_p          padp        cm_sense    {20k*rspread}
Rsense_n          padn        cm_sense    {20k*rspread}

Ncm_sense         cm_load     cm_sense    cm_tail     vss  nmos_lvt  l=20n  nfin=16       $ weak inversion keeps cm_tail near 0.1 V when cold
Ncm_vref          cm_out      vref        cm_tail     vss  nmos_lvt  l=20n  nfin=16
Ncm_tail          cm_tail     bias        vss         vss  nmos_lvt  l=20n  nfin=4        $ 10 uA
Ncm_load_in       cm_load     cm_load     cm_deg_in   vdd  pmos_lvt  l=20n  nfin=8
Ncm_load_out      cm_out      cm_load     cm_deg_out  vdd  pmos_lvt  l=20n  nfin=8
Rcm_deg_in        vdd         cm_deg_in   {20k*rspread}                                  $ 0.1 V, cuts the load's share of the offset
Rcm_deg_out       vdd         cm_deg_out  {20k*rspread}

* The Miller capacitance is split between top and bottom. One capacitor to
* bottom alone turns the sink into a diode for the low pad above the loop
* bandwidth and costs 2-4 dB of return loss.
Cmiller_top       cm_out      top         {100f*cspread}
Cmiller_bottom    cm_out      bottom      {100f*cspread}

Cvref             vref        vss         {200f*cspread}                                 $ with the 1 kohm source, a pole near 800 MHz

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Rbias             vdd         bias        {80k*rspread}                                  $ 5 uA from the supply, no start-up circuit needed
Nbias             bias        bias        vss         vss  nmos_lvt  l=20n  nfin=2

.ends tx_driver
