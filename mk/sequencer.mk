SEQ_BUILD ?= build/sequencer
SEQ_CORNER ?= tt_025C_1v80
SEQ_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY = $(SEQ_LIBRARY)/lib/sky130_fd_sc_hd__$(SEQ_CORNER).lib
SEQ_CELLS = $(SEQ_LIBRARY)/spice/sky130_fd_sc_hd.spice
SEQ_YOSYS ?= yosys
SEQ_PYTHON ?= python3
SEQ_FLOW_BUILD ?= build/flow
SEQ_ROUTED = $(SEQ_FLOW_BUILD)/results/sky130hd/sequencer/base

# Keep the default goal of the makefile that includes this one.
seq_saved_goal := $(.DEFAULT_GOAL)

.PHONY: seq seq-clean

seq: $(SEQ_BUILD)/sequencer.spice

$(SEQ_BUILD)/sequencer.json $(SEQ_BUILD)/sequencer.v &: rtl/sequencer.sv rtl/sequencer_synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "sequencer: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(SEQ_LIBERTY)" || { echo "sequencer: no liberty file $(SEQ_LIBERTY)" >&2; exit 1; }
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_BUILD=$(SEQ_BUILD) \
		$(SEQ_YOSYS) -q -l $(SEQ_BUILD)/yosys.log -c rtl/sequencer_synth.tcl

# place and route
$(SEQ_ROUTED)/6_final.v: $(SEQ_BUILD)/sequencer.v flow/run_flow.sh flow/config.mk flow/sequencer.sdc
	SEQ_FLOW_BUILD=$(SEQ_FLOW_BUILD) flow/run_flow.sh

# routed netlist
# The final Verilog leaves out the tap and fill cells, whose subcircuits in the
# kit are empty. No opt_clean here, because it drops the clock tree's dummy
# loads, whose outputs are open.
$(SEQ_BUILD)/sequencer_routed.json: $(SEQ_ROUTED)/6_final.v
	$(SEQ_YOSYS) -q -l $(SEQ_BUILD)/routed.log -p 'read_liberty -lib $(SEQ_LIBERTY); read_verilog $<; hierarchy -check -top sequencer -purge_lib; write_json $@'

$(SEQ_BUILD)/sequencer.spice: $(SEQ_BUILD)/sequencer_routed.json $(SEQ_BUILD)/sequencer.json tools/yosys_to_spice.py
	$(SEQ_PYTHON) tools/yosys_to_spice.py --top sequencer --ports-from $(SEQ_BUILD)/sequencer.json --cells $(SEQ_CELLS) -o $@ $<

seq-clean:
	rm -f $(addprefix $(SEQ_BUILD)/,sequencer.json sequencer.v sequencer_routed.json sequencer.spice yosys.log routed.log)
	rm -rf $(SEQ_FLOW_BUILD)

.DEFAULT_GOAL := $(seq_saved_goal)
