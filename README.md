# Lobvane

Lobvane is an 8 Gb/s low-swing differential die-to-die slice of 16 data bits and
one forwarded half-rate clock, for an accelerator chiplet on an organic package.
It is designed at transistor level on the ASAP7 predictive FinFET models
(nmos_lvt, pmos_lvt) at 0.7 V +-5 % from -40 to 125 C. Every data bit has a
quarter-rate CMOS 4:1 mux, a pre-driver and a current-mode H-bridge driver with
100 ohm differential termination at both ends. The receiver has termination, a
resistor-loaded amplifier, two StrongARM slicers with offset trim on the two
edges of the 4 GHz forwarded clock, and a 1:2 demux with one divider for both
slicers. The clock lane uses the same pre-driver, driver and amplifier and a
serialiser with the data serialiser's select stage, then a self-biased clock
receiver, a repeated spine and one deskew line for each bit.

The driver is the part that sets Lobvane apart: an untrimmed LVDS-style H-bridge
at a 0.7 V supply. Its PMOS source mirrors a 100 uA reference to 3 mA, so the
swing carries the full resistor spread, and a high-value divider senses the
output common mode for an NMOS pair that sets only the bottom sink against a
350 mV reference.

Each slicer's offset trim is a second input pair of the main pair's 22 fins on the same
tail. Its two gates sit on two resistor DACs of the kit's ideal resistors, each the
conductance-weighted mean of vdd, vss and seven lines from 20 Mohm down to 312.5 kohm, with
a 22 fF hold capacitor. The logic decodes the 7-bit sign-magnitude trim code c into two
7-bit words, 64 + c on tn[6:0] and 64 - c on tp[6:0], so every code step raises one gate
and lowers the other by one unit. No transistor is switched by the code, and a line keeps
its resistor whether high or low, so the DAC's conductance never changes and every step
raises the threshold whatever the devices' mismatch. A positive code raises the threshold.

The pins of each die are one level, shared by the lane and every bench. The transmit pin
holds the driver, a route of 5 um of M7 in 32 tracks (1.95 ohm) and the pads, with the
100 ohm back termination at the pad. The receive pin holds the pads, the termination at
the pad and a route of 10 um of M7 in 8 tracks to the amplifier, which carries no DC.
Far-end VOD is taken across the far-end termination and return loss at the pad. Every
device is drawn at l=20n, and the amplifier's long devices are series stacks.

```
 word 16b @500 MHz   ck0/90/180/270 @2 GHz
  ser 16:4 --d[3:0] on ck0--> tx_mux4 --> tx_predriver --> tx_driver --> pad ==+
                                                                              | channel: six-conductor
          clock lane: tx_mux4_clock (1010) -> tx_predriver -> tx_driver -> pad ==+  coupled RLGC,
                                                                              |  neighbour pairs
  pad -> rx_term -> rx_amp -+-> rx_slicer (ck)  -+                            |  switching
                            +-> rx_slicer (ckb) -+-> rx_demux2 -> q0..q3, bclk
  pad -> rx_term -> rx_amp -> clk_rx -> clk_spine -> rx_deskew (one per bit) -> ck, ckb
```

## Results

Every transistor figure below comes from the schematic with estimated wire loads (0.15 fF
on every net, long nets as RC ladders, wire_scale 1), and every model figure from the
numpy model on block runs of that schematic. Unless a table names another run, its figures
come from the clean-clone CI run of revision 14ed724 on the 8-core machine (`.ci/run`,
which calls `make test` and so `signoff run signoff/lobvane.toml`). The revisions after it
change the slicer bench's check below a search that failed at the end of the trim range
(no sign-off seed reaches it) and a CPU figure printed by the driver bench, add the logic,
and run the lane on the codes that the logic finds on the model's tables; no circuit
changed. In the clean-clone CI run of revision 0d72240, which adds the logic, the lane
made 0 errors at every corner (264, 260 and 264 bits) on the logic's codes (deskew / dcd /
trim A / trim B of 159 / 3 / -1 / -1 at tt, 108 / 8 / 0 / 0 at slow_hot and 80 / 2 / 0 / -1
at fast_cold), with eyes of 286.0, 231.9 and 287.9 mV and a model eye-height error of
11.75, 3.28 and 16.92 %. No wire load was doubled.

### Lane and model

The lane bench first runs the nominal block decks of the model bench at the corner: the
transmitter's far-end step and the clock lane's wave through the channel, the channel's
crosstalk from each neighbour pair, the amplifier's static transfer and small-signal
response with both slicers as load, the slicer trim search with cal_en, the sampling
instants, the slicer kick with both slicers clocked on the bit's real clock path, the
deskew and dcd tables on that clock path and the spine's branch delays and duty errors.
The model reads them and exports its response tables, the logic is trained on those tables
in the logic testbench (see Logic below), and bit 0's deskew, dcd and trim codes come from
the logic; the model's own codes are printed beside them. The bench then sends PRBS7 at 8 Gb/s through the data lane and the clock lane on those codes,
each lane through its own channel with both neighbour pairs switching and the demux
outputs loaded by the elastic buffer's flops, and compares the transistor eye with the
model's waveform for the same bits. Table 1 lists what it printed at each corner (lane bench in
the clean-clone CI run of revision 14ed724). The bits are compared after 24 start-up bits,
and a run this short proves no low error rate.

