Lobvane transmitter front end, tx_mux4 and tx_predriver
* ==============================================================================
* tx_front.sp                Deck template of the front-end bench
* ==============================================================================

@HEADER@
.param wire_scale=1
.include @CELLS@
.include @PIN@
.include @KIT@

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vmux        vdd_mux     0        {vdd}
Vpre        vdd_pre     0        {vdd}
Vclock      vdd_clock   0        {vdd}
Vdrv        vdd_drv     0        {vdd}
Vbench      vdd_bench   0        {vdd}
Vss_bench   vss_bench   0        0

Iref_data   iref        0        100u
Iref_clock  iref_clock  0        100u
Vvref       vref_s      0        0.35
Rvref       vref_s      vref     1k

* ------------------------------------------------------------------------------
* Clocks and launch flops
* ------------------------------------------------------------------------------

@CLOCKS@
@DATA@
* ------------------------------------------------------------------------------
* Bridge with its gate wires, pins and line
* ------------------------------------------------------------------------------

.subckt bridge_load pre_sp_p pre_sp_n pre_sn_p pre_sn_n iref vref padp padn vdd vss

* gate wires, 15 um of M4 in 2 tracks as one pi section, as in lane_tx
Rw_sp_p     pre_sp_p    sp_p     {152.2*wire_scale}
Rw_sp_n     pre_sp_n    sp_n     {152.2*wire_scale}
Rw_sn_p     pre_sn_p    sn_p     {152.2*wire_scale}
Rw_sn_n     pre_sn_n    sn_n     {152.2*wire_scale}
Cw_sp_p1    pre_sp_p    vss      {2.835f*wire_scale*cspread}
Cw_sp_p2    sp_p        vss      {2.835f*wire_scale*cspread}
Cw_sp_n1    pre_sp_n    vss      {2.835f*wire_scale*cspread}
Cw_sp_n2    sp_n        vss      {2.835f*wire_scale*cspread}
Cw_sn_p1    pre_sn_p    vss      {2.835f*wire_scale*cspread}
Cw_sn_p2    sn_p        vss      {2.835f*wire_scale*cspread}
Cw_sn_n1    pre_sn_n    vss      {2.835f*wire_scale*cspread}
Cw_sn_n2    sn_n        vss      {2.835f*wire_scale*cspread}

Xpin        sp_p sp_n sn_p sn_n iref vref padp padn vdd vss  tx_pin

* the line's 100 ohm
Rline_p     padp        line_ct  {50*rspread}
Rline_n     padn        line_ct  {50*rspread}
Cline_ct    line_ct     vss      {1p*cspread}

.ends bridge_load

* ------------------------------------------------------------------------------
* Data lane and clock lane
* ------------------------------------------------------------------------------

Xmux        d0 d1 d2 d3 ck0 ck90 ck180 ck270 ser serb vdd_mux 0                 tx_mux4
Xpre        ser serb pre_sp_p pre_sp_n pre_sn_p pre_sn_n vdd_pre 0               tx_predriver
Xload       pre_sp_p pre_sp_n pre_sn_p pre_sn_n iref vref padp padn vdd_drv 0    bridge_load

Xmux_clock  vdd_clock 0 vdd_clock 0 ck0 ck90 ck180 ck270 clock clockb vdd_clock 0 tx_mux4_clock
Xpre_clock  clock clockb clock_sp_p clock_sp_n clock_sn_p clock_sn_n vdd_clock 0 tx_predriver
Xload_clock clock_sp_p clock_sp_n clock_sn_p clock_sn_n iref_clock vref
+           clock_padp clock_padn vdd_drv 0                                    bridge_load

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* bridges from their operating point
@PRESET@

* KLU from a zero start: the operating point under KLU reports a singular
* matrix on OSDI internal nodes, and under SPARSE it fails at fast_cold and
* the transient takes over 20 minutes.
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p @STOP@p 0 1p uic
wrdata @WAVES@ @PROBES@
rusage time
let last = time[length(time)-1]
if last ge @LAST@p
  echo LOBVANE RUN COMPLETE
end
.endc

.end
