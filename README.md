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
on every net, long nets as RC ladders, wire_scale 1 unless a table says 2), and every model
figure from the numpy model on block runs of that schematic. Table 1 comes from the lane
bench run once outside CI at each corner on the circuits of this revision (`tclsh
benches/lane.tcl --corner C --dir D`, four runs sharing the 8-core machine). Table 2 and the
tables of the doubled wire loads come from the model, lane2x and model2x benches, each run
once outside CI at each corner on the circuits of revision f3a1024 (twelve runs with the
lane bench, sharing the 8-core machine). That revision gave the clock spine a repeater at
every bit, which the doubled loads needed. The slicer
and driver tables come from the clean-clone CI run of revision 14ed724, since neither bench
holds the spine and none of their circuits changed after it. Other tables name their own
runs.

### Lane and model

The lane bench first runs the nominal block decks of the model bench at the corner: the
transmitter's far-end step and the clock lane's wave through the channel, the channel's
crosstalk from each neighbour pair, the amplifier's static transfer and small-signal
response with both slicers as load, the slicer trim search with cal_en, the sampling
instants, the slicer kick with both slicers clocked on the bit's real clock path, the
deskew and dcd tables on that clock path and the spine's branch delays and duty errors.
The model reads them and exports its response tables, the logic is trained on those tables
in the logic testbench (see Logic below), and bit 0's deskew, dcd and trim codes come from
the logic; the model's own codes are printed beside them. The bench then sends PRBS7 at
8 Gb/s through the data lane and the clock lane on those codes, each lane through its own
channel with both neighbour pairs switching and the demux outputs loaded by the receiving
die's capture flops. It compares the bits at the capture flops' outputs, which the
receiving die's logic reads, and at the demux outputs, and compares the transistor eye with
the model's waveform for the same bits. Table 1 lists what it printed at each corner. The
bits are compared after 24 start-up bits, and a run this short proves no low error rate.

| Figure (Table 1, lane) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Bit errors / bits compared at the capture flops | 0 / 264 | 0 / 260 | 0 / 264 |
| Bit errors / bits compared at the demux outputs | 0 / 264 | 0 / 264 | 0 / 268 |
| Eye height at the slicer input, worse slicer (mV) | 283.9 | 205.5 | 296.5 |
| Eye height, slicer A / B (mV) | 330.1 / 283.9 | 229.4 / 205.5 | 353.2 / 296.5 |
| Model eye height on the same bits, slicer A / B (mV) | 345.8 / 316.1 | 241.6 / 231.1 | 392.5 / 341.1 |
| Model against transistors, eye height (%) | 11.34 | 12.46 | 15.04 |
| Eye width at the slicer input, transistors / model (ps) | 108.8 / 110.3 | 106.5 / 108.9 | 109.4 / 111.0 |
| Model against transistors, eye width (%) | 1.38 | 2.25 | 1.46 |
| Energy, data and clock lane (pJ/bit) | 0.735 | 0.697 | 0.777 |
| Far-end VOD across the termination at the operating point (mV) | 145.6 | 122.7 | 167.9 |
| Far-end swing after the longest run, first / last 32 bits (mV) | 132.3 / 137.9 | 104.9 / 116.2 | 158.2 / 157.0 |
| Codes from the logic: deskew / dcd / trim A / trim B | 149 / 1 / -1 / -1 | 149 / 2 / 1 / 1 | 183 / 3 / -1 / -1 |
| Codes from the model: deskew / dcd / trim A / trim B | 149 / 1 / 1 / 1 | 150 / 2 / 1 / 1 | 183 / 2 / 1 / 1 |
| ck to ckb spacing at the logic's codes (ps) | 120.7 | 121.6 | 125.2 |
| Slicer kick, peak on the amplifier output, A / B (mV) | 18.9 / 12.2 | 8.7 / 8.9 | 31.7 / 15.8 |
| Transistor instances in the lane deck | 959 | 959 | 959 |
| CPU-s a simulated bit, lane deck | 1.44 | 1.36 | 1.81 |
| Block decks / whole bench (CPU-s) | 335 / 758 | 297 / 696 | 486 / 1021 |

The lane was also run at the crossing of slow devices with high resistors and low
capacitors (SS, 0.665 V, 125 C, rspread 1.15, cspread 0.90), beside the runs of Table 1. On
the logic's codes 135 / 1 / -1 / -1 it made 0 errors in 260 bits at the capture flops and 0
in 264 at the demux outputs, with an eye of 269.0 mV by 106.2 ps at the slicer input, the
model within 14.94 % of its height and 1.69 % of its width, and 0.611 pJ/bit.

The receiving die takes each word from the demux into four capture flops on bclk falling,
in the middle of the 500 ps word, through its leaf clock buffer, and writes it into the
elastic buffer on the next bclk rising edge (`circuits/levels/elastic_load.sp` holds the
buffer and the flow's DFFLQx4 flops, and `rtl/lobvane_elastic.sv` the same register). The
demux changes q0 to q3 9 to 27 ps after bclk rises, too little hold for a flop on that edge
once a clock tree delays its clock. The demux block bench (`benches/blocks/demux.tcl`)
feeds the demux with the slicers' fastest and slowest clock-to-q through kit inverters,
loads it with that level, and compares the word that the flops take at each capture edge
with the word that q held 100 ps before it. In the sign-off it is the demux bench of the
elastic_capture row, which allows no bit error, and at slow_hot and fast_cold it also runs the crossing
of the passives at the same process, supply and temperature. Table 16 lists its figures in
both divider states, 84 captured bits each (stand-alone runs outside CI on this revision,
schematic). A planted slip that puts the capture flops on bclk rising
(`tests/faults/elastic_capture_rising_edge.patch`) fails the row at tt, slow_hot and
fast_cold and at both passive crossings, with 22 and 23 bits taken from the next word in
the two divider states (`signoff sim` on a patched copy of this revision).

| Corner (Table 16, demux) | Errors at the capture flops | Setup / hold at the flops' clock pin (ps) | q change after bclk rises (ps) |
|---|---|---|---|
| tt | 0 of 168 | 239.1 / 253.8 | 13.0 to 19.3 |
| slow_hot | 0 of 168 | 233.1 / 258.3 | 19.4 to 27.1 |
| fast_cold | 0 of 168 | 242.6 / 251.7 | 9.2 to 14.2 |
| SS, 0.665 V, -40 C | 0 of 168 | 236.9 / 255.2 | 16.4 to 23.6 |
| FF, 0.665 V, 125 C, rspread 1.15, cspread 0.90 | 0 of 168 | 240.3 / 253.1 | 11.9 to 17.7 |
| SS, 0.665 V, 125 C, rspread 1.15, cspread 0.90 | 0 of 168 | 235.9 / 255.7 | 17.2 to 24.8 |
| FF, 0.735 V, -40 C, rspread 0.85, cspread 1.10 | 0 of 168 | 241.4 / 252.9 | 10.2 to 15.3 |

The flow's constraints give every lane's q an input delay of 5 to 30 ps against that lane's
bclk at the port, ahead of the die's clock tree (`flow/lobvane.sdc`), so the flow times the
half cycle into the capture flops and the half cycle from them into the entries. `make
interface` synthesises the receiving die and times those paths in OpenSTA at the slow and
fast libraries, without derate or wire loads: all 64 q bits reach a falling-edge capture
flop with no unconstrained endpoint, and Table 17 gives the worst slacks with ideal bclk
clocks and with 200 ps of latency on every bclk in place of a clock tree (run on this
revision).

| Path (Table 17, interface) | Setup slow / fast (ps) | Hold slow / fast (ps) |
|---|---|---|
| q into the capture flops, ideal clocks | 202.4 / 211.2 | 237.3 / 246.7 |
| q into the capture flops, 200 ps of bclk latency | 402.4 / 411.2 | 37.3 / 46.7 |
| Capture flops into the entries, either clocking | 59.8 / 164.9 | 360.0 / 302.9 |


The model's eye on the lane's own bits is the amplifier's normalised small-signal
response followed by its measured static transfer curve, applied to the superposed pad
pulses, plus the fitted kick of each slicer's clock edges, with no noise or jitter, sampled
where the transistor slicers sample. Which slicer takes the even bits is read from the
slicers' own decisions. The kick is characterised at deskew code 128 and dcd 8, while the
lane trains dcd 2 and 3, so the model's slicer B eye is high by a few millivolts where the
trained ckb edge differs.

The lane was also run at tt with the neighbours' PRBS7 from two other sets of start states
than the bench's (`make neighbours` on the circuits of revision 14ed724, 264 bits each,
1955 CPU-s for both runs on one characterisation): 0 errors, eye 280.1 and 277.3 mV, and
the model within 13.82 and 14.57 % of the transistor eye height and 1.94 and 0.65 % of its
width.