| Figure (Table 1, lane) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Bit errors / bits compared | 0 / 264 | 0 / 260 | 0 / 264 |
| Eye height at the slicer input, worse slicer (mV) | 286.0 | 228.4 | 287.9 |
| Eye height, slicer A / B (mV) | 320.0 / 286.0 | 233.9 / 228.4 | 366.4 / 287.9 |
| Model eye height on the same bits, slicer A / B (mV) | 337.8 / 319.6 | 246.8 / 237.0 | 388.5 / 336.6 |
| Model against transistors, eye height (%) | 11.75 | 3.77 | 16.92 |
| Eye width at the slicer input, transistors / model (ps) | 109.0 / 110.3 | 106.6 / 108.9 | 109.0 / 111.0 |
| Model against transistors, eye width (%) | 1.19 | 2.16 | 1.83 |
| Energy, data and clock lane (pJ/bit) | 0.725 | 0.687 | 0.760 |
| Far-end VOD across the termination at the operating point (mV) | 145.6 | 122.7 | 167.9 |
| Far-end swing after the longest run, first / last 32 bits (mV) | 132.3 / 137.8 | 104.9 / 116.1 | 158.2 / 157.0 |
| Codes from the model: deskew / dcd / trim A / trim B (the lane takes the logic's codes from the next revision on) | 159 / 3 / 1 / 1 | 108 / 7 / 1 / 1 | 80 / 2 / 1 / 1 |
| ck to ckb spacing at those codes (ps) | 123.8 | 121.3 | 124.0 |
| Slicer kick, peak on the amplifier output, A / B (mV) | 17.6 / 15.2 | 9.4 / 9.5 | 27.7 / 18.3 |
| Transistor instances in the lane deck | 879 | 879 | 879 |
| CPU-s a simulated bit, lane deck | 2.95 | 2.81 | 4.06 |
| Block decks / whole bench (CPU-s) | 598 / 1453 | 512 / 1331 | 852 / 2035 |

The model's eye on the lane's own bits is the amplifier's normalised small-signal
response followed by its measured static transfer curve, applied to the superposed pad
pulses, plus the fitted kick of each slicer's clock edges, with no noise or jitter, sampled
where the transistor slicers sample. Which slicer takes the even bits is read from the
slicers' own decisions. The kick is characterised at deskew code 128 and dcd 8, while the
lane trains dcd 3 to 7, so the model's slicer B eye is high by a few millivolts where the
trained ckb edge differs.

The lane was also run at tt with the neighbours' PRBS7 from two other sets of start states
than the bench's (`make neighbours` on the circuits of revision 14ed724, 264 bits each,
1955 CPU-s for both runs on one characterisation): 0 errors, eye 280.1 and 277.3 mV, and
the model within 13.82 and 14.57 % of the transistor eye height and 1.94 and 0.65 % of its
width.

