# ---------------------------------------------------------------------------
# Makefile    Simulation, tests and sign-off of ramsense
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test signoff

# main function at typical
sim:
	signoff sim signoff/ramsense.toml tran --corner tt

# own tests, then every sign-off configuration
check: test signoff

test:
	tclsh tests/run.tcl

signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
