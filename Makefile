SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all setup netlist channel test lane bathtub logic training-plot check clean rtl-check rtl-synth model-params clock-drift slicer-measured crossed layout layout-png

all: netlist

# SCHEMATICS TO SPICE
# xschem runs that start in the same second can exit 1 without a netlist
# when HOME has no .xschem, so the folder is made first and undo kept in memory.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# LAYOUT
# Each drawn cell is a Magic Tcl script, layout/CELL.tcl, run in an empty build/gds/magic/CELL,
# because Magic would load a .mag left there by the last build. It writes CELL.gds there, and
# layout/finish_gds.py adds the layers that Magic leaves out of IHP's resistors. GDS is built,
# never committed.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(patsubst %,build/gds/%.gds,$(LAYOUT_CELLS))

build/gds/%.gds: layout/%.tcl layout/finish_gds.py
	rm -rf build/gds/magic/$*
	@mkdir -p build/gds/magic/$*
	cd build/gds/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s build/gds/magic/$*/$*.gds || { echo "magic wrote no GDS for $* (build/gds/magic/$*/$*.log)"; exit 1; }
	$(PYTHON) layout/finish_gds.py build/gds/magic/$*/$*.gds $@

# A small PNG of every drawn cell, committed once the cell passes LVS.
layout-png: layout
	@mkdir -p doc/img
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON) layout/plot_gds.py build/gds/$$cell.gds doc/img/layout_$$cell.png || exit 1; \
	done

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# CHANNEL
# spice/channel.spice is generated and committed; this remakes it.
channel:
	$(PYTHON) -m duplex.channel --write spice/channel.spice --plot doc/img/channel_loss.png

# PYTHON TESTS
# pytest-xdist is not installed, so each test file runs in a pytest process of its own, as many
# at a time as there are cores, with each file's output kept together. The slowest files start
# first. Every file runs when another fails, and the target fails afterwards.
TESTS_FIRST := tests/test_rtl.py tests/test_model.py tests/test_slicer.py tests/test_offset.py
TEST_FILES := $(TESTS_FIRST) $(filter-out $(TESTS_FIRST),$(sort $(wildcard tests/test_*.py)))
TEST_RUNS := $(patsubst tests/%.py,pytest-%,$(TEST_FILES))
TEST_JOBS ?= $(shell nproc)

.PHONY: $(TEST_RUNS)

test: setup netlist
	$(MAKE) --no-print-directory -k -j$(TEST_JOBS) -O $(TEST_RUNS)

$(TEST_RUNS): pytest-%:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/$*.py