The eye at the slicer input at tt is shown below (`doc/img/eye_tt.png`, written by
`lobvane/eye.py` in a lane bench run of revision 0453430 at tt, whose eye heights and
widths are within 0.1 mV and 0.1 ps of Table 1's).

![Eye at the slicer input, tt](doc/img/eye_tt.png)

### Margins

The model is a peak-distortion analysis of all 16 bits and the clock. Bit 0 is the
measured bit, and bits 1 to 15 carry seeded trace skews of up to 10 ps, residual offsets
at the 12 mV bound of the slicer-offset row with seeded signs, and the spine's duty error
of their branch. The decision band at the slicer input is the residual offset, the
slicer's sensitivity and 8.28 times an assumed 1 mV rms of input noise. The timing budget
of each side holds 8.28 times an assumed 0.8 ps rms of random jitter, half the measured
aperture (a 3 ps pulse swept in 1 ps steps against each slicer's clock), half the deskew
step at the trained code, half the dcd step for slicer B, the drift of 1 C between
retrains and the edge shift that the clock's two data neighbours cause on the forwarded
clock. Q = 8.28 is the Gaussian tail of 1e-15 over 16 bits, so every margin below is an
estimate under those assumptions, not a measured error rate.

The eye, both sampling instants and the clock-path tables are simulated at 0.665, 0.700
and 0.735 V at the corner's process and temperature, and at -40 and 125 C at the corner's
process and supply. The model trains at each static supply on that supply's own tables,
and through a -40 to 125 C ramp at 1 C/ms with retraining every 1 ms between the two
simulated ends, judging each retrain at T against the eye at T + 1 C. A missing table
fails the bench. The deskew and dcd tables at each condition are the nominal ones with
their steps scaled to three points measured there (code 0 at dcd 0 and 15, code 255).
Table 2 lists the model bench's figures in the clean-clone CI run of revision 14ed724, with
the slicer kick at every corner. At slow_hot the peak-distortion eye of bit 0 is 190.0 mV
by 96.4 ps (89.4 ps at the decision band of +-13.4 mV), the timing budget a side is
16.1 ps, the forwarded clock's edge shift from its neighbours 4.5 ps, the drift between
retrains 0.58 ps, the deskew line's largest step and range 3.08 and 637 ps (stretch 3 and
125 ps), with no one-UI move and no training failure in the ramp. At tt and fast_cold the
eye is 264.4 mV by 100.3 ps and 288.6 mV by 101.8 ps, and the deskew line's largest step
2.12 and 1.39 ps.

| Figure (Table 2, model) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Early / late margin, worst of 16 bits, both slicers, every case (UI) | 0.220 / 0.216 | 0.198 / 0.198 | 0.214 / 0.212 |
| At 0.665 V (UI) | 0.234 / 0.232 | 0.198 / 0.201 | 0.233 / 0.233 |
| At 0.700 V (UI) | 0.241 / 0.243 | 0.206 / 0.204 | 0.241 / 0.240 |
| At 0.735 V (UI) | 0.244 / 0.245 | 0.217 / 0.213 | 0.256 / 0.256 |
| At -40 C (UI) | 0.247 / 0.247 | 0.222 / 0.226 | 0.256 / 0.256 |
| At 125 C (UI) | 0.220 / 0.216 | 0.198 / 0.201 | 0.214 / 0.212 |
| Over the -40 to 125 C ramp under retraining (UI) | 0.223 / 0.217 | 0.204 / 0.198 | 0.216 / 0.214 |
| Worst margin with a 5 % supply step between retrains (UI, stretch) | -0.038 | -0.133 | 0.021 |
| Aperture, slicer A / B (ps) | 2.05 / 1.87 | 1.99 / 2.93 | 1.08 / 2.10 |
| Whole bench (CPU-s) | 1588 | 1159 | 1668 |

The supply-step margin stays negative at tt and slow_hot: the clock path from the pads to
the slicer clock holds about 500 ps of CMOS delay against about 13 ps of amplifier on the
data side, so a 5 % step after training moves the sampling point by tens of picoseconds.
The row is a stretch row and gates nothing.

The margin scan of bit 0 at tt against the deskew code, and the training trace of all 16
bits through the temperature ramp at tt, are shown below (`doc/img/margin_tt.png` and
`doc/img/training_tt.png`, written by the model in an earlier model bench run at tt, before
the supply and temperature decks).

![Margin against deskew code, tt](doc/img/margin_tt.png)

![Deskew codes through the -40 to 125 C ramp, tt](doc/img/training_tt.png)

### Slicer

The slicer bench runs the receiver front end (the receive pins, amplifier and both slicers
with their demux input load) with 20 seeds of 10 mV sigma on every transistor and runs the
trim search with cal_en. Every search step takes one decision that is not counted and then
counts ones over three decisions, and after the search the codes on both sides of the
result are decided again, so a step the wrong way is seen and printed with its seed. The
bench then releases cal_en, bisects the pad differential until the decisions flip in the
running clock, and reads the residual offset at the slicer input there. Table 3 gives the
worst residual of the 40 slicers of each sign-off run in the clean-clone CI run of revision
14ed724 (bench seeds 1 to 20).

| Run (Table 3, slicer) | Worst residual of 40 slicers (mV) | Trim codes | CPU-s |
|---|---|---|---|
| tt, 25 C | 4.15 | -35 to 20 | 611 |
| tt, -40 C | 3.06 | -49 to 31 | 1037 |
| tt, 125 C | 5.45 | -28 to 19 | 559 |
| slow_hot, 125 C (own temperature) | 4.49 | -30 to 22 | 616 |
| slow_hot, -40 C | 2.52 | -40 to 29 | 1056 |
| slow_hot, 125 C | 4.49 | -30 to 22 | 560 |
| fast_cold, -40 C (own temperature) | 3.45 | -54 to 31 | 1122 |
| fast_cold, -40 C | 3.45 | -54 to 31 | 1029 |
| fast_cold, 125 C | 5.96 | -30 to 19 | 599 |

The trim DAC was also swept in the receiver front-end block bench (12 codes, no mismatch).
With the 20 Mohm unit it spans +-197.7 mV at SS, 0.665 V, -40 C with steps of 1.82 to
3.35 mV, and its largest step reaches about 6.3 mV at fast_cold, -40 C against the 6 mV
LSB, which stands in `signoff/pending`. A 25.2 Mohm unit held the LSB at tt (steps 4.25 to
5.74 mV, +-289.6 mV) and the range at SS, -40 C (+-161.8 mV) but left one slicer-bench
seed at fast_cold, -40 C beyond code -63, so it was withdrawn (failure list, section
1.100). The threshold moves by about 1.4 times the DAC's differential voltage at SS and
2.3 to 2.4 times at tt and fast_cold, so range and LSB together leave little to spare.

Seeds that no bench uses (1001 to 1100, in runs of 20) were run at every corner and both
temperature ends with `make slicer-seeds` on the circuits of revision 14ed724; two runs at
-40 C were made again after the bench's fix for a search that ends at code -63 (failure
list, section 1.104). Table 9 gives the summary that the target writes.

