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

Symptom: the lane's training transient at fast_cold stopped at 12.67 ns with
"Timestep too small" at the clock amplifier's iref node. The new receiver deck
(clock receiver, spine and data receiver, about 1.9 ns) stopped the same way
at fast_cold, at 0.50 ns for code 128 and at 1.75 ns for code 128 with dcd 15,
while code 0 ran to its end. Cause: not the amplifier and not its reference.
In the stopping run every node of the clock amplifier and its bias cell holds
still (iref at 0.289 V, the start-up kick at 0 V), and the stop falls on a
rising edge of the spine at the deskew input (0.43 to 0.60 V in the last
11 ps); ngspice names the first node that misses its tolerance, not the one
that fails. A resistor in place of the bench's current source stops too. The
same deck runs to its end with a 2 ps or a 1 ps maximum step and stops with
3 ps, so the 3 ps step lets the integrator cross the fast cold edges where
Newton cannot converge. Missing initial conditions of the supplies and
reference pins (section 1.30) moved the stop but were not its cause. Fix:
decks at fast process and -40 C take a 2 ps maximum step. Run: the receiver
deck of the lane bench's clock grid at fast_cold, each point alone, with 3, 2
and 1 ps.

1.23 No operating point for a whole die
---------------------------------------

Symptom: an operating point of the whole lane at tt stopped after 93 CPU
seconds with "Timestep too small" at a bench clock inverter, and one of the
transmitting die alone (clocks and data held) stopped after 328 CPU seconds at
its reference current node. Cause: ngspice's gmin and source stepping and its
transient operating point do not converge on the dies' latches, dividers and
channels together. Fix: every lane deck starts from zero with the slow analog
nodes preset from the operating point of the analog blocks alone (driver with
its bridge held, channel, termination, amplifier, slicer dividers and clock
receiver), which converges in about 5 CPU seconds. Run: operating point decks
of both dies at tt, then the lane bench's start deck at tt.

1.24 Clock path delay read modulo one clock period
--------------------------------------------------

Symptom: the first clock-path grid read 222 ps at code 128, where the line's
delay is 467 ps. Cause: the grid measured the first edge at ck after the
third edge at the deskew input, and a line longer than a clock period puts an
earlier input edge there. Fix: the deskew enable rises in the middle of a low
phase of the line's input, found by a short run with the enable low, and the
delay is taken from the first input edge after it to the first edge at ck.
Run: lane bench clock grid at tt.

1.25 Clock amplifier loaded unlike the data amplifier
-----------------------------------------------------

Symptom: at tt the clock lane's amplifier was about 4 ps faster than the data
amplifier, with an output plateau of about 60 mV against 95 mV. Cause: the
25 fF coupling capacitors into clk_rx's 40 kohm self-biased inverters load
the amplifier like a resistor of about 6 kohm, where the data amplifier sees
two slicer inputs. Fix: clk_rx's inputs carry gate capacitors equal to two
slicer inputs, behind 4 fF coupling capacitors and 240 kohm feedback, which
keeps the input corner near 1 GHz. The two delays now agree within 0.36 ps at
tt, slow_hot and fast_cold. Run: clock-path block bench, front part, at the
three corners.

1.26 Trim decode with switches in the source
--------------------------------------------