# LOGIC
RTL := $(wildcard rtl/*.sv)

rtl-check:
	yosys -q -p "read_slang $(RTL); hierarchy -check -top phy_ctrl; proc; check -assert"
	yosys -q -p "read_verilog -defer -sv $(RTL); hierarchy -check -top phy_ctrl; proc; check -assert"
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s phy_ctrl -o build/rtl/phy_ctrl.vvp $(RTL)

rtl-synth:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL); synth -top phy_ctrl; tee -o build/rtl/synth_stat.txt stat"
	cat build/rtl/synth_stat.txt

lane: setup netlist
	signoff sim signoff/duplex.toml lane --corner tt
	$(PYTHON) -m duplex.eyeplot build/signoff/duplex.sim.lane/spec/lane/tt doc/img/eye_tt.png

# MODEL PARAMETERS
# duplex/data/CORNER.json are generated from the schematics by the blocks bench's
# characterisation and committed, so the logic bench and the model run without a corner.
# Every corner is written even when another fails, and the target fails with it.
MODEL_CORNERS := tt ss_hot ff_cold
model-params: setup netlist
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	  $(PYTHON) -m duplex.blocks --corner $$corner --params duplex/data/$$corner.json --params-only || status=1; \
	done; \
	exit $$status

# TIMING BATHTUB
# The model's bathtub at tt, from a parameter file written by the blocks bench.
BATHTUB_PARAMS ?= duplex/data/tt.json
bathtub: setup
	$(PYTHON) -m duplex.bathtub $(BATHTUB_PARAMS) doc/img/bathtub_tt.png

# LOGIC BENCH
# Two phy_ctrl ends on the model in Icarus; prints failures and reset_unknowns.
logic: setup
	$(PYTHON) -m tb.run

# The training trace of doc/img/training_tt.png, from the tt parameters.
training-plot: setup
	@mkdir -p build/tb
	$(PYTHON) -m tb.train duplex/data/tt.json --out build/tb/train_tt.json --trace build/tb/trace_tt.json
	$(PYTHON) -m tb.plot_training build/tb/trace_tt.json doc/img/training_tt.png

# DRIFTED CLOCK TABLE
# Main and copy delay at every code at ff, 105 C, 1.14 V for the logic bench's drift case.
clock-drift: setup netlist
	signoff sim corners/crossed.toml clkpath --corner ff_cold --at temp=105 --at vdd=1.14 --out build/clock_drift
	$(PYTHON) -m duplex.clock_drift build/clock_drift duplex/data/clock_drift.json

# RECORDED SLICER FIGURES
# The offset bench's residues and final codes, the slicer bench's aperture and the slicer_cap
# bench's noise at every corner, with the trims' threshold tables of the committed parameter
# files, recorded for the blocks bench in duplex/data/slicer_measured.json. MEASURED_RUNS names
# the signoff sim --out folders of design runs made on MEASURED_COMMIT; without it the benches
# run here. signoff sim exits 1 whenever a row misses, so its status is not used. The generator
# refuses a run without its figures and fails the target after writing the other corners.
# The threshold tables must come from the slicer that the runs simulate, so parameter files
# older than the slicer or its threshold deck stop the target before any run.
MEASURED_ROOT := build/slicer_measured
MEASURED_SAMPLES := 30
MEASURED_RUNS ?=
MEASURED_COMMIT ?=
MEASURED_PARAMS := $(patsubst %,duplex/data/%.json,$(MODEL_CORNERS))
slicer-measured: setup netlist layout
	@git diff --quiet HEAD -- $(MEASURED_PARAMS) || { echo "commit the parameter files first"; exit 1; }
	params=$$(git log -1 --format=%h -- $(MEASURED_PARAMS)); \
	git diff --quiet $$params HEAD -- xschem/slicer.sch benches/thresholds.sp || \
	  { echo "the parameter files of $$params predate the slicer: run make model-params and commit them"; exit 1; }; \
	commit="$(MEASURED_COMMIT)"; \
	[ -n "$$commit" ] || commit=$$(git describe --always --dirty --abbrev=10); \
	runs="$(MEASURED_RUNS)"; \
	if [ -z "$$runs" ]; then \
	  rm -rf $(MEASURED_ROOT); mkdir -p $(MEASURED_ROOT); \
	  for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/duplex.toml offset --corner $$corner --samples $(MEASURED_SAMPLES) \
	      --out $(MEASURED_ROOT)/offset_$$corner > $(MEASURED_ROOT)/offset_$$corner.log 2>&1; \
	    for bench in $$($(PYTHON) -m duplex.slicer_measured --benches); do \
	      signoff sim signoff/duplex.toml $$bench --corner $$corner \
	        --out $(MEASURED_ROOT)/$${bench}_$$corner > $(MEASURED_ROOT)/$${bench}_$$corner.log 2>&1; \
	    done; \
	  done; \
	  runs=$(MEASURED_ROOT); \
	fi; \
	$(PYTHON) -m duplex.slicer_measured duplex/data/slicer_measured.json $$runs \
	  --commit $$commit --samples $(MEASURED_SAMPLES) --params-commit $$params

# CROSSED CORNERS
# Design runs outside CI, two at a time. The costly benches run at some crossings only, to
# keep the set near an hour of CPU, and zq runs without its mismatch samples. Every run
# goes on when another misses a row, and the target fails afterwards.
CROSSED_RUNS := \
  slice:ss_cold slice:ff_hot slice:fs slice:sf slice:ss_hot_fast_passives slice:ff_cold_slow_passives \
  zq:ss_cold zq:ff_hot zq:fs zq:sf zq:ss_hot_fast_passives zq:ff_cold_slow_passives zq_table:sf \
  zq_nobias:ss_cold zq_nobias:ff_hot zq_nobias:fs zq_nobias:sf zq_nobias:ss_hot_fast_passives \
  zq_nobias:ff_cold_slow_passives \
  caps:ss_cold caps:ff_hot caps:ss_hot_fast_passives caps:ff_cold_slow_passives \
  des4:ss_cold des4:ff_hot des4:fs \
  edges:ss_cold edges:ff_cold_slow_passives \
  ser4:ss_cold ser4:fs ser4:sf \
  clkpath:ss_cold clkpath:fs clkpath:sf

crossed: setup netlist
	@mkdir -p build/crossed
	printf '%s\n' $(CROSSED_RUNS) | tr ':' ' ' | xargs -P 2 -L 1 sh -c ' \
	  case $$0 in zq) samples="--samples 0";; *) samples="";; esac; \
	  signoff sim corners/crossed.toml $$0 --corner $$1 --out build/crossed/$$0_$$1 -j 2 $$samples \
	    > build/crossed/$$0_$$1.log 2>&1; \
	  status=$$?; grep -h "^row" build/crossed/$$0_$$1.log; \
	  test $$status -eq 0 || { echo "$$0 at $$1 exited $$status (build/crossed/$$0_$$1.log)"; exit 1; }'

# Every configuration is run, and the target fails if any of them failed.
check: test
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