The eye at the slicer input at tt is shown below (`doc/img/eye_tt.png`, written by
`lobvane/eye.py` in Table 1's lane bench run at tt).

![Eye at the slicer input, tt](doc/img/eye_tt.png)

### Margins

The model is a peak-distortion analysis of all 16 bits and the clock. Bit 0 is the
measured bit, and bits 1 to 15 carry seeded trace skews of up to 10 ps, residual offsets
at the 12 mV bound of the slicer-offset row with seeded signs, and the spine's duty error
of their branch. The decision band at the slicer input is the residual offset, the
slicer's sensitivity and 8.28 times an assumed 1 mV rms of input noise. The timing budget
of each side holds 8.28 times an assumed 0.8 ps rms of random jitter, half the measured
aperture (a 3 ps pulse swept in 1 ps steps against each slicer's clock), half the deskew
step at the trained code, half the dcd step for slicer B, the drift between one lane's
retrains (1 ms plus the length of a retrain of 16 lanes, at 1 C/ms) and the edge shift that the clock's two data neighbours cause on the forwarded
clock. Q = 8.28 is the Gaussian tail of 1e-15 over 16 bits, so every margin below is an
estimate under those assumptions, not a measured error rate.

The eye, both sampling instants and the clock-path tables are simulated at 0.665, 0.700
and 0.735 V at the corner's process and temperature, and at -40 and 125 C at the corner's
process and supply. The model trains at each static supply on that supply's own tables,
and through -40 to 125 C ramps at 1 C/ms, from cold to hot and from hot to cold, between the
two simulated ends, with a lane retrained once every 1 ms plus the retrain's length and each
retrain at T judged against the eye one retrain later. It trains by the logic's rules (see
Logic below): a retrain keeps the window at the present code unless an edge has come within
8 codes of an end of the line, and then moves one UI towards the middle. A missing table
fails the bench. The deskew and dcd tables at each condition are the nominal ones with
their steps scaled to three points measured there (code 0 at dcd 0 and 15, code 255).
Table 2 lists the model bench's figures (outside CI on the circuits of revision f3a1024),
with the slicer kick at every corner. Its margin rows and timing budget come from the model
of this revision on the characterisations of those runs (`python -m model run`, the files
in `tests/cases/logic/`), because the retrain rule and schedule changed after the runs; the
other rows come from the runs. At slow_hot the peak-distortion eye of bit 0 is 189.7 mV by
96.2 ps (89.2 ps at the decision band of +-13.4 mV), the timing budget a side is 16.4 ps,
the forwarded clock's edge shift from its neighbours 4.5 ps, the drift between a lane's
retrains 0.70 ps, the deskew line's largest step and range 2.96 and 637 ps (stretch 3 and
125 ps), with no one-UI move and no training failure in the ramps. At fast_cold two bits
reach the guard on the ramps and move by one UI, four moves in all. At tt and fast_cold the
eye is 263.7 mV by 100.0 ps and 285.6 mV by 102.0 ps, and the deskew line's largest step
1.84 and 1.34 ps.

| Figure (Table 2, model) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Early / late margin, worst of 16 bits, both slicers, every case (UI) | 0.216 / 0.215 | 0.195 / 0.196 | 0.214 / 0.212 |
| At 0.665 V (UI) | 0.230 / 0.233 | 0.195 / 0.198 | 0.239 / 0.238 |
| At 0.700 V (UI) | 0.242 / 0.241 | 0.205 / 0.206 | 0.245 / 0.245 |
| At 0.735 V (UI) | 0.243 / 0.247 | 0.212 / 0.214 | 0.257 / 0.257 |
| At -40 C (UI) | 0.246 / 0.248 | 0.223 / 0.219 | 0.257 / 0.257 |
| At 125 C (UI) | 0.219 / 0.215 | 0.195 / 0.198 | 0.215 / 0.212 |
| Over the -40 to 125 C ramps both ways under retraining (UI) | 0.216 / 0.217 | 0.196 / 0.196 | 0.214 / 0.213 |
| Worst margin with a 5 % supply step between retrains (UI, stretch) | -0.047 | -0.153 | 0.019 |
| Aperture, slicer A / B (ps) | 2.05 / 1.87 | 1.99 / 2.93 | 1.08 / 2.10 |
| Deskew line, largest step / range (ps) | 1.84 / 414 | 2.96 / 637 | 1.34 / 271 |
| Eye of bit 0, height (mV) by width (ps) | 263.7 by 100.0 | 189.7 by 96.2 | 285.6 by 102.0 |
| Timing budget a side / drift between a lane's retrains (ps) | 14.65 / 0.65 | 16.42 / 0.70 | 14.29 / 0.39 |
| Whole bench (CPU-s) | 1511 | 1104 | 1594 |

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
and the elastic buffer's load were merged, and on the spine with a repeater every second
bit, so the seeds have not been run on the present spine).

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

### Doubled wire loads

The slice has no analog layout on ASAP7, so its layout step doubles every estimated wire
load at once: the 0.15 fF on every net and both R and C of every RC ladder, among them the
spine, the pad routes and the slicer clock routes. The lane2x and model2x benches are the
lane and model benches with `--wire-scale 2`, so the lane runs on the codes that the logic
finds on its own doubled-load characterisation. Every row of the doubled loads is met at
every corner but the two margin rows, which stand in `signoff/pending`. With doubled loads
the lane made 0 errors in 260, 256 and 264 bits at tt, slow_hot and fast_cold, with eyes of
259.8, 193.7 and 292.4 mV, and the model's margins were 0.157 / 0.134, 0.135 / 0.117 and
0.180 / 0.175 UI against the 0.15 UI rows.

The largest move of the model is the deskew line's largest step, which grows from 1.84,
2.96 and 1.34 ps to 7.43, 10.73 and 5.29 ps and sets the margins' loss. A coarse unit's
delay follows the wire loads on the nodes of its section, while the fine steps are
designed capacitors on strong drivers, so the fine range no longer spans a coarse step
(1.003 of it with wire_scale 1 and 0.648 with wire_scale 2 at fast_cold, deskew block
bench). Three attempts at the line are recorded in Lobvane design failures, section
1.113. The largest move of the lane is the eye at tt, 34.9 mV (11.8 %) lower, because the
amplifier's bandwidth with both slicers as load falls from 11.0 to 9.8 GHz. With a
repeater every second bit the spine lost the clock at slow_hot (section 1.111), so it now
has one at every bit, and the eye at tt with doubled loads is shown below
(`doc/img/eye_tt_wires2x.png`, lane2x run at tt).

![Eye at the slicer input with doubled wire loads, tt](doc/img/eye_tt_wires2x.png)

<!-- moves: generated by python -m lobvane.moves -->

The wire_scale 1 columns (x1) come from the lane and model benches outside CI on the circuits of revision f3a1024, and the wire_scale 2 columns (x2) from the lane2x and model2x benches in the same twelve runs. A move is x2 minus x1.

Table 13 gives the main figures of the lane bench, and the list below it every figure that the bench prints but the CPU time and retry flag of each deck.

| Figure (Table 13, lane) | tt x1 | tt x2 | move | slow_hot x1 | slow_hot x2 | move | fast_cold x1 | fast_cold x2 | move |
|---|---|---|---|---|---|---|---|---|---|
| vod_far_op_mv | 145.59 | 144.08 | -1.51 | 122.72 | 120.91 | -1.81 | 167.92 | 166.96 | -0.96 |
| logic_trim_a_code | -1 | 0 | +1 | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_trim_b_code | -1 | 0 | +1 | 0 | 0 | 0 | -1 | -1 | 0 |
| deskew_code_final | 148 | 107 | -41 | 149 | 136 | -13 | 183 | 164 | -19 |
| dcd_code_final | 3 | 3 | 0 | 2 | 6 | +4 | 3 | 2 | -1 |
| deskew_delay_ps | 392.310 | 400.119 | +7.809 | 579.863 | 680.340 | +100.477 | 308.973 | 348.196 | +39.223 |
| ck_to_ckb_ps | 126.240 | 125.711 | -0.529 | 121.591 | 128.133 | +6.542 | 125.214 | 126.407 | +1.193 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits | 264 | 260 | -4 | 260 | 256 | -4 | 264 | 264 | 0 |
| eye_height_mv | 294.7 | 259.8 | -34.9 | 205.5 | 193.7 | -11.8 | 296.5 | 292.4 | -4.1 |
| eye_width_ps | 108.9 | 106.7 | -2.2 | 106.5 | 102.7 | -3.8 | 109.4 | 106.4 | -3.0 |
| energy_pj_bit | 0.73438 | 0.77901 | +0.04463 | 0.696 | 0.74159 | +0.04559 | 0.77598 | 0.8224 | +0.04642 |
| model_eye_height_err_pct | 11.03 | 9.05 | -1.98 | 12.46 | 3.46 | -9.00 | 14.94 | 8.55 | -6.39 |
| model_eye_width_err_pct | 1.29 | 3.28 | +1.99 | 2.25 | 6.33 | +4.08 | 1.46 | 3.57 | +2.11 |
| bench_cpu_s | 1431.0 | 1324.3 | -106.7 | 1344.3 | 1100.4 | -243.9 | 1943.5 | 1933.8 | -9.7 |

<details><summary>Every figure of the lane bench</summary>

