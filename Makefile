PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEM ?= xschem
CELLS := bias cmfb ota rcnet wake
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists test tone signoff clean plots model model-plots

all: netlists seq ota-sizes layout

include mk/sizing.mk
include mk/sequencer.mk
include mk/layout.mk
include mk/records.mk
include mk/resistors.mk

netlists: $(NETLISTS)

# xschem copies the cmfb into the ota's netlist
build/xschem/ota.spice: cells/xschem/cmfb.sch

# xschem exits 1 with no netlist where HOME lacks .xschem, so make it first
build/xschem/%.spice: cells/xschem/%.sch $(wildcard cells/xschem/*.sym) cells/xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile cells/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q "IS MISSING" $@ && { echo "$@: unresolved symbol" >&2; rm -f $@; exit 1; } || true

test: ota-sizes
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory check-schematic-sizes

tone: all
	signoff sim signoff/mellow_biquad.toml tone --corner tt

signoff: all
	@for config in $(CONFIGS); do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

clean:
	rm -rf build

# needs a finished signoff run
plots:
	$(PYTHON) -m mellow.plot_response
	$(PYTHON) -m mellow.plot_datasheet

# the model bench at tt, and the datasheet's plots from its curves
MODEL_OUT ?= build/sim/model_tt

model: all
	signoff sim signoff/mellow_biquad.toml model --corner tt --out $(MODEL_OUT)

model-plots:
	@test -f $(MODEL_OUT)/spec/model/tt/model_sndr.txt || { echo "model-plots: run make model first" >&2; exit 1; }
	$(PYTHON) -m mellow.model.plot --run $(MODEL_OUT)/spec/model/tt
