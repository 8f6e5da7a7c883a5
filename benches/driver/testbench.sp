* Lobvane driver testbench: @TITLE@
* ==============================================================================
* testbench.sp               Driver pins, channel and far-end pins
* ==============================================================================

@HEADER@
.param wire_scale = 1
.include @DRIVER@
.include @PASSIVES@
.include @TX_PIN@
.include @RX_PIN@
.include @CHANNEL@
.options klu

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vsupply        vdd          0             {vdd}
Vground        vss          0             0

Ireference     iref         0             100u
Vreference     vref_source  0             0.35
Rreference     vref_source  vref          1k

* ------------------------------------------------------------------------------
* Pre-driver levels, held through the gate resistance
* ------------------------------------------------------------------------------

Vgate_sp_p     gate_sp_p    0             @SP_P@
Vgate_sp_n     gate_sp_n    0             @SP_N@
Vgate_sn_p     gate_sn_p    0             @SN_P@
Vgate_sn_n     gate_sn_n    0             @SN_N@
Rgate_sp_p     gate_sp_p    sp_p          200
Rgate_sp_n     gate_sp_n    sp_n          200
Rgate_sn_p     gate_sn_p    sn_p          200
Rgate_sn_n     gate_sn_n    sn_n          200

* ------------------------------------------------------------------------------
* Driver with its pins
* ------------------------------------------------------------------------------

Xtx            sp_p sp_n sn_p sn_n iref vref padp padn vdd vss   tx_pin

* ------------------------------------------------------------------------------
* Line feed
* ------------------------------------------------------------------------------

@FEED@

* ------------------------------------------------------------------------------
* Channel, neighbours and far end
* ------------------------------------------------------------------------------

Xchannel       left_p_near left_n_near line_p line_n right_p_near right_n_near
+              left_p_far  left_n_far  far_p  far_n  right_p_far  right_n_far  vss   channel

* neighbour pairs idle, 100 ohm at both ends
Rleft_near     left_p_near  left_n_near   100
Rleft_far      left_p_far   left_n_far    100
Rright_near    right_p_near right_n_near  100
Rright_far     right_p_far  right_n_far   100
Rleft_bias     left_p_near  neighbour_cm  1meg
Rright_bias    right_p_near neighbour_cm  1meg
Vneighbour_cm  neighbour_cm 0             0.35

* far-end pins, the amplifier left out, as its route carries no DC
Xrx            far_p far_n amp_p amp_n centre vdd vss   rx_pin

@EXTRA@

.control
@CONTROL@
.endc

.end
