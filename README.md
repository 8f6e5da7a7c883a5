# Lobvane

Lobvane is an 8 Gb/s low-swing differential die-to-die slice of 16 data bits and
one forwarded half-rate clock, for an accelerator chiplet on an organic package.
It is designed at transistor level on the ASAP7 predictive FinFET models
(nmos_lvt, pmos_lvt) at 0.7 V +-5 % from -40 to 125 C. Every data bit has a
quarter-rate CMOS 4:1 mux, a pre-driver and a current-mode H-bridge driver with
100 ohm differential termination at both ends. The receiver has termination, a
resistor-loaded amplifier, two StrongARM slicers with offset trim on the two
edges of the 4 GHz forwarded clock, and a 1:2 demux with one divider for both
slicers. The clock lane uses the same transmitter and amplifier, a self-biased
clock receiver, a repeated spine and one deskew line for each bit.

The driver is the part that sets Lobvane apart: an untrimmed LVDS-style H-bridge
at a 0.7 V supply. Its PMOS source mirrors a 100 uA reference to 3 mA, so the
swing carries the full resistor spread, and a high-value divider senses the
output common mode for an NMOS pair that sets only the bottom sink against a
350 mV reference.

```
 word 16b @500 MHz   ck0/90/180/270 @2 GHz
  ser 16:4 --d[3:0] on ck0--> tx_mux4 --> tx_predriver --> tx_driver --> pad ==+
                                                                              | channel: six-conductor
                   clock lane: tx_mux4 (1010) -> tx_predriver -> tx_driver -> pad ==+  coupled RLGC,
                                                                              |  neighbour pairs
  pad -> rx_term -> rx_amp -+-> rx_slicer (ck)  -+                            |  switching
                            +-> rx_slicer (ckb) -+-> rx_demux2 -> q0..q3, bclk
  pad -> rx_term -> rx_amp -> clk_rx -> clk_spine -> rx_deskew (one per bit) -> ck, ckb
```

## Results

Every figure below comes from the schematic with estimated wire loads (0.15 fF on every
net, long nets as RC ladders, wire_scale 1), in the `signoff run signoff/lobvane.toml` of a
clean-clone CI run of this revision's circuits and benches.

The driver's levels are given in Table 1 for each corner and both ends of the temperature
range (bench `driver`: far end through the channel into the receiver termination, both
states equal, 20 mismatch seeds for each run). The channel's DC resistance R_ch is 6.45 ohm.

| Run (Table 1, driver) | VOD far (mV) | VCM (mV) | Seed VCM (mV) | Seed VOD (mV) | Return loss (dB) | CM loop phase margin (deg) |
|---|---|---|---|---|---|---|
| tt, 25 C | 145.7 | 349.4 | 343.3 to 379.5 | 132.2 to 173.2 | 13.94 | 80.1 |
| tt, -40 C | 145.6 | 350.3 | 343.8 to 380.6 | 129.3 to 175.3 | 13.90 | 78.2 |
| tt, 125 C | 146.1 | 346.4 | 339.8 to 376.3 | 132.8 to 171.8 | 13.89 | 82.7 |
| slow_hot, -40 C | 123.0 | 351.5 | 345.6 to 381.8 | 111.3 to 145.7 | 12.79 | 79.1 |
| slow_hot, 125 C | 122.6 | 349.0 | 342.6 to 378.9 | 110.8 to 136.0 | 12.44 | 84.5 |
| fast_cold, -40 C | 168.1 | 349.1 | 342.1 to 379.3 | 141.8 to 212.1 | 14.66 | 79.4 |
| fast_cold, 125 C | 168.7 | 343.5 | 336.7 to 373.1 | 153.3 to 200.5 | 14.95 | 80.7 |

The seed VOD at fast_cold exceeds the 190 mV stretch row (vod_mismatch); every binding
driver row is met.

The channel model is given in Table 2, from ngspice .ac and transient runs of the generated
netlist (channel checks of the test suite).

| Figure (Table 2, channel) | Value |
|---|---|
| Victim SDD21 at 4 GHz | -4.00 dB |
| Far-end crosstalk at 4 GHz, each neighbour pair | -30.00 dB |
| Differential impedance at 4 GHz | 100 ohm |
| Differential DC resistance R_ch | 6.45 ohm |
| Pulse response against the inverse FFT of SDD21 | 0.3 % of the peak |
| Length, sections | 15 mm, 32 |

The lane bench trims both slicers with cal_en, characterises the deskew line and the eye,
and then sends PRBS7 through both channels with both neighbour pairs switching. Table 3
lists what the lane runs of that CI run gave. None of them reached the PRBS run: fast_cold
stopped in its training transient, and tt and slow_hot stopped in the coarse deskew sweep,
whose window was then lengthened (Lobvane design failures, section 1.21). The PRBS counts, eye and energy
have therefore not been measured yet.

| Figure (Table 3, lane) | tt | slow_hot | fast_cold |
|---|---|---|---|
| Slicer trim codes A / B, cal_en search | 1 / 1 | 0 / 0 | 1 / 1 |
| Deskew delay, input to slicer clock, code 0 / code 240 | 262 / 638 ps | not measured | not run |
| Training transient, 13.1 ns | completed | completed | stopped at 12.7 ns, timestep too small at the clock amplifier's iref node |

The code-240 delay at tt comes from a rerun of the sweep's two end codes with the longer
window. The whole lane costs about 6 s of single-thread ngspice time per simulated bit at
tt (the 13.1 ns training transient took 661 s on a loaded 8-core machine), so one lane run
of 352 bits with its characterisation is expected to take about 90 minutes. A run this
short proves no low error rate.

## Commands

| Command | What it does |
|---|---|
| `make` | Sets up the Python venv and the ngspice start-up file, then runs the transistor lane at the typical corner (`signoff sim signoff/lobvane.toml lane --corner tt`) and leaves the eye plot in `build/results/eye_tt.png` |
| `make test` | Builds everything from source, runs the project's own tests, then `signoff run signoff/lobvane.toml` whole; fails on SIGNOFF FAIL or ERROR |

## Tools

The project needs the tools below on the PATH or in the environment.

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | Every bench. The BSIM-CMG model is loaded from `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` |
| ASAP7 kit under `$PDK_ROOT` | Model cards and the DFFHQNx1 and INVx2 cells of the benches |
| `signoff` | The project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` |
| tclsh 8.6 | Bench scripts and netlist annotation |
| Python 3.11 | Measurement package `lobvane/` and the channel generator, with numpy, scipy, matplotlib, scikit-rf and pytest from `requirements.txt` |

`.ci/run` installs the Debian packages it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit for each leaf block |
| `circuits/levels/` | Transmitter, receiver, clock receiver and lane levels, included by the benches |
| `channel/` | Generator and checks of the coupled RLGC channel model; `channel.sp` is generated |
| `benches/` | Sign-off command benches (`lane.tcl`, `driver.tcl`) and block benches |
| `scripts/` | Wire-load annotation, seeded mismatch, kit-cell conversion, shared bench procedures |
| `lobvane/` | Measurement package: waveforms, PRBS check, eye, energy, S-parameters, log check |
| `tests/` | pytest suite of the measurement code and the channel |
| `doc/` | Design review, design failures and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
