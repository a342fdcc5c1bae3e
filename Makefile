CELLS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SEQ_DIR   := build/seq
NET_DIR   := build/xschem
LEAVES    := balun gilbert loads lo_buffer bias follower
CORE_LEAVES := balun gilbert loads

.PHONY: all seq schematics test check conversion offset-split crossings clean

all: seq schematics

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

# measurement tests
test:
	python3 -m unittest discover -s tests -p 'test_*.py'

# main job: conversion gain at the typical corner
conversion: all
	signoff sim signoff/gibmix.toml conversion --corner tt

# outside CI: offset sigma with one block mismatched at a time
offset-split: all
	python3 scripts/offset_split.py --corner tt -j 4

# outside CI: the shortest benches at the crossing corners
crossings: all
	scripts/crossings.sh

# everything CI runs
check: all test
	signoff run signoff/gibmix.toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
