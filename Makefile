ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A (the kit's libs.ref and libs.tech), as .ci/run does with /opt/pdk)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech),)
$(error PDK_ROOT is $(PDK_ROOT), but $(PDK_ROOT)/sky130A/libs.tech is not there: point it at the folder that holds sky130A)
endif

CELLS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SEQ_DIR   := build/seq
NET_DIR   := build/xschem
LAY_DIR   := build/layout
EXT_DIR   := build/extracted
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES    := balun gilbert loads lo_buffer bias follower lo_div2 lo_drive
CORE_LEAVES := balun gilbert loads
BLOCKS    := rfcore lo_buffer bias follower
CONFIGS   := core lo_buffer bias follower

.PHONY: all seq schematics layout extracted plot test check conversion iq-conversion iq-mismatch-cold offset-split crossings clean

all: seq schematics layout extracted

# sequencer as kit cells
seq: $(SEQ_DIR)/gibmix_seq.spice

$(SEQ_DIR)/gibmix_seq.json: rtl/gibmix_seq.sv scripts/synth_seq.tcl $(CELLS_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQ_DIR)/synth.log -c scripts/synth_seq.tcl

$(SEQ_DIR)/gibmix_seq.spice: $(SEQ_DIR)/gibmix_seq.json scripts/seq_netlist.py $(CELLS_LIB)/spice/sky130_fd_sc_hd.spice
	python3 scripts/seq_netlist.py $< $@

# leaf cell netlists, and the drawn core's schematic with its three leaves
schematics: $(LEAVES:%=$(NET_DIR)/%.spice) $(NET_DIR)/rfcore.spice

$(NET_DIR)/rfcore.spice: $(CORE_LEAVES:%=$(NET_DIR)/%.spice) spice/rfcore.spice
	cat $^ > $@

# several xschem runs may start together, so each keeps its undo in memory,
# and the absolute schematic path that xschem writes first is dropped
$(NET_DIR)/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p $(NET_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(NET_DIR) -N $*.spice $<
	sed -i '/^\*\* sch_path:/d' $@
	grep -q '^\.subckt $* ' $@

# drawn blocks from the kit's device generators: rfcore from its three leaves,
# then the LO buffer, the bias tree and the followers
# magic exits 0 after a Tcl error, so each rule checks for its cell
layout: $(BLOCKS:%=$(LAY_DIR)/%.mag)

$(LAY_DIR)/%.mag: layout/%.tcl
	mkdir -p $(LAY_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAY_DIR)/$*.log 2>&1
	test -f $@

$(LAY_DIR)/rfcore.mag: layout/rfcore.tcl $(CORE_LEAVES:%=$(LAY_DIR)/%.mag)
	mkdir -p $(LAY_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAY_DIR)/rfcore.log 2>&1
	test -f $@

# each drawn block extracted, as the neighbour that the other blocks'
# configurations simulate
extracted: $(BLOCKS:%=$(EXT_DIR)/%.spice)

$(EXT_DIR)/%.spice: $(LAY_DIR)/%.mag $(NET_DIR)/%.spice signoff/gibmix.toml
	signoff extract signoff/gibmix.toml $*
	test -f $@

# measurement tests
test:
	python3 -m unittest discover -s tests -p 'test_*.py'

# main job: conversion gain at the typical corner
conversion: all
	signoff sim signoff/gibmix.toml conversion --corner tt

# the I/Q mode's conversion, gains, offsets and image rejection at tt
iq-conversion: all
	signoff sim signoff/gibmix_iq.toml iq_conversion --corner tt

# outside CI: the I/Q conversion's 30 mismatch samples at ss_cold, whose
# rejection and offsets the README records
iq-mismatch-cold: all
	signoff sim signoff/gibmix_iq.toml iq_conversion --corner ss_cold --samples 30 --out build/signoff/iq_mismatch_cold

# pictures of the drawn core and the datasheet plots, generated and committed,
# the plots from their own simulations outside CI
PLOT_VENV   := build/plot-venv
PLOT_PYTHON := $(PLOT_VENV)/bin/python

plot: all
	$(PYTHON_EXE) scripts/layout_plot.py
	$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  (python3 -m venv $(PLOT_VENV) && $(PLOT_VENV)/bin/pip install matplotlib)
	$(PLOT_PYTHON) scripts/datasheet_plots.py

# outside CI: offset sigma with one block mismatched at a time
offset-split: all
	python3 scripts/offset_split.py --corner tt -j 4

# outside CI: the shortest benches at the crossing corners
crossings: all
	scripts/crossings.sh

# everything CI runs: the I/Q mode beside the four drawn blocks (two cores
# each), then the whole macro beside what is left of the I/Q mode
# The I/Q mode takes six cores, so the machine holds at most 14 runs at once.
# With 21 (five more runs by hand) the wakeup bench of gibmix passed its
# 12 minute time-out.
check: all test
	mkdir -p build/logs
	rm -f build/logs/*.status
	(signoff run -j 6 signoff/gibmix_iq.toml > build/logs/gibmix_iq.log 2>&1; \
	 echo $$? > build/logs/gibmix_iq.status) & \
	for config in $(CONFIGS); do \
	  (signoff run -j 2 signoff/$$config.toml > build/logs/$$config.log 2>&1; \
	   echo $$? > build/logs/$$config.status) & \
	done; \
	for config in $(CONFIGS); do \
	  while [ ! -f build/logs/$$config.status ]; do sleep 5; done; \
	done; \
	signoff run signoff/gibmix.toml > build/logs/gibmix.log 2>&1; \
	echo $$? > build/logs/gibmix.status; \
	wait
	failed=0; \
	for config in $(CONFIGS) gibmix gibmix_iq; do \
	  cat build/logs/$$config.log; echo; \
	  test "$$(cat build/logs/$$config.status)" = 0 || failed=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$failed -eq 0

clean:
	rm -rf build
