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
numpy model on block runs of that schematic, both in the `signoff run
signoff/lobvane.toml` of the clean-clone CI run of revision 5105a20 on the 8-core
machine, which was stopped after every bench had run once at every corner and before
the fault reruns. No wire load was doubled. That run's model bench trained bit 9 at
slow_hot on a sliver of one code (failure list, section 1.77), so the model's figures in
Table 2 were recomputed by this revision's model from that run's characterisation
files.

### Lane and model

The lane bench first runs exactly the model bench's steps: short transistor decks of the
blocks at the corner (the transmitter's far-end step and the clock lane's wave through
the channel, the channel's crosstalk from each neighbour pair, the amplifier's static
transfer and small-signal response with both slicers as load, the slicer trim search with
cal_en and the residual after it, the sampling instants, the deskew table on the bit's
real clock path, the dcd table, the spine's branch delays and duty errors, and the skew
at -5 % and +5 % supply and at both temperature ends). The model reads those figures,
trains all 16 bits and picks bit 0's deskew, dcd and trim codes. The bench then sends
PRBS7 at 8 Gb/s through the data lane and the clock lane on those codes, each lane through
its own channel with both neighbour pairs switching, and compares the transistor eye with
the model's waveform for the same bits. Table 1 lists what it printed at each corner. The
bits are compared after 24 start-up bits, and a run this short proves no low error rate.

| Figure (Table 1, lane) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Bit errors / bits compared | 0 / 264 | 0 / 260 | 0 / 264 |
| Eye height at the slicer input, worse slicer (mV) | 206.0 | 154.9 | 220.3 |
| Eye height, slicer A / B (mV) | 209.7 / 206.0 | 158.1 / 154.9 | 269.6 / 220.3 |
| Model eye height on the same bits (mV) | 243.3 | 181.1 | 275.6 |
| Model against transistors, eye height (%) | 18.11 | 16.91 | 25.10 |
| Eye width at the slicer input (ps) | 108.3 | 108.1 | 106.3 |
| Model eye width on the same bits (ps) | 109.7 | 109.8 | 109.1 |
| Model against transistors, eye width (%) | 1.29 | 1.57 | 2.63 |
| Energy, data and clock lane (pJ/bit) | 0.714 | 0.676 | 0.752 |
| Far-end VOD at the operating point (mV) | 145.6 | 123.2 | 167.7 |
| Far-end swing after the longest run, first / last 32 bits (mV) | 135.3 / 135.4 | 109.3 / 114.5 | 159.8 / 154.2 |
| Codes from the model: deskew / dcd / trim A / trim B | 157 / 5 / 1 / 1 | 105 / 7 / 1 / 1 | 87 / 1 / 1 / 1 |
| Deskew delay at that code, check against the table (ps) | 1.60 | -0.52 | 1.57 |
| ck to ckb spacing at those codes (ps) | 129.0 | 121.4 | 122.1 |
| Transistor instances in the lane deck | 833 | 833 | 833 |
| CPU-s a simulated bit, lane deck | 2.01 | 1.91 | 3.39 |
| Block decks / whole bench (CPU-s) | 444 / 1031 | 404 / 960 | 663 / 1644 |

The model's eye width agrees with the transistors within 2.7 % at every corner, and its
eye height within 20 % at tt and slow_hot but not at fast_cold (25.1 %). There the
transistor slicer B's eye is 49 mV below slicer A's, which the model does not reproduce,
so the row stands in `signoff/pending`.

The model's eye on the lane's own bits is the amplifier's normalised small-signal
response followed by its measured static transfer curve, applied to the superposed pad
pulses, with no noise or jitter, sampled where the transistor slicers sample.

The eye at the slicer input at tt is shown below (`doc/img/eye_tt.png`, written by
`lobvane/eye.py` in the lane bench of that run).

![Eye at the slicer input, tt](doc/img/eye_tt.png)

### Margins