| figure | tt x1 | tt x2 | move | slow_hot x1 | slow_hot x2 | move | fast_cold x1 | fast_cold x2 | move |
|---|---|---|---|---|---|---|---|---|---|
| vod_far_op_mv | 145.59 | 144.08 | -1.51 | 122.72 | 120.91 | -1.81 | 167.92 | 166.96 | -0.96 |
| trim_a_share_below | 1.0000 | 1.0000 | 0 | 1.0000 | 1.0000 | 0 | 1.0000 | 1.0000 | 0 |
| trim_a_share_above | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 |
| trim_b_share_below | 1.0000 | 1.0000 | 0 | 1.0000 | 1.0000 | 0 | 1.0000 | 1.0000 | 0 |
| trim_b_share_above | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 |
| trim_a_code | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| trim_b_code | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| sampling_a_ps | 3.02 | 3.94 | +0.92 | 3.85 | 4.85 | +1.00 | 2.16 | 2.77 | +0.61 |
| sampling_b_ps | 2.92 | 3.19 | +0.27 | 1.95 | 3.48 | +1.53 | 1.71 | 1.45 | -0.26 |
| amp_gain_dc | 1.9871 | 1.9871 | 0 | 1.7945 | 1.7945 | 0 | 1.9508 | 1.9508 | 0 |
| amp_bandwidth_ghz | 11.023 | 9.766 | -1.257 | 10.566 | 9.518 | -1.048 | 11.092 | 9.701 | -1.391 |
| residual_offset_a_mv | 5.286 | 2.738 | -2.548 | 2.612 | 2.630 | +0.018 | 2.705 | 2.654 | -0.051 |
| residual_offset_b_mv | 4.002 | 4.074 | +0.072 | 3.910 | 3.894 | -0.016 | 4.024 | 4.024 | 0 |
| trim_lsb_mv | 2.393 | 4.755 | +2.362 | 4.670 | 3.543 | -1.127 | 2.407 | 2.406 | -0.001 |
| data_step_high_mv | 143.61 | 142.04 | -1.57 | 119.41 | 117.76 | -1.65 | 167.50 | 166.44 | -1.06 |
| data_step_latency_ps | 680.2 | 699.8 | +19.6 | 707.0 | 734.0 | +27.0 | 665.4 | 680.1 | +14.7 |
| eye_phase_ps | 19.59 | 31.42 | +11.83 | 84.06 | 60.04 | -24.02 | 60.30 | 98.48 | +38.18 |
| kick_level_mv | 160.1086 | 161.6779 | +1.5693 | 122.8493 | 122.7867 | -0.0626 | 163.0831 | 165.9247 | +2.8416 |
| kick_a_own_mv | 0.1829 | 0.6025 | +0.4196 | -0.1615 | -0.4144 | -0.2529 | 0.2469 | -0.0081 | -0.2550 |
| kick_b_own_mv | -0.4822 | -2.9712 | -2.4890 | -0.8623 | -2.6201 | -1.7578 | 0.0042 | -1.6697 | -1.6739 |
| kick_a_own_gain | 0.1170 | 0.1071 | -0.0099 | 0.0721 | 0.0321 | -0.0400 | 0.1930 | 0.1405 | -0.0525 |
| kick_b_own_gain | 0.0792 | 0.0284 | -0.0508 | 0.0658 | 0.0140 | -0.0518 | 0.0475 | -0.0084 | -0.0559 |
| kick_a_at_b_mv | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 |
| kick_b_at_a_mv | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 |
| kick_ab_at_a_mv | -0.0003 | 0.0002 | +0.0005 | -0.0002 | 0.0004 | +0.0006 | -0.0009 | -0.0001 | +0.0008 |
| kick_ab_at_b_mv | 0.0009 | 0.0003 | -0.0006 | 0.0003 | -0.0002 | -0.0005 | 0.0020 | -0.0026 | -0.0046 |
| kick_a_peak_mv | 18.9219 | 17.9229 | -0.9990 | 8.7007 | 7.4160 | -1.2847 | 31.7218 | 23.2987 | -8.4231 |
| kick_b_peak_mv | 12.2060 | 3.8500 | -8.3560 | 8.9475 | 2.9471 | -6.0004 | 15.8198 | 13.4434 | -2.3764 |
| kick_spacing_ps | 135.5350 | 131.1141 | -4.4209 | 137.9556 | 117.5638 | -20.3918 | 135.6093 | 136.9644 | +1.3551 |
| kick_switch_a_ps | -20.0000 | -37.0000 | -17.0000 | -23.0000 | -35.0000 | -12.0000 | -16.0000 | -19.0000 | -3.0000 |
| kick_switch_b_ps | -19.5350 | -18.1141 | +1.4209 | -24.9556 | -46.5638 | -21.6082 | -15.6093 | -12.9644 | +2.6449 |
| clk_rx_high_ps | 127.912 | 127.834 | -0.078 | 124.854 | 124.650 | -0.204 | 128.906 | 128.883 | -0.023 |
| deskew_check_error_ps | 1.151 | 0.623 | -0.528 | 0.168 | 0.322 | +0.154 | 0.538 | 0.065 | -0.473 |
| skew_nominal_ps | 530.588 | 476.091 | -54.497 | 509.686 | 793.324 | +283.638 | 377.325 | 516.918 | +139.593 |
| characterisation_cpu_s | 656.0 | 555.7 | -100.3 | 563.6 | 455.5 | -108.1 | 927.4 | 903.5 | -23.9 |
| model_deskew_code | 149 | 107 | -42 | 150 | 136 | -14 | 183 | 164 | -19 |
| model_dcd_code | 1 | 3 | +2 | 2 | 5 | +3 | 2 | 1 | -1 |
| model_trim_a_code | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| model_trim_b_code | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| model_eye_height_mv | 263.68 | 246.46 | -17.22 | 189.67 | 170.23 | -19.44 | 285.65 | 276.11 | -9.54 |
| model_eye_width_ps | 99.96 | 98.22 | -1.74 | 96.25 | 93.16 | -3.09 | 102.05 | 100.53 | -1.52 |
| logic_deskew_code | 148 | 107 | -41 | 149 | 136 | -13 | 183 | 164 | -19 |
| logic_dcd_code | 3 | 3 | 0 | 2 | 6 | +4 | 3 | 2 | -1 |
| logic_trim_a_code | -1 | 0 | +1 | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_trim_b_code | -1 | 0 | +1 | 0 | 0 | 0 | -1 | -1 | 0 |
| logic_bring_up_failures | 0 | 0 | 0 | 0 | 2 | +2 | 0 | 0 | 0 |
| grid_delay_ps_code0_dcd8 | 151.424 | 199.661 | +48.237 | 207.171 | 283.726 | +76.555 | 113.911 | 145.035 | +31.124 |
| grid_spacing_ps_code0_dcd8 | 140.221 | 139.443 | -0.778 | 144.561 | 135.759 | -8.802 | 136.292 | 139.746 | +3.454 |
| grid_delay_ps_code1_dcd0 | 153.034 | 201.067 | +48.033 | 209.951 | 285.942 | +75.991 | 114.900 | 145.843 | +30.943 |
| grid_spacing_ps_code1_dcd0 | 120.358 | 119.265 | -1.093 | 119.851 | 111.215 | -8.636 | 119.199 | 122.566 | +3.367 |
| grid_delay_ps_code2_dcd1 | 154.811 | 202.726 | +47.915 | 212.826 | 288.582 | +75.756 | 116.067 | 146.970 | +30.903 |
| grid_spacing_ps_code2_dcd1 | 123.083 | 122.072 | -1.011 | 123.142 | 114.410 | -8.732 | 121.727 | 124.994 | +3.267 |
| grid_delay_ps_code4_dcd2 | 158.264 | 206.315 | +48.051 | 218.561 | 294.081 | +75.520 | 118.397 | 149.188 | +30.791 |
| grid_spacing_ps_code4_dcd2 | 125.959 | 124.697 | -1.262 | 126.292 | 117.519 | -8.773 | 124.228 | 127.459 | +3.231 |
| grid_delay_ps_code8_dcd4 | 164.263 | 211.941 | +47.678 | 227.381 | 302.821 | +75.440 | 122.092 | 152.793 | +30.701 |
| grid_spacing_ps_code8_dcd4 | 130.841 | 130.020 | -0.821 | 132.608 | 123.867 | -8.741 | 129.001 | 132.302 | +3.301 |
| grid_delay_ps_code16_dcd15 | 177.189 | 230.492 | +53.303 | 246.689 | 330.978 | +84.289 | 130.828 | 164.979 | +34.151 |
| grid_spacing_ps_code16_dcd15 | 157.373 | 156.677 | -0.696 | 163.541 | 154.603 | -8.938 | 152.042 | 155.525 | +3.483 |
| grid_delay_ps_code32_dcd8 | 203.136 | 261.032 | +57.896 | 286.947 | 378.192 | +91.245 | 147.926 | 184.921 | +36.995 |
| grid_spacing_ps_code32_dcd8 | 139.341 | 138.307 | -1.034 | 142.196 | 133.660 | -8.536 | 135.611 | 139.044 | +3.433 |
| grid_delay_ps_code64_dcd8 | 255.214 | 322.113 | +66.899 | 366.441 | 472.559 | +106.118 | 181.957 | 224.657 | +42.700 |
| grid_spacing_ps_code64_dcd8 | 139.097 | 138.402 | -0.695 | 142.149 | 133.606 | -8.543 | 135.668 | 139.148 | +3.480 |
| grid_delay_ps_code128_dcd8 | 359.186 | 444.595 | +85.409 | 525.869 | 661.208 | +135.339 | 249.999 | 304.211 | +54.212 |
| grid_spacing_ps_code128_dcd8 | 139.257 | 138.427 | -0.830 | 142.284 | 133.661 | -8.623 | 135.882 | 139.250 | +3.368 |
| grid_delay_ps_code255_dcd8 | 566.280 | 682.031 | +115.751 | 844.300 | 1027.959 | +183.659 | 385.327 | 458.382 | +73.055 |
| grid_spacing_ps_code255_dcd8 | 136.841 | 135.900 | -0.941 | 135.164 | 126.379 | -8.785 | 135.306 | 138.691 | +3.385 |
| deskew_code_final | 148 | 107 | -41 | 149 | 136 | -13 | 183 | 164 | -19 |
| dcd_code_final | 3 | 3 | 0 | 2 | 6 | +4 | 3 | 2 | -1 |
| deskew_delay_ps | 392.310 | 400.119 | +7.809 | 579.863 | 680.340 | +100.477 | 308.973 | 348.196 | +39.223 |
| ck_to_ckb_ps | 126.240 | 125.711 | -0.529 | 121.591 | 128.133 | +6.542 | 125.214 | 126.407 | +1.193 |
| deskew_error_ps | 0.74 | -2.36 | -3.10 | -0.35 | 0.15 | +0.50 | 0.83 | 2.49 | +1.66 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits | 264 | 260 | -4 | 260 | 256 | -4 | 264 | 264 | 0 |
| eye_height_mv | 294.7 | 259.8 | -34.9 | 205.5 | 193.7 | -11.8 | 296.5 | 292.4 | -4.1 |
| eye_height_a_mv | 319.1 | 274.5 | -44.6 | 229.4 | 193.7 | -35.7 | 353.2 | 334.7 | -18.5 |
| eye_height_b_mv | 294.7 | 259.8 | -34.9 | 205.5 | 194.7 | -10.8 | 296.5 | 292.4 | -4.1 |
| eye_width_ps | 108.9 | 106.7 | -2.2 | 106.5 | 102.7 | -3.8 | 109.4 | 106.4 | -3.0 |
| eye_width_ui | 0.8716 | 0.8536 | -0.0180 | 0.8523 | 0.8217 | -0.0306 | 0.8752 | 0.8512 | -0.0240 |
| vod_far_first_mv | 132.28 | 128.91 | -3.37 | 104.93 | 102.38 | -2.55 | 158.23 | 155.73 | -2.50 |
| vod_far_last_mv | 137.85 | 135.93 | -1.92 | 116.15 | 114.08 | -2.07 | 156.96 | 155.76 | -1.20 |
| energy_pj_bit | 0.73438 | 0.77901 | +0.04463 | 0.696 | 0.74159 | +0.04559 | 0.77598 | 0.8224 | +0.04642 |
| power_mw | 5.875 | 6.2321 | +0.3571 | 5.568 | 5.9327 | +0.3647 | 6.2078 | 6.5792 | +0.3714 |
| slicer_a_parity | 0 | 1 | +1 | 0 | 0 | 0 | 1 | 0 | -1 |
| model_bits_eye_height_a_mv | 342.1 | 307.9 | -34.2 | 241.6 | 200.4 | -41.2 | 391.9 | 370.6 | -21.3 |
| model_bits_eye_height_b_mv | 327.2 | 283.3 | -43.9 | 231.1 | 200.5 | -30.6 | 340.8 | 317.4 | -23.4 |
| model_bits_eye_height_mv | 327.2 | 283.3 | -43.9 | 231.1 | 200.4 | -30.7 | 340.8 | 317.4 | -23.4 |
| model_bits_eye_width_ps | 110.3 | 110.2 | -0.1 | 108.9 | 109.2 | +0.3 | 111 | 110.2 | -0.8 |
| model_eye_height_err_pct | 11.03 | 9.05 | -1.98 | 12.46 | 3.46 | -9.00 | 14.94 | 8.55 | -6.39 |
| model_eye_width_err_pct | 1.29 | 3.28 | +1.99 | 2.25 | 6.33 | +4.08 | 1.46 | 3.57 | +2.11 |
| devices | 911 | 911 | 0 | 911 | 911 | 0 | 911 | 911 | 0 |
| bench_cpu_s | 1431.0 | 1324.3 | -106.7 | 1344.3 | 1100.4 | -243.9 | 1943.5 | 1933.8 | -9.7 |

