=============================
Lobvane plan design review
=============================

1 Review
========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each fault below was shown with a worked case and
fixed in the plan before any circuit was drawn. A second review of the plan
added cases S1 to S5. A review of the first landed lane added L1 to L3, and a
review of the plan for the lighter lane added P1 to P5. No limit of the
specification was eased by any fix.

Table 1.1 lists each failing case, its severity, the fix and the run that covers
it. A run named as future stands in the pending list of the sign-off until its
bench exists.

.. list-table:: Table 1.1 Review cases
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The RTL launches d[3:0] on ck0, so d0 changes 40 to 60 ps into its own
       slot at the slow corner and its eye closes to about 30 ps.
     - Serious
     - Every mux input is retimed by latches opened by the slot windows, so
       each is stable over its whole slot.
     - Serialiser block bench with the DFFHQNx1 launch (slot margins at
       every corner); lane bench of the sign-off run at tt, slow_hot and
       fast_cold, each word bit changing 20 ps after ck0 rises, as from a
       launch flop, PRBS7 without error.
   * - R2
     - A deskew range of one UI splits the passing window into two pieces at
       fast_cold and the loop centres the wrong one.
     - Serious
     - 32 coarse taps with 8 fine steps, at least 250 ps at every corner. The
       loop rejects windows that touch an end of the range.
     - Clock-path block bench (range); model and logic benches (future).
   * - R3
     - A common 2 GHz retiming edge for 16 independently deskewed demuxes
       puts codes inside the flop window and splits the passing window.
     - Serious
     - A 4-entry elastic buffer per bit, written on the bit's own bclk and
       read on the common clock, with Gray pointers.
     - Logic bench and flow (future).
   * - R4
     - Clock-lane offset becomes 8 to 17 ps sigma of duty-cycle error at
       slow_hot.
     - Serious
     - clk_rx is AC-coupled into a self-biased inverter. ckb passes a 4-bit
       dcd trim set from slicer B's own errors.
     - Lane bench sets dcd from its characterisation; clock-lane seed bench
       (future).
   * - R5
     - A lumped 400 um spine is an RC of about 330 ps, and the far bits get
       no clock.
     - Serious
     - Long nets are RC ladders of at most 50 um sections with wire_scale on
       R and C, the spine is repeated at least every 100 um, and the
       transistor lane's bit is at the far end.
     - Clock-path block bench at slow_hot (ck_b0 full swing); lane bench of
       the sign-off run at tt, slow_hot and fast_cold, with bit 0 at the
       spine's far end; lane2x bench (future).
   * - R6
     - Mirror mismatch of 10.7 % sigma moves the untrimmed swing to 105 mV
       at slow_hot.
     - Serious
     - The mirror runs at low gm/Id with its reference drain held at the
       output drain's voltage. Every seed's far-end VOD is printed.
     - Driver bench, 20 seeds, every corner, both temperature ends.
   * - R7
     - A retrain on a temperature ramp can jump one UI and slip a bit.
     - Serious
     - Retraining searches near the present code, a one-UI move shifts the
       deserialiser and is confirmed with PRBS before traffic resumes.
     - Logic case and model ramp (future).
   * - R8
     - cal_en could not reach the termination centre tap, and no transistor
       run exercised it.
     - Serious
     - rx_amp has a ct port. cal_en opens series transmission gates from the
       pads and ties both amplifier inputs to ct.
     - Lane bench trim search with cal_en; slicer bench (future).
   * - R9
     - The swing budget left out the channel's DC resistance, giving 98 to
       107 mV at slow_hot.
     - Serious
     - The channel keeps R_ch at most 12 ohm, R_ch is stated, and the mirror
       error stays within 4 %.
     - Driver bench prints R_ch and the far-end VOD at every corner.
   * - R10
     - The timing budget took the eye width at zero threshold and left out
       supply steps.
     - Serious
     - Width at the threshold band with Q = 8.28. Margins held at -5 %, 0
       and +5 % static supply, with a stretch row for steps.
     - Model bench (future).
   * - R11
     - With a fixed tail current the amplifier's gain reaches 3.2 at
       fast_cold and the trim range covers only 2.5 sigma of offset.
     - Serious
     - rx_amp has a constant-gm bias. The trim is 7-bit sign-magnitude with
       at least 150 mV of range and an LSB of at most 6 mV.
     - Receiver block bench; slicer bench with 20 seeds (future).
   * - M1
     - Return loss holds 10 dB only while the driver adds at most about
       350 fF per pin at fast_cold.
     - Minor
     - The driver with its wiring is bounded at 300 fF per pin.
     - Driver bench, return-loss row.
   * - M2
     - The CI time left out fault reruns.
     - Minor
     - Faults aim at the short driver, slicer and model benches.
     - Fault entries (future).
   * - S1
     - PRBS7 has a period of 127, prime to 16, so a bit whose words are cut
       at any position still passes the PRBS check and the link reports
       ready with shifted words.
     - Serious
     - After the stream order and after every retrain, a framing word with
       a unique boundary aligns each bit's deserialiser and all 16 bits
       before ready. The logic bench checks with known non-PRBS words.
     - Logic bench (future).
   * - S2
     - Two dividers per bit, each with an unknown start state, give write
       groups such as bits {0, 2, 3, 5} that no stream order can repair.
     - Serious
     - One divider per bit: rx_demux2 takes both slicers, retimes slicer B's
       decisions onto ck and splits all four streams on one bclk.
     - Demux block bench, both divider start states at tt, slow_hot and
       fast_cold (no error, four consecutive bits, oldest in q0); lane bench.
   * - S3
     - The line is longer than a clock period, so changing the code while
       only ck_in is low can still leave a 15 ps runt at ck.
     - Serious
     - rx_deskew has an enable with a latch-based gate that holds the line
       input low. The logic lowers it, waits until the whole line is low,
       changes the code, raises it and checks the order again.
     - Deskew block bench: a code change on transistors at tt, slow_hot and
       fast_cold gives every edge and no runt; logic bench (future).
   * - S4
     - The two dies have no agreed way to start training, so a receiver can
       retrain during traffic or take PRBS as user data.
     - Serious
     - Training request and acknowledge between the dies. The receiver
       starts its search only after the transmitter acknowledges PRBS.
     - Logic bench with two separately reset ends and a delayed
       acknowledge (future).
   * - S5
     - The timing budget leaves out crosstalk jitter on the forwarded clock,
       about 4 ps peak from two neighbours at -30 dB.
     - Moderate
     - The model computes the peak edge shift that the neighbours cause on
       the clock lane from the channel responses and the clock's slope, and
       subtracts it from both margins. The lane bench runs the clock lane
       through its own channel with both neighbours switching.
     - Model bench (future); lane bench.
   * - L1
     - The lane started from zero with only the slicers' common mode and the
       centre taps preset, so the driver's servo started on the wrong side.
       At tt the far end read about 210 mV against 145.8 mV at the operating
       point, and the eye and energy read high.
     - Serious
     - Every deck starts from the operating point of the analog blocks
       (driver, channel, termination, amplifier, slicer dividers, clock
       receiver), preset as initial conditions. The lane bench prints the
       far-end swing after the longest runs of the first and last 32
       compared bits beside the operating point's.
     - Lane bench, every corner.
   * - L2
     - dcd was chosen on a bench clock, while the spine takes up to 11 ps of
       high time on the way to bit 0 at slow_hot.
     - Serious
     - Delay against code and ck to ckb spacing against dcd are measured on
       the bit's real clock path, from the clock pads through the clock
       receiver, spine and deskew line into both slicers and the demux.
     - Lane bench clock-path grid, every corner.
   * - L3
     - The clock lane's amplifier drove clk_rx's 25 fF coupling capacitors,
       so its gain and delay did not track the data amplifier's.
     - Moderate
     - clk_rx's inputs carry gate capacitors equal to two slicer inputs,
       behind 4 fF coupling capacitors and 240 kohm feedback.
     - Clock-path block bench (front part): the two amplifiers' delays
       agree within 0.4 ps at tt, slow_hot and fast_cold.
   * - P1
     - The first CPU budget of the lighter lane (1350 instances, 3.0 CPU-s a
       bit) disagreed with itself.
     - Moderate
     - At most 1200 instances and 3.5 CPU-s a bit, and the lane bench held to
       20 CPU-minutes a corner at tt.
     - Lane bench prints devices and cpu_s_per_bit.
   * - P2
     - A lossless T line behind a fitted channel would stand between the
       two dies' blocks and save little time.
     - Minor
     - The RLGC ladder stays.
     - Channel checks of the test suite.
   * - P3
     - Choosing dcd on the deskew line alone would bring back L2.
     - Serious
     - As L2.
     - Lane bench clock-path grid.
   * - P4
     - An eye-position deck without the slicers leaves the amplifier
       unloaded and never measures the slicer's sampling instant.
     - Serious
     - Both clocked slicers load the amplifier in the eye deck, and each
       slicer's sampling instant is measured on the amplifier and slicers.
     - Lane bench eye deck and sampling deck.
   * - P5
     - The whole sign-off came to about 290 CPU-minutes, over what two cores
       give in CI's time.
     - Moderate
     - A CPU table for the whole sign-off holds it to about 230
       CPU-minutes. Block decks set the codes, and the whole lane runs once
       a corner.
     - CI wall time and the lane bench's CPU figures.
