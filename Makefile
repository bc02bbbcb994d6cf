PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist seq layout merged plots test pytest signoff func clean
.NOTPARALLEL:

all: netlist seq func

netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "netlist $@ was not written"; exit 1; }

clean:
	rm -rf build

# Magic layouts: layout/CELL.tcl -> build/layout/CELL.mag (leaves before the assemblies)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(filter-out gds devline strips,$(basename $(notdir $(wildcard layout/*.tcl))))
layout: $(LAYOUTS:%=build/layout/%.mag) $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout $@ was not written (see build/layout/$*.log)"; exit 1; }

build/layout/%.gds: build/layout/%.mag
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gds.tcl > $*.gds.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout $@ was not written (see build/layout/$*.gds.log)"; exit 1; }

# Drawn leaves with multi-finger devices: Magic's extraction (signoff extract) with each set of
# equal fingers written as one device with m (flow/merge_fingers.py). signoff/bogret.toml simulates
# these: the same devices and wiring, one model evaluation a set instead of one a finger.
MERGED := rowctl footer
merged: $(MERGED:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.mag build/xschem/%.spice flow/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/bogret_core.toml $*
	python3 flow/merge_fingers.py build/extracted/$*.spice $@

# the drawn row and column, side by side (doc/plots/core_layout.png is made by this rule)
plots: layout
	python3 layout/png.py doc/plots/core_layout.png build/layout/rowcrit.gds build/layout/colcrit.gds

build/layout/rowcrit.mag: build/layout/bitcell.mag build/layout/rowctl.mag build/layout/wldrv.mag
build/layout/colcrit.mag: build/layout/prech.mag build/layout/sense.mag build/layout/wdrv.mag
build/layout/footer.mag: layout/rhigh_segment.py
build/layout/rowctl.mag build/layout/wldrv.mag: layout/devline.tcl
build/layout/sense.mag build/layout/wdrv.mag build/layout/footer.mag: layout/strips.tcl

# whole macro at typical, both decks
func: netlist seq layout merged
	signoff sim signoff/bogret.toml func --corner tt
	signoff sim signoff/bogret.toml cases --corner tt

pytest:
	@rc=0; python3 -m pytest -q tests || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest collected no tests: the project's tests are missing"; exit 1; fi; \
	exit $$rc

# Sign-off on each configuration in signoff/ (the included *.limits.toml are not configurations).
# Only SIGNOFF PASS is signed off; OPEN means every failure is on signoff/pending.
signoff: netlist seq layout merged
	@echo "== signoff/pending (unmet rows and parts not built yet) =="; cat signoff/pending
	@rc=0; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

test: netlist seq pytest signoff

# Sequencer: rtl/seq.sv -> build/seq/seq.spice (kit stdcell instances, pins in the kit SPICE order)
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
.PHONY: seq
seq: build/seq/seq.spice

build/seq/cells_stub.v: $(STDCELL)/spice/sg13g2_stdcell.spice
	@mkdir -p build/seq
	awk 'toupper($$1)==".SUBCKT" { printf "(* blackbox *)\nmodule %s(", $$2; \
	  for (i = 3; i <= NF; i++) printf "%s%s", $$i, (i < NF ? ", " : ""); printf ");\n"; \
	  for (i = 3; i <= NF; i++) printf "  %s %s;\n", ($$i=="VDD"||$$i=="VSS" ? "input" : "inout"), $$i; print "endmodule" }' $< > $@

build/seq/seq.spice: rtl/seq.sv flow/synth.tcl build/seq/cells_stub.v
	@mkdir -p build/seq
	TMPDIR=/tmp LIB=$(SEQ_LIB) STUB=build/seq/cells_stub.v yosys -q -l build/seq/synth.log -c flow/synth.tcl
	@test -s $@ || { echo "$@ was not written"; exit 1; }
