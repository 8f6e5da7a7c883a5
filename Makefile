# ==============================================================================
# Makefile                   Lobvane build, benches and sign-off
# ==============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON      ?= python3
VENV        := .venv
VENV_PY     := $(VENV)/bin/python
SPICEINIT   := build/spiceinit/.spiceinit
CONFIG      := signoff/lobvane.toml

export SPICE_USERINIT_DIR ?= $(CURDIR)/build/spiceinit
export TMPDIR := /tmp

.PHONY: all setup spiceinit test clean

all: lane

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

setup: $(VENV)/.done spiceinit

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

spiceinit: $(SPICEINIT)

$(SPICEINIT):
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" || { echo "no ASAP7 OSDI model under $$PDK_ROOT"; exit 1; }
	mkdir -p $(dir $@)
	printf 'osdi %s\nset num_threads=1\n' "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > $@

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Main job: the transistor lane at the typical corner
# ------------------------------------------------------------------------------

.PHONY: lane lanes driver model lane2x model2x slicer logic logic-unit logic-standin blocks channel tests signoff moves

CORNER      ?= tt
CORNERS     := tt slow_hot fast_cold
BLOCKS      := tx_front demux deskew

# signoff sim exits non-zero while rows of later benches stand pending, so the
# targets check that the lane's own rows were measured.
lane: setup channel
	@mkdir -p build/results
	signoff sim $(CONFIG) lane --corner tt | tee build/results/lane_tt.txt || true
	grep -Eq "^row prbs_typical, (met|missed)" build/results/lane_tt.txt
	cp build/signoff/lobvane.sim.lane/spec/lane/tt/eye.png build/results/eye_tt.png
	@echo "results: build/results/lane_tt.txt, eye plot: build/results/eye_tt.png"

lanes: setup channel
	@mkdir -p build/results
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) lane --corner $$corner | tee build/results/lane_$$corner.txt || true; \
	  grep -Eq "^row prbs, (met|missed)" build/results/lane_$$corner.txt || exit 1; \
	done

driver: setup channel
	signoff sim $(CONFIG) driver --corner $(CORNER)

model: setup channel
	@mkdir -p build/results
	signoff sim $(CONFIG) model --corner $(CORNER) | tee build/results/model_$(CORNER).txt || true
	grep -Eq "^row margin_left, (met|missed)" build/results/model_$(CORNER).txt

lane2x: setup channel
	@mkdir -p build/results
	signoff sim $(CONFIG) lane2x --corner $(CORNER) | tee build/results/lane2x_$(CORNER).txt || true
	grep -Eq "^row prbs_wires2x, (met|missed)" build/results/lane2x_$(CORNER).txt

model2x: setup channel
	@mkdir -p build/results
	signoff sim $(CONFIG) model2x --corner $(CORNER) | tee build/results/model2x_$(CORNER).txt || true
	grep -Eq "^row margin_left_wires2x, (met|missed)" build/results/model2x_$(CORNER).txt

logic: setup
	@mkdir -p build/results
	signoff sim $(CONFIG) logic --corner tt | tee build/results/logic.txt || true
	grep -Eq "^row logic_bench, (met|missed)" build/results/logic.txt

# unit testbenches of the RTL, each built and run once with Verilator
LOGIC_UNITS := tb_tx_datapath tb_train

