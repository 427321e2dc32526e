# kurri-vernier build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/%.spice,$(SCHEMATICS))

.PHONY: all netlist cosim stdcell layout layout-png stimulus test convert-tt crossings inl-at-q clean

all: netlist cosim stdcell layout

netlist: $(NETLISTS)

# Verilator build of the engine for d_cosim
cosim: build/cosim/tdc_engine_cosim.so

build/cosim/tdc_engine_cosim.so: rtl/tdc_engine.sv rtl/tdc_clock_gate.sv rtl/tdc_engine_cosim.sv scripts/build_cosim.sh
	scripts/build_cosim.sh

# Kit standard cells at a path the benches can name
stdcell: build/stdcell/sg13g2_stdcell.spice

build/stdcell/sg13g2_stdcell.spice: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
	mkdir -p build/stdcell
	cp $< $@

# Drawn vernier stage, one PCell at a time
layout: build/gds/tdc_stage.gds

build/gds/tdc_stage.gds: layout/tdc_stage.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/tdc_stage.py $@

# Picture of the stage (committed)
layout-png: build/gds/tdc_stage.gds
	$(PYTHON_EXE) layout/tdc_stage_png.py $< doc/tdc_stage.png

# Regenerate the convert stimulus and its checks (committed)
stimulus:
	python3 scripts/convert_stimulus.py

# Whole circuit converting at the typical corner, then its table of cases
# signoff prints only the figures, so the judge's log is shown after it.
CONVERT_TT := build/signoff/kurri_vernier.sim.convert/spec/convert/tt

convert-tt: all
	signoff sim signoff/kurri_vernier.toml convert --corner tt; status=$$?; \
	test ! -f $(CONVERT_TT)/post.log || cat $(CONVERT_TT)/post.log; exit $$status

# Shortest testbench of each block at the crossings, outside CI
# Each log starts with its command and the commit it ran on, which the table
# quotes. A failed bench is a result here, so the status of signoff is left to
# the table. line and cycle have their own log, because a change to the macro
# moves only them and they can then be run again alone. cond runs last, because
# on commit bcd880d it had run only half of its eight transients at a crossing
# after 28 min.
CROSSINGS := ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSINGS_JOBS ?= 2
CROSSINGS_COMMIT = $$(git rev-parse --short HEAD)$$(git status --porcelain -- xschem layout benches scripts/line_metrics.py \
  | grep -q . && echo ' with uncommitted changes')
CROSSINGS_LOGS := stage lines cell blocks cond

# Run one crossings command, logging the command and its commit first
# $(1) configuration, $(2) benches and options, $(3) log name
define crossings_run
	@set -- signoff sim $(1) $(2) \
	  --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) --out build/crossings/$(3); \
	  { echo "command: $$*"; echo "commit: $(CROSSINGS_COMMIT)"; } | tee build/crossings/$(3).log; \
	  "$$@" 2>&1 | tee -a build/crossings/$(3).log
endef

crossings: all
	@mkdir -p build/crossings
	$(call crossings_run,benches/crossings/tdc_stage.toml,stage,stage)
	$(call crossings_run,benches/crossings/kurri_vernier.toml,cycle line --samples 0,lines)
	$(call crossings_run,benches/crossings/kurri_vernier.toml,cell --schematic --samples 0,cell)
	$(call crossings_run,benches/crossings/kurri_vernier.toml,arb startup --samples 0,blocks)
	$(call crossings_run,benches/crossings/kurri_vernier.toml,cond --samples 0,cond)
	python3 -m scripts.crossings_table $(CROSSINGS_LOGS:%=build/crossings/%.log) --output doc/crossings.md

# Transition levels at the arbiter outputs at one mismatch seed, beside the line
# testbench's tap levels of the same seed, outside CI
# signoff sim takes no fewer than two samples, and inl_q sweeps seed 1 alone.
inl-at-q: all
	signoff sim signoff/kurri_vernier.toml line inl_q --corner tt --samples 2 -j 2 --out build/inl-at-q/run
	@grep -h '^level\|inl_\|lsb_\|shift_\|windows\|cpu_' build/inl-at-q/run/spec/inl_q/tt_sample_1/command.log

test: all
	python3 -m pytest -q tests
	tests/engine/run.sh

# Netlist one schematic with its whole hierarchy
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(SCHEMATICS) | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@if ! test -s $@ || grep -q 'IS MISSING' $@; then cat build/$*.xschem.log; grep 'IS MISSING' $@; rm -f $@; exit 1; fi

build:
	mkdir -p build

clean:
	rm -rf build