Symptom: a 24-device trim decode (one gate net per side switched from the
slicer common mode by the sign, a magnitude switch in each leg's source) was
not monotonic, with a 40 mV jump at the sign change and a range of -62 to
+162 mV at tt. Cause: legs of the selected side that are gated on while their
magnitude switch is off charge and discharge their floating source nodes on
every clock, which loads one side only and flips with the sign. Fix: none
yet; the slicer keeps its 72-device decode. Run: slicer DAC ramp deck at tt.

1.27 Serialiser slot skew from latch loads
------------------------------------------

Symptom: the serialiser's output crossings at the borders of slot 2 came about
1.5 ps later than at the other borders, with 1.8 ps of jitter at tt and 2.9 ps
at slow_hot. Cause: the retiming latches put 3, 2, 2 and 1 gate fins on the
four slot windows. Fix: latch widths give every window three fins, and the
clock lane's serialiser carries the same three as dummy load, which brought
the jitter to 1.2 ps at tt and 2.1 ps at slow_hot. Run: serialiser block bench
at tt and slow_hot.

1.28 Demux bench argument read as an option
-------------------------------------------

Symptom: the demux bench failed at fast_cold with "argument --b-fast: expected
one argument". Cause: slicer B's fastest delay is -1 ps there, and the
argument parser takes "-1.0p" for an option name. Fix: those values are
passed as --b-fast=VALUE. Run: demux block bench at fast_cold.

1.29 Pad edges below 20 ps at slow process and -40 C
----------------------------------------------------

Symptom: the pad edges measured 18.8 to 20.5 ps (20 to 80 %) at SS, 0.665 V
and -40 C, below the pre-driver's 20 ps budget, with the new serialiser and
19.1 to 20.2 ps with the old one. Cause: the pre-driver and driver at the
highest thresholds and the lowest pad swing, not the serialiser. Fix: none
yet; it is a crossed corner outside the three sign-off corners. Run: serialiser
block bench at slow_hot process and supply, -40 C. These figures came from a
bench whose pad routes and gate wires were single-track (section 1.48), so they
do not describe the lane's wiring.

1.30 Driver swing high in the lane
----------------------------------

Symptom: the first lane run with the preset start state carried PRBS7 without
error at tt, but the far-end swing after the longest runs read 206 and 212 mV
against 145.7 mV at the driver's operating point, with 10.5 mA from the
transmitting die. Cause: the supplies had no initial condition, so the servo's
2 pF capacitor to vdd started 0.7 V off (servo_mid at 1.13 V), the servo drove
the mirror gate to 0 V and the source ran at its largest current. The OSDI
devices' own charges are not set by .ic either, so the mirror gate jumps to
0.67 V at the first step and settles back to 0.21 V within 1 ns. Fix: the
supplies are preset with the other start nodes; the mirror then holds 0.208 V
and the servo 0.428 V over 5 ns. Run: lane deck at tt, 3 and 5 ns, with the
driver's internal nodes probed.

1.31 Deskew unit wire load counted three times
----------------------------------------------

Symptom: a deskew unit delay came out at 17 ps instead of 13 ps at tt. Cause:
unit cells written as subcircuits took 0.15 fF on the inner port, the outer
port and the parent net, 0.45 fF a node. Fix: the line is written flat. Run:
deskew prototype deck at tt.

1.32 Deskew section shorter than its units
------------------------------------------

Symptom: each coarse section came out 2.2 ps (fast_cold) to 4.8 ps (slow_hot)
shorter than its units, which broke the carries. Cause: a series merge NAND
with the bypass on the bottom transistor. Fix: a folded merge NAND; the error
is now -0.1 to -0.27 ps. Run: deskew prototype decks at fast_cold and
slow_hot.

1.33 Fine steps off ratio and off the unit
------------------------------------------

Symptom: with capacitors in strict binary ratio, fine bit 2 was 1.8 times bits
0 and 1 together at fast_cold, and the unit over a fine step moved from 8.47
(fast_cold) to 7.65 (slow_hot). Cause: the fixed 0.15 fF on each bottom plate
does not scale with the step, and a unit's load is about one third gate
capacitance, which cspread does not scale. Fix: capacitors sized one by one,
and a MOS capacitor beside each ideal one, which holds the ratio within about
1.5 % over the corners. Code3 became a capacitor step of one unit, because two
half-units carry twice the intrinsic delay of one. Run: deskew prototype decks
at the three corners.

1.34 Deskew first edge late
---------------------------

Symptom: the first deskew bench at tt was non-monotonic (-1.3 ps at the
2-unit carries). Cause: the first ck edge after the operating point is 0.3 to
0.4 ps late by a code-dependent amount, because switched-off bottom plates
start at 0 V and clamp on the first fall, and the fine steps had been tuned on
first edges. Fix: delays are taken at the second edge and the steps retuned.
Run: deskew edge deck and deskew block bench at tt.

1.35 Deskew gap check on a long last ckb pulse
----------------------------------------------

Symptom: the code-change check first read 0.86 of vdd during the enable-low
gap at tt. Cause: a burst ends with one long ckb pulse of about 430 ps, longer
than the window assumed. Fix: the gap window and the code change sit after the
line delay plus 700 to 750 ps. Run: deskew block bench at tt, code-change
deck.

1.36 Lane start-up longer than its skipped bits
-----------------------------------------------

Symptom: the first whole-lane run of all three corners in one sign-off run
showed one bit error at fast_cold, the first compared bit, with 16 bits
skipped for start-up; tt and slow_hot were clean. Cause: every lane deck
starts its transmitter's launch flops and latches from zero, and the received
stream holds wrong bits until the pipeline has filled: the checker finds errors
up to bit 15 at tt, bit 11 at slow_hot and bit 19 at fast_cold. Fix: 24 bits
go to start-up, with the run's length unchanged. Run: lane bench at the three
corners, checked again with 4 to 24 start-up bits.

1.37 Maximum step of 5 ps
-------------------------

Symptom: with a 5 ps maximum step, to save CPU time, the trim deck at tt
stopped at 130 ps with "Timestep too small" at the data amplifier's iref node.
Cause: as in section 1.22, a step that crosses fast edges lands where Newton
cannot converge. Fix: the lane bench keeps 4 ps, and 2 ps at fast process and
-40 C. Run: lane bench characterisation at tt and slow_hot with 5 ps.

1.38 Lane bench over its CPU budget
-----------------------------------

Symptom: the lane bench at tt took 3.50 to 4.07 CPU-s a simulated bit and 21.8
to 24.1 CPU-minutes in all, against 3.5 and 20. Cause: every BSIM-CMG instance
costs about 12 us per Newton iteration whether it switches or not (a deck of
2000 static devices took 340 s of device loading for 14,500 iterations).
Halving the two channels' 32 sections alone saved 11 % of a 4 ns lane deck.
The slicers' trim decode (124 instances) and the bench's launch flops (96)
never decide anything in the lane. Fix: the trim decode moved into the logic
(24 instances a slicer), the words come from PWL sources through bench
inverters, and the channel has ten sections a wavelength at 16 GHz (16
sections). Run: a 4 ns copy of the lane deck at tt with each change, then the
lane bench at tt (1.96 CPU-s a bit, 12.6 CPU-minutes).

1.39 Trim legs starved by their own hold capacitors
---------------------------------------------------

Symptom: in the lane bench's trim decks the slicer at code -63 gave no ones at
all, the opposite of the sign the legs give, and the search ended at small
codes (-7 to 15) at every corner. Cause: the start state had every leg gate at
0 V, so the legs turned on by the code charged up to 63 fF of hold capacitance
from the slicer's 10 fF common-mode node, which sat near 0.28 V instead of
0.53 V for the whole 1.5 ns deck (the 32-fin leg's gate reached only 0.07 V).
Fix: the start state puts the gates of the legs that the code turns on at the
slicer's common mode, and the search uses the sign the circuit gives (the
share of ones falls as the code rises). Run: the trim deck at -63 of the lane
bench at tt, rerun with the common mode and leg gates probed.

1.40 Trim step at the 32-fin leg
--------------------------------

Symptom: with one-fin pull-ups on every leg gate, the trim curve stepped 7.4 mV
from code 31 to 32 and 5.8 mV from 15 to 16 at tt, against an LSB of at most
6 mV. Cause: the precharge edge kicks the on-leg gates up through the legs'
gate-drain capacitance, and a one-fin pull-up left the 32-fin gate 4.7 mV
above the common mode at evaluation, so the large legs were stronger per fin.
Fix: pull-ups of 1, 1, 2, 4, 8 and 16 fins for the 1- to 32-fin legs, which
gave 3.6 and 3.2 mV. Pull-ups as wide as their legs gave 3.2 and 2.6 mV but
only 146.7 mV of range. Run: slicer trim sweep of the receiver front-end block
bench at tt.

1.41 Raw-offset search against a zero decision level
----------------------------------------------------

Symptom: the mismatch part of the receiver front-end block bench stopped with
"the search never saw both decisions" at tt and slow_hot. Cause: a decision
counted as a one above 0 V, so a low output of a few microvolts counted as a
one. Fix: the decision level is half the supply. Run: receiver front-end block
bench, mismatch part, at tt and slow_hot.

1.42 Trim legs without hold capacitors
--------------------------------------

Symptom: without the leg gates' hold capacitors, code 16 fell below code 15 and
code 32 below code 31 at tt. Cause: the clock kick on an undamped gate grows
with the leg, so the larger legs lost strength per fin. Fix: the hold
capacitors of 1 fF a fin stay; 4 fF a fin gave 3.8 mV steps but a smaller
range. Run: slicer trim sweep at tt without the hold capacitors.

1.43 ck to ckb spacing falls with the deskew code
-------------------------------------------------

Symptom: at slow_hot the lane chose deskew code 109 and dcd 15, which gave a ck
to ckb spacing of 112.5 ps against a target of 128.3 ps, so slicer B samples
about 16 ps early. On the clock path the spacing at dcd 8 fell from 117.9 ps at
code 0 to 101.7 ps at code 255, and the dcd steps were 1.9 ps at slow_hot and
1.8 ps at fast_cold against 2.6 ps at tt. Cause: the delay branch of every
coarse section loses 1.1 ps (tt) to 2.3 ps (slow_hot) more high time than its
bypass, because the two branches start and end on different loads, and the
merge NAND's one-fin PMOS into six fins loses 3 to 4.5 ps a section. The dcd
step follows gate delay, so it shrinks at the fast corner and the range no
longer covers the spine's loss at slow_hot. Fix: none landed. Matching unit
inverters in the bypass branch, two-fin merge PMOS and RC edge stages on ck and
ckb held the spacing within 3.2 ps over codes 0, 109 and 255 and gave 105 to
108 ps at dcd 0 and 142 to 147 ps at dcd 15 at slow_hot and fast_cold, but the
middle dcd step grew to 3.6 to 3.9 ps, the fine range fell to 0.95 of the
largest coarse step at slow_hot, and the block bench's operating point failed
for 2 of 68 codes at slow_hot and about 10 at fast_cold. Run: deskew block
bench and test decks with the bench loads at tt, slow_hot and fast_cold; lane
bench at slow_hot.

1.44 Eye deck with too few data crossings
-----------------------------------------

Symptom: the model bench's eye deck at tt stopped with too few data crossings
(5). Cause: the transmitter spends 16 to 20 bits filling its pipeline from
zero, so 24 PRBS bits before the long low run left about 8 crossings. Fix: 32
PRBS bits, and crossings taken up to 2 UI before the step's own crossing. Run:
model bench, eye deck, tt.

1.45 Data step record short of 24 UI
------------------------------------

Symptom: the far-end step record ended before 24 UI after its crossing. Cause:
the pad crossing comes 676 ps (tt) to 705 ps (slow_hot) after the word change,
more than the 4 UI the record allowed. Fix: 6 UI allowed. Run: model bench, eye
deck, tt and slow_hot.

1.46 Spine figures taken before clk_rx settled
----------------------------------------------

Symptom: the spine's branch delays and high-time losses moved between runs of 1
ns. Cause: clk_rx's period reads 246 to 248 ps until about 1.5 ns after a start
from zero. Fix: the figures come from the last two periods of the 2.1 ns
nominal drift deck. Run: model bench, receiver decks, tt.

1.47 dcd table by superposition
-------------------------------

Symptom: superposing the four dcd bits missed the measured spacing at dcd 15 by
3.1 ps. Cause: the dcd steps are not independent. Fix: the table is
interpolated between the measured dcd codes 0, 1, 2, 4, 8 and 15. Run: model
bench, clock decks, tt.

1.48 Slicer residual of one LSB after the trim search
-----------------------------------------------------

Symptom: the residual offset after the trim search is about one LSB rather than
half, and at slow_hot slicer A's residual (5.1 mV) exceeds the LSB (3.4 mV).
Cause: the search keeps the upper code of its final bracket, and the 4-decision
runs with cal_en and the slow pad ramp with cal_en released differ by about 1.7
mV at the slicer input. Fix: none; the residual stays inside the 12 mV of the
voltage budget and the model takes the measured value. Run: model bench, tt,
slow_hot and fast_cold.

1.49 Settled start of the clock decks withdrawn
-----------------------------------------------

Symptom: receiver decks started from the end state of a short settling deck
cost 330 CPU-s at tt instead of 409, but moved the clock delays by up to 1.3 ps
and the ck to ckb spacing by about -1.7 ps against decks started from the
operating point, and the first ck_b0 pulse came out 173 ps high. Cause: not
found; the OSDI devices' internal nodes are not written by wrnodev, and the
deskew input carries another load with en low than with en high. Fix:
withdrawn, the decks start from the operating point. The settling deck first
stopped with a time step too small at node code0, because the code and en nets
driven through 1 kohm had only gate capacitance; 0.15 fF on each, as inside
lane_rx, fixed that. Run: model bench at tt, with and without the settled
start.

1.50 Slow settling of clk_rx from a preset start
------------------------------------------------

Symptom: clk_rx needs about 1.5 ns after a start from zero before its period
settles within 0.5 ps. Cause: the clock amplifier's outputs start from the data
lane's operating point with the driver held in one state (0.596 and 0.470 V
against 0.5415 V under a clock), which leaves the 4 fF coupling capacitors
about 55 mV off, and the quiet lead-in before the first pad edge charges the
inverter's input by about 30 mV through the 240 kohm feedback resistor. Fix:
none landed; presetting the cycle means alone still moved the period by about 4
ps. Run: settling decks s1 and s2, tt.

1.51 Driver swing spread over mismatch seeds
--------------------------------------------

Symptom: the bench's 20 seeds gave far-end VOD of 141.8 to 212.1 mV at
fast_cold -40 C and down to 110.8 mV at slow_hot. Cause: the plain PMOS mirror
ran at a gm/Id near 7.8 /V at fast_cold, and the servo's pair and loads added
about 2 % per 10 mV at slow_hot. Fix: a resistor-degenerated mirror (55 and
1650 ohm, m=300 and m=10), degenerated servo loads and a 2-fin servo drive;
every seed now lands within 114.0 to 184.0 mV at every corner and both
temperature ends. Run: driver bench, fast_cold -40 C and slow_hot 125 C, then
all nine runs.

1.52 Mirror source starved by degeneration
------------------------------------------

