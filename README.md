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

@RESULTS@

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
