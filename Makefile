# ---------------------------------------------------------------------------
# Makefile    Simulation, layout, tests and sign-off of ramsense
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS  := $(patsubst layout/%.tcl,%,$(wildcard layout/ramsense_*.tcl))
LAYOUTS := $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).gds)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.SECONDEXPANSION:

.PHONY: sim sim-chopped check test rules signoff layout reduced pictures crossings budgets model records characteristics plots

# main function at typical, continuous mode
# --at replaces each row's own chop, so every row of the tran bench is run
# at the mode named here. The logic is built too, because sign-off checks
# that the d_cosim file of the fixture exists whatever the mode.
sim: layout logic
	signoff sim signoff/ramsense.toml tran --corner tt --at chop=0

# main function at typical, chopper-stabilised mode, with the logic in d_cosim
sim-chopped: layout logic
	signoff sim signoff/ramsense.toml tran --corner tt --at chop=1

# drawn core blocks
# Each block is drawn in a folder of its own, because the generated device
# cells of two blocks may share names.
layout: $(LAYOUTS)

build/layout/%.gds: layout/$$(notdir $$*).tcl layout/draw.tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) $(CURDIR)/$< </dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@

# capacitance-only extraction with merged fingers, outside CI
# Magic extracts one device a finger. layout/reduce.tcl merges parallel
# fingers, which cuts the MOS instances that set the cost of a time point
# (section 7 of doc/design_notes.rst). Sign-off does not simulate these
# netlists yet.
REDUCED := $(foreach block,stage1 stage2 cmfb1 cmfb2,build/reduced/ramsense_$(block).spice)

reduced: $(REDUCED)

build/reduced/%.spice: build/layout/$$*/$$*.gds layout/extract.tcl layout/reduce.tcl cells/$$*.spice
	rm -f build/layout/$*/$*.flat.spice
	cd build/layout/$* && BLOCK=$* $(MAGIC) $(CURDIR)/layout/extract.tcl </dev/null > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	test -s build/layout/$*/$*.flat.spice || { tail -20 build/layout/$*/extract.log; exit 1; }
	mkdir -p $(dir $@)
	tclsh layout/reduce.tcl build/layout/$*/$*.flat.spice cells/$*.spice $@

# behavioural model
# The model bench builds its own copy in each run folder, so that no run
# reads another's.
model: build/model/ramsense.osdi

build/model/ramsense.osdi: model/ramsense.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# pictures of the drawn blocks for the documents
pictures: $(foreach block,$(BLOCKS),doc/pictures/$(block).png)

doc/pictures/%.png: build/layout/$$*/$$*.gds layout/picture.tcl layout/gds.tcl
	mkdir -p doc/pictures
	tclsh layout/picture.tcl $< $@

# short benches at every crossing, and the budgets at the worst corners,
# outside CI
crossings:
	tclsh crossings/run.tcl doc/records/crossings.csv

budgets:
	tclsh crossings/run.tcl doc/records/budgets.csv -benches "budget loops" \
	  -corners "tt ss_cold ss_hot ff_cold" -schematic
	tclsh crossings/budget.tcl doc/records/budgets.csv doc/records/budgets.rst

# long model records with transistor spot checks, outside CI
# They fit the model at every corner with the model bench first.
records: layout
	tclsh model/records.tcl

# datasheet tables from a whole sign-off run of the main configuration, and
# the datasheet curves from the records (gnuplot, Debian package gnuplot-nox)
VALUES ?= build/signoff/ramsense/spec/values.csv
RUN    ?= signoff run signoff/ramsense.toml at commit $(shell git rev-parse --short HEAD)

characteristics:
	tclsh doc/characteristics.tcl $(VALUES) "$(RUN)"

plots:
	gnuplot doc/plots.gp

# own tests, own rule measures, then every sign-off configuration
check: test rules model signoff

# LU.b and wide-metal spacing on every drawn block
rules: layout
	tclsh layout/rules.tcl $(LAYOUTS)

test:
	tclsh tests/run.tcl

# The configurations run side by side, each into a log of its own, which is
# printed in turn once all have ended. The block configurations take a few
# CPU-minutes, and the fault check of the main one leaves cores idle.
signoff: layout logic
	@echo "== signoff/pending"; cat signoff/pending
	@rm -rf build/signoff-logs && mkdir -p build/signoff-logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/signoff-logs/$$name.log 2>&1; \
	    echo $$? > build/signoff-logs/$$name.rc; } & \
	done; \
	wait; \
	failed=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  [ "$$(cat build/signoff-logs/$$name.rc 2>/dev/null)" = 0 ] || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# ---------------------------------------------------------------------------
# Chopper logic for d_cosim
# ---------------------------------------------------------------------------

# The flow's own synthesis step of flow/config.mk gives the netlist that the
# chopped benches run in Icarus. The netlist has no timescale, so it is
# given the stdcell models' one, or Icarus runs it in seconds.
FLOW_HOME ?= /opt/orfs/flow
LOGIC_RESULTS := build/flow/results/ihp-sg13g2/ramsense_chopper/base
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: logic

logic: build/logic/ramsense_chopper.vvp

build/logic/ramsense_chopper.vvp: rtl/ramsense_chopper.sv rtl/ramsense_chopper_cosim.sv flow/config.mk flow/ramsense_chopper.sdc
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow synth
	mkdir -p $(dir $@)
	netlist=$$(ls $(LOGIC_RESULTS)/1_2_yosys.v $(LOGIC_RESULTS)/1_synth.v 2>/dev/null | head -1); \
	test -n "$$netlist" || { echo "no synthesised netlist in $(LOGIC_RESULTS)"; exit 1; }; \
	{ echo '`timescale 1ns/10ps'; cat $$netlist; } > build/logic/ramsense_chopper_netlist.v
	iverilog -g2012 -gno-specify -s ramsense_chopper_cosim -o $@ \
	  rtl/ramsense_chopper_cosim.sv build/logic/ramsense_chopper_netlist.v \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