Symptom: with m=300 and 65 ohm, and with m=360 and 70 ohm, the source current
error was -7.9 % at slow_hot and the bench stopped with a loop gain below 1 at
1 kHz. Cause: the resistor's drop left the source no drain voltage with its
gate at vss. Fix: 55 ohm, which leaves 90 mV of gate room. Run: driver bench,
slow_hot.

1.53 Servo systematic error with degenerated loads
--------------------------------------------------

Symptom: with 80 kohm servo loads and the 8-fin drive the current error was
-1.06 % at slow_hot, and -2.80 % with 160 kohm. Cause: servo_mid sat 95 mV
above servo_load and squeezed the output load's drain. Fix: a 2-fin servo
drive. Run: driver bench, slow_hot.

1.54 Driver operating point at slow process and -40 C
-----------------------------------------------------

Symptom: the first static run stopped with a time step too small at node iref.
Cause: the bench's starting guesses for the mirror and servo_mid were far from
the new design's values. Fix: 0.15 V and 0.37 V. Run: driver bench, slow_hot
process at -40 C.

1.55 Serialiser bench wiring not that of the lane
-------------------------------------------------

Symptom: the pad swing in the serialiser block bench read 51 to 62 mV against
about 120 to 146 mV in the lane. Cause: the bench used single-track pad routes
(125 ohm) and gate wires (304.5 ohm), while lane_tx uses 8 and 2 tracks. Fix:
the bench's wires match lane_tx, and its bridges start from their own operating
point. Every earlier pad-edge figure came from the old wiring. Run: serialiser
block bench at SS, 0.665 V, -40 C, before and after.

1.56 Pad edges over the corners with a transistor turn-off
----------------------------------------------------------

Symptom: on the corrected bench the pad edges ran from 12.7 ps at fast_cold to
28.7 ps at slow_hot. Cause: the switch gates' turn-off followed transistor
drive alone. Fix: a strong turn-off device through 1200 ohm x rspread, which
gives 24.4 to 31.4 ps over the three sign-off corners. At SS, 0.665 V, -40 C
the edges are 16.4 to 18.3 ps, below the 20 ps budget, and a resistor that
meets it there (1500 ohm) breaks 35 ps at slow_hot, so the miss stands in the
pending list. A current-starved pull-up made the edges depend on the pattern
(18.9 to 26.5 ps) and was not landed. Run: serialiser block bench at tt,
slow_hot, fast_cold and SS -40 C.

1.57 Overlap pairing window of the serialiser bench
---------------------------------------------------

Symptom: at fast_cold the bench stopped with no turn-off edge within 62.5 ps,
because the PMOS overlap reached 57 to 64 ps. Fix: a one-UI window, since the
previous turn-off is always at least two UI away. Run: serialiser block bench,
fast_cold.

1.58 Pad edges set by temperature at the crossed corners
--------------------------------------------------------

Symptom: pad edges of 18.8 to 21.1 ps cold and 34.1 to 35.5 ps hot at the
crossed corners (ss_passives_fast 35.2 to 35.5 ps against 35 ps). Cause:
temperature sets the edge, and its spread over the crossings is wider than the
20 to 35 ps window, so re-centring cannot fix it. Fix: open, listed. Run:
crossed-corner sweep, serialiser block bench.

1.59 Driver swing over seeds at crossed fast corners
----------------------------------------------------

Symptom: seed VOD of 151.2 to 205.0 mV at FF, 0.665 V, 125 C with rspread 1.15,
and 102.8 to 157.3 mV at FF, 0.735 V, -40 C with rspread 0.85. Cause: the plain
mirror of the committed driver, as in the swing spread above. Fix: the
degenerated mirror; the crossed corners are to be rerun on it. Run: crossed-
corner sweep, driver bench, committed driver.

1.60 Deskew carries with larger fine capacitors
-----------------------------------------------

Symptom: steps of -0.06 to -0.41 ps at codes 8 and 24 at three crossed corners
with 0.327 fF fine capacitors. Cause: monotonicity needs the span of fine codes
0 to 7 below the smallest coarse step, while the fine range must exceed the
largest, and the taps differ by about 4 % along the line. Fix: the 0.319 fF
version is monotonic at both hot crossings. Run: crossed-corner sweep, deskew
block bench.

1.61 Clock path start at a crossed corner
-----------------------------------------

Symptom: the clock-path block bench at FF, 0.735 V, -40 C with rspread 0.85
stopped at 38.6 ps with a time step too small at node dpad_p, with both
slicers' latches balanced at the operating point. Cause: not found; the same
bench passed after the amplifier and deskew changes. Run: crossed-corner sweep,
clock-path block bench.

1.62 Trim range short at slow process and -40 C
-----------------------------------------------

Symptom: the slicer's trim range was +-141.8 mV at SS, 0.665 V, -40 C against
+-150 mV. Cause: with 24 input fins the legs' current relative to the pair's gm
is lowest cold. Fix: a 22-fin input pair, which gives +-154.3 mV there,
monotonic, with steps of 1.73 to 3.73 mV. Run: receiver front-end block bench,
trim sweep, slow_hot process at -40 C.

1.63 Comparison in an ngspice control line
------------------------------------------

Symptom: in the slicer bench the operating point failed after the first step.
Cause: let positive = code > 0 redirected the output to a file named 0, so the
leg levels became tens of volts. Fix: gt and lt. Run: slicer bench development
deck, tt, 2 seeds.

1.64 Operating point of each trim step
--------------------------------------

Symptom: 300 to 800 iterations for the operating point of every step of the
slicer bench. Cause: the SR latches of the nominal solution sit at their
balanced point, and trim-line nodesets that disagree with the code send the
solver back to gmin stepping. Fix: each seed's own operating point as nodesets,
trim lines left out, leg gates set for each code. Run: slicer bench, tt, 20
seeds.

1.65 Amplifier start-up kick half on
------------------------------------

Symptom: seeds 3, 6 and 14 had the amplifier's detect node at 0.33 to 0.38 V
and its kick gate at 0.18 to 0.23 V, and needed gmin stepping. Cause: the
12-fin sense device beat the 2 uA sink only about 2x in weak inversion. Fix: 36
fins cleared seeds 6 and 14. Seed 3 remained, because its constant-gm cell was
nearly off. Run: one-seed operating-point decks, tt.

1.66 Amplifier gain spread over mismatch seeds
----------------------------------------------

Symptom: twice the line-to-slicer-input DC slope ranged 0.26 to 2.36 over 20
seeds at tt (13 below 1.5) and 0.25 to 2.03 at SS, 0.665 V, -40 C (19 below
1.5). Cause: the constant-gm cell set gm from a delta-Vgs of only about 36 mV,
so 10 mV on each device moved the cell current by tens of percent, and the
one-fin replica tail moved the tail current too. Fix: section 1.73. Run: slicer
bench records, tt and SS -40 C.

1.67 Trim DNL under mismatch
----------------------------

Symptom: the step from code 3 to 4 of seed 4 slicer A is about 7.4 mV, 2 to 3
LSB, so residuals reach 8 to 9.8 mV. Cause: each binary leg carries its own 10
mV of mismatch. Fix: none needed; the residual stays within 12 mV at every
corner and both temperature ends. Run: slicer bench, tt.

1.68 Slicer bench step at fast_cold
-----------------------------------

Symptom: with a 2 ps maximum step the slicer bench stopped with a time step too
small during slicer A's decision at fast_cold. Fix: 1 ps at fast process below
0 C. Run: slicer bench, fast_cold.

1.69 dcd steps that depend on earlier codes
-------------------------------------------

Symptom: at slow_hot, code 0, with a bench clock of 112 ps high time, dcd 15
gave 131.3 ps when set first and 138.5 ps after dcd 0, and dcd 8 gave 116.5
then 113.6 ps. Cause: a switched-off dcd capacitor's bottom plate floats, and
the clock pumps it to a level that depends on the codes held before; the same
plates sent operating points to gmin stepping. Fix: PMOS capacitors of 12, 24,
48 and 96 fins with source and drain on the dcd line. Run: deskew test deck
with its slicer loads, dcd stepped in windows, slow_hot.

1.70 dcd range on the real clock path
-------------------------------------

Symptom: with the landed line, code 255 at dcd 15 gave 112.4 ps against 128.3
ps at slow_hot, with steps from 6 ps down to 1.4 ps. Cause: the spine loses
about 13 ps of high time and the line 10 to 16 ps more over the codes, while
the switched capacitors lost effect as more were switched in. Fix: the PMOS-
capacitor steps, a 2-fin ckb pull-up and an RC in the ck branch; at slow_hot
code 255 dcd 0 to 15 now spans 95.1 to 134.8 ps, and at fast_cold code 0 116.6
to 150.1 ps. Run: clock-lane seed bench without seeds, slow_hot and fast_cold.

1.71 RC in the ck branch shrinks the capacitor steps
----------------------------------------------------

Symptom: after the RC was added the fine range fell to 0.953 of the largest
coarse step at tt and 0.898 at fast_cold. Cause: the fine steps and the 8-unit
section reach ck through the slope of the first ck stage, which the RC
isolates. Fix: larger fine and 8-unit capacitors; the first try overshot and
left a -0.36 ps step at code 240 at slow_hot. Run: deskew block bench at tt,
fast_cold and slow_hot.

1.72 Restart from saved node voltages drops a clock pulse
---------------------------------------------------------