| Point (Table 9, 100 seeds) | Slicers trimmed | Search out of range | Worst residual (mV) | Notes | CPU-s |
|---|---|---|---|---|---|
| tt, -40 C | 198 | 2 | 5.37 | 0 | 5424 |
| tt, 125 C | 200 | 0 | 7.48 | 0 | 3084 |
| slow_hot, -40 C | 200 | 0 | 3.88 | 1 | 5373 |
| slow_hot, 125 C | 200 | 0 | 4.63 | 0 | 3082 |
| fast_cold, -40 C | 198 | 2 | 4.74 | 5 | 5401 |
| fast_cold, 125 C | 200 | 0 | 7.82 | 1 | 3091 |

No trimmed slicer is over the 12 mV row. Two slicers ran out of trim range at tt and
fast_cold, -40 C: seed 1033, slicer a ended at code 63, where the residual bisection put
its threshold 3.8 and 7.6 mV from the amplifier's offset, and seed 1076, slicer a at code
-63, 10.8 and 16.7 mV from it, over the row at fast_cold. Both trim inside the range at
slow_hot, -40 C and at 125 C. A note means that the code below or above the result gave a
decision within one step of its threshold, because the partner slicer's code moves it;
the result is kept. These misses stand in `signoff/pending`.

### Driver and channel

The driver's levels are given in Table 4 for each corner and both ends of the
temperature range (bench `driver`: the transmit pin, the channel and the receive pin,
far-end VOD across the termination, both states, 20 mismatch seeds for each run, return
loss at the pad). The channel's DC resistance R_ch is 6.45 ohm. The mirror's source and
reference are degenerated by 55 and 1650 ohm (times rspread), so a device's 10 mV
threshold offset moves the swing by about 2.5 % instead of 7.8 %, and every seed lands
inside 110 to 190 mV. The figures are from the driver bench in the clean-clone CI run of
revision 14ed724.

| Run (Table 4, driver) | VOD far, both states (mV) | VCM (mV) | Seed VCM (mV) | Seed VOD (mV) | Return loss (dB) |
|---|---|---|---|---|---|
| fast_cold, -40 C | 167.9 / 167.9 | 349.1 / 349.1 | 342.3 to 379.3 | 158.2 to 183.9 | 14.11 |
| fast_cold, 125 C | 168.6 / 168.6 | 343.5 / 343.5 | 336.4 to 373.1 | 159.3 to 184.2 | 14.34 |
| slow_hot, -40 C | 122.7 / 122.7 | 351.5 / 351.5 | 345.6 to 381.8 | 114.2 to 135.5 | 12.07 |
| slow_hot, 125 C | 122.7 / 122.7 | 349.1 / 349.1 | 342.6 to 378.6 | 113.6 to 129.4 | 11.91 |
| tt, -40 C | 145.4 / 145.4 | 350.3 / 350.3 | 343.9 to 380.6 | 137.1 to 160.0 | 13.17 |
| tt, 25 C | 145.6 / 145.6 | 349.4 / 349.4 | 343.3 to 379.5 | 136.6 to 159.9 | 13.22 |
| tt, 125 C | 146.0 / 146.0 | 346.4 / 346.4 | 339.7 to 376.2 | 136.5 to 159.5 | 13.23 |

The channel model is given in Table 5, from ngspice .ac and transient runs of the
generated netlist (channel checks of the test suite).

| Figure (Table 5, channel) | Value |
|---|---|
| Victim SDD21 at 4 GHz | -4.00 dB |
| Far-end crosstalk at 4 GHz, each neighbour pair | -30.00 dB |
| Differential impedance at 4 GHz | 100 ohm |
| Differential DC resistance R_ch | 6.45 ohm |
| Pulse response against the inverse FFT of SDD21 | 0.2 % of the peak |
| Length, sections | 15 mm, 16 (ten a wavelength at 16 GHz) |

### Clock lane seeds

