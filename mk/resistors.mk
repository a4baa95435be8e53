# f3db at -40, 25 and 85 C and HD3 of filter_core at the three corners, with every
# res_high_po device on the kit's per-device model, beside the combined figures
RES_BUILD ?= build/records/resistors
RES_JOBS ?= 3
RES_CORNERS := tt,ss_n40C_1v62,ff_85C_1v98

# one bench of records/resistors.toml at corners $(2); it fails unless it printed figures
define res_sim
@out=$(RES_BUILD)/$(1).txt; \
signoff sim records/resistors.toml $(1) --corner $(2) -j $(RES_JOBS) --out $(RES_BUILD)/$(1) > $$out 2>&1; \
grep -v '^Not a sign-off' $$out; \
if ! grep -q "^$(1) " $$out || grep -q 'no value\|exited with\|SIGNOFF ERROR' $$out; then \
	echo "records-resistors: a run of $(1) gave no figures, see $$out" >&2; exit 1; fi
endef

.PHONY: records-resistors

records-resistors: records-netlists
	@mkdir -p $(RES_BUILD)
	$(call res_sim,perdevice_ac,$(RES_CORNERS))
	$(call res_sim,perdevice_hd3,$(RES_CORNERS))
	$(call res_sim,perdevice_models,tt)
