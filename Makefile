PYTHON := .venv/bin/python
CONFIG := signoff/pll.toml

.PHONY: help setup test unit signoff lock lock-fine zero-seed ringnoise ripple-sweep noise startup tuning flow layout wires crossings bandwidth divider-study datasheet clean

help:
	@echo "make setup       the virtual environment"
	@echo "make unit        the unit tests"
	@echo "make signoff     signoff run $(CONFIG), with a record of its commit and dates"
	@echo "make test        unit, then signoff"
	@echo "make lock        the loop bench at tt, and doc/lock_tt.png"
	@echo "make lock-fine   the loop bench at tt with 1 ps steps, on the cells of the last make lock"
	@echo "make zero-seed   coremc's seed path at tt with no mismatch draw, against the model's own figures"
	@echo "make ripple-sweep  the loop bench with RIPPLE_HZ = $(RIPPLE_HZ) of supply ripple at RIPPLE_CORNER = $(RIPPLE_CORNER)"
	@echo "make ringnoise   the ring's white phase noise from transient runs with device noise, against the model's,"
	@echo "                 at CORNERS = $(CORNERS)"
	@echo "make noise       the model bench at ss, and doc/noise_ss.png"
	@echo "make tuning      the vco bench at tt, ss and ff, and doc/tuning.png"
	@echo "make startup     the preset settling of bias and filter at ss"
	@echo "make flow        the OpenROAD flow on pll_ctrl and its figures"
	@echo "make layout      the flow again, and doc/pll_ctrl_layout.png"
	@echo "make wires       every bench with corners at cwire = $(WIRE_LOAD), and doc/wire_study.rst"
	@echo "                 (against WIRE_BASE = $(WIRE_BASE), $(STUDY_JOBS) runs at once)"
	@echo "make crossings   the shortest benches at the crossings of the ranges, and doc/crossings.rst"
	@echo "make bandwidth   the model bench at the corners and three crossings, drift and coremc, for doc/model.md"
	@echo "make divider-study  the div bench with cdivclk = $(DIVIDER_LOAD) and the divider with a held tap and tied loads,"
	@echo "                 at $(DIVIDER_CORNERS), and $(DIVIDER_FOLDER)/table.rst"
	@echo "make datasheet   the tables of doc/datasheet.rst from the last make signoff and make wires"
	@echo "make clean       remove build and .venv"

setup: .venv/ready

.venv/ready: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

unit: setup
	$(PYTHON) -m pytest -q tests

# the record of the run's commit and dates is read by the wire study.
# the workers of divmc and coremc and the flow's threads take cores that signoff does not count, so above four cores two are
# left to them, which keeps the benches' CPU time from growing with the load
SIGNOFF_JOBS := $(shell n=$$(nproc); echo $$(( n > 4 ? n - 2 : n )))
signoff: setup
	@start=$$(date -u +%FT%TZ); signoff run -j $(SIGNOFF_JOBS) $(CONFIG); code=$$?; \
	echo "rc=$$code commit=$$(git describe --always --dirty) start=$$start end=$$(date -u +%FT%TZ)" > build/signoff/pll.record; \
	exit $$code

test: unit signoff

# the loop bench at the typical corner, and its whole settling against the model
LOCK_RUN := build/signoff/lock
lock: setup
	signoff sim $(CONFIG) loop --corner tt --out $(LOCK_RUN)
	$(PYTHON) -m benches.plot_lock $(LOCK_RUN)/spec/loop/tt/phase_error.csv doc/lock_tt.png

# the same bench with 1 ps steps, to check its own 1.5 ps. signoff never passes --step, so this runs the
# bench by hand on the header and cells that make lock wrote, with the conditions of the tt corner.
FINE_RUN := build/signoff/lock-fine
lock-fine: setup
	test -f $(LOCK_RUN)/spec/loop/tt/header.spice
	rm -rf $(FINE_RUN) && mkdir -p $(FINE_RUN)
	SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=0.7 SIGNOFF_TEMP=25 SIGNOFF_RSCALE=1.0 SIGNOFF_CSCALE=1.0 \
	SIGNOFF_CWIRE=0.15f SIGNOFF_HEADER=$(CURDIR)/$(LOCK_RUN)/spec/loop/tt/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(LOCK_RUN)/spec/loop/tt/cells.spice SIGNOFF_DIR=$(CURDIR)/$(FINE_RUN) \
	SPICE_USERINIT_DIR=$(CURDIR)/$(LOCK_RUN)/spice $(PYTHON) -m benches.loop --step 1e-12 > $(FINE_RUN)/command.log

