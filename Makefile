CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TESTCTL := build/rtl/spals_testctl.vvp
MODEL := build/model/spals.osdi
TESTCTL_RTL := rtl/spals_synchroniser.sv rtl/spals_testctl.sv
CORE_GDS := build/layout/spals_core.gds
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

# PYTHON ENVIRONMENT
# the benches' post scripts run python3 -m spals..., so the venv leads the PATH of every recipe;
# it is made from the system interpreter, because the pyenv shims need a HOME of their own
VENV := build/venv
VENV_READY := $(VENV)/installed
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all chain crossings pulses exits venv rtl layout model test pytest signoff

all: chain

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(TESTCTL)

$(TESTCTL): $(TESTCTL_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s spals_testctl -o $@ $^

# DRAWN CORE
# magic stops at end of input on a script error, so the GDS is checked afterwards
layout: $(CORE_GDS)

$(CORE_GDS): layout/spals_core.tcl
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "layout: no ihp-sg13g2 kit under $(PDK_ROOT)" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "layout: magic is not on the PATH" >&2; exit 1; }
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< </dev/null
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

# VERILOG-A MODEL
model: $(MODEL)

$(MODEL): model/spals.va
	@command -v openvaf >/dev/null || { echo "model: openvaf is not on the PATH" >&2; exit 1; }
	mkdir -p $(@D)
	openvaf $< -o $@

# MODEL CARDS
# one card a corner from the model bench's fit, committed under model/
MODEL_CORNERS := tt ss_hot ff_hot sf_cold fs_hot
MODEL_CARDS := build/model_cards
MODEL_CARDS_JOBS ?= 1
empty :=
comma := ,
.PHONY: model-cards

model-cards: venv rtl layout model
	@mkdir -p $(MODEL_CARDS)
	signoff sim signoff/spals.toml model --corner $(subst $(empty) $(empty),$(comma),$(MODEL_CORNERS)) \
		-j $(MODEL_CARDS_JOBS) --out $(MODEL_CARDS) > $(MODEL_CARDS).log 2>&1 \
		|| { cat $(MODEL_CARDS).log; echo "model-cards: the model bench failed" >&2; exit 1; }
	@for corner in $(MODEL_CORNERS); do \
		card=$(MODEL_CARDS)/spec/model/$$corner/spals_card.mod; \
		test -s $$card || { echo "model-cards: $$card was not written" >&2; exit 1; }; \
		cp $$card model/spals_$$corner.mod; echo "model/spals_$$corner.mod"; \
	done

# TEST LOGIC FLOW
# the stock OpenROAD flow, from scratch, under build/flow
.PHONY: flow
flow:
	flow/spals_testctl/flow.sh

# the logic as kit cells for idle; committed, remade after make flow
.PHONY: logic-netlist
logic-netlist: venv
	$(PYTHON) -m spals.netlist build/flow/results/ihp-sg13g2/spals_testctl/base/6_final.v -o cells/spals_testctl_netlist.sp

# CHAIN AT TYPICAL
# print the table even when a row misses, and keep the simulator's status
chain: venv rtl layout model
	@signoff sim signoff/spals.toml chain --corner tt --samples 0 -j 1 --out build/chain; \
	status=$$?; cat build/chain/spec/table.md; exit $$status

# CROSSINGS, OUTSIDE CI
# each runs chain, testmode, pulses, exits and slow, because only testmode closes the ring; make -k -j3 runs them side by side
CROSSINGS := ss_cold ff_cold ff_hot_low
crossing_ss_cold   := --corner ss_hot --at temp=-40
crossing_ff_cold   := --corner ff_hot --at temp=-40
crossing_ff_hot_low := --corner ff_hot --at vdd=1.08 --at vddh=3.0

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: venv rtl layout model
	@mkdir -p build/crossings; \
	signoff sim signoff/spals.toml chain testmode pulses exits slow $(crossing_$*) --samples 0 -j 2 --out build/crossings/$* \
		> build/crossings/$*.log 2>&1; \
	status=$$?; echo "crossing $*:"; cat build/crossings/$*.log; exit $$status

# NARROW PULSES, OUTSIDE CI
# a dense sweep of widths of both signs, the runt band by bisection to 10 ps and OUT's dwell at its bounds, at each corner
PULSE_CORNERS := tt ss_hot ff_hot sf_cold fs_hot

pulses: venv rtl layout
	@mkdir -p build/pulse_sweep
	@$(PYTHON) -m spals.pulse_sweep $(addprefix --corner ,$(PULSE_CORNERS)) -j 2 --out build/pulse_sweep \
		> build/pulse_sweep/sweep.log; status=$$?; cat build/pulse_sweep/sweep.log; exit $$status

# EXITS GRID, OUTSIDE CI
# TEST_EN falling from 1.5 ns before IN's next edge to 0.5 ns after in 50 ps steps, both directions, IN at
# 100 MHz, at each corner; one table of every exit in build/exits_grid/table.md
EXITS_CORNERS := tt ss_hot ff_hot sf_cold fs_hot