logic-unit:
	@mkdir -p build/results build/logic_unit
	for unit in $(LOGIC_UNITS); do \
	  verilator --binary --timing -j 2 -Wno-TIMESCALEMOD --timescale 1ps/1fs -Mdir build/logic_unit/$$unit \
	    --top-module $$unit rtl/*_pkg.sv $$(ls rtl/*.sv | grep -v _pkg.sv) benches/logic/unit/$$unit.sv \
	    > build/logic_unit/$$unit.log 2>&1 || { echo "$$unit: build failed"; exit 1; }; \
	  build/logic_unit/$$unit/V$$unit | tee build/results/$$unit.txt || exit 1; \
	  grep -q PASS build/results/$$unit.txt || exit 1; \
	done

# The lane stand-in against the model's own error tables, and with slicer A's
# trim forced off the model's code: 60 codes at tt, where the eye is wide, and
# 20 at slow_hot. Both must make errors on the forced slicer only.
STANDIN_CASES := tt:60 slow_hot:20

logic-standin: setup
	@mkdir -p build/results build/logic_standin
	verilator --binary --timing -j 2 -Wno-fatal --timescale 1ps/1ps -Mdir build/logic_standin/build \
	  --top-module tb_standin benches/logic/tb_tables.sv benches/logic/lane_standin.sv benches/logic/unit/tb_standin.sv \
	  > build/logic_standin/build.log 2>&1 || { echo "tb_standin: build failed"; exit 1; }
	for entry in $(STANDIN_CASES); do corner=$${entry%:*}; step=$${entry#*:}; \
	  PYTHONPATH=. $(VENV_PY) -m model tables --characterisation tests/cases/logic/$$corner.json \
	    --dir build/logic_standin/$$corner > build/logic_standin/$$corner.log || exit 1; \
	  build/logic_standin/build/Vtb_standin +sets=build/logic_standin/$$corner/nominal +trim_step=$$step \
	    | tee build/results/logic_standin_$$corner.txt || exit 1; \
	  grep -q "^failures = 0$$" build/results/logic_standin_$$corner.txt || exit 1; \
	done

# Timing of every lane's q into its capture flops and on into the entries, on
# the receiving die's synthesis at the slow and fast libraries. It is a design
# check for the record and stays out of CI.
INTERFACE_DIR := $(CURDIR)/build/interface
ORFS_RX       := env -u MAKEFLAGS -u MAKELEVEL make --no-print-directory -f $$FLOW_HOME/Makefile \
                 DESIGN_CONFIG=$(CURDIR)/flow/config.mk DESIGN_NAME=lobvane_rx WORK_HOME=$(INTERFACE_DIR)

.PHONY: interface

interface:
	@test -n "$$FLOW_HOME" || { echo "FLOW_HOME is not set"; exit 1; }
	@mkdir -p build/results $(INTERFACE_DIR)
	echo 'source scripts/spice.tcl; source scripts/logic.tcl; source flow/cells.tcl; logic::synthesise $(INTERFACE_DIR) lobvane_rx' \
	  | env -u MAKEFLAGS -u MAKELEVEL tclsh
	libraries=$$($(ORFS_RX) VERILOG_FILES=- print-WC_NLDM_LIB_FILES print-BC_NLDM_LIB_FILES) || exit 1; \
	SLOW_LIB_FILES="$$(sed -n 's/^WC_NLDM_LIB_FILES: //p' <<< "$$libraries")" \
	FAST_LIB_FILES="$$(sed -n 's/^BC_NLDM_LIB_FILES: //p' <<< "$$libraries")" \
	NETLIST=$(INTERFACE_DIR)/results/asap7/lobvane_rx/base/1_2_yosys.v SDC_FILE=$(CURDIR)/flow/lobvane.sdc \
	  sta -no_init -no_splash -exit flow/interface.tcl > $(INTERFACE_DIR)/sta.log 2>&1; \
	status=$$?; \
	grep -E '^(interface: |[a-z0-9_]+ = )' $(INTERFACE_DIR)/sta.log | tee build/results/interface.txt; \
	exit $$status

slicer: setup
	@mkdir -p build/results
	signoff sim $(CONFIG) slicer --corner $(CORNER) | tee build/results/slicer_$(CORNER).txt || true
	grep -Eq "^row slicer_offset, (met|missed)" build/results/slicer_$(CORNER).txt

# ------------------------------------------------------------------------------
# Longer sweeps outside CI, results kept in build/results
# ------------------------------------------------------------------------------

.PHONY: crossed clock-seeds slicer-trim slicer-seeds neighbours logic-cases

crossed: setup channel
	tclsh benches/crossed.tcl --dir build/crossed

clock-seeds: setup
	@mkdir -p build/results
	for corner in $(CORNERS); do \
	  tclsh benches/blocks/clock_seeds.tcl --corner $$corner --dir build/clock_seeds/$$corner \
	    | tee build/results/clock_seeds_$$corner.txt || exit 1; \
	done

slicer-trim: setup
	@mkdir -p build/results
	for corner in $(CORNERS); do for temp in -40 125; do \
	  tclsh benches/blocks/rx_front.tcl -dir build/slicer_trim/$${corner}_$$temp -corner $$corner -temp $$temp -only dac \
	    | tee build/results/slicer_trim_$${corner}_$$temp.txt || exit 1; \
	done; done

# 100 seeds a corner at both temperature ends, in runs of 20 seeds that the
# sign-off bench never uses. Every run's figures and failures are kept, and a
# run that fails does not stop the others. SEED_POINTS picks corner:temp pairs.
SEED_POINTS ?= fast_cold:125 fast_cold:-40 slow_hot:125 slow_hot:-40 tt:125 tt:-40
SEED_FIRST  ?= 1001
SEED_RUNS   ?= 0 1 2 3 4
SEED_COUNT  := 20

slicer-seeds: setup
	@mkdir -p build/results/slicer_seeds
	for point in $(SEED_POINTS); do corner=$${point%:*}; temp=$${point#*:}; \
	  for run in $(SEED_RUNS); do first=$$(( $(SEED_FIRST) + $(SEED_COUNT) * run )); \
	    name=$${corner}_$${temp}_$$first; \
	    tclsh benches/slicer.tcl --corner $$corner --temp $$temp --first $$first --seeds $(SEED_COUNT) \
	      --dir build/slicer_seeds/$$name > build/results/slicer_seeds/$$name.txt 2>&1 \
	      || echo "slicer: run $$name exited with an error" >> build/results/slicer_seeds/$$name.txt; \
	  done; done
	$(VENV_PY) -m lobvane.slicer seeds-summary build/results/slicer_seeds --seeds $(SEED_COUNT) \
	  --limits signoff/lobvane.limits.toml --out build/results/slicer_seeds_summary.txt

# The lane at tt with the neighbours' PRBS7 from other start states than the
# bench's (left data, right data, left clock, right clock), both runs on one
# characterisation.
NEIGHBOUR_SETS := {0x5a 0x27 0x71 0x0d} {0x13 0x66 0x48 0x2c}

neighbours: setup channel
	@mkdir -p build/results
	tclsh benches/lane.tcl --corner tt --neighbour-sets "$(NEIGHBOUR_SETS)" --dir build/neighbours/tt \
	  | tee build/results/neighbours_tt_log.txt
	grep -E "^(neighbour states|(errors|eye_height(_a|_b)?_mv|model_bits_eye_height(_a|_b)?_mv|model_eye_(height|width)_err_pct|cpu_s_lane_.*|bench_cpu_s) = )" \
	  build/results/neighbours_tt_log.txt > build/results/neighbours_tt.txt
	cat build/results/neighbours_tt.txt

# Characterisations that the logic testbench reads, one a corner, from the
# model bench. Each corner takes about 30 CPU-minutes.
LOGIC_CASES := tests/cases/logic

logic-cases: setup channel
	@mkdir -p build/results
	for corner in $(CORNERS); do \
	  found=build/signoff/lobvane.sim.model/spec/model/$$corner/characterisation.json; \
	  rm -f $$found; \
	  signoff sim $(CONFIG) model --corner $$corner | tee build/results/model_$$corner.txt || true; \
	  grep -Eq "^row margin_left, (met|missed)" build/results/model_$$corner.txt || exit 1; \
	  cp $$found $(LOGIC_CASES)/$$corner.json || exit 1; \
	done

# Every lane and model figure at wire_scale 1 and 2, side by side, into the
# README's moves section. ONE holds a run's lane and model folders, TWO its
# lane2x and model2x folders (both a sign-off run's spec folder by default).
ONE ?= build/signoff/lobvane/spec
TWO ?= build/signoff/lobvane/spec

moves: setup
	@test -n "$(ONE_NAME)" -a -n "$(TWO_NAME)" || { echo "ONE_NAME and TWO_NAME must name the runs"; exit 1; }
	$(VENV_PY) -m lobvane.moves --one-name "$(ONE_NAME)" --two-name "$(TWO_NAME)" --readme README.md --first-table 13 \
	  $(foreach c,$(CORNERS),--pair lane $(c) $(ONE)/lane/$(c)/command.log $(TWO)/lane2x/$(c)/command.log) \
	  $(foreach c,$(CORNERS),--pair model $(c) $(ONE)/model/$(c)/command.log $(TWO)/model2x/$(c)/command.log)

blocks: setup
	@mkdir -p build/results
	for block in $(BLOCKS); do \
	  tclsh benches/blocks/$$block.tcl --corner $(CORNER) --dir build/blocks/$$block/$(CORNER) \
	    | tee build/results/$${block}_$(CORNER).txt || exit 1; \
	done

# ------------------------------------------------------------------------------
# Build, tests and sign-off
# ------------------------------------------------------------------------------

channel: setup
	$(VENV_PY) channel/build_channel.py --check

tests: setup
	$(VENV_PY) -m pytest -q tests

signoff: setup channel
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off did not pass: $$last"; exit 1;; esac; \
	exit $$status

test: setup channel tests signoff
	@echo "pending items:"; cat signoff/pending
