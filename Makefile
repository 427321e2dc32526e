# kurri-vernier build

PDK_ROOT ?= /opt/pdk
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/%.spice,$(SCHEMATICS))

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# Netlist one schematic with its whole hierarchy
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(SCHEMATICS) | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@if ! test -s $@ || grep -q 'IS MISSING' $@; then cat build/$*.xschem.log; grep 'IS MISSING' $@; rm -f $@; exit 1; fi

build:
	mkdir -p build

clean:
	rm -rf build
