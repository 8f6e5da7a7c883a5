Lobvane receiver demux, rx_demux2
* ==============================================================================
* demux.sp                   Deck template of the demux bench
* ==============================================================================

@HEADER@
.param wire_scale=1
.include @CELLS@
.include @KIT@
.include @ELASTIC@

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdemux      vdd_demux   0        {vdd}
Vbench      vdd_bench   0        {vdd}
Vss_bench   vss_bench   0        0

* ------------------------------------------------------------------------------
* Clock and slicer outputs through bench inverters
* ------------------------------------------------------------------------------

* clk rises where clk_s falls, first at @FIRST@ ps
Vclk        clk_s       0        pulse({vdd} 0 @CLOCK_DELAY@p 15p 15p 110p 250p)
Xclk        vss_bench   vdd_bench  clk_s  clk  INVx1_ASAP7_75t_R

* slicer outputs, complements of the bits
@SLICERS@
Xda         vss_bench   vdd_bench  da_s   da   INVx1_ASAP7_75t_R
Xdb         vss_bench   vdd_bench  db_s   db   INVx1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Demux and the elastic buffer's capture flops
* ------------------------------------------------------------------------------

Xdemux      da db clk q0 q1 q2 q3 bclk vdd_demux 0  rx_demux2
Xelastic    q0 q1 q2 q3 bclk vdd_bench vss_bench  elastic_load

* divider start state
.ic v(xdemux.half)=@HALF@ v(xdemux.divide_m)=@HALF@ v(xdemux.bclk)=@HALF@ v(xdemux.bclk_b)=@HALF_B@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p @STOP@p 0 1p uic
wrdata @WAVES@ v(clk) v(da) v(db) v(bclk) v(q0) v(q1) v(q2) v(q3) v(xdemux.half) v(xdemux.bit_b) @PROBES@
rusage time
let last = time[length(time)-1]
if last ge @LAST@p
  echo LOBVANE RUN COMPLETE
end
.endc

.end
