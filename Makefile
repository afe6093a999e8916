# NAVE-TALLY build and test
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias fvf lshift
CONFIG := signoff/nave_tally.toml
.DEFAULT_GOAL := all

.PHONY: all build netlists layout layout-png extracted test tests signoff pending headroom crossings mismatch reltol band band-tone band-twotone clean

include rtl/cosim.mk
include rtl/model.mk
include benches/logic.mk
include benches/logic_bench.mk
include flow/flow.mk

# typical tone on transistors
all: build
	signoff sim $(CONFIG) tone --corner tt

build: netlists cosim model layout extracted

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

# The ring script takes the shifter's and the hold device's sizes and models from these.
build/gds/ring.gds: cells/lshift.sch spice/ring.spice

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 \
	  || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -20 build/gds/$*.magic.log; exit 1; }

# layout pictures for the docs
PYTHON_EXE ?= python3

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(DRAWN)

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

# every configuration in signoff/, the converter's first
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $$(nproc) || status=$$?; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# follower headroom sweep at the two extreme corners (own run)
headroom: build
	signoff sim $(CONFIG) headroom --corner slow_cold,fast_hot --schematic

# each block's shortest testbench at the corner crossings (own runs, outside CI)
# The follower and the ring run on their extracted layouts. The ring and shifter windows
# follow vdd, which does not tell ff at 1.62 V from ss, so
# that crossing gets its fast window by hand.
crossings: build
	signoff sim benches/crossings.toml headroom startup_follower --out build/crossings/follower
	signoff sim benches/crossings.toml ring_block lshift --corner slow_passives_low,fast_passives_high \
	  --out build/crossings/ring
	signoff sim benches/crossings.toml ring_block lshift --corner fast_hot_low --at window=0.863 \
	  --out build/crossings/ring_fast_low

# mid-scale spread over ten fixed mismatch seeds, slow_cold, fast mode (own run)
mismatch: build
	signoff sim $(CONFIG) midscale --corner slow_cold --samples 10 --at slow=0 --out build/mismatch

# the ring's start and the start-up row at reltol 1e-3 (the configuration's) and 1e-4 (own run)
reltol: build
	@mkdir -p build/reltol
	sed 's/^options = "reltol=1e-3"$$/options = "reltol=1e-4"/' $(CONFIG) > build/reltol/nave_tally.toml
	@grep -q 'reltol=1e-4' build/reltol/nave_tally.toml || { echo "reltol: no reltol setting to change"; exit 1; }
	signoff sim $(CONFIG) ring_start --corner tt --out build/reltol/ring_loose
	signoff sim build/reltol/nave_tally.toml ring_start --corner tt --out build/reltol/ring_tight
	signoff sim $(CONFIG) startup --corner tt --at slow=0 --out build/reltol/startup_loose
	signoff sim build/reltol/nave_tally.toml startup --corner tt --at slow=0 --out build/reltol/startup_tight

# SNDR and SFDR across the band and the two-tone record at tt, slow_cold and fast_hot,
# then the two tones in slow mode at tt (own runs on transistors, outside CI)
# The single tones are bins of 256 samples at 100 MS/s, and the two tones run at both
# levels of their rows. A run that misses a row is still tabled, while a run that
# printed no figures fails the target. -k lets the two-tone runs go ahead when a tone
# run fails, and the plot is drawn only from complete tables.
BAND_CYCLES := 3,7,11,15
BAND_LEVEL := -1
BAND_CORNERS := tt,slow_cold,fast_hot
TWOTONE_LEVELS := -3,-1
TWOTONE_SLOW_LEVEL := -1
BAND_CORES := 3
comma := ,

band: build
	$(MAKE) --no-print-directory -k band-tone band-twotone
	gnuplot -c scripts/band.gp build/band/tone.txt build/band/twotone.txt doc/band.png $(BAND_LEVEL) \
	  "make band at $$(git describe --always --dirty)"

band-tone: build
	@mkdir -p build/band
	signoff sim $(CONFIG) tone --corner $(BAND_CORNERS) --at cycles=$(BAND_CYCLES) --at dbfs=$(BAND_LEVEL) -j $(BAND_CORES) \
	  --out build/band/tone > build/band/tone.log 2>&1; echo "signoff sim ended with status $$?" >> build/band/tone.log
	@tail -n 8 build/band/tone.log
	tclsh scripts/band.tcl tone build/band/tone build/band/tone.txt $(subst $(comma), ,$(BAND_CORNERS))

# two-tone alone, to rerun after a change to the follower
band-twotone: build
	@mkdir -p build/band
	signoff sim $(CONFIG) twotone --corner $(BAND_CORNERS) --at dbfs=$(TWOTONE_LEVELS) -j $(BAND_CORES) \
	  --out build/band/twotone > build/band/twotone.log 2>&1; echo "signoff sim ended with status $$?" >> build/band/twotone.log
	@tail -n 8 build/band/twotone.log
	signoff sim $(CONFIG) twotone --corner tt --at slow=1 --at dbfs=$(TWOTONE_SLOW_LEVEL) \
	  --out build/band/twotone_slow > build/band/twotone_slow.log 2>&1; echo "signoff sim ended with status $$?" >> build/band/twotone_slow.log
	@tail -n 4 build/band/twotone_slow.log
	@status=0; \
	tclsh scripts/band.tcl twotone build/band/twotone build/band/twotone.txt $(subst $(comma), ,$(BAND_CORNERS)) || status=1; \
	tclsh scripts/band.tcl twotone build/band/twotone_slow build/band/twotone_slow.txt tt || status=1; \
	exit $$status

clean:
	rm -rf build