The clock-lane seed bench (`make clock-seeds`) runs the clock lane from its pads to both
slicer clocks of bit 0 with 20 mismatch seeds a corner, and finds for each seed the dcd
code whose ck to ckb spacing lies nearest 125 ps at deskew code 128. Table 8 gives the
results on the pin levels and the stacked amplifier (revision abe391b, before the trim DAC
and the elastic buffer's load were merged).

| Figure (Table 8, clock lane) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Spacing at dcd 8 over the seeds (ps) | 123.5 to 139.0 | 111.3 to 138.4 | 127.3 to 138.4 |
| Worst spacing error before the trim (ps) | 14.00 | 13.70 | 13.40 |
| Spacing at the best dcd over the seeds (ps) | 123.5 to 126.4 | 123.3 to 126.7 | 123.6 to 126.4 |
| Worst spacing error after the trim (ps) | 1.47 | 1.73 | 1.45 |
| Seeds at dcd 0 or 15 | 0 | 0 | 0 |
| Largest dcd step, nominal devices (ps) | 5.47 | 5.65 | 4.17 |
| CPU-s | 2010 | 1948 | 2225 |

The dcd trim steps back at the 7 to 8 carry at every corner (by 1.2, 0.3 and 0.9 ps), so
it is not monotonic, which stands in `signoff/pending`.

### Simulation cost

Each deck starts from the operating point of the analog blocks. The far-end swing after
the longest runs of equal bits sits 8 to 18 mV under the static far-end VOD, because the
channel's step response reaches only 0.956 of its DC value 7 UI after the crossing. Every
BSIM-CMG instance costs about the same per Newton iteration whether it switches or not,
so the CPU time of a bench follows its instances and its simulated time. Table 6 gives
the CPU time of every bench in the runs named in the tables above.

| Bench (Table 6, CPU) | Runs | CPU-s a run |
|---|---|---|
| lane, tt / slow_hot / fast_cold | 3 | 1453 / 1331 / 2035 |
| model, tt / slow_hot / fast_cold | 3 | 1588 / 1159 / 1668 |
| slicer, three corners at their own temperature and both ends | 9 | 559 to 1122 |
| driver, three corners at both temperature ends | 9 | 11.4 at tt, 25 C (a stand-alone run of the final revision; the driver bench printed no CPU figure before it) |

The lane, model and slicer benches are over the CPU table of the architecture (15, 10
and 1.5 CPU-minutes a run), and each stands in `signoff/pending` with what sets it.

### Logic

The slice's logic is synthesisable SystemVerilog in `rtl/`, one module a file, for all 16
bits. The transmitting die (`lobvane_tx`) takes one 16-bit word a lane at 500 MHz, sends
PRBS7 (x^7 + x^6 + 1, a distinct seed a lane), the framing words or user data, and
serialises each word 16:4 onto d[3:0] at 2 GHz on ck0, d0 first. The receiving die
(`lobvane_rx`) writes each lane's q0..q3 on that lane's own bclk into a 4-entry elastic
buffer whose Gray-coded pointers cross into the common 2 GHz read clock through two flops,
gathers four nibbles into a word at 500 MHz, checks PRBS7 on each slicer's own bits (a
PRBS7 taken every second bit is the same sequence, so slicer A is checked on the odd bits
and slicer B on the even ones), aligns every lane on the framing word and all 16 lanes on
the end word, and delivers the aligned words.

Training runs under a sequencer with a time-out on every state. The receiving die raises
train_req, and the transmitting die holds its user traffic, sends PRBS7 on every lane and
answers with train_ack. The trim search of all 32 slicers then runs with cal_en, counting
ones over 64 decisions a code after a settle of 16 words, with both ends of the range
checked first (a slicer with no crossing is flagged in CAL_FAIL after three retries and
left at the failing end), then a bisection and the code whose count is nearer half. The
deskew search changes a code only with the lane's deskew enable low: enable low, 4 words,
new code and dcd, enable high, 4 words, elastic realign, checker relock, then 4 words of
errors counted for each slicer. The first training sweeps every code for slicer A at dcd 0,
rejects a passing window that touches either end of the line or is narrower than 8 codes,
and takes the middle of the window nearest code 127. Slicer B is then swept near that code
at dcd 0 and at dcd 15, and dcd is interpolated so that slicer B's window centres on the
code. A stream check of 16 words on the final codes follows, then train_req falls, the
transmitter sends 16 framing words (0x00F1, whose 16 rotations all differ) and one end word
(0xFF0E), and the link is ready once every lane has found its bit offset and all lanes their
word delays.

A retrain starts every 1 ms (500,000 words). It calibrates again, sweeps slicer A within 80
codes of the present code and takes the passing window there; a window that touches an end
of the line or leaves the span sends the lane to a full sweep that takes the valid window
nearest the present code. A new code more than half a UI (in codes, measured from two
neighbouring windows or 77 codes by default) from the old one is a one-UI move, and the
lane's bit offset moves by one bit. Slicer B is swept again and dcd interpolated, the stream
is checked, and the framing confirms every lane's offset, modulo the whole nibble that an
elastic-buffer realign may move it by. A confirmation that fails runs the handshake again
for a fresh framing sequence and is counted as a slip. At the defaults the first training
takes 18,700 words (37 us) and a retrain holds traffic for 14,840 words (29.7 us), 3 % of
the period. The sequencer's states are given in Table 10.