</details>

Table 14 gives the main figures of the model bench, and the list below it every figure that the bench prints but the CPU time and retry flag of each deck.

| Figure (Table 14, model) | tt x1 | tt x2 | move | slow_hot x1 | slow_hot x2 | move | fast_cold x1 | fast_cold x2 | move |
|---|---|---|---|---|---|---|---|---|---|
| amp_bandwidth_ghz | 11.023 | 9.766 | -1.257 | 10.566 | 9.518 | -1.048 | 11.092 | 9.701 | -1.391 |
| data_step_latency_ps | 680.2 | 699.8 | +19.6 | 707.0 | 734.0 | +27.0 | 665.4 | 680.1 | +14.7 |
| skew_nominal_ps | 530.588 | 476.091 | -54.497 | 509.686 | 793.324 | +283.638 | 377.325 | 516.918 | +139.593 |
| margin_left_ui | 0.2186 | 0.1570 | -0.0616 | 0.1961 | 0.1351 | -0.0610 | 0.2154 | 0.1799 | -0.0355 |
| margin_right_ui | 0.2149 | 0.1341 | -0.0808 | 0.1969 | 0.1168 | -0.0801 | 0.2127 | 0.1750 | -0.0377 |
| margin_supply_step_ui | -0.0454 | -0.1389 | -0.0935 | -0.1520 | -0.2966 | -0.1446 | 0.0201 | -0.0546 | -0.0747 |
| deskew_step_ps | 1.843 | 7.426 | +5.583 | 2.955 | 10.730 | +7.775 | 1.341 | 5.290 | +3.949 |
| deskew_range_ps | 413.71 | 482.99 | +69.28 | 637.30 | 744.55 | +107.25 | 270.88 | 313.28 | +42.40 |
| eye_height_mv | 263.68 | 246.46 | -17.22 | 189.67 | 170.23 | -19.44 | 285.65 | 276.11 | -9.54 |
| eye_width_ps | 99.96 | 98.22 | -1.74 | 96.25 | 93.16 | -3.09 | 102.05 | 100.53 | -1.52 |
| q_estimate | 8.28 | 8.28 | 0 | 8.28 | 8.28 | 0 | 8.28 | 8.28 | 0 |
| bench_cpu_s | 1510.7 | 1137.1 | -373.6 | 1104.1 | 977.5 | -126.6 | 1593.9 | 1586.4 | -7.5 |

<details><summary>Every figure of the model bench</summary>

