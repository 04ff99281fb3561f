SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
JOBS ?= 7

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist test signoff macro crossings clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

test:
	tclsh tests/all.tcl

signoff: netlist
	signoff run signoff/arbor_hold.toml -j $(JOBS)

macro: netlist
	signoff sim signoff/arbor_hold.toml macro --corner tt

# CROSSINGS
# Each block's shortest bench at the corners of the ranges that the locked corners leave out, one
# bench a job, since a bench's runs share a folder. The margin bench runs without its 16-sample
# rows there. Results are read from build/crossings.
DEVICE_CROSSINGS := ff_hot_low fs_hot_low sf_hot_low sf_hot_high
PASSIVE_CROSSINGS := ss_cold_rc_low ff_hot_rc_high

crossings: crossing-write crossing-hold crossing-read crossing-margin

crossing-write crossing-hold: CORNERS = $(DEVICE_CROSSINGS)
crossing-read: CORNERS = $(DEVICE_CROSSINGS) $(PASSIVE_CROSSINGS)
crossing-margin: CORNERS = $(PASSIVE_CROSSINGS)
crossing-margin: SAMPLES = --samples 0

crossing-%: netlist
	@mkdir -p build/crossings
	@for corner in $(CORNERS); do \
	    signoff sim crossings/crossings.toml $* --corner $$corner -j 2 $(SAMPLES) > build/crossings/$*-$$corner.log 2>&1; \
	    echo "$* $$corner: exit $$?"; \
	    rm -rf build/crossings/$*-$$corner; \
	    cp -r build/signoff/crossings.sim.$*/spec/$* build/crossings/$*-$$corner; \
	done

clean:
	rm -rf build
