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

Each slicer's offset trim has six binary legs on either side of its input pair, whose
gates sit at the slicer's own common mode when on. Twelve active-low enables (trp[5:0]
and trn[5:0]) select them, and the logic decodes the 7-bit sign-magnitude trim code
into these lines, so the slicer holds no decode of its own. A positive code turns on
trn legs and raises the threshold.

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

Every figure below comes from the schematic with estimated wire loads (0.15 fF on every
net, long nets as RC ladders, wire_scale 1), in the `signoff run signoff/lobvane.toml` of
the clean-clone CI run of revision 0a826dc, which took 24 minutes of wall time on the
8-core machine. None comes from the model, and no wire load was doubled.

### Lane

The lane bench measures its blocks on short decks, sets the codes from those figures
with the first equations of the model (`model/codes.py`), and then sends PRBS7 at 8 Gb/s
through the data lane and the clock lane, each through its own channel with both
neighbour pairs switching. Table 1 lists what it printed at each corner. The bits are
compared after 24 start-up bits; a run this short proves no low error rate.

| Figure (Table 1, lane) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Bit errors / bits compared | 0 / 264 | 0 / 260 | 0 / 268 |
| Eye height at the slicer input, worse slicer (mV) | 180.9 | 140.2 | 174 |
| Eye height, slicer A / B (mV) | 180.9 / 181.3 | 159.1 / 140.2 | 177.7 / 174 |
| Eye width at the slicer input (ps) | 111.6 | 109.6 | 110.5 |
| Energy, data and clock lane (pJ/bit) | 0.7043 | 0.66985 | 0.74415 |
| Power of both dies (mW) | 5.6344 | 5.3588 | 5.9532 |
| Far-end VOD at the operating point (mV) | 145.72 | 122.60 | 168.06 |
| Far-end swing after the longest run, first / last 32 bits (mV) | 138.07 / 136.16 | 109.85 / 114.25 | 159.71 / 157.55 |
| Trim codes A / B (cal_en search) | 1 / 1 | 1 / 1 | 1 / 1 |
| Sampling instant after the clock edge, A / B (ps) | 3.25 / 3.83 | 8.01 / 4.75 | 3.30 / 3.50 |
| Eye centre after the deskew input edge (ps) | 39.28 | 105.27 | 77.87 |
| Deskew target / measured delay (ps) | 411.03 / 410.975 | 472.26 / 473.431 | 199.57 / 200.244 |
| Deskew code / dcd code | 165 / 8 | 109 / 15 | 92 / 7 |
| ck to ckb spacing, target / measured (ps) | 124.42 / 124.039 | 128.26 / 112.518 | 124.80 / 123.693 |
| Transistor instances in the lane deck | 831 | 831 | 831 |
| CPU-s a simulated bit, lane deck | 2.358 | 2.076 | 3.616 |
| Block decks, CPU-s | 160.3 | 154.9 | 284.8 |
| Whole bench, CPU-s | 830.1 | 744.6 | 1311.8 |

The eye at the slicer input at tt is shown below (`doc/img/eye_tt.png`, written by
`lobvane/eye.py` in the lane bench of that run).

![Eye at the slicer input, tt](doc/img/eye_tt.png)

Each deck starts from the operating point of the analog blocks, and the far-end swing
after the longest runs of equal bits agrees within 5 mV between the first and the last
32 compared bits at every corner. It sits 8 to 13 mV under the driver's static VOD,
because the channel's step response reaches only 0.956 of its DC value 7 UI after the
crossing, so a 7-bit run that follows the opposite level ends near 0.91 of the static
VOD. At slow_hot the dcd trim reaches its end (code 15) before the ck to ckb spacing
reaches its target, so slicer B samples about 16 ps early there and its eye is 19 mV
lower than slicer A's. Both stand in `signoff/pending`.

The lane deck holds 831 transistor instances with the bench's own cells, and at tt the
lane transient took 2.36 CPU-s a simulated bit and the whole bench 13.8 CPU-minutes,
within the budgets of 3.5 CPU-s a bit and 20 CPU-minutes. An earlier run at tt, with
the slicers' leg pull-ups still one fin each and fewer runs beside it, took 1.96 CPU-s a
bit and 12.6 CPU-minutes, so the figure moves with the machine's load. Every BSIM-CMG instance costs about the same per Newton
iteration whether it switches or not, so the slicers' trim legs are enabled by the
logic rather than decoded in the slicer, the bench's word bits come through bench
inverters instead of launch flops, and the channel has ten sections a wavelength at
16 GHz.

Table 2 gives the CPU time of every bench in that run.

