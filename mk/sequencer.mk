SEQ_BUILD ?= build/sequencer
SEQ_CORNER ?= tt_025C_1v80
SEQ_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY = $(SEQ_LIBRARY)/lib/sky130_fd_sc_hd__$(SEQ_CORNER).lib
SEQ_CELLS = $(SEQ_LIBRARY)/spice/sky130_fd_sc_hd.spice
SEQ_YOSYS ?= yosys
SEQ_PYTHON ?= python3
SEQ_FLOW_BUILD ?= build/flow
SEQ_ROUTED = $(SEQ_FLOW_BUILD)/results/sky130hd/sequencer/base
SEQ_IVERILOG ?= iverilog
SEQ_VVP ?= vvp
SEQ_BENCH_DIR ?= build/seq_bench
SEQ_VERILOG = $(SEQ_LIBRARY)/verilog
SEQ_BENCH_SOURCES = rtl/tb/sequencer_model.sv rtl/tb/sequencer_tb.sv rtl/sequencer.sv \
	$(SEQ_VERILOG)/primitives.v $(SEQ_VERILOG)/sky130_fd_sc_hd.v

# Keep the default goal of the makefile that includes this one.
seq_saved_goal := $(.DEFAULT_GOAL)

.PHONY: seq seq-clean seq-bench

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

# Icarus bench of the rtl against its model. It compiles afresh on every call,
# because a fault run patches the rtl in a copy. Only a run that ends with both
# counts prints them, and anything else exits non-zero.
seq-bench:
	@for file in $(SEQ_BENCH_SOURCES); do \
		test -f $$file || { echo "seq-bench: no file $$file" >&2; exit 1; }; done
	@mkdir -p $(SEQ_BENCH_DIR)
	@rm -f $(SEQ_BENCH_DIR)/sequencer_tb.vvp $(SEQ_BENCH_DIR)/vvp.log
	@$(SEQ_IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sequencer_tb -o $(SEQ_BENCH_DIR)/sequencer_tb.vvp \
		$(SEQ_BENCH_SOURCES) > $(SEQ_BENCH_DIR)/iverilog.log 2>&1 || \
		{ cat $(SEQ_BENCH_DIR)/iverilog.log >&2; echo "seq-bench: iverilog failed" >&2; exit 1; }
	@$(SEQ_VVP) -n $(SEQ_BENCH_DIR)/sequencer_tb.vvp > $(SEQ_BENCH_DIR)/vvp.log 2>&1 || \
		{ tail -n 40 $(SEQ_BENCH_DIR)/vvp.log | grep -v ' = ' >&2; echo "seq-bench: vvp failed" >&2; exit 1; }
	@grep '^seq_bench: ' $(SEQ_BENCH_DIR)/vvp.log || true
	@tail -n 3 $(SEQ_BENCH_DIR)/vvp.log | awk ' \
		NR == 1 && /^failures = [0-9]+$$/ { print; found++ } \
		NR == 2 && /^unknown_outputs = [0-9]+$$/ { print; found++ } \
		NR == 3 && /\$$finish called/ { found++ } \
		END { if (found != 3) { print "seq-bench: the bench ended without its counts" > "/dev/stderr"; exit 1 } }'

seq-clean:
	rm -f $(addprefix $(SEQ_BUILD)/,sequencer.json sequencer.v sequencer_routed.json sequencer.spice yosys.log routed.log)
	rm -rf $(SEQ_FLOW_BUILD)

.DEFAULT_GOAL := $(seq_saved_goal)
