# NAVE-TALLY build and test
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias fvf lshift
CONFIG := signoff/nave_tally.toml
DRAWN_CONFIGS := signoff/fvf.toml
.DEFAULT_GOAL := all

.PHONY: all build netlists layout extracted test tests signoff pending headroom clean

include rtl/cosim.mk

# typical tone on transistors
all: build
	signoff sim $(CONFIG) tone --corner tt

build: netlists cosim layout extracted

# leaf schematics
netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# drawn blocks
# Magic writes GDS only; DRC, LVS and extraction are signoff's.
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 \
	  || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -20 build/gds/$*.magic.log; exit 1; }

# The level above simulates the follower with each group of parallel fingers as one
# instance. Finger by finger, the loop testbench ran past its 20 minutes.
extracted: build/extracted/fvf_fingers.spice

build/extracted/fvf_fingers.spice: build/gds/fvf.gds build/xschem/fvf.spice scripts/fingers.tcl signoff/fvf.toml
	signoff extract signoff/fvf.toml fvf
	tclsh scripts/fingers.tcl build/extracted/fvf.spice build/xschem/fvf.spice $@

# own tests, then the sign-off run whose last line is the verdict
test: build tests signoff

tests: build
	tclsh tests/run.tcl
	tests/cosim_check.sh

signoff: build
	@status=0; for config in $(DRAWN_CONFIGS) $(CONFIG); do \
	  signoff run $$config -j $$(nproc) || status=$$?; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# follower headroom sweep at the two extreme corners (own run)
headroom: build
	signoff sim $(CONFIG) headroom --corner slow_cold,fast_hot --schematic

clean:
	rm -rf build