| State (Table 10) | Code | Time-out (words) | Action |
|---|---|---|---|
| IDLE | 0 | none | Waits for auto_start (set at reset) or a start command |
| SETTLE | 1 | its own wait, SETTLE (1000) | Request low while the analog blocks settle |
| REQ_CLEAR | 2 | ACK_TIMEOUT (262,144) | Request low until the acknowledge is low; three retries, then FAILED |
| REQ_WAIT | 3 | ACK_TIMEOUT | Request high until the acknowledge; back to REQ_CLEAR while retries remain, then FAILED |
| CAL | 4 | CAL_TIMEOUT (8192) | Trim search of all 32 slicers with cal_en |
| SWEEP_A | 5 | DESKEW_TIMEOUT (65,536) | Full sweep of slicer A at dcd 0; three retries, then deskew_fail and FAILED |
| SWEEP_B0 | 6 | DESKEW_TIMEOUT | Slicer B within the span at dcd 0 |
| SWEEP_B15 | 7 | DESKEW_TIMEOUT | Slicer B within the span at dcd 15 |
| DCD | 8 | DESKEW_TIMEOUT | dcd interpolation; dcd 8 and dcd_fail when a slicer B window is missing |
| LOCAL_A | 9 | DESKEW_TIMEOUT | Retrain sweep of slicer A within the span |
| SWEEP_PRESENT | 10 | DESKEW_TIMEOUT | Full sweep for lanes whose local window was not valid, nearest the present code |
| MOVE | 11 | DESKEW_TIMEOUT | One-UI moves become one-bit shifts of the lanes' offsets |
| CHECK | 12 | DESKEW_TIMEOUT | 16 words of PRBS7 without error on every lane; otherwise training again from CAL, three times, then FAILED |
| FRAME | 13 | FRAME_TIMEOUT (4096) | Request low; framing search after a first training, confirmation after a retrain |
| READY | 14 | none | ready high; a retrain after RETRAIN_PERIOD or on command |
| FAILED | 15 | none | Request and ready low until a start command; STATUS tells why |

The registers are 32-bit words on the receiving die's word clock, read combinationally,
and are listed in Table 11. Times are in word cycles of 2 ns. Unmapped addresses read 0.

| Address (Table 11) | Name | Fields | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] start, [1] auto_start, [2] retrain_enable, [3] retrain_now | 0x0000_0006 | start restarts bring-up and clears flags and counters; retrain_now starts a retrain from READY; both read as 0 |
| 0x01 | STATUS | [4:0] state, [5] ready, [6] rx_valid, [7] failed, [8] time-out, [9] ack time-out, [10] frame_fail, [11] prbs_fail, [12] any cal_fail, [13] any deskew_fail, [14] any dcd_fail, [15] retraining, [20:16] state of the time-out | 0 | Read only |
| 0x02 | CAL_FAIL | [15:0] slicer A of lanes 0 to 15, [31:16] slicer B | 0 | Trim search with no crossing |
| 0x03 | LANE_FAIL | [15:0] deskew_fail, [31:16] dcd_fail | 0 | No valid slicer A window; slicer B windows missing |
| 0x04 | LANE_FLAGS | [15:0] prbs_fail, [31:16] elastic slip | 0 | Errors in the last stream check; elastic slip since the last realign |
| 0x05 | MOVES | [15:0] one-UI moves, [31:16] framing slips | 0 | Saturating |
| 0x06 | RETRAINS | [15:0] completed retrains | 0 | Saturating |
| 0x08 | SETTLE | [23:0] | 1000 | Wait after reset or start |
| 0x09 | ACK_TIMEOUT | [23:0] | 262,144 | Each handshake wait (0.52 ms), so the other die may leave reset later |
| 0x0A | CAL_TIMEOUT | [23:0] | 8192 | Whole calibration |
| 0x0B | DESKEW_TIMEOUT | [23:0] | 65,536 | Each sweep, dcd, move or stream-check state |
| 0x0C | FRAME_TIMEOUT | [23:0] | 4096 | Framing search or confirmation |
| 0x0D | RETRAIN_PERIOD | [23:0] | 500,000 | 1 ms in READY between retrains |
| 0x0E | STEP_TIMING | [7:0] gate wait, [15:8] restart wait, [23:16] lock wait, [31:24] count words | 0x0404_0404 | One deskew code step |
| 0x0F | CAL_SEARCH | [7:0] settle, [15:8] decisions, [19:16] retries | 0x0003_4010 | Decisions in multiples of 8 |
| 0x10 | DESKEW_SEARCH | [7:0] span, [15:8] narrowest window, [23:16] UI in codes | 0x004D_0850 | Span up to 127 codes |
| 0x20 + lane | LANE_CODES | [7:0] deskew code, [11:8] dcd, [23:16] trim A, [31:24] trim B | 0x0000_0880 | Trims as signed bytes, -63 to 63 |
| 0x30 + lane | LANE_COUNTS | [7:0] errors A, [15:8] errors B, [19:16] bit offset, [21:20] word delay, [22] framing found, [31:24] measured UI | 0 | Last count window |