exits: venv rtl layout
	@mkdir -p build/exits_grid; signoff sim signoff/spals.toml exits_grid --corner $(subst $(empty) $(empty),$(comma),$(EXITS_CORNERS)) \
		--samples 0 -j 2 --out build/exits_grid > build/exits_grid.log 2>&1; status=$$?; \
	for corner in $(EXITS_CORNERS); do \
		cat build/exits_grid/spec/exits_grid/$$corner/exits_grid.md || status=1; echo; \
	done > build/exits_grid/table.md; cat build/exits_grid.log build/exits_grid/table.md; exit $$status

# TEST-MODE CURRENT, OUTSIDE CI
# the ring with the logic counting as the kit's cells, at tt and at the fast cold crossing
TESTCURRENT := build/testcurrent
TESTCURRENT_CONFIG ?= signoff/spals.toml
TESTCURRENT_RUNS := tt ff_cold
testcurrent_tt := --corner tt
testcurrent_ff_cold := $(crossing_ff_cold)
.PHONY: testcurrent

testcurrent: $(addprefix testcurrent-,$(TESTCURRENT_RUNS))

testcurrent-%: venv rtl layout model
	@mkdir -p $(TESTCURRENT); \
	signoff sim $(TESTCURRENT_CONFIG) testcurrent $(testcurrent_$*) -j 1 --out $(TESTCURRENT)/$* \
		> $(TESTCURRENT)/$*.log 2>&1; \
	status=$$?; echo "testcurrent $*:"; cat $(TESTCURRENT)/$*.log; exit $$status

# CI
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, since the macro's ends on a few long runs
# that leave most cores idle; each one's output is printed whole once it ends
SIGNOFF_LOGS := build/signoff_logs

signoff: venv rtl layout model
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
	@mkdir -p $(SIGNOFF_LOGS)
	@pids=""; for config in $(CONFIGS); do \
		signoff run $$config > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; set -- $(CONFIGS); for pid in $$pids; do \
		config=$$1; shift; \
		wait $$pid || status=1; \
		echo "signoff run $$config"; cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# DATASHEET
# named runs under build/datasheet, then the plots under doc/
DATASHEET := build/datasheet
DATASHEET_JOBS ?= 2
DATASHEET_RUN ?= build/signoff/spals
DATASHEET_VDDH := 3.0,3.3,3.6
DATASHEET_TEMP := -40,27,125
PLOTS := $(PYTHON) -m spals.plots
datasheet_sim = signoff sim signoff/spals.toml $(2) -j $(DATASHEET_JOBS) --out $(DATASHEET)/$(1) \
	> $(DATASHEET)/$(1).log 2>&1 || { cat $(DATASHEET)/$(1).log; echo "datasheet: run $(1) failed" >&2; exit 1; }

.PHONY: datasheet datasheet-table

# every plot comes from this one run; the commit it simulated is recorded beside the runs
datasheet: venv rtl layout model
	@mkdir -p $(DATASHEET)
	@git describe --always --dirty > $(DATASHEET)/commit
	@$(call datasheet_sim,chain_tt,chain --corner tt --samples 0)
	@$(call datasheet_sim,chain_ss_hot,chain --corner ss_hot --samples 0)
	@$(call datasheet_sim,chain_ff_hot,chain --corner ff_hot --samples 0)
	@$(call datasheet_sim,chain_vddh,chain --corner tt --samples 0 --at vddh=$(DATASHEET_VDDH))
	@$(call datasheet_sim,chain_temp,chain --corner tt --samples 0 --at temp=$(DATASHEET_TEMP))
	@$(call datasheet_sim,chain_mismatch,chain --corner tt --samples 30)
	$(PLOTS) waveforms $(DATASHEET)/chain_tt $(DATASHEET)/chain_ss_hot $(DATASHEET)/chain_ff_hot --out doc/chain_edges.png
	$(PLOTS) sweep $(DATASHEET)/chain_vddh $(DATASHEET)/chain_temp --out doc/delay_sweep.png
	$(PLOTS) duty $(DATASHEET)/chain_mismatch --out doc/duty_mismatch.png
	$(PLOTS) layout $(CORE_GDS) --out doc/core_layout.png
	@$(call datasheet_sim,model_tt,model --corner tt)
	$(PLOTS) model $(DATASHEET)/model_tt --out doc/model_edge.png
	@echo "datasheet: plots from the runs of commit $$(cat $(DATASHEET)/commit) under $(DATASHEET)"

# tables of the datasheet from CI's signoff run, make crossings and make testcurrent;
# names every input that is missing and exits 1 if any is
datasheet-table: venv
	$(PYTHON) -m spals.datasheet $(DATASHEET_RUN) --crossings build/crossings --testcurrent $(TESTCURRENT)