# coremc's seed path on the nominal part, with no mismatch draw, against the model's calibration, on the
# header and cells of a model bench run at tt. It is no part of signoff run.
ZERO_MODEL := build/signoff/zero-seed/model
ZERO_RUN := build/signoff/zero-seed/seed
zero-seed: setup
	test -f $(ZERO_MODEL)/spec/model/tt/header.spice || signoff sim $(CONFIG) model --corner tt --out $(ZERO_MODEL)
	rm -rf $(ZERO_RUN) && mkdir -p $(ZERO_RUN)
	SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=0.7 SIGNOFF_TEMP=25 SIGNOFF_RSCALE=1.0 SIGNOFF_CSCALE=1.0 \
	SIGNOFF_CWIRE=0.15f SIGNOFF_HEADER=$(abspath $(ZERO_MODEL))/spec/model/tt/header.spice \
	SIGNOFF_NETLIST=$(abspath $(ZERO_MODEL))/spec/model/tt/cells.spice SIGNOFF_DIR=$(abspath $(ZERO_RUN)) \
	SPICE_USERINIT_DIR=$(abspath $(ZERO_MODEL))/spice $(PYTHON) -m benches.zero_seed > $(ZERO_RUN)/command.log

# the loop bench with its supply ripple at another frequency, by default the model's worst at ss, on the header and
# cells of a loop bench run at that corner. It is no part of signoff run.
RIPPLE_CORNER := ss
RIPPLE_HZ := 2e6
RIPPLE_SKIP := 100e-9
RIPPLE_BASE := build/signoff/ripple/loop
RIPPLE_RUN := build/signoff/ripple/sweep
CORNER_tt := SIGNOFF_PROCESS=tt SIGNOFF_VDD=0.7 SIGNOFF_TEMP=25 SIGNOFF_RSCALE=1.0 SIGNOFF_CSCALE=1.0
CORNER_ss := SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=105 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2
CORNER_ff := SIGNOFF_PROCESS=ff SIGNOFF_VDD=0.735 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8
ripple-sweep: setup
	test -n "$(CORNER_$(RIPPLE_CORNER))"
	test -f $(RIPPLE_BASE)/spec/loop/$(RIPPLE_CORNER)/header.spice || \
	    signoff sim $(CONFIG) loop --corner $(RIPPLE_CORNER) --out $(RIPPLE_BASE)
	rm -rf $(RIPPLE_RUN) && mkdir -p $(RIPPLE_RUN)
	git describe --always --dirty > $(RIPPLE_RUN)/commit
	SIGNOFF_CORNER=$(RIPPLE_CORNER) $(CORNER_$(RIPPLE_CORNER)) SIGNOFF_CWIRE=0.15f \
	SIGNOFF_HEADER=$(abspath $(RIPPLE_BASE))/spec/loop/$(RIPPLE_CORNER)/header.spice \
	SIGNOFF_NETLIST=$(abspath $(RIPPLE_BASE))/spec/loop/$(RIPPLE_CORNER)/cells.spice SIGNOFF_DIR=$(abspath $(RIPPLE_RUN)) \
	SPICE_USERINIT_DIR=$(abspath $(RIPPLE_BASE))/spice $(PYTHON) -m benches.loop --ripple-hz $(RIPPLE_HZ) \
	    --ripple-skip $(RIPPLE_SKIP) > $(RIPPLE_RUN)/command.log
	grep -E "^(ripple_|vdd_ripple|vring_ripple)" $(RIPPLE_RUN)/command.log
# the ring's white phase noise from seeded transient runs with each device's noise, against the model's, on the
# cells and lock point of a model bench run at each corner. It is no part of signoff run. RINGNOISE_MODEL may
# name a finished sign-off run, whose spec/model/<corner> folders are then used as they stand, and
# RINGNOISE_FLAGS passes options to the bench (--runs, --cycles, --without-switches).
RINGNOISE_FLAGS :=
RINGNOISE_MODEL := build/signoff/ringnoise/model
RINGNOISE_RUN := build/signoff/ringnoise/check
CORNERS := tt
ringnoise: setup
	@mkdir -p $(RINGNOISE_RUN) && git describe --always --dirty > $(RINGNOISE_RUN)/commit
	@for corner in $(CORNERS); do \
	    test -f $(RINGNOISE_MODEL)/spec/model/$$corner/header.spice || \
	        signoff sim $(CONFIG) model --corner $$corner --out $(RINGNOISE_MODEL) || exit 1; \
	    rm -rf $(RINGNOISE_RUN)/$$corner && mkdir -p $(RINGNOISE_RUN)/$$corner; \
	    SPICE_USERINIT_DIR=$(abspath $(RINGNOISE_MODEL))/spice $(PYTHON) -m benches.ringnoise $(RINGNOISE_FLAGS) \
	        --model $(abspath $(RINGNOISE_MODEL))/spec/model/$$corner --folder $(abspath $(RINGNOISE_RUN))/$$corner \
	        > $(RINGNOISE_RUN)/$$corner/command.log || exit 1; \
	done
	@for corner in $(CORNERS); do sed -n 1,6p $(RINGNOISE_RUN)/$$corner/command.log; done