The logic bench (`benches/logic.tcl`, a command bench with no corners) lints the RTL with
Verilator (`--lint-only -Wall`) and with Yosys's read_slang, exports the model's response
tables from the model-bench characterisations of tt, slow_hot and fast_cold in
`tests/cases/logic/` (`python -m model tables`: for each bit, the estimated error
probability of each slicer against deskew code at every dcd, and the share of ones against
trim code with cal_en), and runs both dies in one Verilator testbench. A behavioural
stand-in for each lane's pads, channel, slicers and demux answers the logic from those
tables, with the lane's deskew delay on its forwarded clock, bclk 40 ps after ck falling at
every corner, a divider start state set per lane and a seeded random draw for every
decision. The cases and their results are listed
in Table 12 (logic bench outside CI on the revision committed with this section, 229.0
CPU-s in all, 86 of them in the build). The reset test runs both tops in Icarus and counts
every output bit that is unknown after reset.

| Case (Table 12, logic) | What it runs | Result |
|---|---|---|
| tt, slow_hot, fast_cold | Bring-up on each corner's tables, divider start states mixed across lanes, then 200 user words a lane (counters and walking ones) | Ready after 18,698 words; 0 word errors; every deskew code within one code and every trim code within one code of the model's; dcd within one code except two lanes at slow_hot (two codes, reported) |
| ramp | tt tables from -40 to 125 C in 20 C steps, a retrain at each (retrain period shortened to 1000 words by register), 9200 user words in all | 0 word errors, 0 slips, 0 one-UI moves as in the model |
| move | Bit 14's trace skew grows 40 ps a retrain over three retrains | One one-UI move as in the model, 0 slips, 3200 words without error |
| reset, reset_rx | The two dies leave reset 200 us apart in either order, acknowledge delayed 1 us | Ready on the default registers, 0 word errors |
| cal | Slicer A of bit 5 offset by 160 mV, beyond the trim range | Only that slicer flagged in CAL_FAIL (0x0000_0020), its code left at -63, sequencer in READY |
| lint | Verilator and Yosys on both tops | No warning; `rtl/lint_waivers.txt` lists none |
| reset test | Icarus, both tops | 0 unknown outputs |

The deskew code and dcd of every lane through the ramp case are plotted below
(`doc/img/logic_training.png`, written by `python -m lobvane.trace --ready-state 14` from that run's trace, 14 being
SEQ_READY of the register package);
the grey traces are the sweeps that the ports carry while a lane searches.

![Training trace of the logic bench](doc/img/logic_training.png)

The lane bench trains the logic on the model's tables of its own characterisation in the
same testbench and runs the transistor lane on bit 0's codes from the logic. At tt the
logic found deskew code 159 and dcd 3, as the model's own training, and trim codes -1 and
-1 against the block search's 1 and 1, because the model's table of ones is centred on
the threshold measured on a slow ramp (see Lobvane design failures, section 1.110). On
those codes the transistor lane made 0 errors in 264 compared bits with an eye of 286.0 mV
at the slicer input (lane bench at tt outside CI on this revision, schematic, 1616.5 CPU-s
of ngspice).

### Crossed corners

Each block's own bench was also run outside CI at four crossings that the
specification's ranges allow but the sign-off corners do not pair: slow and cold
(SS, 0.665 V, -40 C), fast and hot at the low supply (FF, 0.665 V, 125 C), and the
passives against the transistors in both directions (SS, 0.665 V, 125 C with rspread
1.15 and cspread 0.90; FF, 0.735 V, -40 C with rspread 0.85 and cspread 1.10). Table 7
lists what missed there (`make crossed`: the driver on the pin levels, the receiver front
end on the stacked amplifier and the final 20 Mohm trim DAC (revision ef660fb, 996 to 1157
CPU-s a crossing), and the serialiser, clock path, demux and deskew line on earlier
revisions).

| Block (Table 7, crossed corners) | Crossing | Figure | Limit |
|---|---|---|---|
| Pre-driver and driver | SS, 0.665 V, -40 C | Pad edge 16.4 to 18.3 ps | 20 to 35 ps |
| Pre-driver and driver | FF, 0.665 V, 125 C, rspread 1.15 | Pad edge 42.8 to 46.0 ps | 20 to 35 ps |
| Pre-driver and driver | SS, 0.665 V, 125 C, rspread 1.15 | Pad edge 33.8 to 38.5 ps | 20 to 35 ps |
| Driver | SS, 0.665 V, 125 C, rspread 1.15 | Source error -16.36 %, bench stops before its seeds | +-4 % |
| Driver | FF, 0.665 V, 125 C, rspread 1.15 | Source error -6.63 %, bench stops before its seeds | +-4 % |
| Receiver front end | FF, 0.665 V, 125 C | Largest trim step 12.91 mV (codes 0 to +-1) | at most 6 mV |
| Receiver front end | SS, 0.665 V, 125 C, rspread 1.15 | Largest trim step 6.07 mV | at most 6 mV |
| Deskew line | SS, 0.665 V, -40 C | Steps back by up to 0.089 ps | monotonic |

