SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
JOBS ?= 7

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist test signoff macro clean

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

clean:
	rm -rf build