# every band over the control window at the three corners, and its plot
tuning: setup
	signoff sim $(CONFIG) vco --corner tt,ss,ff -j 1
	$(PYTHON) -m benches.plot_tuning build/signoff/pll.sim.vco/spec/vco doc/tuning.png

# phase noise by source from the model bench at the slow corner, which has the most jitter
NOISE_RUN := build/signoff/noise/spec/model/ss
noise: setup
	signoff sim $(CONFIG) model --corner ss --out build/signoff/noise
	$(PYTHON) -m benches.plot_noise $(NOISE_RUN)/parameters.json $$(sed -n 's/^band = //p' $(NOISE_RUN)/command.log) \
	    $$(sed -n 's/^lock_vctrl_v = //p' $(NOISE_RUN)/command.log) doc/noise_ss.png

# preset settling of bias and filter at the slow corner
startup:
	signoff sim $(CONFIG) startup --corner ss

# the stock OpenROAD flow on pll_ctrl for asap7, timed at each library alone
FLOW_RUN := build/flow/run
flow: setup
	$(PYTHON) -m benches.flow --folder $(FLOW_RUN)

# the routed layout, streamed by the flow's own GDS step and drawn by klayout
LAYOUT_RUN := build/flow/layout
LAYOUT_PYTHON ?= $(PYTHON_EXE)
layout: setup
	$(PYTHON) -m benches.flow --folder $(LAYOUT_RUN)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(LAYOUT_RUN)/orfs do-gds
	$(LAYOUT_PYTHON) flow/layout.py $(LAYOUT_RUN)/orfs/results/asap7/pll_ctrl/base/6_final.gds doc/pll_ctrl_layout.png