Every other figure of those benches was met at every crossing, among them every driver
row and seed at the two cold crossings, the far-end VOD (140.2 and 156.5 mV) and common
mode at the two hot ones, the serialiser's bit errors and slot margins, the clock path's duty cycle, the demux in both
divider states, and the receiver front end's gain (1.913 to 2.045), bandwidth (7.95 to
9.88 GHz), trim range (+-197.6 to +-405.7 mV), monotonicity and PRBS (0 errors in 2 x 64
bits) at all four crossings. Each miss stands in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | Sets up the Python venv and the ngspice start-up file, then runs the lane bench at the typical corner (`signoff sim signoff/lobvane.toml lane --corner tt`), leaving its figures in `build/results/lane_tt.txt` and the eye plot in `build/results/eye_tt.png` |
| `make test` | Builds everything from source, runs the project's own tests, then `signoff run signoff/lobvane.toml` whole; fails on SIGNOFF FAIL or ERROR |
| `make lanes` | The lane bench at tt, slow_hot and fast_cold, figures in `build/results/` |
| `make driver CORNER=slow_hot` | The driver bench at one corner |
| `make model CORNER=slow_hot` | The model bench at one corner (block decks, then the model), figures in `build/results/` |
| `make slicer CORNER=fast_cold` | The slicer bench with 20 seeds at one corner |
| `make logic` | The logic bench: lint, the testbench cases on the model's tables and the Icarus reset test (`signoff sim signoff/lobvane.toml logic`), figures in `build/results/logic.txt` |
| `make logic-unit` | The unit testbenches of the RTL (transmitter into the receive datapath, trim search, deskew loop), each built and run once with Verilator |
| `make logic-cases` | The model bench at tt, slow_hot and fast_cold, its characterisations copied to `tests/cases/logic/` for the logic bench (about 30 CPU-minutes a corner) |
| `make blocks CORNER=fast_cold` | The serialiser, demux and deskew block benches at one corner |
| `make crossed` | Every block bench at the four crossed corners (about 100 CPU-minutes), summary in `build/crossed/summary.txt` |
| `make clock-seeds` | The clock-lane seed bench at every corner: ck to ckb spacing before and after the dcd trim for 20 seeds (about 33 CPU-minutes a corner) |
| `make slicer-seeds` | The slicer bench with 100 seeds (1001 on, in runs of 20) at every corner and both temperature ends, every residual and failure in `build/results/slicer_seeds/` and a summary (about 51 CPU-minutes a point at 125 C and 90 at -40 C) |
| `make neighbours` | The lane at tt with the neighbours' PRBS7 from two other sets of start states, the eye and the model's error of each in `build/results/neighbours_tt.txt` |
| `make slicer-trim` | The slicer's trim range, step and monotonicity at every corner and both temperature ends (receiver front-end block bench, about 15 CPU-minutes a run) |

## Tools

The project needs the tools below on the PATH or in the environment.

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | Every bench. The BSIM-CMG model is loaded from `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` |
| ASAP7 kit under `$PDK_ROOT` | Model cards and the DFFHQNx1 and INVx2 cells of the benches |
| `signoff` | The project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` |
| tclsh 8.6 | Bench scripts and netlist annotation |
| Python 3.11 | Measurement package `lobvane/`, the link model in `model/` and the channel generator, with numpy, scipy, matplotlib, scikit-rf and pytest from `requirements.txt` |
| GNU time | CPU seconds of every ngspice run of the lane bench |
| Verilator 5.046 | Lint of the RTL and the logic testbench (`--binary --timing`) |
| Icarus Verilog 13 | Reset test of both dies |
| Yosys 0.69 with read_slang | Second lint of the RTL |

`.ci/run` installs the Debian packages it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit for each leaf block |
| `circuits/levels/` | Transmitter, receiver, clock receiver and lane levels, included by the benches |
| `rtl/` | Synthesisable SystemVerilog of both dies, one module a file, and the lint waiver list |
| `channel/` | Generator and checks of the coupled RLGC channel model; `channel.sp` is generated |
| `benches/` | Sign-off command benches (`lane.tcl`, `model.tcl`, `slicer.tcl`, `driver.tcl`, `logic.tcl`), their shared block decks (`characterise.tcl`), the crossed-corner sweep, block benches in `benches/blocks/`, and the logic testbenches in `benches/logic/` |
| `scripts/` | Wire-load annotation, seeded mismatch, kit-cell conversion, shared bench procedures |
| `lobvane/` | Measurement package: waveforms, PRBS check, eye, energy, sampling instant, S-parameters, instance count, log check, training trace plot |
| `model/` | The numpy peak-distortion model: responses, eye contours, budgets, training, tables for the logic, plots |
| `tests/` | pytest suite of the measurement code, the model and the channel; test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Design review, design failures and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