The model is a peak-distortion analysis of all 16 bits and the clock. Bit 0 is the
measured bit, and bits 1 to 15 carry seeded trace skews of up to 10 ps, residual offsets
within the measured trim step, and the spine's duty error of their branch. The decision
band at the slicer input is the residual offset, the slicer's sensitivity and 8.28 times
an assumed 1 mV rms of input noise. The timing budget of each side holds 8.28 times an
assumed 0.8 ps rms of random jitter, half the aperture, half the deskew step at the trained
code, half the dcd step for slicer B, the drift of 1 C between retrains and the edge shift
that the clock's two data neighbours cause on the forwarded clock. Q = 8.28 is the
Gaussian tail of 1e-15 over 16 bits, so every margin below is an estimate under those
assumptions, not a measured error rate. The margins are the worst of all bits, both
slicers, the static supplies of -5 %, 0 and +5 % (trained at each) and a -40 to 125 C
ramp at 1 C/ms with retraining every 1 ms. Table 2 lists the model bench's figures.

| Figure (Table 2, model) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Early / late margin, worst of 16 bits, both slicers, every case (UI) | 0.229 / 0.230 | 0.196 / 0.188 | 0.233 / 0.233 |
| Worst margin with a supply step between retrains (UI, stretch) | -0.224 | -0.173 | -0.051 |
| Peak-distortion eye of bit 0, height (mV) / width (ps) | 206.8 / 100.9 | 151.2 / 97.8 | 234.8 / 101.3 |
| Eye width at the decision band (ps) | 93.7 | 87.3 | 94.8 |
| Decision band, half-width (mV) | 15.8 | 15.8 | 15.9 |
| Timing budget a side (ps) | 16.9 | 17.8 | 17.0 |
| Edge shift of the forwarded clock from its neighbours (ps) | 4.6 | 5.3 | 4.9 |
| Deskew line, largest step / range (ps, stretch 3 / 125) | 1.86 / 414 | 2.92 / 638 | 1.17 / 271 |
| Drift between retrains (ps) | 0.49 | 0.53 | 0.30 |
| One-UI moves in the temperature ramp, all bits | 0 | 0 | 8 |
| Training failures | 0 | 0 | 0 |
| Amplifier gain / bandwidth (GHz) | 1.85 / 12.9 | 1.73 / 12.8 | 1.82 / 12.6 |
| Trim step near the found code (mV) | 4.62 | 2.33 | 4.67 |
| Block decks (CPU-s) | 346 | 386 | 649 |

The supply-step margin is negative at every corner: the clock path from the pads to the
slicer clock holds about 500 ps of CMOS delay against about 13 ps of amplifier on the data
side, so a 5 % step after training moves the sampling point by 20 to 50 ps. The row is a
stretch row and gates nothing.

The margin scan of bit 0 at tt against the deskew code, and the training trace of all 16
bits through the temperature ramp at tt, are shown below (`doc/img/margin_tt.png` and
`doc/img/training_tt.png`, written by the model in the model bench of that run).

![Margin against deskew code, tt](doc/img/margin_tt.png)

![Deskew codes through the -40 to 125 C ramp, tt](doc/img/training_tt.png)

### Slicer

The slicer bench runs the receiver front end (pads, termination, amplifier and both
slicers with their demux input load) with 20 seeds of 10 mV sigma on every transistor,
runs the trim search with cal_en, then releases cal_en and bisects the pad differential
until the decisions flip, and reads the residual offset at the slicer input there.
Table 3 gives the worst residual of the 40 slicers of each run.

| Run (Table 3, slicer) | Worst residual of 40 slicers (mV) | Trim codes | CPU-s |
|---|---|---|---|
| tt, -40 C | 5.51 | -36 to 13 | 306 |
| tt, 25 C | 8.17 | -22 to 11 | 255 |
| tt, 125 C | 8.28 | -19 to 11 | 272 |
| slow_hot, -40 C | 9.90 | -33 to 12 | 306 |
| slow_hot, 125 C | 9.40 | -15 to 10 | 252 |
| slow_hot, 125 C (temperature end) | 9.40 | -15 to 10 | 285 |
| fast_cold, -40 C | 9.05 | -23 to 11 | 382 |
| fast_cold, -40 C (temperature end) | 9.05 | -23 to 11 | 397 |
| fast_cold, 125 C | 10.28 | -19 to 11 | 250 |