# runs that the study and the crossings take again when a circuit, bench or the logic changes
STUDY_SOURCES := $(filter-out benches/wire_study.py benches/crossings.py, \
    $(wildcard spice/*.sp spice/behavioural/*.sp benches/*.py benches/*.sp pamring/*.py rtl/*.sv)) $(CONFIG)
STUDY_JOBS := 3

# every bench with corners again at the doubled wire load, against a finished sign-off run
WIRE_LOAD := 0.3f
WIRE_FOLDER := build/wires
# values.csv and run record of each run at 0.15 fF, the first that holds a row giving its figure
WIRE_BASE := build/signoff/pll/spec/values.csv build/signoff/pll.record
wires: setup
	$(MAKE) -j$(STUDY_JOBS) $(patsubst %,$(WIRE_FOLDER)/%.stamp,$(shell $(PYTHON) -m benches.wire_study --config $(CONFIG) runs))
	$(PYTHON) -m benches.wire_study --config $(CONFIG) document --base $(WIRE_BASE) \
	    --folder $(WIRE_FOLDER) --out doc/wire_study.rst --command "make wires WIRE_BASE='$(WIRE_BASE)'"

$(WIRE_FOLDER)/%.stamp: $(STUDY_SOURCES)
	$(PYTHON) -m benches.wire_study --config $(CONFIG) sim $* --folder $(WIRE_FOLDER) --load $(WIRE_LOAD)

# each block's shortest bench once at the crossings of the specification's ranges
CROSSING_BENCHES := vco div startup model
CROSSING_FOLDER := build/crossings
crossings: setup
	$(MAKE) -j$(STUDY_JOBS) $(patsubst %,$(CROSSING_FOLDER)/%.stamp,$(shell $(PYTHON) -m benches.crossings runs $(CROSSING_BENCHES)))
	$(PYTHON) -m benches.crossings --config $(CONFIG) document --folder $(CROSSING_FOLDER) --out doc/crossings.rst \
	    $(CROSSING_BENCHES)

$(CROSSING_FOLDER)/%.stamp: $(STUDY_SOURCES)
	$(PYTHON) -m benches.crossings --config $(CONFIG) sim $* --folder $(CROSSING_FOLDER)

# the model bench at the corners and at three conditions inside the ranges, the drift bench and the core
# mismatch bench, as one run set of the bandwidth table by pump reference in doc/model.md. A table over
# two run sets (two netlists) is written with benches.bandwidth_table by hand, naming each set.
BANDWIDTH_RUN := build/bandwidth
bandwidth: setup
	rm -rf $(BANDWIDTH_RUN) && mkdir -p $(BANDWIDTH_RUN)
	git describe --always --dirty > $(BANDWIDTH_RUN)/commit
	signoff sim $(CONFIG) model drift --corner tt,ss,ff -j 4 --out $(BANDWIDTH_RUN)/corners > $(BANDWIDTH_RUN)/corners.log
	signoff sim $(CONFIG) model --corner ss --at temp=-40 --out $(BANDWIDTH_RUN)/slow-cold > $(BANDWIDTH_RUN)/slow-cold.log
	signoff sim $(CONFIG) model --corner ff --at temp=105 --at vdd=0.665 --out $(BANDWIDTH_RUN)/fast-hot-low \
	    > $(BANDWIDTH_RUN)/fast-hot-low.log
	signoff sim $(CONFIG) model --corner tt --at temp=105 --at vdd=0.735 --out $(BANDWIDTH_RUN)/hot-high-supply \
	    > $(BANDWIDTH_RUN)/hot-high-supply.log
	signoff sim $(CONFIG) coremc --corner tt --out $(BANDWIDTH_RUN)/coremc > $(BANDWIDTH_RUN)/coremc.log
	$(PYTHON) -m benches.bandwidth_table --workers 4 present=$(BANDWIDTH_RUN)

# the div bench with the added load on the divider's coupled clock nets and at the product's, and the
# divider's own oscillation and division ranges with its loads tied to vb_p, on the cells of the product run.
# A div run whose rows miss still leaves its figures for the table, so its exit code is kept in its log.
DIVIDER_FOLDER := build/divider
DIVIDER_CORNERS := tt ss ff
DIVIDER_LOAD := 2f
DIVIDER_JOBS := 2
divider-study: setup
	mkdir -p $(DIVIDER_FOLDER)
	$(MAKE) -j$(DIVIDER_JOBS) $(foreach corner,$(DIVIDER_CORNERS),$(DIVIDER_FOLDER)/held-$(corner).stamp \
	    $(DIVIDER_FOLDER)/ranges-$(corner).stamp $(DIVIDER_FOLDER)/coupling-$(corner).stamp)
	$(PYTHON) -m benches.divider_study table --folder $(DIVIDER_FOLDER) --out $(DIVIDER_FOLDER)/table.rst \
	    $(DIVIDER_CORNERS)

DIVIDER_SOURCES := $(filter-out benches/divider_study.py, $(STUDY_SOURCES))
.PRECIOUS: $(DIVIDER_FOLDER)/product-%.stamp
$(DIVIDER_FOLDER)/product-%.stamp: $(DIVIDER_SOURCES)
	rm -rf $(DIVIDER_FOLDER)/product-$*
	signoff sim $(CONFIG) div --corner $* --out $(DIVIDER_FOLDER)/product-$* > $(DIVIDER_FOLDER)/product-$*.log 2>&1; \
	    echo "rc=$$?" >> $(DIVIDER_FOLDER)/product-$*.log
	touch $@

$(DIVIDER_FOLDER)/coupling-%.stamp: $(DIVIDER_SOURCES)
	rm -rf $(DIVIDER_FOLDER)/coupling-$*
	signoff sim $(CONFIG) div --corner $* --at cdivclk=$(DIVIDER_LOAD) --out $(DIVIDER_FOLDER)/coupling-$* \
	    > $(DIVIDER_FOLDER)/coupling-$*.log 2>&1; echo "rc=$$?" >> $(DIVIDER_FOLDER)/coupling-$*.log
	touch $@

$(DIVIDER_FOLDER)/held-%.stamp: $(DIVIDER_FOLDER)/product-%.stamp benches/divider_study.py
	$(PYTHON) -m benches.divider_study held --run $(DIVIDER_FOLDER)/product-$*/spec/div/$* \
	    --out $(DIVIDER_FOLDER)/technique/$* > $(DIVIDER_FOLDER)/held-$*.log
	touch $@

$(DIVIDER_FOLDER)/ranges-%.stamp: $(DIVIDER_FOLDER)/product-%.stamp benches/divider_study.py
	$(PYTHON) -m benches.divider_study ranges --run $(DIVIDER_FOLDER)/product-$*/spec/div/$* \
	    --out $(DIVIDER_FOLDER)/technique/$* > $(DIVIDER_FOLDER)/ranges-$*.log
	touch $@

clean:
	rm -rf build .venv

# the datasheet's tables, from the values and record of the last sign-off run and the doubled wire load runs
datasheet: setup
	$(PYTHON) -m benches.datasheet --config $(CONFIG) --values build/signoff/pll/spec/values.csv \
	    --record build/signoff/pll.record --wires $(WIRE_FOLDER) --out doc/datasheet.rst
