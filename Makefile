# kurri-vernier build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/%.spice,$(SCHEMATICS))

.PHONY: all netlist cosim stdcell layout layout-png stimulus test convert-tt clean

all: netlist cosim stdcell layout

netlist: $(NETLISTS)

# Verilator build of the engine for d_cosim
cosim: build/cosim/tdc_engine_cosim.so

build/cosim/tdc_engine_cosim.so: rtl/tdc_engine.sv rtl/tdc_engine_cosim.sv scripts/build_cosim.sh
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