### Driver and channel

The driver's levels are given in Table 4 for each corner and both ends of the
temperature range (bench `driver`: far end through the channel into the receiver
termination, both states, 20 mismatch seeds for each run). The channel's DC resistance
R_ch is 6.45 ohm. The mirror's source and reference are degenerated by 55 and 1650 ohm
(times rspread), so a device's 10 mV threshold offset moves the swing by about 2.5 %
instead of 7.8 %, and every seed lands inside 110 to 190 mV.

| Run (Table 4, driver) | VOD far (mV) | VCM (mV) | Seed VCM (mV) | Seed VOD (mV) | Return loss (dB) |
|---|---|---|---|---|---|
| tt, -40 C | 145.4 | 350.3 | 343.9 to 380.6 | 137.3 to 160.1 | 13.54 |
| tt, 25 C | 145.6 | 349.4 | 343.3 to 379.5 | 136.8 to 160.1 | 13.57 |
| tt, 125 C | 146.0 | 346.4 | 339.8 to 376.2 | 136.6 to 160.1 | 13.57 |
| slow_hot, -40 C | 122.9 | 351.5 | 345.6 to 381.8 | 114.5 to 136.1 | 12.40 |
| slow_hot, 125 C | 123.2 | 349.1 | 342.6 to 378.7 | 114.0 to 131.0 | 12.18 |
| fast_cold, -40 C | 167.7 | 349.1 | 342.2 to 379.3 | 157.3 to 183.8 | 14.48 |
| fast_cold, 125 C | 168.3 | 343.5 | 336.4 to 373.1 | 159.3 to 184.0 | 14.74 |

The same figures were printed by the driver bench in the CI run named above and by
driver bench runs of the same circuit made outside CI.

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

### Simulation cost and start-up

Each deck starts from the operating point of the analog blocks. The far-end swing after
the longest runs of equal bits agrees within 6 mV between the first and the last 32
compared bits, and sits 8 to 14 mV under the driver's static VOD, because the channel's
step response reaches only 0.956 of its DC value 7 UI after the crossing. The lane deck
holds 833 transistor instances with the bench's own cells. Every BSIM-CMG instance costs
about the same per Newton iteration whether it switches or not, so the CPU time of a
bench follows its instances and its simulated time. Table 6 gives the CPU time of every
bench in the CI run named above.

| Bench (Table 6, CPU) | Runs | CPU-s a run |
|---|---|---|
| lane, tt / slow_hot / fast_cold | 3 | 1031 / 960 / 1644 |
| model, block decks, tt / slow_hot / fast_cold | 3 | 346 / 386 / 649 |
| slicer, three corners at their own temperature and both ends | 9 | 250 to 397 |
| driver, three corners at both temperature ends | 9 | not printed; 17 to 19 in runs outside CI |
| fault driver_termination_doubled, row vod | 6 | not reached in that run |
| fault predriver_turnoff_slow, rows of the model | 3 | not reached in that run |

The model bench's block decks take 346 to 649 CPU-s a corner against the 4 CPU-minutes
of the budget, and the slicer bench 250 to 397 CPU-s a run against 1.5 CPU-minutes. Both
stand in `signoff/pending` with what sets them.

### Crossed corners

Each block's own bench was also run outside CI at four crossings that the
specification's ranges allow but the sign-off corners do not pair: slow and cold
(SS, 0.665 V, -40 C), fast and hot at the low supply (FF, 0.665 V, 125 C), and the
passives against the transistors in both directions (SS, 0.665 V, 125 C with rspread
1.15 and cspread 0.90; FF, 0.735 V, -40 C with rspread 0.85 and cspread 1.10). Table 7
lists what missed there (`make crossed`, runs of this revision's driver, serialiser,
clock path and demux, and of the receiver front end and deskew line as noted).