| figure | tt x1 | tt x2 | move | slow_hot x1 | slow_hot x2 | move | fast_cold x1 | fast_cold x2 | move |
|---|---|---|---|---|---|---|---|---|---|
| vod_far_op_mv | 145.59 | 144.08 | -1.51 | 122.72 | 120.91 | -1.81 | 167.92 | 166.96 | -0.96 |
| vod_far_op_mv_vdd0p665 | 144.70 | 142.44 | -2.26 |  |  |  | 159.40 | 156.91 | -2.49 |
| vod_far_op_mv_vdd0p735 | 145.42 | 144.61 | -0.81 | 123.39 | 122.56 | -0.83 |  |  |  |
| vod_far_op_mv_temp_m40 | 145.39 | 144.16 | -1.23 | 122.75 | 121.29 | -1.46 |  |  |  |
| vod_far_op_mv_temp_125 | 146.03 | 144.27 | -1.76 |  |  |  | 168.58 | 167.04 | -1.54 |
| trim_a_share_below | 1.0000 | 1.0000 | 0 | 1.0000 | 1.0000 | 0 | 1.0000 | 1.0000 | 0 |
| trim_a_share_above | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 |
| trim_b_share_below | 1.0000 | 1.0000 | 0 | 1.0000 | 1.0000 | 0 | 1.0000 | 1.0000 | 0 |
| trim_b_share_above | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 |
| trim_a_code | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| trim_b_code | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| sampling_a_ps | 3.02 | 3.94 | +0.92 | 3.85 | 4.85 | +1.00 | 2.16 | 2.77 | +0.61 |
| sampling_b_ps | 2.92 | 3.19 | +0.27 | 1.95 | 3.48 | +1.53 | 1.71 | 1.45 | -0.26 |
| sampling_a_ps_vdd0p665 | 4.12 | 3.85 | -0.27 |  |  |  | 2.97 | 2.70 | -0.27 |
| sampling_b_ps_vdd0p665 | 2.01 | 3.21 | +1.20 |  |  |  | 1.51 | 2.44 | +0.93 |
| sampling_a_ps_vdd0p735 | 3.15 | 4.18 | +1.03 | 3.10 | 4.03 | +0.93 |  |  |  |
| sampling_b_ps_vdd0p735 | 2.03 | 3.25 | +1.22 | 2.92 | 2.39 | -0.53 |  |  |  |
| sampling_a_ps_temp_m40 | 3.63 | 3.80 | +0.17 | 4.74 | 4.85 | +0.11 |  |  |  |
| sampling_b_ps_temp_m40 | 2.45 | 2.76 | +0.31 | 3.50 | 4.13 | +0.63 |  |  |  |
| sampling_a_ps_temp_125 | 3.56 | 4.49 | +0.93 |  |  |  | 1.89 | 2.52 | +0.63 |
| sampling_b_ps_temp_125 | 1.35 | 1.65 | +0.30 |  |  |  | 0.55 | 0.27 | -0.28 |
| amp_gain_dc | 1.9871 | 1.9871 | 0 | 1.7945 | 1.7945 | 0 | 1.9508 | 1.9508 | 0 |
| amp_bandwidth_ghz | 11.023 | 9.766 | -1.257 | 10.566 | 9.518 | -1.048 | 11.092 | 9.701 | -1.391 |
| amp_gain_dc_vdd0p665 | 1.9714 | 1.9714 | 0 |  |  |  | 1.9307 | 1.9307 | 0 |
| amp_bandwidth_ghz_vdd0p665 | 10.291 | 9.205 | -1.086 |  |  |  | 10.020 | 8.906 | -1.114 |
| amp_gain_dc_vdd0p735 | 1.9999 | 1.9999 | 0 | 1.9354 | 1.9354 | 0 |  |  |  |
| amp_bandwidth_ghz_vdd0p735 | 11.580 | 10.185 | -1.395 | 11.798 | 10.492 | -1.306 |  |  |  |
| amp_gain_dc_temp_m40 | 1.9746 | 1.9746 | 0 | 2.0474 | 2.0474 | 0 |  |  |  |
| amp_bandwidth_ghz_temp_m40 | 11.137 | 9.847 | -1.290 | 9.749 | 8.864 | -0.885 |  |  |  |
| amp_gain_dc_temp_125 | 1.9580 | 1.9580 | 0 |  |  |  | 1.9576 | 1.9576 | 0 |
| amp_bandwidth_ghz_temp_125 | 10.989 | 9.745 | -1.244 |  |  |  | 10.784 | 9.490 | -1.294 |
| residual_offset_a_mv | 5.286 | 2.738 | -2.548 | 2.612 | 2.630 | +0.018 | 2.705 | 2.654 | -0.051 |
| residual_offset_b_mv | 4.002 | 4.074 | +0.072 | 3.910 | 3.894 | -0.016 | 4.024 | 4.024 | 0 |
| trim_lsb_mv | 2.393 | 4.755 | +2.362 | 4.670 | 3.543 | -1.127 | 2.407 | 2.406 | -0.001 |
| data_step_high_mv | 143.61 | 142.04 | -1.57 | 119.41 | 117.76 | -1.65 | 167.50 | 166.44 | -1.06 |
| data_step_latency_ps | 680.2 | 699.8 | +19.6 | 707.0 | 734.0 | +27.0 | 665.4 | 680.1 | +14.7 |
| eye_phase_ps | 19.59 | 31.42 | +11.83 | 84.06 | 60.04 | -24.02 | 60.30 | 98.48 | +38.18 |
| data_step_high_mv_vdd0p665 | 140.63 | 138.44 | -2.19 |  |  |  | 155.34 | 152.91 | -2.43 |
| data_step_high_mv_vdd0p735 | 144.72 | 143.87 | -0.85 | 121.33 | 120.45 | -0.88 |  |  |  |
| data_step_high_mv_temp_m40 | 143.93 | 142.62 | -1.31 | 119.82 | 118.33 | -1.49 |  |  |  |
| data_step_high_mv_temp_125 | 142.82 | 141.05 | -1.77 |  |  |  | 167.05 | 165.40 | -1.65 |
| kick_level_mv | 160.1086 | 161.6779 | +1.5693 | 122.8493 | 122.7867 | -0.0626 | 163.0831 | 165.9247 | +2.8416 |
| kick_a_own_mv | 0.1829 | 0.6025 | +0.4196 | -0.1615 | -0.4144 | -0.2529 | 0.2469 | -0.0081 | -0.2550 |
| kick_b_own_mv | -0.4822 | -2.9712 | -2.4890 | -0.8623 | -2.6201 | -1.7578 | 0.0042 | -1.6697 | -1.6739 |
| kick_a_own_gain | 0.1170 | 0.1071 | -0.0099 | 0.0721 | 0.0321 | -0.0400 | 0.1930 | 0.1405 | -0.0525 |
| kick_b_own_gain | 0.0792 | 0.0284 | -0.0508 | 0.0658 | 0.0140 | -0.0518 | 0.0475 | -0.0084 | -0.0559 |
| kick_a_at_b_mv | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 |
| kick_b_at_a_mv | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 | 0.0000 | 0.0000 | 0 |
| kick_ab_at_a_mv | -0.0003 | 0.0002 | +0.0005 | -0.0002 | 0.0004 | +0.0006 | -0.0009 | -0.0001 | +0.0008 |
| kick_ab_at_b_mv | 0.0009 | 0.0003 | -0.0006 | 0.0003 | -0.0002 | -0.0005 | 0.0020 | -0.0026 | -0.0046 |
| kick_a_peak_mv | 18.9219 | 17.9229 | -0.9990 | 8.7007 | 7.4160 | -1.2847 | 31.7218 | 23.2987 | -8.4231 |
| kick_b_peak_mv | 12.2060 | 3.8500 | -8.3560 | 8.9475 | 2.9471 | -6.0004 | 15.8198 | 13.4434 | -2.3764 |
| kick_spacing_ps | 135.5350 | 131.1141 | -4.4209 | 137.9556 | 117.5638 | -20.3918 | 135.6093 | 136.9644 | +1.3551 |
| kick_switch_a_ps | -20.0000 | -37.0000 | -17.0000 | -23.0000 | -35.0000 | -12.0000 | -16.0000 | -19.0000 | -3.0000 |
| kick_switch_b_ps | -19.5350 | -18.1141 | +1.4209 | -24.9556 | -46.5638 | -21.6082 | -15.6093 | -12.9644 | +2.6449 |
| clk_rx_high_ps | 127.912 | 127.834 | -0.078 | 124.854 | 124.650 | -0.204 | 128.906 | 128.883 | -0.023 |
| deskew_check_error_ps | 1.151 | 0.623 | -0.528 | 0.168 | 0.322 | +0.154 | 0.538 | 0.065 | -0.473 |
| skew_nominal_ps | 530.588 | 476.091 | -54.497 | 509.686 | 793.324 | +283.638 | 377.325 | 516.918 | +139.593 |
| skew_vdd0p665_ps | 562.306 | 519.324 | -42.982 |  |  |  | 421.518 | 326.246 | -95.272 |
| deskew_scale_vdd0p665 | 1.0703 | 1.0658 | -0.0045 |  |  |  | 1.1329 | 1.1328 | -0.0001 |
| dcd_scale_vdd0p665 | 1.0564 | 1.0442 | -0.0122 |  |  |  | 1.0755 | 1.0764 | +0.0009 |
| skew_vdd0p735_ps | 504.365 | 440.678 | -63.687 | 684.734 | 692.421 | +7.687 |  |  |  |
| deskew_scale_vdd0p735 | 0.9440 | 0.9398 | -0.0042 | 0.8907 | 0.8902 | -0.0005 |  |  |  |
| dcd_scale_vdd0p735 | 0.9910 | 0.9806 | -0.0104 | 0.9588 | 0.9655 | +0.0067 |  |  |  |
| skew_temp_m40_ps | 496.821 | 432.786 | -64.035 | 668.180 | 673.867 | +5.687 |  |  |  |
| deskew_scale_temp_m40 | 0.9325 | 0.9292 | -0.0033 | 0.8750 | 0.8760 | +0.0010 |  |  |  |
| dcd_scale_temp_m40 | 0.9381 | 0.9286 | -0.0095 | 0.8616 | 0.8730 | +0.0114 |  |  |  |
| skew_temp_125_ps | 566.457 | 522.740 | -43.717 |  |  |  | 431.832 | 335.326 | -96.506 |
| deskew_scale_temp_125 | 1.0716 | 1.0648 | -0.0068 |  |  |  | 1.1496 | 1.1463 | -0.0033 |
| dcd_scale_temp_125 | 1.0952 | 1.0803 | -0.0149 |  |  |  | 1.1611 | 1.1617 | +0.0006 |
| aperture_a_ps | 2.05 | 2.04 | -0.01 | 1.99 | 3.10 | +1.11 | 1.08 | 2.04 | +0.96 |
| aperture_centre_a_ps | 2.79 | 3.76 | +0.97 | 4.54 | 5.01 | +0.47 | 2.34 | 2.39 | +0.05 |
| aperture_b_ps | 1.87 | 2.00 | +0.13 | 2.93 | 3.00 | +0.07 | 2.10 | 1.12 | -0.98 |
| aperture_centre_b_ps | 2.42 | 3.03 | +0.61 | 4.23 | 5.23 | +1.00 | 1.91 | 2.32 | +0.41 |
| aperture_pulse_width_ps | 3.88 | 3.80 | -0.08 | 3.78 | 3.79 | +0.01 | 3.81 | 3.83 | +0.02 |
| characterisation_cpu_s | 1507.2 | 1132.8 | -374.4 | 1099.6 | 975.0 | -124.6 | 1591.4 | 1583.8 | -7.6 |
| margin_left_ui | 0.2186 | 0.1570 | -0.0616 | 0.1961 | 0.1351 | -0.0610 | 0.2154 | 0.1799 | -0.0355 |
| margin_right_ui | 0.2149 | 0.1341 | -0.0808 | 0.1969 | 0.1168 | -0.0801 | 0.2127 | 0.1750 | -0.0377 |
| margin_left_ui_vdd0p665 | 0.2302 | 0.1570 | -0.0732 | 0.1961 | 0.1351 | -0.0610 | 0.2401 | 0.2179 | -0.0222 |
| margin_right_ui_vdd0p665 | 0.2328 | 0.1604 | -0.0724 | 0.1983 | 0.1274 | -0.0709 | 0.2390 | 0.1946 | -0.0444 |
| margin_left_ui_vdd0p700 | 0.2420 | 0.1908 | -0.0512 | 0.2062 | 0.1422 | -0.0640 | 0.2448 | 0.2389 | -0.0059 |
| margin_right_ui_vdd0p700 | 0.2425 | 0.1937 | -0.0488 | 0.2057 | 0.1537 | -0.0520 | 0.2447 | 0.2400 | -0.0047 |
| margin_left_ui_vdd0p735 | 0.2442 | 0.1801 | -0.0641 | 0.2123 | 0.1667 | -0.0456 | 0.2572 | 0.2345 | -0.0227 |
| margin_right_ui_vdd0p735 | 0.2467 | 0.1780 | -0.0687 | 0.2137 | 0.1191 | -0.0946 | 0.2576 | 0.2437 | -0.0139 |
| margin_left_ui_temp_m40 | 0.2477 | 0.2011 | -0.0466 | 0.2240 | 0.2067 | -0.0173 | 0.2572 | 0.2345 | -0.0227 |
| margin_right_ui_temp_m40 | 0.2484 | 0.1860 | -0.0624 | 0.2186 | 0.2072 | -0.0114 | 0.2576 | 0.2437 | -0.0139 |
| margin_left_ui_temp_125 | 0.2186 | 0.1584 | -0.0602 | 0.1961 | 0.1351 | -0.0610 | 0.2154 | 0.1800 | -0.0354 |
| margin_right_ui_temp_125 | 0.2149 | 0.1341 | -0.0808 | 0.1983 | 0.1274 | -0.0709 | 0.2127 | 0.1793 | -0.0334 |
| margin_left_ui_ramp | 0.2189 | 0.1855 | -0.0334 | 0.2027 | 0.1398 | -0.0629 | 0.2164 | 0.1799 | -0.0365 |
| margin_right_ui_ramp | 0.2172 | 0.1724 | -0.0448 | 0.1969 | 0.1168 | -0.0801 | 0.2132 | 0.1750 | -0.0382 |
| margin_supply_step_ui | -0.0454 | -0.1389 | -0.0935 | -0.1520 | -0.2966 | -0.1446 | 0.0201 | -0.0546 | -0.0747 |
| deskew_step_ps | 1.843 | 7.426 | +5.583 | 2.955 | 10.730 | +7.775 | 1.341 | 5.290 | +3.949 |
| deskew_range_ps | 413.71 | 482.99 | +69.28 | 637.30 | 744.55 | +107.25 | 270.88 | 313.28 | +42.40 |
| clock_xtalk_shift_ps | 4.094 | 4.024 | -0.070 | 4.538 | 4.922 | +0.384 | 4.466 | 4.487 | +0.021 |
| eye_height_mv | 263.68 | 246.46 | -17.22 | 189.67 | 170.23 | -19.44 | 285.65 | 276.11 | -9.54 |
| eye_width_ps | 99.96 | 98.22 | -1.74 | 96.25 | 93.16 | -3.09 | 102.05 | 100.53 | -1.52 |
| eye_width_band_ps | 94.61 | 92.95 | -1.66 | 89.16 | 85.07 | -4.09 | 97.73 | 95.64 | -2.09 |
| deskew_code | 149 | 107 | -42 | 150 | 136 | -14 | 183 | 164 | -19 |
| dcd_code | 1 | 3 | +2 | 2 | 5 | +3 | 2 | 1 | -1 |
| trim_a_code #2 | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| trim_b_code #2 | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| ramp_ui_moves | 0 | 21 | +21 | 0 | 0 | 0 | 0 | 0 | 0 |
| training_failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| band_mv | 14.92 | 13.61 | -1.31 | 13.42 | 13.38 | -0.04 | 13.58 | 13.57 | -0.01 |
| timing_budget_ps | 14.52 | 18.66 | +4.14 | 16.30 | 16.32 | +0.02 | 14.28 | 14.08 | -0.20 |
| random_jitter_ps | 6.62 | 6.62 | 0 | 6.62 | 6.62 | 0 | 6.62 | 6.62 | 0 |
| aperture_half_a_ps | 1.02 | 1.02 | 0 | 0.99 | 1.55 | +0.56 | 0.54 | 1.02 | +0.48 |
| aperture_half_b_ps | 0.94 | 1.00 | +0.06 | 1.47 | 1.50 | +0.03 | 1.05 | 0.56 | -0.49 |
| temp_drift_ps | 0.515 | 4.557 | +4.042 | 0.581 | 0.748 | +0.167 | 0.377 | 0.446 | +0.069 |
| q_estimate | 8.28 | 8.28 | 0 | 8.28 | 8.28 | 0 | 8.28 | 8.28 | 0 |
| model_cpu_s | 3.5 | 4.3 | +0.8 | 4.5 | 2.5 | -2.0 | 2.5 | 2.6 | +0.1 |
| bench_cpu_s | 1510.7 | 1137.1 | -373.6 | 1104.1 | 977.5 | -126.6 | 1593.9 | 1586.4 | -7.5 |
| vod_far_op_mv_vdd0p700 |  |  |  | 123.57 | 122.25 | -1.32 | 168.20 | 166.14 | -2.06 |
| sampling_a_ps_vdd0p700 |  |  |  | 2.89 | 4.98 | +2.09 | 2.87 | 2.61 | -0.26 |
| sampling_b_ps_vdd0p700 |  |  |  | 1.78 | 2.37 | +0.59 | 1.55 | 1.33 | -0.22 |
| amp_gain_dc_vdd0p700 |  |  |  | 1.8695 | 1.8695 | 0 | 1.9410 | 1.9410 | 0 |
| amp_bandwidth_ghz_vdd0p700 |  |  |  | 11.249 | 10.064 | -1.185 | 10.666 | 9.392 | -1.274 |
| data_step_high_mv_vdd0p700 |  |  |  | 120.51 | 119.17 | -1.34 | 165.49 | 163.36 | -2.13 |
| skew_vdd0p700_ps |  |  |  | 718.634 | 738.365 | +19.731 | 397.012 | 542.955 | +145.943 |
| deskew_scale_vdd0p700 |  |  |  | 0.9395 | 0.9394 | -0.0001 | 1.0602 | 1.0592 | -0.0010 |
| dcd_scale_vdd0p700 |  |  |  | 0.9886 | 0.9931 | +0.0045 | 1.0403 | 1.0429 | +0.0026 |