Symptom: a clock-lane seed deck started from saved node voltages dropped one
clock pulse about 1 ns in. Cause: wrnodev writes no internal nodes of the OSDI
devices, so they start from zero. Fix: every deck starts from zero with the
centre tap preset. Run: clock-lane seed bench, slow_hot.

1.73 Amplifier bias against mismatch
------------------------------------

Symptom: the amplifier's gain over 20 seeds spread from 0.26 to 2.45 at tt and
0.28 to 2.30 at SS, 0.665 V, -40 C (section 1.66). Cause: a 36 mV delta-Vgs in
the constant-gm cell and a one-fin replica tail. Fix: each half of the pair has
its own triode tail and a 2.0 kohm x rspread resistor joins the sources, so a
bias error reaches the gain about 2.3 times smaller; the constant-gm cell has a
fin ratio of 64 (about 115 mV across its resistor), its PMOS mirror is
degenerated, and a one-third replica sets the tails. The gain over 20 seeds is
now 1.74 to 2.19 at tt, 1.68 to 1.83 at slow_hot, 1.59 to 2.42 at fast_cold and
1.74 to 2.30 at SS -40 C. It costs 84 against 62 uA at tt, the bandwidth falls
from 16.8 to 13.3 GHz, and the offset at the slicer input grows to about 25 mV
rms, still well inside the trim range. Run: amplifier gain deck with two
slicers as load and 20 seeds at the four conditions; receiver front-end block
bench, ac and prbs, tt.

1.74 Low tail gate in the first amplifier redesign
--------------------------------------------------

Symptom: a seed at tt had a gain of 2.50 with the replica tail's node at -32
mV. Cause: 8-fin triode tails left the tail gate near 0.34 V. Fix: 6-fin tails
and a one-third replica. Run: amplifier gain deck, tt, 20 seeds.

1.75 Amplifier start-up kick at fast_cold
-----------------------------------------

Symptom: a seed at fast_cold had the kick gate at 0.25 V and a gain of 2.95.
Cause: the cell's 1.4 uA copy at -40 C with rspread 1.15 against a 1 uA sink
that varies by +-40 % over seeds. Fix: a 0.5 uA sink and a doubled sense
device; supply ramps from zero bring every seed up in the working state at SS
-40 C and fast_cold. Run: amplifier gain deck and start-up deck, fast_cold, 21
copies.

1.76 Deskew line non-monotonic after the dcd rework
---------------------------------------------------

Symptom: a step of -0.356 ps at code 240 at slow_hot, and -0.039 ps at code 192
after a first correction. Cause: the 8-unit section's capacitor step (21.1 ps)
was longer than a real unit (19.9 ps), and larger fine capacitors brought the
fine span within 0.02 ps of it. A 0.3 fF trim of the 16-unit section's last
unit, as first planned, would have shortened the carry into code 128 by about
6.7 ps. Fix: 1.58 fF on the 8-unit step, fine capacitors 2 % up, 0.03 fF off
the last unit of the 16-unit section and 0.01 fF off the 8-unit section's;
monotonic at tt (0.321 ps smallest step), slow_hot (0.036 ps) and fast_cold
(0.281 ps), fine range 1.003 to 1.087 of the largest coarse step. At SS, 0.665
V, -40 C the carries into codes 48 to 240 still step back by up to 0.089 ps,
listed. Run: deskew block bench at the three corners and at slow_hot process,
-40 C.

1.77 Model training on a sliver window
--------------------------------------

Symptom: the model bench at slow_hot printed a late margin of -0.130 UI while
every other bit held about 0.19 UI or more. Cause: the deskew table built by
superposition steps back by about 1 ps at three carries at slow_hot, so for bit
9 a single code (128) passed beside the full window, and training took that
sliver because it lay nearest the middle of the line. Fix: only windows at
least half as wide as the widest are candidates, which gives 0.188 UI on the
same characterisation. The logic's deskew loop must apply the same rule. Run:
model and lane benches at slow_hot in the clean-clone CI run of revision
5105a20.

1.78 Planted driver fault that stopped its bench
------------------------------------------------

Symptom: in the clean-clone CI run of revision b0a03d6 the planted fault that
doubles the driver's mirror reference was not counted as caught, because at
slow_hot 125 C the patched driver bench stopped with a servo loop gain below 1
at 1 kHz before it printed a swing, so one run of the row gave no value. Cause:
with the degenerated mirror at half current the servo leaves its working range
there, and the bench rightly fails a run whose loop it cannot measure. Fix: the
driver's planted fault is now a back termination of 200 ohm instead of 100 ohm,
a slip of the two 50 ohm halves, which leaves every loop working and gives a
far-end swing of 218.8 mV at fast_cold -40 C against 190 mV (157.1 mV at
slow_hot 125 C, 187.2 mV at tt). Run: driver bench on a patched copy at tt,
slow_hot at both temperature ends and fast_cold -40 C.

1.79 Pins of the lane unlike those of every other deck
------------------------------------------------------

Symptom: the lane put 10 um of M7 in 8 tracks (15.6 ohm) between each pad and
its termination or driver, while the driver bench, the start deck and the
model's decks put rx_term straight on the pads. At slow_hot that left about
90.7 mV across the far-end termination against the 110 mV vod row, while the
driver bench read 123.2 mV. Cause: every deck built its own pins, so the pin
that carried line current differed between them. Fix: one transmit-pin level
(driver, route, pads and the back termination at the pad) and one receive-pin
level (pads, rx_term at the pad, and a route to the amplifier that carries no
DC), used by the lane, the driver bench, every model deck, the slicer bench and
the block benches. The back termination moved out of tx_driver with its
planted fault. The start deck now reads 122.72 mV across the far-end
termination at slow_hot, the same figure as the driver bench (122.7 mV). In
the lane the eye at the slicer input rose from 206.0, 154.9 and 220.3 mV to
260.3, 194.5 and 283.1 mV at tt, slow_hot and fast_cold, and the model's
eye-height error fell from 18.11, 16.91 and 25.10 % to 3.34, 2.78 and 6.57 %
(0 errors in 264, 260 and 264 bits). Run: driver and model benches at
slow_hot, and the lane bench at the three corners, on the pin levels.

1.80 Source current lost to the transmit route
----------------------------------------------

Symptom: with the transmit pin's route of 1.95 ohm per side between the bridge
and the pad, the driver's source current at slow_hot fell from 3.012 to
2.969 mA (error -1.02 %) and the far-end swing from 123.2 to 121.4 mV. Cause:
the whole bridge current crosses the route, so the top of the bridge rises by
about 6 mV while the reference's replica still copied the old load, and the
source works in triode at slow_hot. Fix: Rreplica from 780 to 840 ohm, 30 times
half the line load plus one route, which gives 3.001 mA (+0.04 %) and
122.7 mV. Run: driver bench at slow_hot, before and after.

1.81 Amplifier devices at a length the kit does not draw
--------------------------------------------------------

Symptom: nine devices of rx_amp (input pair, replica, feed, constant-gm cell
and start-up sense) were netlisted at l=40n, which simulates but cannot be
drawn, and the kit's cards are fitted at 21 nm. Fix: each is a series stack of
two l=20n devices with the fins of one, and the wire-load annotation that every
bench runs fails on any gate length other than 20n. The amplifier gives a gain
of 1.661 and 11.18 GHz into both slicers at slow_hot (1.731 and 12.79 GHz as
netlisted before). Run: model bench at slow_hot on the stacks.

1.82 Slicer B undecided at the end of a slicer-bench step
---------------------------------------------------------

Symptom: the slicer bench at slow_hot 125 C stopped on seed 18, whose slicer B
ended two residual steps with q at 0.384 and 0.438 V, which the bench counts as
a slicer that does not decide. Cause: the amplifier stacks put nine more
devices ahead of the slicers in each seed's file, so every seed drew new
offsets, and this slicer's threshold fell where two bisection steps put its
input 1 to 4 mV past it. At slow_hot such an input still leaves slicer B
between the rails 60 ps after its edge, where the bench read it. Fix: the
decisions are read 125 ps after slicer B's edge, when it would reset in the
lane. Worst residual 7.741 mV of 40 slicers, codes -10 to 12, 339.5 CPU-s.
Run: slicer bench at slow_hot 125 C, before and after.

1.83 Lane deck stopped by the stacked amplifier pairs
-----------------------------------------------------

Symptom: the lane bench at tt stopped its lane deck at 9.458 ns with
"Timestep too small" at the clock receiver's reference node, after 206 CPU-s.
Cause: with the amplifiers' stacked input pairs the solver fails there at a
4 ps maximum step. The same deck with the amplifier as it was before the
stacks, or with a 3 ps step, runs past that point. Fix: the lane deck takes a
maximum step of 3 ps. Run: lane bench at tt, and the lane deck cut at 9.5 ns
with either change.

1.84 Trim DAC not monotonic under mismatch
------------------------------------------

