# f3db at -40, 25 and 85 C and HD3 of filter_core at the three corners, with every
# res_high_po device on the kit's per-device model, beside the combined figures
RES_BUILD ?= build/records/resistors
RES_JOBS ?= 3
RES_CORNERS := tt,ss_n40C_1v62,ff_85C_1v98
RES_BENCHES := perdevice_ac perdevice_hd3

.PHONY: records-resistors

records-resistors: records-netlists
	@mkdir -p $(RES_BUILD)
	@for bench in $(RES_BENCHES); do \
		out=$(RES_BUILD)/$$bench.txt; \
		signoff sim records/resistors.toml $$bench --corner $(RES_CORNERS) -j $(RES_JOBS) \
			--out $(RES_BUILD)/$$bench > $$out 2>&1; \
		grep -v '^Not a sign-off' $$out; \
		if ! grep -q "^$$bench " $$out || grep -q 'no value\|exited with\|SIGNOFF ERROR' $$out; then \
			echo "records-resistors: a run of $$bench gave no figures, see $$out" >&2; exit 1; fi; \
	done