</details>

<!-- moves: end -->

A layout slip in the wire-load annotation is planted as a fault (`tests/faults/
annotation_tracks_twice_on_c.patch`): a ladder's capacitance is multiplied by its track
count twice, so the transmit pad route of 32 M7 tracks carries about 753 fF a pin instead
of 23.5 fF. The driver bench's return-loss row catches it at every corner and both
temperature ends, with 6.15 to 6.19 dB at tt, 5.84 to 5.87 dB at slow_hot and 6.48 to
6.54 dB at fast_cold against 10 dB, while the far-end VOD does not move (driver bench on a
patched copy of revision e19a053).

### Simulation cost

Each deck starts from the operating point of the analog blocks. The far-end swing after
the longest runs of equal bits sits 8 to 18 mV under the static far-end VOD, because the
channel's step response reaches only 0.956 of its DC value 7 UI after the crossing. Every
BSIM-CMG instance costs about the same per Newton iteration whether it switches or not,
so the CPU time of a bench follows its instances and its simulated time. Table 6 gives
the CPU time of every bench in the runs named in the tables above.

| Bench (Table 6, CPU) | Runs | CPU-s a run |
|---|---|---|
| lane, tt / slow_hot / fast_cold | 3 | 758 / 696 / 1021 |
| lane2x, tt / slow_hot / fast_cold | 3 | 1324 / 1100 / 1934 |
| model, tt / slow_hot / fast_cold | 3 | 1511 / 1104 / 1594 |
| model2x, tt / slow_hot / fast_cold | 3 | 1137 / 978 / 1586 |
| demux, tt / slow_hot / fast_cold, with the passive crossings at slow_hot and fast_cold | 3 | 87 / 291 / 177 |
| slicer, three corners at their own temperature and both ends | 9 | 559 to 1122 |
| driver, three corners at both temperature ends | 9 | 11.4 at tt, 25 C (a stand-alone run of the final revision; the driver bench printed no CPU figure before it) |

The lane, model and slicer benches and their doubled-load twins are over the CPU table
of the architecture (15, 10 and 1.5 CPU-minutes a run), and each stands in
`signoff/pending` with what sets it. The lane figures come from the four runs of Table 1 and
the lane2x, model and model2x figures from the twelve runs of revision f3a1024, each set
sharing 8 cores, and the demux figures from the runs of Table 16 (its slow_hot run shared
the machine with the four lane runs). CPU seconds of the same bench differ by up to three
times between hosts and loads, so figures of different sets compare only roughly. The lane
and lane2x benches each spend about 90 CPU-s more on the Verilator build of the logic
testbench. With lane2x and model2x the
whole sign-off comes to about 490 CPU-minutes against the architecture's 232.

### Logic

The slice's logic is synthesisable SystemVerilog in `rtl/`, one module a file, for all 16
bits. The transmitting die (`lobvane_tx`) takes one 16-bit word a lane at 500 MHz, sends
PRBS7 (x^7 + x^6 + 1, each lane eight bits along one stream), the framing and marker words
or user data, and serialises each word 16:4 onto d[3:0] at 2 GHz on ck0, d0 first. The
receiving die (`lobvane_rx`) keeps for each lane only what must be its own: a capture
register that takes the demux's word on bclk falling, a 4-entry elastic buffer written from
it on bclk rising, whose Gray-coded write pointer crosses into the
common 2 GHz read clock through two flops, a gatherer that forms a word at 500 MHz, the
lane's alignment (a 2-bit shift on the nibble stream, the nibble phase of the hand-over and
a word delay of 0 or 1), compares of the delivered word against the marker words, and the
lane's codes. One training engine (`lobvane_train`) with one PRBS7 checker visits the lanes
in turn for the trim search, the deskew search and the final stream check, and one
sequencer (`lobvane_seq`) runs the handshake with the other die.