| Bench (Table 2, CPU) | Runs | CPU-s a run |
|---|---|---|
| lane, tt / slow_hot / fast_cold | 3 | 830 / 745 / 1312 |
| driver, three corners at both temperature ends | 9 | 10 to 13 |
| fault driver_reference_doubled, row vod | 6 | 10 to 13 |

The driver and fault figures are the ngspice CPU time of each run.

### Driver and channel

The driver's levels are given in Table 3 for each corner and both ends of the
temperature range (bench `driver`: far end through the channel into the receiver
termination, both states, 20 mismatch seeds for each run). The channel's DC resistance
R_ch is 6.45 ohm.

| Run (Table 3, driver) | VOD far (mV) | VCM (mV) | Seed VCM (mV) | Seed VOD (mV) | Return loss (dB) |
|---|---|---|---|---|---|
| tt, -40 C | 145.6 | 350.3 | 343.8 to 380.6 | 129.3 to 175.3 | 13.90 |
| tt, 25 C | 145.7 | 349.4 | 343.3 to 379.5 | 132.2 to 173.2 | 13.94 |
| tt, 125 C | 146.1 | 346.4 | 339.8 to 376.3 | 132.8 to 171.8 | 13.89 |
| slow_hot, -40 C | 123.0 | 351.5 | 345.6 to 381.8 | 111.3 to 145.7 | 12.79 |
| slow_hot, 125 C | 122.6 | 349.0 | 342.6 to 378.9 | 110.8 to 136.0 | 12.44 |
| fast_cold, -40 C | 168.1 | 349.1 | 342.1 to 379.3 | 141.8 to 212.1 | 14.66 |
| fast_cold, 125 C | 168.7 | 343.5 | 336.7 to 373.1 | 153.3 to 200.5 | 14.95 |

The seed VOD at fast_cold exceeds the 190 mV of the stretch row vod_mismatch; every
binding driver row is met.

The channel model is given in Table 4, from ngspice .ac and transient runs of the
generated netlist (channel checks of the test suite).

| Figure (Table 4, channel) | Value |
|---|---|
| Victim SDD21 at 4 GHz | -4.00 dB |
| Far-end crosstalk at 4 GHz, each neighbour pair | -30.00 dB |
| Differential impedance at 4 GHz | 100 ohm |
| Differential DC resistance R_ch | 6.45 ohm |
| Pulse response against the inverse FFT of SDD21 | 0.2 % of the peak |
| Length, sections | 15 mm, 16 (ten a wavelength at 16 GHz) |

## Commands

| Command | What it does |
|---|---|
| `make` | Sets up the Python venv and the ngspice start-up file, then runs the lane bench at the typical corner (`signoff sim signoff/lobvane.toml lane --corner tt`), leaving its figures in `build/results/lane_tt.txt` and the eye plot in `build/results/eye_tt.png` |
| `make test` | Builds everything from source, runs the project's own tests, then `signoff run signoff/lobvane.toml` whole; fails on SIGNOFF FAIL or ERROR |
| `make lanes` | The lane bench at tt, slow_hot and fast_cold, figures in `build/results/` |
| `make driver CORNER=slow_hot` | The driver bench at one corner |
| `make blocks CORNER=fast_cold` | The serialiser, demux and deskew block benches at one corner |

## Tools

The project needs the tools below on the PATH or in the environment.

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | Every bench. The BSIM-CMG model is loaded from `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` |
| ASAP7 kit under `$PDK_ROOT` | Model cards and the DFFHQNx1 and INVx2 cells of the benches |
| `signoff` | The project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` |
| tclsh 8.6 | Bench scripts and netlist annotation |
| Python 3.11 | Measurement package `lobvane/`, the model's first equations in `model/` and the channel generator, with numpy, scipy, matplotlib, scikit-rf and pytest from `requirements.txt` |
| GNU time | CPU seconds of every ngspice run of the lane bench |

`.ci/run` installs the Debian packages it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit for each leaf block |
| `circuits/levels/` | Transmitter, receiver, clock receiver and lane levels, included by the benches |
| `channel/` | Generator and checks of the coupled RLGC channel model; `channel.sp` is generated |
| `benches/` | Sign-off command benches (`lane.tcl`, `driver.tcl`) and block benches in `benches/blocks/` |
| `scripts/` | Wire-load annotation, seeded mismatch, kit-cell conversion, shared bench procedures |
| `lobvane/` | Measurement package: waveforms, PRBS check, eye, energy, sampling instant, S-parameters, instance count, log check |
| `model/` | Codes from block figures, the first equations of the link model |
| `tests/` | pytest suite of the measurement code, the model and the channel |
| `doc/` | Design review, design failures and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
