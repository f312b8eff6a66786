BUILD ?= build
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include $(sort $(wildcard mk/*.mk))

.PHONY: all channel test test-scripts signoff pending

all: logic layout model

# the channel at the typical corner, with its figures
channel: logic
	$(SIGNOFF) sim signoff/vilcor.toml channel --corner tt

# everything that CI runs
test: logic test-scripts logic-test signoff

test-scripts:
	tclsh tests/scripts/all.tcl

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: logic layout model pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