The dies agree on every change of mode through three level lines, each taken through a
two-flop synchroniser on the die that reads it. Each resets to the value that means "not
in traffic", so a die in reset says so at once. The lines are listed in Table 10.

| Line (Table 10) | From | Reset | High means |
|---|---|---|---|
| train_req | receiving die | 1 | send PRBS7 for training |
| rx_ready | receiving die | 0 | framing found, user traffic may start |
| train_ack | transmitting die | 1 | the transmitter sends PRBS7 (training, idle after its reset, or in reset) |

A retrain ends user traffic in band. The receiving die raises train_req and goes on
delivering words. The transmitter stops accepting words in the cycle it first sees the
request (tx_accept falls), sends one STOP word on every lane, then PRBS7, and raises
train_ack. The receiving die stops delivering at the STOP word, so every word accepted
before the request is delivered once. After training it lowers train_req, and the
transmitter repeats sixteen framing words (0x00F1, whose 16 rotations all differ) and one
end word (0xFF0E) for as long as rx_ready is low. Every lane steps its own bit offset until
it sees the framing word twice in a row, and the end word sets the word delays. The
receiving die then raises rx_ready, and the transmitter sends one GO word on every lane and
starts user traffic. A framing search that fails runs again on the next framing sequence,
and no user word is sent while rx_ready is low. Lane n's GO and STOP words are 0x0A50 and
0x05A0 with n and its complement in the bottom and top nibbles. The receiving die looks for
STOP only after it has raised its request, so user data equal to the 16-lane STOP pattern
can end a drain early only in the few words between a request and the real STOP word.

An acknowledge that the receiving die did not request means that the transmitter has left
traffic, for example through its own reset. rx_valid then falls in the same cycle, through
the synchronised acknowledge, and the die retrains. The data path from the transmitter's
word register to rx_data takes 14 ns (seven words) and the transmitter's data registers
have no reset, so a word sent after its reset reaches rx_data three words after rx_valid has
fallen with the bench's 3 ns of sideband flight. The sideband's flight must therefore stay
under 9 ns. A reset of the receiving die raises train_req at once, so the transmitter stops
accepting words within its synchroniser's delay. The words inside the reset die's own data
path are lost with it (4 at a reset of the transmitting die and 10 at a
reset of the receiving die in the bench), and a link layer above the slice must resend
them; the loss stands in `signoff/pending`.

Training runs lane by lane, with only the visited lane's deskew enable and cal_en moved.
The trim search of each slicer counts ones over 64 decisions a code after a settle of 16
words, with both ends of the range checked first, then a bisection, after which the slicer
keeps the last code probed, one of the two codes around the crossing. A slicer with no
crossing is flagged in CAL_FAIL after three retries and left at the failing end. A retrain
walks a few codes from the present trim instead and keeps the last code walked. A
deskew code changes only with the lane's enable low: enable low for 4 words, new code and
dcd, enable high, 4 words, elastic realign, 4 words, checker relock, then the errors of
each slicer counted over 4 words.

At bring-up slicer A is swept over the whole line at dcd 0 in steps of 4 codes. A window is
valid when it touches neither end of the line and is at least 8 codes and half the widest
window wide. Windows whose edges stay more than 8 codes (the guard) from both ends are
preferred, and the one whose middle is nearest code 127 is taken, with its two edges
refined to one code and the code set at its middle. The lane's UI in codes is measured on
its own line from two edges of the same polarity in that sweep, so it holds at every corner
(about 77 codes at tt, 50 at slow_hot and 118 at fast_cold). Slicer B's window is then found
at dcd 0 and at dcd 15 near the code, dcd is interpolated so that slicer B's window centres
on the code, and the lane keeps the slope. A stream check of every lane on its final codes
closes the training.

A retrain probes 4 codes either side of each stored window edge and moves the code to the
new middle and dcd by the stored slope. A lane whose edges are not found there is swept in
full and takes the valid window nearest its present code. A window whose edge has come
within the guard of an end of the line is moved by one UI towards the middle before it is
lost, one move at most a retrain, and a dcd search that fails keeps the last good dcd. The
model trains by the same rules, so its codes and the logic's agree at every set of the
bench. Framing runs again after every retrain, so a move needs no bit shift of its own.

At the defaults the bring-up takes 47,300 to 56,700 words and a retrain holds traffic for
11,708 words (23.4 us), 2.3 % of the 1 ms period, in the logic bench's
runs named below. The model's temperature ramp retrains each lane once every 1 ms plus that
length (`RETRAIN_WORDS` in `model/budget.py`), so its drift between a lane's retrains is the
logic's. The sequencer's states are given in Table 11.

| State (Table 11) | Code | train_req / rx_ready | Action and exit |
|---|---|---|---|
| IDLE | 0 | 1 / 0 | Waits for auto_start (set at reset) or a start command |
| SETTLE | 1 | 1 / 0 | SETTLE words while the analog blocks settle |
| ACK_WAIT | 2 | 1 / 0 | Waits for train_ack; ACK_TIMEOUT, retried, then FAILED |
| TRAIN | 3 | 1 / 0 | Training engine, bring-up or retrain; TRAIN_TIMEOUT; a failed training runs again in full, then FAILED |
| FRAME_REQ | 4 | 0 / 0 | Waits for train_ack to fall; after FRAME_TIMEOUT back to ACK_WAIT with a full training |
| FRAME | 5 | 0 / 0 | Framing search on every lane; a search that fails runs again, counted, then FAILED |
| ARM | 6 | 0 / 1 | Every word must be a framing, end or GO word on all lanes; GO leads to READY, any other word back to FRAME, counted |
| READY | 7 | 0 / 1 | rx_valid high while train_ack is low; an unrequested acknowledge leads to ACK_WAIT, counted; a retrain after RETRAIN_PERIOD or on command leads to DRAIN |
| DRAIN | 8 | 1 / 0 | Words delivered up to the STOP word, then TRAIN once train_ack is high; with the acknowledge high and no STOP word by DRAIN_TIMEOUT words after the request, delivery ends, counted |
| FAILED | 9 | 1 / 0 | Until a start command; STATUS tells why |

The registers are 32-bit words on the receiving die's word clock, read combinationally,
and are listed in Table 12. Times are in word cycles of 2 ns. Unmapped addresses read 0.

| Address (Table 12) | Name | Fields | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] start, [1] auto_start, [2] retrain_enable, [3] retrain_now | 0x0000_0006 | start restarts bring-up and clears flags and counters; retrain_now starts a retrain from READY; both read as 0 |
| 0x01 | STATUS | [3:0] state, [5] ready, [6] rx_valid, [7] failed, [8] time-out, [9] ack time-out, [10] frame_fail, [11] any prbs_fail, [12] any cal_fail, [13] any deskew_fail, [14] any dcd_fail, [15] retraining, [19:16] state of the time-out, [21] training failed, [22] engine busy, [27:24] engine lane, [31:28] engine step | 0 | Read only |
| 0x02 | CAL_FAIL | [15:0] slicer A of lanes 0 to 15, [31:16] slicer B | 0 | Trim search with no crossing |
| 0x03 | LANE_FAIL | [15:0] deskew_fail, [31:16] dcd_fail | 0 | No valid slicer A window; slicer B windows missing, last good dcd kept |
| 0x04 | LANE_FLAGS | [15:0] prbs_fail, [31:16] elastic slip | 0 | Errors in the last stream check; elastic slip since the last realign |
| 0x05 | MOVES | [7:0] one-UI moves, [23:16] framing retries | 0 | Saturating |
| 0x06 | RETRAINS | [7:0] completed retrains, [23:16] drain time-outs | 0 | Saturating |
| 0x07 | PEER_EXITS | [7:0] acknowledges not requested | 0 | Saturating; the transmitter left traffic |
| 0x08 | SETTLE | [7:0] in units of 64 words | 16 | Wait after reset or start (1,024 words) |
| 0x09 | ACK_TIMEOUT | [11:0] in units of 256 words | 1,024 | Each acknowledge wait (0.52 ms), so the other die may leave reset later |
| 0x0A | TRAIN_TIMEOUT | [11:0] in units of 256 words | 3,907 | Whole training (2.0 ms) |
| 0x0B | DRAIN_TIMEOUT | [7:0] | 64 | Words from the request after which a drain with the acknowledge high and no STOP word ends delivery |
| 0x0C | FRAME_TIMEOUT | [7:0] in units of 64 words | 16 | Framing search or acknowledge fall (1,024 words) |
| 0x0D | RETRAIN_PERIOD | [19:0] | 500,000 | 1 ms in READY between retrains |
| 0x0E | STEP_TIMING | [3:0] gate wait, [11:8] restart wait, [19:16] lock wait, [27:24] count words | 0x0404_0404 | One deskew code step; the gate wait must be at least 3 |
| 0x0F | CAL_SEARCH | [5:0] settle, [15:11] decisions / 8, [19:16] retries | 0x0003_4010 | Trim search |
| 0x10 | DESKEW_SEARCH | [5:0] narrowest window, [13:8] guard, [19:16] track span, [23:20] coarse step | 0x0044_0808 | Codes |
| 0x20 + lane | LANE_CODES | [7:0] deskew code, [11:8] dcd, [23:16] trim A, [31:24] trim B | 0x0000_0880 | Trims as signed bytes, -63 to 63 |
| 0x30 + lane | LANE_STATUS | [7:0] measured UI in codes, [11:8] bit offset, [12] word delay, [13] framing found, [14] moved in the last retrain | 0 | Read only |