| Block (Table 7, crossed corners) | Crossing | Figure | Limit |
|---|---|---|---|
| Pre-driver and driver | SS, 0.665 V, -40 C | Pad edge 16.4 to 18.3 ps | 20 to 35 ps |
| Pre-driver and driver | FF, 0.665 V, 125 C, rspread 1.15 | Pad edge 42.8 to 46.0 ps | 20 to 35 ps |
| Pre-driver and driver | SS, 0.665 V, 125 C, rspread 1.15 | Pad edge 33.8 to 38.5 ps | 20 to 35 ps |
| Driver | SS, 0.665 V, 125 C, rspread 1.15 | Source error -15.3 %, bench stops before its seeds | +-4 % |
| Driver | FF, 0.665 V, 125 C, rspread 1.15 | Source error -5.2 %, bench stops before its seeds | +-4 % |
| Deskew line | SS, 0.665 V, -40 C | Steps back by up to 0.089 ps | monotonic |

Every other figure of those benches was met at every crossing, among them the far-end
VOD (122.7 to 158.8 mV), the common mode, the return loss, the serialiser's bit errors
and slot margins, the clock path's duty cycle, the demux in both divider states, and the
receiver front end's gain, bandwidth, trim range (+-154.3 mV at SS, -40 C) and PRBS at
the two crossings where it ran. Each miss stands in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | Sets up the Python venv and the ngspice start-up file, then runs the lane bench at the typical corner (`signoff sim signoff/lobvane.toml lane --corner tt`), leaving its figures in `build/results/lane_tt.txt` and the eye plot in `build/results/eye_tt.png` |
| `make test` | Builds everything from source, runs the project's own tests, then `signoff run signoff/lobvane.toml` whole; fails on SIGNOFF FAIL or ERROR |
| `make lanes` | The lane bench at tt, slow_hot and fast_cold, figures in `build/results/` |
| `make driver CORNER=slow_hot` | The driver bench at one corner |
| `make model CORNER=slow_hot` | The model bench at one corner (block decks, then the model), figures in `build/results/` |
| `make slicer CORNER=fast_cold` | The slicer bench with 20 seeds at one corner |
| `make blocks CORNER=fast_cold` | The serialiser, demux and deskew block benches at one corner |
| `make crossed` | Every block bench at the four crossed corners (about 100 CPU-minutes), summary in `build/crossed/summary.txt` |
| `make clock-seeds` | The clock-lane seed bench at every corner: ck to ckb spacing before and after the dcd trim for 20 seeds (about 33 CPU-minutes a corner) |
| `make slicer-seeds` | The slicer bench with 100 seeds (1001 on, in runs of 20) at every corner and both temperature ends, every residual and failure in `build/results/slicer_seeds/` and a summary (about 50 CPU-minutes a point) |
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

`.ci/run` installs the Debian packages it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit for each leaf block |
| `circuits/levels/` | Transmitter, receiver, clock receiver and lane levels, included by the benches |
| `channel/` | Generator and checks of the coupled RLGC channel model; `channel.sp` is generated |
| `benches/` | Sign-off command benches (`lane.tcl`, `model.tcl`, `slicer.tcl`, `driver.tcl`), their shared block decks (`characterise.tcl`), the crossed-corner sweep, and block benches in `benches/blocks/` |
| `scripts/` | Wire-load annotation, seeded mismatch, kit-cell conversion, shared bench procedures |
| `lobvane/` | Measurement package: waveforms, PRBS check, eye, energy, sampling instant, S-parameters, instance count, log check |
| `model/` | The numpy peak-distortion model: responses, eye contours, budgets, training, tables for the logic, plots |
| `tests/` | pytest suite of the measurement code, the model and the channel |
| `doc/` | Design review, design failures and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
