PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TESTCTL := build/rtl/spals_testctl.vvp

.PHONY: all chain rtl test pytest signoff

all: chain

rtl: $(TESTCTL)

$(TESTCTL): rtl/spals_testctl.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# CHAIN AT TYPICAL
# print the table even when a row misses, and keep the simulator's status
chain: rtl
	@signoff sim signoff/spals.toml chain --corner tt --samples 0 -j 1 --out build/chain; \
	status=$$?; cat build/chain/spec/table.md; exit $$status

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
