========================
Lobvane design failures
========================

1 Failures
==========

Every design failure met while building the slice is kept here with its
symptom, cause, fix and the run that showed it. Runs are named by bench,
corner and the netlist they used (schematic with estimated wire loads).

1.1 Channel transient too slow
------------------------------

Symptom: a 40 ns PRBS run of the first channel model alone took 177 CPU
seconds. Cause: three dielectric rungs on every capacitance and a 20 mm trace
gave 4282 equations. Fix: two dielectric poles, rungs only on the ground and
next-trace capacitances, and a 15 mm trace, which gave 94.7 CPU seconds. Run:
channel PRBS deck of the channel checks.

1.2 Channel reflection at 1.4 GHz
---------------------------------

Symptom: SDD11 of -11.9 dB at 1.4 GHz. Cause: the lossless impedance was fitted
to 100 ohm, ignoring the internal inductance of the skin effect. Fix: the lossy
characteristic impedance is fitted to 100 ohm at 4 GHz, which gives -15.8 dB.
Run: generator ladder sweep.

1.3 Too few channel sections
----------------------------

Symptom: 29 sections, fewer than one twentieth of a wavelength at 16 GHz needs.
Cause: the count came from the lossless delay. Fix: the count comes from the
lossy phase constant, giving 32 sections. Run: generator section count.

1.4 Driver operating point not found at tt -40 C
------------------------------------------------

Symptom: NaN node voltages in the static driver run. Cause: the bench's ideal
100 uA sink pulled the high-impedance iref node without bound in the first
Newton step. Fix: a gate-grounded NMOS clamp on iref and node sets in the
bench. Run: driver static corner sweep.

1.5 Driver seeds not converging
-------------------------------

Symptom: several mismatch seeds failed to converge. Cause: the reference servo
sensed the source's own drain, whose voltage depends on the source current, so
a positive path competed with the intended negative one. Fix: the replica chain
is referenced to the line common mode, and every seed starts from the nominal
operating point. Run: driver bench, 140 operating points.

1.6 Common-mode loop phase margin
---------------------------------

Symptom: 14 to 46 degrees of phase margin with 200 fF from the loop output to
vss. Cause: the line common-mode pole near 50 MHz from about 5 pF of channel,
pads and centre tap. Fix: Miller compensation across the sink. Run: driver
loop-gain deck.

1.7 Return loss at slow_hot 125 C
---------------------------------

Symptom: 10.9 dB with one Miller capacitor to the bottom node. Cause: above the
loop bandwidth the sink behaves as a diode for the low pad. Fix: the capacitor
is split between the top and bottom nodes, giving 12.4 dB. Run: driver bench
return-loss deck at slow_hot 125 C.

1.8 Reference servo oscillation at fast_cold -40 C
--------------------------------------------------

Symptom: a Middlebrook phase margin of -38 degrees at 5.4 GHz, which neither
the static runs nor the start-up transient showed. Cause: the second stage's
small gm left the servo amplifier's gain flat at high frequency while the
reference-drain path keeps a gain of about 3.5 up to GHz. Fix: a 2 pF dominant
pole, a 2.5 uA input pair and a resistor-loaded second stage, giving 60 to 94
degrees. The bench prints servo_phase_margin_deg. Run: driver servo step deck
at fast_cold -40 C.

1.9 Slice operating point not found
-----------------------------------

Symptom: the first transmitter deck with the lane's channel stopped with
"Transient op failed, timestep too small". Cause: not isolated block by block.
The driver of that deck did not yet have the iref clamp of 1.4. Fix: with the
later driver the operating point converges through source stepping, so the
lane starts from its operating point and not from a power-up ramp, whose
common-mode loop would need 9 to 13 ns to settle. Run: transmitter-and-channel
deck at tt, before and after the driver change.

1.10 Lane transient cost
------------------------

Symptom: 10 ns of the transmitter with the channel took 247 CPU seconds at a
1 ps maximum step, which put a 40 ns lane well over an hour. Cause: about 370
BSIM-CMG instances and 3000 channel equations solved every picosecond with
the default sparse solver. Fix: KLU and a 3 ps maximum step. With KLU the same
run took 178 CPU seconds at 1 ps, 106 at 2 ps with at most 0.9 mV difference at
the receiver pad, and 68 at 4 ps with 3.7 mV. The 3 ps step lies between those
two and was not compared on its own. Run: transmitter-and-channel deck at tt.

1.11 Recovered singular matrix failed the log check
---------------------------------------------------

Symptom: the receiver characterisation run stopped on "Warning: singular
matrix: check node n.xrx.xdemux.xcap_a.npass_sp#t". Cause: the warning came
from a device-internal node during dynamic gmin stepping, which then completed,
and the log check failed every singular-matrix line. Fix: the log check fails a
singular matrix met during stepping only when no stepping completes after it,
and every other one as before. Run: lane bench trim search at tt.

1.12 Pre-driver too small for the bridge
----------------------------------------

