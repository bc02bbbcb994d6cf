# Bogret: build everything from source, run the whole-macro bench, test, sign off.
#   make            netlists, sequencer gates, func at typical (prints its figures)
#   make test       build, pytest, signoff run on each configuration in signoff/
#   make netlist    xschem leaf cells -> build/xschem/CELL.spice (one at a time: parallel starts can fail)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test signoff func clean
.NOTPARALLEL:

all: netlist seq func

netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "netlist $@ was not written"; exit 1; }

clean:
	rm -rf build
