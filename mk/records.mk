REC_BUILD ?= build/records
REC_PYTHON ?= python3
REC_NGSPICE ?= ngspice
REC_KIT = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
REC_CORNERS := tt ss ff
REC_TEMP_tt := 27
REC_VDD_tt := 1.8
REC_TEMP_ss := -40
REC_VDD_ss := 1.62
REC_TEMP_ff := 85
REC_VDD_ff := 1.98
REC_R5 := $(REC_CORNERS:%=$(REC_BUILD)/r5_%/figures.txt)
REC_R11 := $(REC_CORNERS:%=$(REC_BUILD)/r11_%/figures.txt)

# Keep the default goal of the makefile that includes this one.
rec_saved_goal := $(.DEFAULT_GOAL)

.PHONY: records records-r5 records-r11 records-netlists records-clean

records: records-r5 records-r11 records-crossings records-mismatch records-model-floor records-startup records-forced

records-r5: $(REC_R5)
	@for corner in $(REC_CORNERS); do echo "r5 $$corner"; cat $(REC_BUILD)/r5_$$corner/figures.txt; done
	@if grep -q '^equilibrium:' $(REC_R5); then \
		echo "records-r5: a common-mode loop has a second equilibrium or none" >&2; exit 1; fi

records-r11: $(REC_R11)
	@for corner in $(REC_CORNERS); do echo "r11 $$corner"; cat $(REC_BUILD)/r11_$$corner/figures.txt; done

records-netlists:
	@test -n "$(PDK_ROOT)" || { echo "records: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(REC_KIT)" || { echo "records: no model library $(REC_KIT)" >&2; exit 1; }
	$(MAKE) -f Makefile netlists

# The copy of a deck in its run folder gets the kit, the corner and absolute
# include paths. The .spiceinit there selects the kit's binning as the sign-off does.
define rec_run
rm -rf $(@D)
mkdir -p $(@D)
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > $(@D)/.spiceinit
sed -e '1a .lib $(REC_KIT) $*' -e '1a .temp $(REC_TEMP_$*)' -e '1a .param vdd=$(REC_VDD_$*)' \
	-e 's|^\.include |.include $(CURDIR)/|' records/$(1).sp > $(@D)/$(1).sp
cd $(@D) && $(REC_NGSPICE) -b $(1).sp > ngspice.log 2>&1 || \
	{ echo "records: ngspice failed on $(@D)/$(1).sp, see $(@D)/ngspice.log" >&2; exit 1; }
endef

# records-netlists is phony, so every call runs the decks afresh
$(REC_BUILD)/r5_%/figures.txt: records/r5.sp mellow/measure/equilibrium.py records-netlists
	$(call rec_run,r5)
	$(REC_PYTHON) -m mellow.measure.equilibrium --dir $(@D) --vdd $(REC_VDD_$*) ota1 ota2 > $@.part
	mv $@.part $@

$(REC_BUILD)/r11_%/figures.txt: records/r11.sp mellow/measure/switch.py records-netlists
	$(call rec_run,r11)
	$(REC_PYTHON) -m mellow.measure.switch --dir $(@D) --low 0.5 --high 1.3 --mid 0.9 clamp reset > $@.part
	mv $@.part $@

records-clean:
	rm -rf $(REC_BUILD)

.DEFAULT_GOAL := $(rec_saved_goal)

# one signoff sim a bench, into $(REC_BUILD)/$(1): config $(2), benches $(3), options $(4);
# a bench fails unless its output holds a line that starts with $(5)
define rec_sim
@mkdir -p $(REC_BUILD)/$(1)
@for bench in $(3); do \
	out=$(REC_BUILD)/$(1)/$$bench.txt; \
	signoff sim $(2) $$bench $(4) -j $(REC_JOBS) --out $(REC_BUILD)/$(1)/$$bench > $$out 2>&1; \
	grep -v '^Not a sign-off' $$out; \
	if ! grep -q "^$(5)" $$out || grep -q 'no value\|exited with\|SIGNOFF ERROR' $$out; then \
		echo "records: a run of $$bench gave no figures, see $$out" >&2; exit 1; fi; \
done
endef

REC_JOBS ?= 4

# crossings of the specification's ranges: the core benches at the corners of
# records/crossings.toml, which signoff/ does not sign off
REC_CROSSINGS := ss_n40C_1v62,ff_85C_1v62,ss_lowrc_n40C_1v62,ss_lowrc_85C_1v62,ff_highrc_n40C_1v98,ff_highrc_85C_1v98
REC_CROSS_BENCHES := ac loop noise offset

.PHONY: records-crossings

records-crossings: records-netlists
	$(call rec_sim,crossings,records/crossings.toml,$(REC_CROSS_BENCHES),--corner $(REC_CROSSINGS),$$bench )

# fixed-seed mismatch of f3db, both margins and the wake's common-mode settling at tt
REC_MISMATCH_BENCHES ?= ac loop wake

.PHONY: records-mismatch

records-mismatch: records-netlists
	$(call rec_sim,mismatch,records/mismatch.toml,$(REC_MISMATCH_BENCHES),--corner tt --samples 30,row .*mismatch)

# the model's block runs at tighter tolerances, against the model bench's own
.PHONY: records-model-floor

records-model-floor: records-netlists
	$(call rec_sim,model_floor,records/model_floor.toml,model_floor,--corner tt -j 1,model_floor )

# design review R4 at transistor level, at tt: slower supply ramps with en
# high, and a start from every state code with vdd up at t = 0 (codes 0 to 7
# with rst low, and 12, the RUN code with rst high)
REC_STARTUP_BENCHES := startup_10us startup_100us startup_late_ref
REC_FORCED_CODES := 0,1,2,3,4,5,6,7,12

.PHONY: records-startup records-forced records-seq

records-seq:
	$(MAKE) -f Makefile seq

records-startup: records-netlists records-seq
	$(call rec_sim,startup,records/startup.toml,$(REC_STARTUP_BENCHES),--corner tt,$$bench )

records-forced: records-netlists records-seq
	$(call rec_sim,forced,records/startup.toml,forced_state,--corner tt --at code=$(REC_FORCED_CODES),$$bench )

# ibias arriving 1 us after the supply ramp, alone, because records-startup
# stops at the first bench that gives no figure
.PHONY: records-startup-late

records-startup-late: records-netlists records-seq
	$(call rec_sim,startup,records/startup.toml,startup_late_ref,--corner tt,$$bench )