Symptom: with 20 mismatch seeds that no bench used, at fast_cold and 125 C,
one slicer's trim search ended at code 16 with 24.9 mV of residual offset
against the 12 mV row. Its threshold moved from below the amplifier's 75.9 mV
offset at code 15 to about 101 mV at code 16. Cause: the six binary legs a
side had their gates at the slicer's common mode, where a leg's current moves
by about a fifth for 10 mV of threshold, and the bench gives every instance
the same 10 mV sigma whatever its fins. The 15 to 16 carry swaps four legs
(15 fins) for one (16 fins), so its step can exceed the whole range below it.
A segmented DAC of unit legs does not help, since any carry that swaps more
than a fin or two is exposed in the same way. Fix: a second input pair of the
main pair's 22 fins on the same tail, with its gates on two resistor DACs of
the kit's ideal resistors. Each DAC is the conductance-weighted mean of vdd,
vss and seven word lines (20 Meg down to 312.5 kohm). A line stays on its
resistor whether high or low, so the DAC's total conductance never changes,
and each code step raises the n word and lowers the p word by one unit. No
transistor is switched by the code. The pair's mismatch gives one fixed
offset, and a fixed device's current rises with its gate voltage whatever its
threshold, so no step can reverse. The only error left is the line source:
one of resistance r takes r/R from the weight of a line of R, which at a
word's 63 to 64 carry shrinks the step by at most 4096 r / 20 Meg of a unit,
so line sources under 4.9 kohm keep every step rising with any mismatch
(equal 1 kohm sources take 7 % off the code step there; 5.9 kohm and 6 %
with the 24 Meg unit of 1.85). The slicer drops
from 59 to 25 transistors, which takes 68 instances out of the lane deck. Run:
receiver front-end block bench, trim sweep at SS, 0.665 V, -40 C: +-199.4 mV,
steps 1.92 to 3.38 mV, monotonic (schematic, revision 1b88105 cells before
the pin merge).

1.85 Uneven trim steps with one word moving a code
--------------------------------------------------

Symptom: the first resistor-DAC trim, with 6-bit words of 32 each at code 0
and one word moving at each code step, swept to +-244.2 mV at SS, 0.665 V,
-40 C with steps of 2.76 to 6.76 mV, the largest at 31 to 32 against the
6 mV LSB row. Cause: the words' sum alternated between 63 and 64, so the
pair's common level moved by half a unit every code, and at a large code the
raised side's device has much more transconductance than the lowered side's,
so steps that raise the n word were about twice the others. Fix: 7-bit words
from 64 and both words moving at every step (n up, p down), which keeps the
common level fixed. Run: receiver front-end block bench, trim sweep at SS,
0.665 V, -40 C, before and after. The same sweep at fast_cold, -40 C then
gave steps of about 6.3 mV, because the threshold moves by 2.3 times the DAC
voltage there against 1.4 times at SS, -40 C, so the unit went from 20 to
24 Meg: +-169.1 mV with steps of 1.28 to 2.67 mV at SS, -40 C and +-299.8 mV
with steps of 3.99 to 6.01 mV at fast_cold, -40 C, monotonic (revision
91293f9).

1.86 First slicer decision after the operating point
----------------------------------------------------

Symptom: with the slicer bench counting three decisions at each trim step, a
two-seed run (seeds 1001 and 1002) at fast_cold and 125 C gave residual
offsets of 5.9 to 16.5 mV, and one slicer's search failed its check beside
the result. Cause: the first decision after the operating point starts from
the tail and kickback state of a clock held low and sat up to about 15 mV
from the threshold of the later decisions, while the residual steps took only
that first decision. Fix: every step runs one decision that is not counted,
the line source alternates between slicer A's and slicer B's levels in every
clock period, and the residual steps also decide in the running clock. The
same two seeds then gave 0.87 to 4.15 mV. Run: slicer bench at fast_cold,
125 C, seeds 1001 and 1002, before and after.

1.87 Trim deck stopped at tt
----------------------------

Symptom: the model bench's trim search at tt stopped at its fourth deck, both
slicers at code 7, with "Timestep too small" about 10 ps after a slicer clock
edge, at the amplifier's reference node. The same deck passed at slow_hot and
fast_cold, and at tt without the trim DAC's hold capacitors, but failed with
hold capacitors of 11, 22, 30 and 44 fF and with the amplifier before its
stacks. Cause: a Newton failure as the tail turns on with a 4 ps maximum step,
the step that the bench had already found to be at the edge at tt. Fix: the
trim decks take at most a 3 ps step, and every trim deck then runs at tt,
slow_hot and fast_cold. Run: trim search of the characterisation, the three
corners, revision 1d5677b.

1.88 Trim DAC gates without hold capacitors
-------------------------------------------

Symptom: with the hold capacitors removed, as a trial after 1.87, the slicer
bench at fast_cold and 125 C (three counted decisions) found codes -50 and
-32 for seeds 1001 and 1002 of slicer A, and slicer B of seed 1001 never
crossed its offset. With the capacitors the same seeds took -9, 20, -14 and -6
(nine counted decisions). Cause: the
trim gates see 33 kohm from the DACs, and without a hold capacitor the
22-fin trim devices' own gate capacitance to the tail and drains couples so
much of each evaluation's swing onto them that the trim pair no longer acts
as a held input. Fix: the 22 fF hold capacitors stay, and the trim decks take
the smaller step of 1.87. With them the codes held over nine counted decisions
(2.5 ns) and the residuals were 0.80 to 0.88 mV. Run: slicer bench at
fast_cold, 125 C, seeds 1001 and 1002, nine decisions, with and without the
hold capacitors.

1.89 Sampling instants quantised by the coarse offsets
------------------------------------------------------

Symptom: with the eye and tables simulated at every supply and temperature
condition, slicer A's sampling instant at tt read 7.65 ps at the corner's own
condition but 2.14 ps at 0.735 V and 2.46 ps at -40 C, a move the clock
decks did not show. Cause: near the instant the typed offsets of the sampling
deck are 4 ps apart, so each condition's instant jumped between two brackets,
and the model took the jump for drift. Fix: the coarse deck finds the instant,
then every condition runs offsets in 1 ps steps around it with two guards a
side, and a bracket wider than 2.5 ps fails the bench. Slicer A then reads
5.68 ps at the corner's condition and 4.87 to 6.09 ps at the others. Run:
model bench at tt, first runs with the condition decks.

1.90 Clock deck at 0.735 V stopped early
----------------------------------------

Symptom: the clock-path deck at 0.735 V and 25 C (tt process) stopped at 253
ps with "Timestep too small" at node iref_rx_clock, after singular-matrix
warnings at the clock receiver's input, while the drift deck of the same
condition and the nominal clock decks ran. Cause: not found; it is the node
named in the lane's stop at fast_cold in the review of the first lane. Fix: a
condition deck that fails this way runs once more at a 2 ps maximum step (1 ps
where the corner already uses 2 ps), and its cost is counted with the failed
run's. Run: model bench at tt, first runs with the condition decks.

1.91 Aperture pulse through the amplifier
-----------------------------------------

Symptom: a 20 ps pulse at the data pads reached the slicer input 61 ps wide at
the slicer's threshold, 6 mV over its background, and the measurement stopped
on a pulse that did not fall back within 0.45 UI. Cause: the amplifier's pole
and the pads stretch any pulse to several times the slicer's aperture, and a
symmetric window over a slope longer than itself decides as a point sampler
would, so the decisions could not show the aperture. Fix: the aperture deck
drives both slicers and the demux from 50 ohm bench sources at the amplifier's
output common mode with a 3 ps pulse (1.5 ps edges), which reaches the slicer
input 3.8 ps wide. The amplifier's bandwidth stays in the eye, where the model
has it. Run: model bench at tt, first runs with the aperture deck; aperture
deck alone at tt.

1.92 Aperture decisions that flip back beside the clock edge
------------------------------------------------------------

Symptom: on the slicer with the resistor-DAC trim, slicer B's decisions over
the swept pulse at tt read 0001000111111 from early to late: a pulse 3.5 ps
before ckb's 50 % crossing was seen, and pulses 2.4 to 0.4 ps before it were
not. Cause: a pulse on the rising clock edge reaches the input pair while the
tail turns on and the edge kicks the inputs, so the outcome does not follow the
pulse's overlap near that end. Fix: up to three flipped steps beside either
end of the span are accepted and the span runs from the outermost ones, which
counts them against the aperture (5.97 ps instead of about 2 ps on that run);
a flip further inside still fails the bench. Run: aperture deck alone at tt on
the merged pins and trim tree.

1.93 Nominal eye deck stopped early at tt
-----------------------------------------

Symptom: on the tree with the shared pin levels and the resistor-DAC trim, the
model bench's nominal eye deck at tt stopped at 367 ps with "Timestep too
small" at node iref_rx_data, after 5.9 CPU-s, while the same deck ran at
slow_hot and fast_cold. Cause: not found; like section 1.90 it is a stop at a
reference node early in a run from the preset start. Fix: every transient deck
of the block characterisation, in the model and lane benches alike, runs once
more at the next shorter maximum step after a failed run, prints
deck_retried_NAME and counts both runs' CPU time. Run: model bench at tt on
the merged tree.

1.94 Lane deck stopped early at tt
----------------------------------

Symptom: on the tree with the shared pin levels and the resistor-DAC trim, the
lane deck at tt stopped at 9.46 ns with "Timestep too small" at node
xck0.n_m0_d (the bench inverter of ck0) after 180 CPU-s. Cause: not found.
Fix: the deck ran again at a 2 ps maximum step as every transient deck of the
benches now does after a failed run, and passed with 0 errors in 264 bits, but
took 989 CPU-s, so the bench cost 1635 CPU-s against 1031 before the merge.
Run: lane bench at tt on the merged tree.

1.95 Kick runs on a clock that had not settled
----------------------------------------------