Symptom: 58 mV of swing and broken edges on the bridge gates. Cause: the
pre-driver's 6-fin final stages were sized for 16 to 32-fin switches, while the
driver's switches are 960 and 500 fins, about 45 and 25 fF of gate. Fix: skewed
final stages, a fast turn-on side and a weaker turn-off side that sets the pad
edge. Run: transmitter block bench at tt.

1.13 Shared launch clock shortened slot 0
-----------------------------------------

Symptom: ck0 arrived 6 ps late, slot 0 was 117 ps wide and the serial jitter
was 13 ps. Cause: the launch flops and the mux shared one bench inverter on
ck0. Fix: the launch flops have their own bench inverter from the same source,
in the block bench and in the lane bench. Run: transmitter block bench at tt,
before and after.

1.14 Stacked selector kept an old bit
-------------------------------------

Symptom: 7.6 ps of pattern jitter at the mux output, and 9.6 to 9.7 ps after
the stack was reordered. Cause: floating nodes inside the clocked three-stack
selector held charge from the bit four UI earlier. Fix: pass gates from
statically driven data with separate window gates, giving 0.5 ps. Run:
transmitter block bench at tt.

1.15 Pad edge at slow_hot
-------------------------

Symptom: a 17 ps pad edge at tt with strong symmetric final stages, and 35.2 ps
at slow_hot with the turn-off side at 16 and 10 fins. Cause: the turn-off side
sets the edge. Fix: 18 and 12 fins, giving 24 ps at tt and 32 ps at slow_hot.
Run: transmitter block bench at tt and slow_hot.

1.16 Mux operating point at -40 C
---------------------------------

Symptom: the operating point of tx_mux4 alone ended in NaN at -40 C with the
default solver, at both ff and tt. Cause: not isolated. Fix: the benches use
KLU. Run: mux operating-point deck at fast_cold.

1.17 Whole-lane operating point
-------------------------------

Symptom: the lane with both dies and both channels stopped with "Transient op
failed" while each die alone converged. Cause: not isolated; the Newton steps
diverged in the receiver's clock path and demux. Fix: the lane starts from
zero (uic) with the slicers' input common mode and both centre taps preset from
the receiver's own operating point, and the first 64 bits are start-up and not
compared. The receiver's characterisation decks start from their operating
point. Run: lane bench training deck at tt.

1.18 Trim search on an unsettled receiver
-----------------------------------------

Symptom: the share of ones was 0.06 and 0.88 at the two ends of the trim range
instead of 0 and 1. Cause: the trim runs started from zero, and the slicers'
common-mode node (200 kohm and 20 fF) had not settled within the 1.5 ns skipped.
Fix: the receiver's characterisation decks start from their operating point,
which gives 1 and 0 at the two ends. Run: lane bench trim search at tt.

1.19 Measurement code
---------------------

Symptom: listed vectors after --stop were refused by the wrdata summary, and
the eye plot drew half the sampling instants at 0 and 2 UI. Cause: argparse
cannot mix options and positional arguments that way, and the instants were
folded over two UI. Fix: intermixed argument parsing and folding over one UI.
Two tests were found too weak by planted slips in a copy (a one-sided guard
and energy taken outside its window) and were tightened. Run: measurement
test suite.

1.20 Receiver operating point at fast_cold
------------------------------------------

Symptom: the first trim run of the lane bench at fast_cold stopped with
"Transient op failed" after gmin and source stepping both failed, with
singular-matrix warnings on iref and on latch nodes. Cause: at -40 C the
amplifier's reference node and the latches' internal nodes are so high in
impedance that the Newton steps lose them. Fix: every lane deck shunts each
node to ground with 1 Gohm (.options rshunt), which draws under 1 nA at any
node and lets the operating point converge. Run: lane bench trim search at
fast_cold, before and after.

1.21 Deskew sweep window too short
----------------------------------

Symptom: the coarse deskew sweep at tt and slow_hot stopped with "measure t_out
when(WHEN): out of interval". Cause: to save time each sweep transient had been
cut to 1.5 ns, while the line's delay reaches 638 ps at tt, so the third clock
edge at the slicer fell after the end of the run. Fix: the sweep measures the
second edge in a 2.0 ns run; code 0 gives 262 ps and code 240 gives 638 ps at
tt. Run: lane bench coarse sweep at tt in the clean-clone run, and the two end
codes rerun at tt.

1.22 Lane transient stops at fast_cold
--------------------------------------

Symptom: the lane's training transient at fast_cold stops at 12.67 ns with
"Timestep too small" at the clock amplifier's iref node, after singular-matrix
warnings on an internal node of that amplifier's calibration tie switch. Cause:
not found yet. The clock lane's rx_amp has cal_en tied low, and the failure
comes at the same time and node with 1 pF added on both receiver iref pins, so
the bench's ideal reference source alone is not the cause. Fix: none yet; the
lane rows at fast_cold stand in the pending list. Run: lane bench training deck
at fast_cold in the clean-clone run, and the same deck with the added
capacitors.
