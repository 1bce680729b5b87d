# ============================================================================
# Makefile  builds of the sequencer, benches and column slice
# ============================================================================

PDK_ROOT    ?= /opt/pdk
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE  := $(STDCELL)/spice/sg13g2_stdcell.spice
CELL_VLOG   := $(STDCELL)/verilog/sg13g2_stdcell.v
CTRL_DIR    := build/ctrl
SLICE_GDS   := build/layout/column_slice.gds

# Python with the klayout module, for the layout scripts and their tests
PYTHON_EXE  ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: all ctrl decks patterns late-done ctrl-sim sequencer-tb flow model march test typical layout plot bitline-load crossings rules klayout-python model-figures

all: ctrl decks layout rules

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

ctrl: $(CTRL_DIR)/ctrl.spice

$(CTRL_DIR)/ctrl.json: rtl/ctrl.sv scripts/ctrl_synth.tcl
	mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l $(CTRL_DIR)/yosys.log -c scripts/ctrl_synth.tcl

$(CTRL_DIR)/ctrl.v: $(CTRL_DIR)/ctrl.json

$(CTRL_DIR)/ctrl.spice: $(CTRL_DIR)/ctrl.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< --cells $(CELL_SPICE) --top ctrl \
	  --title "ctrl.spice  sequencer gate netlist on sg13g2_stdcell" -o $@

ctrl-sim: rtl/ctrl.sv tests/ctrl_tb.sv
	mkdir -p $(CTRL_DIR)
	iverilog -g2012 -o $(CTRL_DIR)/ctrl_tb.vvp -s ctrl_tb tests/ctrl_tb.sv rtl/ctrl.sv $(CELL_VLOG) $(STDCELL)/verilog/sg13g2_udp.v
	vvp -n $(CTRL_DIR)/ctrl_tb.vvp

# Self-checking bench and reset test, as sign-off runs them
sequencer-tb: rtl/ctrl.sv tb/sequencer_tb.sv tb/sequencer_tb.sdf scripts/sequencer_tb.py
	PDK_ROOT=$(PDK_ROOT) python3 scripts/sequencer_tb.py
# Stock OpenROAD flow, routed and timed at the slow and fast Liberty corners
flow:
	flow/run_flow.sh

# ----------------------------------------------------------------------------
# Column slice layout
# ----------------------------------------------------------------------------

layout: $(SLICE_GDS)

$(SLICE_GDS): layout/column_slice.py spice/bitcell.sp spice/precharge.sp spice/write_driver.sp spice/sense_amp.sp
	$(PYTHON_EXE) layout/column_slice.py -o $@

# The replica's wire load follows the drawn slice; run after a layout change
# and commit the result.
bitline-load: $(SLICE_GDS) scripts/bitline_load.py
	signoff extract signoff/column_slice.toml column
	python3 scripts/bitline_load.py build/extracted/column.spice -o spice/bitline_load.sp

plot: doc/column_slice.png

doc/column_slice.png: $(SLICE_GDS) layout/plot_slice.py
	$(PYTHON_EXE) layout/plot_slice.py $< $@

# ----------------------------------------------------------------------------
# Generated benches
# ----------------------------------------------------------------------------

MACRO_DECKS := benches/macro_fast.sp benches/macro_lp.sp benches/macro_200mhz.sp benches/access.sp \
               benches/access_lp.sp benches/standby.sp benches/active.sp benches/sense_fast.sp benches/sense_lp.sp \
               benches/powerup.sp benches/pattern2_fast.sp benches/pattern2_lp.sp \
               benches/late_done_fast.sp benches/late_done_lp.sp

decks: $(MACRO_DECKS)

$(MACRO_DECKS) &: scripts/macro_deck.py
	python3 scripts/macro_deck.py benches

# ----------------------------------------------------------------------------
# Whole macro at the typical corner, both modes
# ----------------------------------------------------------------------------

typical: all
	signoff sim signoff/wramlet.toml macro_fast macro_lp --corner tt --out build/signoff/typical -j 2

# ----------------------------------------------------------------------------
# Timed model: its check against the transistors, and March C-
# ----------------------------------------------------------------------------

MODEL_CORNER ?= tt

model: all
	signoff sim signoff/wramlet.toml model_check --corner $(MODEL_CORNER) --out build/runs/model_$(MODEL_CORNER) -j 2

march:
	python3 scripts/march.py --out build/march