Symptom: the first slicer kick runs at fast_cold, 1.35 ns long, put the ck
edges at 6.6, 167.6, 749.1, 990.9 and 1237.4 ps and gave a ck to ckb spacing
of 90.6 ps, against 137 ps in the clock tables at the same codes, with kick
peaks of 20 mV. Cause: the clock receiver needs about 1.5 ns from its start
state before its period settles, and the last three periods of the run
reached back into the start. Fix: 2.1 ns runs of which only the last two
periods are taken, which gave a spacing of 137.7 ps and peaks of 5.3 and 3.7
mV. Run: slicer kick decks alone at fast_cold, then the lane bench at
fast_cold on revision 06ddd10.

1.96 Kick taken at zero input
-----------------------------

Symptom: with each slicer's decision fixed by trim codes of +-40 at a common
mode input, the fitted kick changed the model's eye of the lane's own bits by
0.1 mV (slicer B 275.5 mV against the transistors' 220.3 mV, error 25.06 % at
fast_cold), while the transistor slicer input, averaged over the lane's own
bits and signed by each bit, rose by 21 mV in the 10 ps before each ck edge and
fell by 40 mV within 6 ps after each edge of either clock. Cause: most of the
kick follows the input pair's imbalance, which the input sets and the trim
legs do not, because the legs load xp and xn beside the pair. Fix: two runs
hold the data pads at the line's levels of either sign, so the fit carries a
part that scales with the slicer input at the edge (0.157 of it at slicer A's
ck edge and 0.044 at slicer B's at fast_cold) beside the decision part and the
product of both decisions. The model's comparison, rerun on the stored
waveforms of the same lane run with that fit, puts slicer B 42 mV below slicer
A, against 49 mV in the transistors. On the new pin levels the lane bench at
fast_cold then gave a model error of 14.41 % (model 323.9 mV, transistors
283.1 mV). Run: lane bench at fast_cold on revisions 06ddd10 and cadbd91.

1.97 Lane run with other neighbour states stopped
-------------------------------------------------

Symptom: with the neighbours' PRBS7 started from 0x5a, 0x27, 0x71 and 0x0d the
tt lane deck stopped at 6.2 ns with "Timestep too small" on iref_rx_clock after
155 CPU seconds, while the run from 0x13, 0x66, 0x48 and 0x2c and the bench's
own run completed with a 4 ps maximum step. Cause: not found in the time
available. The stop falls on the clock receiver's reference node, which no
change of this work touched. Fix: runs of other neighbour states take a 3 ps
maximum step, and the same deck then completed (1028 CPU seconds, 0 errors).
Run: make neighbours at tt on revision 5688ff4, then that deck alone with a 3
ps step.

1.98 Slicer bench read past its transient
-----------------------------------------

Symptom: after the pin levels and the resistor-DAC trim were brought
together, every slicer bench run stopped on its first residual deck with
"measure q_1a_1 find(AT): out of interval". Cause: the counted decisions read
the last output at the transient's own stop time, and the later read of the
pin levels (one UI after slicer B's edge) moved that stop to 515 ps, where
ngspice's last time point fell short of it. Fix: the transient runs 5 ps past
the last read. Run: slicer bench at tt 25 C, tt -40 C and 125 C, slow_hot
-40 C and 125 C and fast_cold 125 C on the merged revision.

1.99 Slicer bench without an operating point at fast_cold -40 C
----------------------------------------------------------------

Symptom: on the merged revision the slicer bench at fast_cold, -40 C stopped
before its seeds with no nominal operating point for cal_en low ("Timestep too
small; trouble with node cal_en"), while the operating point with cal_en high
converged. Cause: the operating point of the front end with the trim DAC's
megaohm gates and cal_en low does not converge under KLU there without a path
to ground on every node. The same run at tt, -40 C later stopped
step decks at about 300 ps with "Timestep too small" at cal_en, with or
without the shunt. Fix: every deck of the slicer bench carries rshunt=1e12,
1 Tohm on every node, against at most 23 Mohm in the trim DAC, and every run
at -40 C takes a 1 ps maximum step, as fast_cold already did. Run: slicer bench
at fast_cold, -40 C and at tt, -40 C on the merged revision (clean-clone CI
runs of revisions 67cd8cb and 456bba1), and each failing deck alone with and
without the shunt and at 1 and 2 ps.

1.100 Trim range short at fast_cold -40 C with the larger DAC unit
------------------------------------------------------------------

Symptom: with the DAC unit at 25.2 Mohm, the slicer bench at fast_cold, -40 C
stopped with "trim code -64 is outside -63..63": one seed's search needed a
code beyond the end of the range. Cause: the unit was raised from 20 to 24 and
then 25.2 Mohm to bring the block bench's largest step at tt and fast_cold,
-40 C under 6 mV, which shrinks the range by the same factor, while the 20
seeds at fast_cold, -40 C already needed codes down to -54 at 20 Mohm. Fix: the
unit is back at 20 Mohm, which gives a largest step of about 6.3 mV at
fast_cold, -40 C in the block bench (listed in the sign-off's pending list)
and keeps every seed inside the range. Run: slicer bench at fast_cold, -40 C on
the merged revision with the 25.2 Mohm unit, and the CI run of the 20 Mohm
unit.

1.101 Model bench stopped on the sampling deck at tt, 0.735 V
-------------------------------------------------------------

Symptom: the clean-clone CI run of revision af1f2f0 ended SIGNOFF FAIL: the
model bench at tt exited on the sampling-instant deck at 0.735 V, so the margin
rows had no value at tt and the planted pre-driver fault could catch nothing.
Cause: the deck stopped with "Timestep too small" on iref_rx_data 0.6 ns into
its 4 ps run, and its fallback at 2 ps stopped on slicer A's reset node at
3.2 ns, at the breakpoint where ck falls and ckb rises; the gear method did
not help at either step. The same deck runs to its end at 1 ps (70 CPU-s
against 31 at 2 ps). Fix: a fallback at 2 ps that stops runs once more at
1 ps, and the bench prints deck_retried_NAME_at_1ps. Run: the model bench at
tt outside CI on revision af1f2f0 (the same stop at 4 and 2 ps), the deck
alone at 1 ps, with gear at 4 ps and with gear at 2 ps, and the model bench
at tt with the fix.

1.102 Slicer bench failed on a note beside a result
---------------------------------------------------

Symptom: in the 100-seed runs (make slicer-seeds) the run of seeds 1001 to 1020
at fast_cold, -40 C printed every residual (worst 2.958 mV) and no failure,
and still exited with an error. Cause: the summary prints its notes (here seed
1020, slicer a: codes -8 and -6 give 1 and 0 ones in 3, so the 50 % code is a
step away from the result -7) on its standard error, and Tcl's exec counts
any output there as a failed command, so a note failed the bench as a failure
would. Fix: the bench takes the summary's standard error with its output and
fails on the summary's exit status alone. Run: make slicer-seeds at fast_cold,
-40 C on revision ef660fb.

1.103 Front-end trim windows too narrow at FF, 0.665 V, 125 C
-------------------------------------------------------------

Symptom: at the crossing FF, 0.665 V, 125 C the receiver front-end block bench
stopped its trim sweep with "the search never saw both decisions" for codes
-31, 15, 16 and 31. Cause: each code's bisection window spanned 60 % of a
guess of 4.5 mV a step either side, and the trim step there is near 8 mV
(code -31 sat at -245.3 mV against a window edge of -248 mV, code -63 at
-371.7 mV). Fix: the windows span 120 % of the guess either side, 0.7 mV of
resolution at code 63 after ten steps. Run: make crossed on the receiver front
end (24 Mohm unit) at that crossing, and the crossed rerun of the front end on
revision ef660fb.

1.104 Slicer bench asked for code -64 beside a failed search
------------------------------------------------------------

Symptom: two runs of the 100-seed sweep (make slicer-seeds, seeds 1061 to 1080
at fast_cold, -40 C and at tt, -40 C) stopped with "trim code -64 is outside
-63..63" after their searches, so none of their 40 slicers got a residual.
Cause: a search whose runs all fall below ends at code -63, and the check
below the result asked for code -64, which no line word can set; the check
above was already held at 63. Fix: the check below is held at -63 too, so the
slicer whose search failed is listed as failed and the other seeds of the run
go on. Run: make slicer-seeds at fast_cold, -40 C and tt, -40 C on revision
d27efb9, and the same two runs again on the fix.

1.105 Two slicers out of trim range at -40 C
--------------------------------------------

Symptom: in the 100-seed runs (make slicer-seeds, seeds 1001 to 1100) the trim
search of seed 1033, slicer a ended at code 63 and that of seed 1076, slicer a
at code -63 at tt and at fast_cold, -40 C; at fast_cold the second one's
threshold at code -63 sat 16.7 mV from the amplifier's offset, over the 12 mV
row. Cause: the offsets at -40 C take codes of -62 to 59 among the other
slicers, so the range has about one code to spare there; seed 1033 a carries
26.7 mV between its trim pair's devices, whose mismatch moves the threshold
by the trim gain, but the share of the trim pair against the input pair and
the latch is not yet separated. Fix: none yet; the miss stands in the
pending list. Run: make slicer-seeds at every corner and both temperature
ends on the circuits of revision 14ed724.

1.106 PRBS checker seeded from both slicers
-------------------------------------------

Symptom: in the logic bench's bring-up on the tt tables, 14 checks failed:
the deskew codes of most lanes came out 2 to 3 codes above the model's and
dcd 2 to 3 below, and at slow_hot two lanes took a window one UI lower. Lane
9's full sweep counted 16 to 19 errors of slicer A at codes 116 to 121, where
the table gives slicer A no error. Cause: the checker seeded its one PRBS7
state from seven consecutive bits, which hold both slicers' decisions, so a
wrong bit of slicer B near its own window edge spoiled the seed and slicer A's
count, and each slicer's window shrank to the overlap of the two. Fix: each
slicer's bits are checked on their own, because a PRBS7 taken every second
bit is the same sequence; two 7-bit states, slicer A from the odd bits of the
raw word and slicer B from the even ones. Run: logic bench, tt, slow_hot and
fast_cold cases, before and after.

1.107 Failed framing confirmation after a retrain hung in the framing state
---------------------------------------------------------------------------

Symptom: the logic bench's ramp case (tt tables every 40 C, retrain period
1000 words) ended in FAILED after the retrain at the 80 C set, with a framing
time-out and one slip counted. Cause: lane 13's code moved from 95 to about
86, its bclk crossed the read clock's sampling point, and the elastic
buffer's realign gave a latency one read cycle shorter, so its stream moved
by one nibble (offset 3 to 7). The confirmation failed and the sequencer
searched again, but the transmitter had already sent its framing words and
was in user traffic, so nothing could be found. Fix: a confirmation accepts
the bit offset modulo 4 and takes the one found, since a realign may move a
lane by a whole nibble while a one-UI move that went wrong shows as a
single bit, and a confirmation that fails runs the handshake again so the
transmitter sends a fresh framing sequence before the search. Run: logic
bench, ramp case every 40 C and every 20 C.

1.108 dcd not retrained on the temperature ramp
-----------------------------------------------

Symptom: over the ramp case the logic's dcd ended two codes below the model's
at 125 C on eleven lanes, which the bench reports but does not fail. Cause: a
retrain searched only slicer A's window near the present code and kept the
dcd of the first training, while the model's ramp trains both at every step.
Fix: a retrain sweeps slicer B at dcd 0 and 15 after the move step and
interpolates dcd again, about 9,700 more word cycles a retrain (2 % of the
1 ms period). Run: logic bench, ramp case, before and after.

1.109 The receiving die gave up on a transmitter reset 200 us later
-------------------------------------------------------------------

Symptom: with the receiving die out of reset first and the transmitting die
200 us later, the sequencer reached FAILED with an acknowledge time-out
unless the bench first wrote a longer time-out. Cause: the default
handshake wait was 4096 word cycles (8.2 us), four attempts in all, far less
than the time by which one die's reset may trail the other's. Fix: the
default is 262,144 word cycles (0.52 ms) a wait, so the link comes up with
no register write, and a die that never answers still ends in FAILED after
about 2.1 ms. Run: logic bench, reset_rx case, with the bench's register
write removed.

1.110 Logic trim codes two below the block search at tt
-------------------------------------------------------

Symptom: the logic's trim search on the model's tables at tt settles on codes
-1 and -1, while the lane bench's block search with cal_en found 1 and 1;
the model's tables put the 50 % point two codes below the found code. Cause:
the characterisation takes each slicer's threshold at the found code from a
slow ramp on the slicer input (5.29 and 4.00 mV at tt with a 2.39 mV step),
while the block search counts clocked decisions with both inputs on the
centre tap, and the two differ by about two codes. The model builds its
table of ones from the ramp threshold, so the logic trained on it lands where
the ramp puts zero. Fix: none needed for the rows, since both codes sit well
inside the 12 mV residual; the lane now runs on the logic's codes, and the
difference is kept in view here. Run: lane bench at tt outside CI on this
revision (logic codes -1 and -1, block search 1 and 1).

1.111 Spine lost the clock at slow_hot with doubled wire loads
--------------------------------------------------------------

Symptom: with wire_scale 2 the lane bench stopped at slow_hot on its clock
path deck with too few clock edges. The taps at bits 0 and 1 swung only from
0.03 to 0.39 V, the high time at bit 0 fell from 125 to 36 ps, and bit 0's
deskew output never switched. At tt the far taps still switched but swung only
from 0.06 to 0.62 V. Cause: a repeater every second bit left 100 um of M6 on
each 16-fin driver, and with doubled loads each segment's wire and taps took
about 40 fF behind 2.4 kohm, so the edges outlasted the 125 ps half period and
every stage clipped the high pulse further. Doubling the repeaters' fins left
bit 0 at 0.06 to 0.57 V. Fix: a repeater at every bit (4 and 16 NMOS fins,
6 and 24 PMOS fins), so no wire runs more than 50 um unrepeated. Bit 0 then
swings rail to rail at every corner at both scales with a high time of 125 to
136 ps (129 and 125 ps at slow_hot with wire_scale 2 and 1). A PMOS of 1.25
times the NMOS gave 117.8 ps at slow_hot with wire_scale 2 and was not kept.
Run: lane2x bench at slow_hot on the circuits of revision 44387d6, then its
nominal clock-path deck with each spine at every corner and both scales.

1.112 Sampling window missed the instant with doubled wire loads
----------------------------------------------------------------

Symptom: with wire_scale 2 the model bench stopped at tt on slicer A's
sampling instant at -40 C (-1.48 ps, bracket 11.17 ps) and at slow_hot on
slicer A at 0.735 V (-0.97 ps, bracket 11.28 ps). The instant lay between a
guard offset and the first of the 1 ps steps. Cause: the 1 ps window is placed
at the pads by the nominal pads-to-slicer latency, but a transition's latency
depends on the transitions before it, so slicer A's window landed 4 to 8 ps
later at the slicer input than it was aimed, with the nominal instant near its
lower end. The instant moved earlier by 5.4 ps at tt, -40 C with the doubled
loads (0.6 ps with wire_scale 1), so it left the window. Fix: a condition
whose instant falls outside the window is run once more with that slicer's
window moved so that its middle falls on the instant found between the guard
and the window's end; a second miss still stops the bench. Run: model2x bench
at tt and slow_hot on the circuits of this revision, sampling decks at each
condition read again offset by offset.

1.113 Deskew fine steps do not follow doubled wire loads
--------------------------------------------------------

Symptom: with wire_scale 2 the model's margins fell to 0.157 / 0.134 UI at tt
and 0.135 / 0.117 UI at slow_hot (0.180 / 0.175 UI at fast_cold), under the
0.15 UI rows, and the deskew line's largest step grew from 1.84, 2.96 and
1.34 ps to 7.43, 10.73 and 5.29 ps. Cause: a coarse unit's delay is set by
its own 0.53 fF and the wire loads on every node of its section, while the
fine steps and the code3 unit are designed capacitors on strong drivers, so
only the coarse units slow when the wire loads double. The fine range over
the largest coarse step fell from 1.003 to 0.648 at fast_cold (deskew block
bench, major carries), and half the local step enters each side's timing
budget. Fix: none landed. Attempt 1 doubled the units' capacitors and raised
the fine steps 1.6 times: 0.857 with wire_scale 1, not monotonic, and 0.664
with wire_scale 2 (largest step 7.7 ps). Attempt 2 tripled the units'
capacitors with fine steps 2.2 times: 0.781, not monotonic, and 0.654 (10.76
ps). Attempt 3 raised only the fine steps, 1.4 times: 1.128 with wire_scale
1, where the line steps back by 4.63 ps, and 1.054 with wire_scale 2, where
it steps back by 0.42 ps. A fine step that scales with a unit's own load,
such as an interpolator between two taps of the line, is the next step. Run:
model2x bench at tt, slow_hot and fast_cold on the circuits of this revision;
deskew block bench at fast_cold with wire_scale 1 and 2 for each attempt.

1.114 Wire-load fault not counted as caught
-------------------------------------------

Symptom: the first wire-load fault, a ladder's R not divided by its track
count, put 62.5 ohm in each transmit pad route and pulled the far-end VOD to
101.4 to 102.2 mV at tt and 81.2 to 82.9 mV at slow_hot, under the 110 mV
row, but the sign-off's fault check reported that no item of the vod row went
from pass to fail. Cause: at tt, -40 C a mismatch seed's run of the driver
bench stopped, so the row had an error at that point rather than a failed
value, and an error is not a catch. Fix: the planted slip is now the track
count applied twice to a ladder's capacitance, which leaves the driver's
operating point alone and takes the pad's return loss to 5.84 to 6.54 dB at
every corner and both temperature ends, so every driver run completes and
the return-loss row fails by value. Run: clean-clone CI run of revision
e19a053 (faults, 3 of 4 caught), then the driver bench at each corner on a
copy with each patch applied.

1.115 Receiving die too large for the flow
------------------------------------------

Symptom: the flow's own synthesis (asap7, CORNER = WC) mapped the receiving
die to 67,958 cells and the transmitting die to 1,916, against 15,000 for
both. Cause: every lane held a full window search (about 1,560 cells), two
trim searches (about 450 each) and a PRBS checker with 8-bit counts, and the
framing block compared all 16 bit offsets of every lane at once (11,708
cells). Fix: one training engine with one checker visits the lanes in turn,
each lane keeps its elastic buffer, gatherer, alignment and marker compares,
and the framing search steps each lane's offset in parallel instead of
comparing all offsets. Run: flow synthesis of both tops before and after.

1.116 Indexed reads of packed lane ports became barrel shifters
---------------------------------------------------------------

Symptom: the first training engine mapped to 10,033 cells in a generic
synthesis, and the register block's per-lane reads to about 1,300. Cause: a
read or write of a packed per-lane port indexed by a lane number is built as
a shifter over the whole vector. Fix: a one-hot lane select with AND-OR reads
and one write site per register, and the per-lane window widths and dcd
slopes held in a ring that rotates one place a lane, so the visited lane's
entry needs no read multiplexer. Run: generic and flow synthesis of the
receiving die, before and after.

1.117 Asynchronous-reset flops cost two cells
---------------------------------------------

Symptom: a lane's data path mapped to 530 cells and the transmitting die to
2,020. Cause: the library's asynchronous-reset flop has only an inverted
output, so every such bit takes a flop and an inverter. Fix: data registers
whose value after reset does not matter (word registers, serialiser, gather
and alignment stages) have no reset, which took a lane to 456 cells and the
transmitting die to 1,788; control state keeps its reset. Run: flow synthesis
of both tops, before and after.

1.118 Framing request hung while the transmitting die was held in reset
-----------------------------------------------------------------------

Symptom: in the logic bench's receiving-die reset case the link was not ready
after 220,000 words, with the sequencer in FRAME_REQ. Cause: a transmitting
die in reset also holds train_ack high, so the receiving die trained on its
idle output and then waited for the acknowledge to fall, while the
transmitting die, once out of reset, waited in IDLE for a request that never
came. Fix: FRAME_REQ times out back to the acknowledge wait with a full
training. Run: logic bench, receiving-die reset case, development runs.

1.119 A word sent after a transmitter reset came within one word of rx_data
---------------------------------------------------------------------------

Symptom: in the transmitting-die reset case rx_valid fell 7.5 ns after the
reset while the first word sent after it reached the output at 9.5 ns, one
word of margin against the two the design requires. Cause: the transmitter's
word register and serialiser were reset with the die, so the line changed at
once. Fix: the transmitter's data registers have no reset, so a word sent
after the reset leaves one word later, which gives two words of margin with
the bench's 3 ns sideband flight. Run: logic bench, transmitting-die reset
case, before and after.

1.120 Slicer B tracked with slicer A's window width
---------------------------------------------------

Symptom: a retrain on the fast_cold move set with a growing skew (second
step) set dcd_fail on lane 3 with a coarse step of 4 codes. Cause: the retrain
tracked slicer B's edges at slicer A's half-width around the code, so the
predicted edge was 3 codes off and the probe inside the window sat on the
noisy edge and failed. Fix: when slicer B's tracking is lost, slicer B's
window is searched outward from the code at the present dcd before the last
good dcd is kept. Run: training engine unit bench, fast_cold move sets,
before and after.

1.121 Table sets loaded under traffic corrupted the moved lane
--------------------------------------------------------------

Symptom: in the move cases with 55 ps steps and the ramp cases with 82.5 C
steps, the lane whose tables changed delivered wrong words before its
retrain. Cause: the testbench loaded the next set while user words still
flowed, so the stand-in moved the lane's sampling instant by a large step at
once, which the link never sees in operation, where drift between retrains is
below one deskew step. Fix: the testbench loads each set once the retrain has
drained the user words. Run: logic bench, move and ramp cases, development
runs.

1.122 Stand-in error interpolated linearly between eye points
-------------------------------------------------------------

Symptom: the lane stand-in's error probability at the logic's trim code was up
to 18 times off the model's in the tails, between the 0.25 ps points of the
eye contour. Cause: the estimated error falls steeply near the window edges,
so a straight line between two points overshoots. Fix: the stand-in
interpolates the logarithm of the error. Run: stand-in unit bench against the
model's error tables on the tt sets.

1.123 Bring-up took the other of two nearly equidistant windows
---------------------------------------------------------------

Symptom: in the logic bench's ramp case at slow_hot from cold, lane 13 trained
at code 97 where the model trained at 155, one UI away, and stayed one UI off
through the ramp's three sets (three failed checks). Cause: the passing runs
of slicer A were codes 77 to 117 and 135 to 174, whose middles lie 30 and 28
codes from code 127, and the engine chose on the coarse sweep's runs (every
fourth code), where a sample at code 176 with an error probability of 0.0089
passed most of the time, so both coarse middles lay 29 codes from 127. Fix:
when the runner-up's coarse distance is within two coarse steps of the best
one's, its edges are refined too and the two are compared on their refined
middles, the lower window on an exact tie; the model measures the bring-up's
distance in codes as well, since the logic knows no delays. Run: logic bench,
ramp case at slow_hot, before and after, with seeds 1, 3 and 5.

1.124 A coarser sweep or a larger ramp step gave codes one UI off
-----------------------------------------------------------------

Symptom: with a bring-up sweep every eighth code, and with one 165 C step in
the ramp cases, some lanes trained one UI from the model's code. Cause: a run
of a coarse sweep can lose a narrow window's edge samples, and a step of 165 C
moves a window by more than the retrain's probes reach, so the lane falls back
to a full sweep whose choice then rests on the coarse runs. Fix: a sweep every
fourth code by default and ramp steps of 82.5 C in the bench. Run: logic
bench, development runs of the ramp and move cases.

1.125 The first planted logic slip was hidden by the guard preference
---------------------------------------------------------------------

Symptom: the window end check of the new engine, changed so that only a window
touching both ends was rejected, left every case of the engine's unit bench
passing. Cause: the bring-up prefers windows clear of the guard codes and a
retrain moves a window near an end by one UI, so a window touching one end is
never taken in any case. Fix: the planted slip is now the guard test of the
window ranking inverted, which puts lanes one UI off at every corner's
bring-up. Run: training engine unit bench on patched copies of both slips.

1.126 Words lost at a reset of the receiving die
------------------------------------------------

Symptom: at a reset of the receiving die during traffic 9 words were lost, and
3 at a reset of the transmitting die. Cause: the words on the line and in the
receiving die's data path (six) go with its reset, and the transmitting die
takes three more before its synchroniser sees the raised request; at a reset
of the transmitting die its own word register and the words on their way when
rx_valid falls are lost. Fix: none in the slice, since no die can keep what
its reset clears; every delivered word is still a user word in order, and a
link layer that resends is needed to lose none. Run: logic bench, both reset
cases.

1.127 The planted logic slip stopped the bench instead of failing it
--------------------------------------------------------------------

Symptom: on a copy with the guard test of the window ranking inverted, every
case counted failures, but the bench ended with an error because the reset
cases printed no count of lost words. Cause: a case whose bring-up fails
returns before its reset, so it has no loss to print, and the bench read that
figure from every reset case; an error is not a failed row, so the sign-off
would not count the slip as caught. Fix: the loss of a reset case is read
only when the case passed, since its failures already fail the bench
otherwise. Run: logic bench on the patched copy, before and after.

1.128 Elastic flops took the next word at SS, 125 C with light capacitors
-------------------------------------------------------------------------

Symptom: at SS, 0.665 V, 125 C with rspread 1.15 and cspread 0.90 the four
flops that take the demux's word took the next word on 16 of 91 changing bits
(8 in each divider state), while every demux output was right; at tt,
slow_hot and fast_cold none did. With a rising-edge flop behind a leaf clock
buffer of two INVx2 it happened at every corner (45 of 91 at tt). Cause: the
demux changes q0 to q3 on bclk rising and the flops sampled them on that
same edge, so their hold rested on the demux's clock-to-output delay alone
(7.8 ps at fast_cold to 14.4 ps at the crossing, 16.6 ps at slow_hot), and
lighter capacitors speed the demux while the flops' hold need stays. The
lane bench compared q0 to q3 and never the flops' outputs, the flow's
constraints gave q no input delay, and the demux bench never counted the
flops. Fix: the receiving die takes the word on bclk falling, in the middle
of the word, into a capture register behind its clock tree and writes the
entries from it on the next rising edge; q has an input delay of 5 to 30 ps
against its bclk in the constraints; the demux bench counts every capture
against the word that q held 100 ps before it, in the elastic_capture row,
with the passive crossings at slow_hot and fast_cold; the lane bench counts
errors at the capture flops. After it the flops took every word at the three
corners and four crossings, with at least 233.1 ps of setup and 251.7 ps of
hold at their clock pin. Run: demux block bench at ss_passives_fast, tt,
slow_hot and fast_cold on revision ead6275 and on this revision, and on a
copy with the flops on the rising edge; lane bench at the three corners and
ss_passives_fast.

1.129 The logic bench took the demux's word on the edge that launched it
------------------------------------------------------------------------

Symptom: with the capture register, one more word was lost at each reset of
a die during traffic (4 and 10 against 3 and 9), the data path grew from 12
to 14 ns and a retrain held traffic for 11,708 words against 11,645. Cause:
the lane stand-in updates q with a nonblocking assignment in the time step of
bclk rising, and in Verilator a flop on that edge saw the new q (Icarus sees
the old one), so the elastic buffer took each word as if the demux had no
clock-to-output delay, one bclk period earlier than the circuit gives it.
Fix: none in the stand-in, because no flop of the logic samples q on bclk
rising any longer; the figures of the logic bench and the model's retrain
length now follow the circuit. Run: logic bench on the elastic buffer of
revision ead6275 (3 and 9 words) and of this revision (4 and 10).
