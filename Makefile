SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
JOBS ?= 7

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout cosim flow png test signoff macro crossings clean

all: netlist layout cosim

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

# LAYOUT
# Magic writes the column's .mag files and its GDS into build/layout.
layout: build/layout/column.gds

build/layout/column.gds: $(wildcard layout/*.tcl)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/column.tcl < /dev/null > column.log 2>&1
	@test -s $@

# LOGIC FOR D_COSIM
# The macro's decks load this file from the project's root. The wrapper comes first, so that its
# timescale covers the logic too.
cosim: build/calibration.vvp

build/calibration.vvp: rtl/calibration_cosim.sv rtl/calibration.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# FLOW
# The calibration logic through the kit's stock OpenROAD flow, which writes only under build/flow.
# calibration_cells.v is the routed netlist with fill and tap cells, for the standby leakage.
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/calibration/base
FLOW_CORES ?= 2
ORFS := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) PROJECT_ROOT=$(CURDIR) NUM_CORES=$(FLOW_CORES)

flow: $(FLOW_RESULTS)/calibration_cells.v

$(FLOW_RESULTS)/calibration_cells.v: rtl/calibration.sv flow/config.mk flow/calibration.sdc flow/netlist.tcl
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	$(ORFS) finish > $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	RESULTS_DIR=$(FLOW_RESULTS) openroad -exit -no_splash flow/netlist.tcl > $(FLOW_WORK)/netlist.log 2>&1
	@test -s $@

# The PNG in doc/ is committed, so it is remade by hand after the layout changes.
png: build/layout/column.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/column.png -rd width=1400

test:
	tclsh tests/all.tcl

signoff: netlist layout cosim flow
	signoff run signoff/arbor_hold.toml -j $(JOBS)

macro: netlist layout cosim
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

# RECORDS
# Runs too long for CI, the datasheet's plots and the records made with the model, each in a
# folder of its own under build/records that doc/datasheet.rst and doc/model_records.rst name.
# The record configuration is a copy of the sign-off's whose read, margin and hold decks also
# write the plotted waveforms, and the noise deck's copy drops the [spice] options (KLU breaks
# .noise). The standby corners take 55 to 70 minutes (sf_cold) and 3.1 GB each, five at once on
# 8 cores, so run them with make -j4 or as many as the cores and memory allow.
RECORDS := build/records
RECORDS_CONFIG := $(RECORDS)/arbor_hold.toml
STANDBY_CORNERS := tt ss_cold sf_cold fs_hot ff_hot
SHMOO_VDD := 1.62 1.8 1.98
SHMOO_TEMP := -40 27 85
MODEL_RUNS := $(foreach vdd,$(SHMOO_VDD),$(foreach temp,$(SHMOO_TEMP),$(RECORDS)/model_$(vdd)_$(temp)))

.PHONY: records records-transistor records-standby records-model records-shmoo records-offsets plots

records: records-transistor records-standby records-model plots

$(RECORDS_CONFIG): signoff/arbor_hold.toml scripts/record_decks.tcl benches/read.sp benches/margin.sp benches/hold.sp
	tclsh scripts/record_decks.tcl $(RECORDS)

# The active power row misses at 100 MHz, where its limit does not apply, so that run's missed
# rows are printed and do not stop the records.
records-transistor: netlist layout cosim $(RECORDS_CONFIG)
	signoff sim $(RECORDS_CONFIG) read --corner tt --out $(RECORDS)/read_tt
	signoff sim $(RECORDS_CONFIG) margin --corner tt --samples 0 --out $(RECORDS)/margin_tt
	signoff sim $(RECORDS_CONFIG) hold --corner tt --samples 0 --out $(RECORDS)/hold_tt
	signoff sim $(RECORDS_CONFIG) hold --corner ff_hot --samples 0 --out $(RECORDS)/hold_ff_hot
	signoff sim $(RECORDS)/noise/arbor_hold.toml sense_noise --corner tt --out $(RECORDS)/noise_tt
	signoff sim $(RECORDS_CONFIG) macro --corner tt --at fclk_mhz=100 --out $(RECORDS)/macro_100mhz > $(RECORDS)/macro_100mhz.log 2>&1 || grep '^row' $(RECORDS)/macro_100mhz.log

records-standby: $(addprefix records-standby-,$(STANDBY_CORNERS))

# The sign-off holds standby_current to 2 uA at every corner it runs, and fs_hot, where the
# specification sets no limit, misses it with the logic's ff Liberty, so missed rows are printed
# and do not stop the records.
records-standby-%: netlist layout cosim flow $(RECORDS_CONFIG)
	signoff sim $(RECORDS_CONFIG) standby --corner $* --out $(RECORDS)/standby_$* > $(RECORDS)/standby_$*.log 2>&1 || grep '^row' $(RECORDS)/standby_$*.log

# One model bench run at each supply and temperature of the shmoo, at tt. The one at 1.8 V and
# 27 C also gives the offsets' sigma.
records-model: records-shmoo records-offsets

# The committed tt package is held to the transistors at 1.8 V and 27 C alone, so a missed row
# at the other points does not stop the record. scripts/model_records.tcl fails on a run that
# left no package.
$(RECORDS)/model_%: netlist layout cosim $(RECORDS_CONFIG)
	signoff sim $(RECORDS_CONFIG) model --corner tt --at vdd=$(word 1,$(subst _, ,$*)) --at temp=$(word 2,$(subst _, ,$*)) --out $@ > $@.log 2>&1 || grep '^row' $@.log

records-shmoo: $(MODEL_RUNS)
	tclsh scripts/model_records.tcl shmoo $(RECORDS)/shmoo $(MODEL_RUNS)

records-offsets: $(RECORDS)/model_1.8_27
	tclsh scripts/model_records.tcl offsets $(RECORDS)/offsets $<

# gnuplot-nox is the one package the plots need beyond the build's tools.
plots: build/layout/column.gds
	@command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh scripts/plots.tcl
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/layout_cell.png -rd width=500 -rd window=0,13.7,10,20.55
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/layout_sense_amp.png -rd width=350 -rd window=0,-33.9,10,-13.6

clean:
	rm -rf build

# MODEL
# Parameter packages of the real-number model from the model bench at each corner. Each run has
# its own folder, so `make -j2 model-params` runs two corners at a time.
MODEL_CONFIG ?= signoff/arbor_hold.toml
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

.PHONY: model-params $(addprefix model-params-,$(MODEL_CORNERS))

model-params: $(addprefix model-params-,$(MODEL_CORNERS))

# A missed row does not stop the install, because the committed package is itself held to a
# row. A run that stopped early leaves no package in its folder, and the install then fails.
$(addprefix model-params-,$(MODEL_CORNERS)): model-params-%: netlist layout
	@mkdir -p build/model_params model/params
	signoff sim $(MODEL_CONFIG) model --corner $* --out build/model_params/$* > build/model_params/$*.log 2>&1 || grep '^row' build/model_params/$*.log
	tclsh scripts/model_bench.tcl install $(MODEL_CONFIG) $* build/model_params/$* model/params/$*.sv || { tail -20 build/model_params/$*.log; exit 1; }
