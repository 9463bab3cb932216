# Quolna build and simulation targets

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CONFIG := signoff/quolna.toml
CORNER_BENCHES := sp calsim startup bias_step dac_range dac_compliance model
BENCHES := $(CORNER_BENCHES) logic flow

CELLS := gain_stage bias_mirror bias_dac strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
COSIM := build/rtl/cal_sar_cosim.vvp
GDS := build/layout/lna_core.gds
CORE_NETLIST := build/layout/lna_core.spice
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CORNER ?= typ
SEEDS ?= 20
JOBS ?= 1
ifeq ($(CORNER),slow)
CORNER_LIST := slow_cold slow_hot
else
CORNER_LIST := $(CORNER)
endif

.PHONY: all setup netlists rtl gds rules test typical corners mc calsim area_split lead_sweep logic layout \
	picture model model_defaults flow datasheet clean

all: netlists rtl gds

# apt and pip packages, the same script as CI's
setup:
	bash scripts/setup.sh

netlists: $(NETLISTS)

# xschem fails now and then without a HOME folder of its own, so one is made first
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || true
	@grep -qi '^\*\*\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; rm -f $@; exit 1; }

# drawn core and the schematic that LVS holds it to
gds: $(GDS) $(CORE_NETLIST)

$(GDS): layout/lna_core.py spice/lna_core.spice build/xschem/gain_stage.spice build/xschem/bias_mirror.spice
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/lna_core.py -rd out=$@

# xschem comments out the header of its top cell, so it is restored here
$(CORE_NETLIST): spice/lna_core.spice build/xschem/gain_stage.spice build/xschem/bias_mirror.spice
	@mkdir -p build/layout
	{ cat spice/lna_core.spice; sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' \
	  -e '/^\.end$$/d' build/xschem/gain_stage.spice build/xschem/bias_mirror.spice; } >$@

# our own measurement of LU.b and the wide-metal spacing rules
rules: gds
	$(PYTHON_EXE) layout/kit_rules.py $(GDS)

layout: rules
	$(SIGNOFF) run signoff/lna_core.toml

picture: gds
	$(KLAYOUT) -zz -r layout/plot_lna_core.py

rtl: $(COSIM)

$(COSIM): rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s cal_sar_cosim -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

# every bench at the corner, each in build/signoff/BENCH_CORNER
# A missed row does not stop the benches after it, and the target fails at the end if any
# row missed. Mismatch samples are left to make mc.
typical: all
	bash scripts/sim_benches.sh $(CONFIG) typ $(JOBS) $(BENCHES)

corners: all
	bash scripts/sim_benches.sh $(CONFIG) "$(CORNER_LIST)" $(JOBS) $(CORNER_BENCHES)

# mismatch at slow_cold unless CORNER is given, as the cal_error row is
MC_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER_LIST),slow_cold)

mc: all
	for corner in $(MC_CORNER); do \
	  $(SIGNOFF) sim $(CONFIG) calsim --corner $$corner --samples $(SEEDS) -j $(JOBS) \
	    --out build/signoff/mc_$$corner || exit 1; done

calsim: all
	$(SIGNOFF) sim $(CONFIG) calsim --corner $(CORNER) --samples 0

# each stage's area moved by one sigma, its effect split between its current and the device
# sp only writes the run deck here, so a missed row does not stop the study; a deck that
# is not there stops area_split.py
area_split: all
	for corner in $(CORNER_LIST); do \
	  $(SIGNOFF) sim $(CONFIG) sp --corner $$corner --samples 0 --out build/signoff/area_split_$$corner; \
	  $(PYTHON) scripts/area_split.py build/signoff/area_split_$$corner/spec/sp/$$corner \
	    --out build/area_split --jobs $(JOBS) || exit 1; done

# sp with the vdda package lead swept from 0.3 to 2 nH at fast_cold_wcs (build/lead_sweep)
# The benches take the lead value that gives the smallest K here, so the sweep is run again
# after each change to the RF chain.
lead_sweep: all
	$(SIGNOFF) sim $(CONFIG) sp --corner fast_cold_wcs --samples 0 --out build/signoff/lead_sweep; \
	$(PYTHON) scripts/lead_sweep.py build/signoff/lead_sweep/spec/sp/fast_cold_wcs --out build/lead_sweep --jobs $(JOBS)

# model bench at every corner, the model's defaults from its typ run, then the long records
# on the model in build/model
MODEL_CORNERS := typ slow_cold slow_hot fast_cold fast_hot_low fast_cold_wcs slow_cold_bcs
MODEL_RUN ?= build/signoff/model_typ

# Stale defaults miss the model_defaults row of the first typ run, so the defaults are
# written whatever its status, and typ runs once more to judge them if it missed. A missed
# row at another corner does not stop the others or the records; the status at the end is 1.
model: all
	status=0; stale=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner typ --samples 0 --out build/signoff/model_typ || stale=1; \
	$(PYTHON) scripts/model_defaults.py build/signoff/model_typ || exit 1; \
	if [ $$stale -eq 1 ]; then \
	  $(SIGNOFF) sim $(CONFIG) model --corner typ --samples 0 --out build/signoff/model_typ || status=1; fi; \
	bash scripts/sim_benches.sh $(CONFIG) "$(filter-out typ,$(MODEL_CORNERS))" $(JOBS) model || status=1; \
	$(PYTHON) scripts/model_records.py --corner $(CORNER) --corners $(MODEL_CORNERS) --out build/model || exit 1; \
	exit $$status

# defaults alone, from a typ run of the model bench that is already there (make typical
# leaves one in build/signoff/model_typ)
model_defaults:
	$(PYTHON) scripts/model_defaults.py $(MODEL_RUN)

# logic bench around the model and the reset test, in Icarus
logic:
	$(PYTHON) benches/logic.py

# stock ORFS flow on cal_sar, work in build/flow
flow:
	bash flow/run.sh

# from the last sign-off runs, which are made first where there are none
datasheet: all
	test -f build/signoff/lna_core/report.json || $(SIGNOFF) run signoff/lna_core.toml
	test -f build/signoff/quolna/report.json || $(SIGNOFF) run $(CONFIG)
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