# Each corner's figures file from model_check's block runs at that corner,
# all five corners at once, two ngspice runs each. Commit the files it
# copies into rtl/.
MODEL_CORNERS := tt ss ff sf fs

model-figures: all
	mkdir -p build/runs
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/wramlet.toml model_check --corner $$corner --out build/runs/model_$$corner -j 2 \
	    > build/runs/model_$$corner.log 2>&1 & \
	done; wait
	for corner in $(MODEL_CORNERS); do \
	  cp build/runs/model_$$corner/spec/model_check/$$corner/wramlet_figures_$$corner.svh rtl/ || exit 1; \
	done

# ----------------------------------------------------------------------------
# Late-DONE benches at every corner, outside CI
# ----------------------------------------------------------------------------

# CI leaves out late_done_fast and late_done_lp, because with them its
# sign-off takes more than 120 minutes. This runs both at every corner, each
# mode at its lowest supply and 0 C, each run in its own folder, at most JOBS
# runs at once (22 at once on eight cores all reached signoff's time-out,
# doc/failures.rst, 7.6), and prints the counts and least CK high time of
# every run; a stopped run prints its stop.
JOBS ?= 8
LATE_DONE_CORNERS := tt ss ff sf fs
LATE_DONE_BENCHES := late_done_fast late_done_lp

late-done: all
	mkdir -p build/runs
	for corner in $(LATE_DONE_CORNERS); do for bench in $(LATE_DONE_BENCHES); do \
	  case $$bench in late_done_fast) at=vdd=1.08 ;; *) at=vdd_lp=0.95 ;; esac; \
	  echo $$bench $$corner $$at; \
	done; done | xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim signoff/wramlet.toml $$0 --corner $$1 --at $$2 --at temp=0 \
	     --out build/runs/$$0_$$1 -j 1 > build/runs/$$0_$$1.log 2>&1' || true
	grep -h "bad_reads =\|runt_le =\|min_high_ns =\|too small" \
	  $(foreach corner,$(LATE_DONE_CORNERS),$(foreach bench,$(LATE_DONE_BENCHES),build/runs/$(bench)_$(corner)/spec/*/*/run.log))

# ----------------------------------------------------------------------------
# Second pattern at every corner, both modes, outside CI
# ----------------------------------------------------------------------------

# signoff sim takes these benches one corner at a time, since they hold no
# row to say that pattern2_lp runs from vdd_lp. Each run gets its own folder,
# at most JOBS at once, linked into one tree for the page. A failed run still
# gets its line on the page, whose script then exits non-zero.
PATTERN_CORNERS := tt ss ff sf fs
PATTERN_BENCHES := pattern2_fast pattern2_lp

patterns: all
	rm -rf build/runs/patterns
	mkdir -p build/runs
	for corner in $(PATTERN_CORNERS); do for bench in $(PATTERN_BENCHES); do \
	  echo $$bench $$corner; \
	done; done | xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim signoff/wramlet.toml $$0 --corner $$1 \
	     --out build/runs/patterns_$$1_$$0 -j 1 > build/runs/patterns_$$1_$$0.log 2>&1' || true
	for corner in $(PATTERN_CORNERS); do for bench in $(PATTERN_BENCHES); do \
	  mkdir -p build/runs/patterns/spec/$$bench; \
	  ln -s ../../../patterns_$${corner}_$$bench/spec/$$bench/$$corner build/runs/patterns/spec/$$bench/$$corner; \
	done; done
	python3 scripts/patterns_page.py build/runs/patterns -o doc/patterns.rst

# ----------------------------------------------------------------------------
# Kit rules LU.b and wide-metal spacing, measured by the project's own script
# ----------------------------------------------------------------------------

klayout-python:
	@"$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null || \
	  { echo "PYTHON_EXE=$(PYTHON_EXE) is missing or has no klayout module"; exit 1; }

rules: $(SLICE_GDS) klayout-python
	"$(PYTHON_EXE)" scripts/rule_check.py $(SLICE_GDS)

# ----------------------------------------------------------------------------
# Shortest benches at the range crossings, outside CI
# ----------------------------------------------------------------------------

crossings: all
	python3 scripts/crossings.py --out build/runs/crossings --doc doc/crossings.rst

# ----------------------------------------------------------------------------
# Script tests
# ----------------------------------------------------------------------------

test: klayout-python
	python3 -m unittest discover -s tests -p 'test_*.py'