The logic bench (`benches/logic.tcl`, a command bench with no corners) lints the RTL with
Verilator (`--lint-only -Wall`) and with Yosys's read_slang, exports the model's table sets
from the model-bench characterisations of tt, slow_hot and fast_cold in `tests/cases/logic/`
(`python -m model tables`), and runs both dies in one Verilator testbench. A behavioural
stand-in for each lane's pads, channel, slicers and demux answers the logic from those
tables, with the lane's deskew delay on its forwarded clock, bclk 40 ps after ck falling at
every corner, a divider start state set per lane and a seeded random draw for every
decision. Each decision's error probability is computed from the bit's eye contour at the
sampling instant that the logic's deskew code and dcd give and at the threshold that the
logic's own trim code gives, as the model estimates it with 1 mV rms of noise and 0.8 ps
rms of jitter, so a wrong trim makes errors. `make logic-standin` shows it on lane 0: with the
model's own trims the stand-in made no error in 4,000 decisions a slicer, and with slicer A's
trim 20 codes off it erred at slow_hot, while tt and fast_cold, whose eyes are wider, needed
about 60 codes off. The testbench counts every word
the transmitter accepts against every word delivered: a gap is a loss, a word that comes
back a duplicate, and any other word a foreign word. The bench also prints the flow
synthesis's cell count of both dies (`flow/cells.tcl`, ORFS asap7 `synth` with CORNER =
WC). The cases and their results are listed in Table 15 (logic bench under `signoff sim`
outside CI on this revision, 268.9 CPU-s in all, no earlier revision run beside it). The reset test runs both tops in Icarus and counts every
output bit that is unknown after reset.

| Case (Table 15, logic) | What it runs | Result |
|---|---|---|
| move_grow_tt, move_fall_tt, and the same at slow_hot and fast_cold | Bring-up on the corner's tables with the lanes' divider start states mixed, then bit 14's trace skew grows or falls 55 ps a retrain up to the model's first one-UI move (retrain period 300 words by register), 100 user words a step | 0 failures; every lane's codes within tolerance of the model's at every set; one one-UI move in each case, as in the model; no word lost; ready after 51,311, 47,391 and 56,655 words at tt, slow_hot and fast_cold |
| ramp_up and ramp_down at tt, slow_hot and fast_cold | The corner's tables at -40, 42.5 and 125 C, in either order, a retrain at each | 0 failures; no move at tt and slow_hot and two at fast_cold each way, as in the model; no word lost |
| reset_tx_traffic | The receiving die leaves reset 20 us after the transmitting die; after bring-up the transmitting die is reset for 20 ns during traffic | 4 words lost, no foreign or repeated word; rx_valid fell 7.5 ns after the reset and the first word sent after it reached rx_data at 13.5 ns (3.0 words later); one peer exit counted; traffic again after 10,731 words |
| reset_rx_traffic | The receiving die is reset for 20 ns during traffic | 10 words lost, no foreign or repeated word; traffic again after a full bring-up of 51,203 words |
| retrain_traffic | The transmitting die leaves reset 20 us late and its acknowledge arrives 1 us late; a retrain on command with a word accepted in every cycle | 116 words accepted before the request, 116 delivered before the STOP word; no word lost; traffic again after 11,708 words |
| cal | Slicer A of bit 5 offset by 160 mV, beyond the trim range | Only that slicer flagged in CAL_FAIL (0x0000_0020), its code left at -63, READY, no word error |
| lint | Verilator and Yosys on both tops | No warning; `rtl/lint_waivers.txt` lists none |
| reset test | Icarus, both tops | 0 unknown outputs |

The logic maps to 1,618 cells for the transmitting die and 17,282 for the
receiving die in the flow's synthesis, 18,900 in all against the 15,000 that the flow's
CPU budget allows (the previous logic mapped to 1,916 and 67,958). The training engine is
about 7,000 of the receiving die's cells, 2,150 of them the lanes' code registers, and each
lane's elastic buffer, gatherer and alignment about 360; the rest of the size stands in
`signoff/pending`.

The deskew code of every lane and the sequencer's state through the ramp case at fast_cold
from hot to cold are plotted below (`doc/img/logic_training.png`, written by `python -m lobvane.trace
--ready-state 7` from that case's trace in Table 15's run, 7 being SEQ_READY of the register
package); the grey traces are the sweeps that the ports carry while a lane searches.

![Training trace of the logic bench](doc/img/logic_training.png)

The lane bench trains the logic on the model's tables of its own characterisation in the
same testbench and runs the transistor lane on bit 0's codes from the logic, which Table 1
gives at each corner.

### Crossed corners

Each block's own bench was also run outside CI at four crossings that the
specification's ranges allow but the sign-off corners do not pair: slow and cold
(SS, 0.665 V, -40 C), fast and hot at the low supply (FF, 0.665 V, 125 C), and the
passives against the transistors in both directions (SS, 0.665 V, 125 C with rspread
1.15 and cspread 0.90; FF, 0.735 V, -40 C with rspread 0.85 and cspread 1.10). Table 7
lists what missed there (`make crossed`: the driver on the pin levels, the receiver front
end on the stacked amplifier and the final 20 Mohm trim DAC (revision ef660fb, 996 to 1157
CPU-s a crossing), the demux with the capture flops on this revision (Table 16), and the
serialiser, clock path and deskew line on earlier revisions).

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
mode at the two hot ones, the serialiser's bit errors and slot margins, the clock path's duty cycle, the demux and its capture flops in both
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
| `make lane2x CORNER=slow_hot`, `make model2x CORNER=slow_hot` | The lane or model bench at one corner with every wire load doubled, figures in `build/results/` |
| `make moves ONE=... TWO=... ONE_NAME=... TWO_NAME=...` | Rewrites the README's tables of every lane and model figure at wire_scale 1 and 2 from two sign-off `spec` folders (by default both `build/signoff/lobvane/spec`), naming the runs they came from |
| `make slicer CORNER=fast_cold` | The slicer bench with 20 seeds at one corner |
| `make logic` | The logic bench: lint, the testbench cases on the model's tables and the Icarus reset test (`signoff sim signoff/lobvane.toml logic`), figures in `build/results/logic.txt` |
| `make logic-unit` | The unit testbenches of the RTL (transmitter into the receive datapath, and the training engine on table-driven lanes at tt, slow_hot and fast_cold), each built and run once with Verilator |
| `make logic-standin` | The lane stand-in of the logic testbench against the model's error tables at tt and slow_hot, and with slicer A's trim forced 60 and 20 codes off, where it must make errors |
| `make logic-cases` | The model bench at tt, slow_hot and fast_cold, its characterisations copied to `tests/cases/logic/` for the logic bench (about 30 CPU-minutes a corner) |
| `make blocks CORNER=fast_cold` | The serialiser, demux and deskew block benches at one corner |
| `make interface` | Synthesis of the receiving die and OpenSTA timing of every lane's q into its capture flops and on into the entries, at the slow and fast libraries, figures in `build/results/interface.txt` |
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
| ASAP7 kit under `$PDK_ROOT` | Model cards and the INVx1, INVx2, DFFHQNx1 and DFFLQx4 cells of the benches and level files |
| `signoff` | The project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` |
| tclsh 8.6 | Bench scripts and netlist annotation |
| Python 3.11 | Measurement package `lobvane/`, the link model in `model/` and the channel generator, with numpy, scipy, matplotlib, scikit-rf and pytest from `requirements.txt` |
| GNU time | CPU seconds of every ngspice run of the lane bench |
| Verilator 5.046 | Lint of the RTL and the logic testbench (`--binary --timing`) |
| Icarus Verilog 13 | Reset test of both dies |
| Yosys 0.69 with read_slang | Second lint of the RTL |
| OpenROAD-flow-scripts in `$FLOW_HOME` (asap7 platform) and GNU make | Synthesis of both dies for the logic bench's cell count and for `make interface` |
| OpenSTA (`sta`) | Timing of the receiving die's q interface in `make interface` |

`.ci/run` installs the Debian packages it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit for each leaf block |
| `circuits/levels/` | Transmitter, receiver, clock receiver and lane levels, included by the benches |
| `rtl/` | Synthesisable SystemVerilog of both dies, one module a file, and the lint waiver list |
| `flow/` | ORFS asap7 set-up of both dies (configuration, clocks) and the cell count that the logic bench prints |
| `channel/` | Generator and checks of the coupled RLGC channel model; `channel.sp` is generated |
| `benches/` | Sign-off command benches (`lane.tcl` and `model.tcl`, also run with `--wire-scale 2` as lane2x and model2x, `slicer.tcl`, `driver.tcl`, `logic.tcl`), their shared block decks (`characterise.tcl`), the crossed-corner sweep, block benches in `benches/blocks/`, and the logic testbenches in `benches/logic/` |
| `scripts/` | Wire-load annotation, seeded mismatch, kit-cell conversion, shared bench procedures |
| `lobvane/` | Measurement package: waveforms, PRBS check, eye, energy, sampling instant, S-parameters, instance count, log check, training trace plot, tables of the doubled-load moves |
| `model/` | The numpy peak-distortion model: responses, eye contours, budgets, training, tables for the logic, plots |
| `tests/` | pytest suite of the measurement code, the model and the channel; test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Design review, design failures and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
